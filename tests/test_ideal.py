# -----------------------------------------------------------------------------
# test_ideal.py  Ideal ngspice AC of synthesised graphs against targets
# -----------------------------------------------------------------------------
from __future__ import annotations

import dataclasses
import math
from collections.abc import Callable
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from errflf.synthesis import ideal
from errflf.synthesis.flf import (Graph, Ota, Output, Realisation, Scale, feedback_gains, input_gains,
                                  multi_output, universal)
from errflf.synthesis.prototypes import Polynomial, SynthesisError, Target, prototype

SCALE         = Scale(1e6, 1e-12)
HALF_POWER_DB = -10 * math.log10(2)
READING_HZ    = 500.0                   # published f0 against the ngspice reading
FINE_POINTS   = 401                     # 0.98 f0 to 1.02 f0 in steps of 1e-4 f0
KINDS         = {"butterworth": None, "chebyshev1": 1.0, "bessel": None}
DENOMINATOR   = prototype("butterworth", 3).denominator


def fine_sweep(scale: Scale) -> ideal.Sweep:
    return ideal.Sweep("lin", FINE_POINTS, 0.98 * scale.f0_hz, 1.02 * scale.f0_hz)


# ---- Published values (paper Section IV) ------------------------------------

# gm, unit capacitance, C0 to C2 and the published f0
PUBLISHED = {
    "56uS":   (56e-6,   9e-12, (18e-12, 9e-12, 4.5e-12), 0.990e6),
    "62.8uS": (62.8e-6, 5e-12, (10e-12, 5e-12, 2.5e-12), 1.999e6),
}


def paper_filter(case: str) -> tuple[Realisation, Scale, float]:
    """Third-order Butterworth multi-output filter, its scale and f0 = g / (2 pi C1)."""
    gm, c_unit, _, _ = PUBLISHED[case]
    scale = Scale(gm / (2 * math.pi * c_unit), c_unit)
    realisation = multi_output(prototype("butterworth", 3), "equal-gm")
    c1 = next(c for c in realisation.graph.capacitors if c.name == "C1")
    return realisation, scale, gm / (2 * math.pi * float(c1.value) * c_unit)


def lp_curve(realisation: Realisation, scale: Scale, folder: Path) -> tuple[np.ndarray, np.ndarray]:
    response = ideal.simulate(realisation.graph, scale, fine_sweep(scale), folder)
    lp = realisation.graph.taps["lp"]
    assert lp == "v0"
    return response.frequencies, 20 * np.log10(np.abs(response.values[lp]))


@pytest.mark.parametrize("case", PUBLISHED)
def test_published_elements(case: str) -> None:
    gm, _, caps, f0 = PUBLISHED[case]
    realisation, scale, formula = paper_filter(case)
    graph = realisation.graph

    assert [c.name for c in graph.capacitors] == ["C0", "C1", "C2"]
    assert [float(c.value) * scale.c_unit_f for c in graph.capacitors] == pytest.approx(caps, rel=1e-12)
    gains = [abs(float(o.gain(out))) * scale.g_unit_s for o in graph.otas for out in o.outputs]
    assert gains == pytest.approx([gm] * len(gains), rel=1e-12)
    assert formula == pytest.approx(f0, abs=READING_HZ)


@pytest.mark.parametrize("case", PUBLISHED)
def test_published_f0_at_half_power(case: str, tmp_path: Path) -> None:
    realisation, scale, formula = paper_filter(case)
    frequencies, db = lp_curve(realisation, scale, tmp_path)

    reading = ideal.crossing(frequencies, db, HALF_POWER_DB)
    print(f"{case}: f0 {formula:.0f} Hz by formula, {reading:.0f} Hz at -10 log10(2) dB")

    # The Butterworth pole frequency lies at half power, -3.0103 dB
    assert reading == pytest.approx(formula, abs=READING_HZ)


def test_reading_at_3db_misses_f0(tmp_path: Path) -> None:
    realisation, scale, formula = paper_filter("62.8uS")
    frequencies, db = lp_curve(realisation, scale, tmp_path)
    reading = ideal.crossing(frequencies, db, -3.0)
    print(f"62.8uS: {reading:.0f} Hz at -3.000 dB")

    # |H|^2 = 1 / (1 + w^6) sets the -3.000 dB point
    assert reading == pytest.approx(formula * (10 ** 0.3 - 1) ** (1 / 6), abs=1.0)
    assert reading == pytest.approx(1.99741e6, abs=10.0)
    assert abs(reading - formula) > READING_HZ


# ---- Graphs against their targets -------------------------------------------

MULTI = [(kind, order, design) for kind in KINDS for order in range(1, 7) for design in ("equal-gm", "equal-c")]
UNIVERSAL = [(kind, order) for kind in KINDS for order in range(1, 6)]


def agrees(realisation: Realisation, folder: Path) -> None:
    found = ideal.check(realisation, SCALE, folder)
    assert set(found) == set(realisation.responses)
    assert all(a.compared >= ideal.MIN_POINTS for a in found.values())


@pytest.mark.parametrize("kind, order, design", MULTI, ids=[f"{d}-{k}{n}" for k, n, d in MULTI])
def test_multi_output_against_target(kind: str, order: int, design: str, tmp_path: Path) -> None:
    realisation = multi_output(prototype(kind, order, KINDS[kind]), design)
    assert set(realisation.responses) == set(realisation.graph.nodes)
    agrees(realisation, tmp_path)


def test_multi_output_summing_scale(tmp_path: Path) -> None:
    agrees(multi_output(prototype("chebyshev1", 4, 1.0), "equal-c", summing_scale=Fraction(5, 2)), tmp_path)


@pytest.mark.parametrize("kind, order", UNIVERSAL, ids=[f"{k}{n}" for k, n in UNIVERSAL])
def test_universal_against_target(kind: str, order: int, tmp_path: Path) -> None:
    agrees(universal(prototype(kind, order, KINDS[kind])), tmp_path)


def test_universal_negative_coefficient(tmp_path: Path) -> None:
    target = Target(Polynomial(ascending=[1, -2, 0, 1]), DENOMINATOR, "negative b1")
    gb = input_gains(target, feedback_gains(target.denominator))
    realisation = universal(target)
    drawn = {o.name: o for o in realisation.graph.otas}

    # a negative g_b is drawn with swapped inputs
    assert all(g != 0 for g in gb) and any(g < 0 for g in gb)
    for j, g in enumerate(gb):
        assert drawn[f"b{j}"].gm == abs(g)
        assert drawn[f"b{j}"].sign == (1 if j == 3 else -1) * (1 if g > 0 else -1)
    agrees(realisation, tmp_path)


def test_universal_zero_coefficient(tmp_path: Path) -> None:
    target = Target(Polynomial(ascending=[1, 0, 1, 0]), DENOMINATOR, "zero b3")
    gb = input_gains(target, feedback_gains(target.denominator))
    realisation = universal(target)
    names = [o.name for o in realisation.graph.otas]

    # b3 carries g_b3 = 0 and is left out
    assert gb[3] == 0 and all(g != 0 for g in gb[:3])
    assert "b3" not in names
    assert names == ["a0", "a1", "a2", "a3", "b0", "b1", "b2"]

    # The zeros at s = +-j put a notch on the f0 sweep point, below the floor
    found = ideal.check(realisation, SCALE, tmp_path)
    assert found["v3"].compared == 80


# ---- Planted faults ---------------------------------------------------------

def planted(graph: Graph, name: str, change: Callable[[Ota], Ota]) -> Graph:
    otas = [change(o) if o.name == name else o for o in graph.otas]
    assert otas != graph.otas
    return Graph(graph.structure, otas, list(graph.capacitors), dict(graph.taps))


def doubled(ota: Ota) -> Ota:
    return dataclasses.replace(ota, gm=2 * ota.gm)


def flipped(ota: Ota) -> Ota:
    first, *rest = ota.outputs
    return dataclasses.replace(ota, outputs=(dataclasses.replace(first, sign=-first.sign), *rest))


FAULTS = {
    "multi-output gm_2 doubled":  (lambda: multi_output(prototype("butterworth", 3)), "2", doubled),
    "multi-output OTA_0 flipped": (lambda: multi_output(prototype("butterworth", 3)), "0", flipped),
    "universal gm_b1 doubled":    (lambda: universal(Target(Polynomial(ascending=[1, -2, 0, 1]), DENOMINATOR)),
                                   "b1", doubled),
    "universal OTA_a2 flipped":   (lambda: universal(prototype("bessel", 4)), "a2", flipped),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_fails(fault: str, tmp_path: Path) -> None:
    build, name, change = FAULTS[fault]
    realisation = build()
    wrong = Realisation(planted(realisation.graph, name, change), realisation.responses)

    response = ideal.simulate(wrong.graph, SCALE, ideal.standard_sweep(SCALE), tmp_path / "wrong")
    assert ideal.misses(ideal.agreements(wrong, SCALE, response))
    with pytest.raises(ideal.IdealError, match="misses its target"):
        ideal.check(wrong, SCALE, tmp_path / "check")


# ---- Deck -------------------------------------------------------------------

def test_deck_layout() -> None:
    graph = multi_output(prototype("butterworth", 2)).graph
    lines = ideal.netlist(graph, SCALE, ideal.standard_sweep(SCALE)).splitlines()

    assert lines[0] == "errflf ideal multi-output graph"
    assert lines[1] == lines[3] == "* " + "-" * 77
    assert lines[2].startswith("* ideal.sp  Generated by errflf.synthesis.ideal")
    assert "Vin in 0 dc 0 ac 1" in lines
    control = lines[lines.index(".control"):lines.index(".endc") + 1]
    assert control == [".control", "set num_threads=1", "ac dec 20 10000.0 100000000.0",
                       "write ac.raw v(in) v(v2) v(v0) v(v1)", ".endc"]
    assert not any(line.split()[0].upper().startswith("R") for line in lines if line.strip())


def test_deck_elements() -> None:
    graph = universal(Target(Polynomial(ascending=[1, -2, 0, 1]), DENOMINATOR)).graph
    lines = ideal.netlist(graph, SCALE, ideal.standard_sweep(SCALE)).splitlines()
    words = {line.split()[0]: line.split()[1:] for line in lines if line.startswith(("G", "C"))}

    # a positive gain pushes current into the output node, n- of the G
    expected = {}
    for ota in graph.otas:
        for index, output in enumerate(ota.outputs, start=1):
            expected[f"G{ota.name}_{index}"] = ["0", output.node, ota.input, "0",
                                                float(ota.gain(output)) * SCALE.g_unit_s]
    for cap in graph.capacitors:
        expected[cap.name] = [cap.node, "0", float(cap.value) * SCALE.c_unit_f]
    assert {name: w[:-1] + [float(w[-1])] for name, w in words.items()} == expected


def test_positive_gain_charges_the_node(tmp_path: Path) -> None:
    graph = Graph("lossy integrator")
    graph.ota("in", "in", 1, 1, [Output("v0", 1)])
    graph.ota("loss", "v0", 1, 1, [Output("v0", -1)])
    graph.capacitor("C0", "v0", 1)
    response = ideal.simulate(graph, SCALE, ideal.standard_sweep(SCALE), tmp_path)

    assert response.values["v0"][0].real == pytest.approx(1.0, abs=1e-3)


def test_deck_refuses_a_ground_node() -> None:
    graph = Graph("grounded")
    graph.ota("in", "in", 1, 1, [Output("0", 1)])
    graph.capacitor("C0", "0", 1)
    with pytest.raises(SynthesisError, match="node 0 is the name of ground"):
        ideal.netlist(graph, SCALE, ideal.standard_sweep(SCALE))


@pytest.mark.parametrize("arguments", [("oct", 20, 1e4, 1e8), ("dec", 1, 1e4, 1e8), ("dec", 20.0, 1e4, 1e8),
                                       ("lin", 100, 1e6, 1e6), ("lin", 100, 0.0, 1e6),
                                       ("lin", 100, 1e4, math.inf), ("lin", 100, math.nan, 1e6)])
def test_sweep_refused(arguments: tuple) -> None:
    with pytest.raises(ideal.IdealError):
        ideal.Sweep(*arguments)


def test_standard_sweep_points() -> None:
    sweep = ideal.standard_sweep(SCALE)
    assert (sweep.spacing, sweep.points) == ("dec", 20)
    assert (sweep.start_hz, sweep.stop_hz) == (0.01 * SCALE.f0_hz, 100 * SCALE.f0_hz)


# ---- Simulation failures ----------------------------------------------------

def floating() -> Graph:
    """v1 holds a capacitor and two outputs that cancel, so the DC matrix is singular."""
    graph = Graph("floating")
    graph.ota("in", "in", 1, 1, [Output("v0", 1)])
    graph.ota("loss", "v0", 1, 1, [Output("v0", -1)])
    graph.ota("up", "v1", 1, 1, [Output("v1", 1)])
    graph.ota("down", "v1", 1, 1, [Output("v1", -1)])
    graph.capacitor("C0", "v0", 1)
    graph.capacitor("C1", "v1", 1)
    return graph


def test_missing_ngspice_fails(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    monkeypatch.setattr(ideal.Batch, "spice_exe", [str(tmp_path / "no-ngspice")])
    with pytest.raises(ideal.IdealError, match="ngspice is not found"):
        ideal.simulate(multi_output(prototype("butterworth", 2)).graph, SCALE, ideal.standard_sweep(SCALE),
                       tmp_path / "run")


def test_failing_run_fails(tmp_path: Path) -> None:
    with pytest.raises(ideal.IdealError, match="singular matrix"):
        ideal.simulate(floating(), SCALE, ideal.standard_sweep(SCALE), tmp_path)


def test_no_stale_raw_is_read(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    graph = multi_output(prototype("butterworth", 2)).graph
    ideal.simulate(graph, SCALE, ideal.standard_sweep(SCALE), tmp_path)
    assert (tmp_path / ideal.RAW).is_file()

    # a second run in the folder that writes no raw file
    deck = ideal.netlist
    monkeypatch.setattr(ideal, "netlist", lambda *given: "\n".join(
        line for line in deck(*given).splitlines() if not line.startswith("write")))
    with pytest.raises(ideal.IdealError, match="no raw file"):
        ideal.simulate(graph, SCALE, ideal.standard_sweep(SCALE), tmp_path)


def test_short_sweep_fails(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    deck = ideal.netlist
    monkeypatch.setattr(ideal, "netlist", lambda *given: deck(*given).replace("ac dec 20 ", "ac dec 10 "))
    with pytest.raises(ideal.IdealError, match="holds 41 points"):
        ideal.simulate(multi_output(prototype("butterworth", 2)).graph, SCALE, ideal.standard_sweep(SCALE),
                       tmp_path)


def test_missing_raw_fails(tmp_path: Path) -> None:
    with pytest.raises(ideal.IdealError, match="no raw file"):
        ideal.read(tmp_path / ideal.RAW, ["v0"])


def test_garbled_raw_fails(tmp_path: Path) -> None:
    path = tmp_path / ideal.RAW
    path.write_text("Title: garbled\nNo. Points: 3\n\x00\x01")
    with pytest.raises(ideal.IdealError):
        ideal.read(path, ["v0"])


def test_missing_node_vector_fails(tmp_path: Path) -> None:
    graph = multi_output(prototype("butterworth", 2)).graph
    ideal.simulate(graph, SCALE, ideal.standard_sweep(SCALE), tmp_path)
    assert set(ideal.read(tmp_path / ideal.RAW, graph.nodes).values) == {"v0", "v1", "v2"}

    with pytest.raises(ideal.IdealError, match="no vector v\\(v9\\)"):
        ideal.read(tmp_path / ideal.RAW, ["v0", "v9"])


# ---- Comparison -------------------------------------------------------------

TARGET      = prototype("butterworth", 3)
FREQUENCIES = np.geomspace(0.01, 100, 81) * SCALE.f0_hz


def with_errors(db: dict[int, float] | None = None, deg: dict[int, float] | None = None,
                target: Target = TARGET) -> np.ndarray:
    """The exact response with planted dB and phase errors at chosen points."""
    values = target(1j * FREQUENCIES / SCALE.f0_hz)
    for i, e in (db or {}).items():
        values[i] *= 10 ** (e / 20)
    for i, e in (deg or {}).items():
        values[i] *= np.exp(1j * math.radians(e))
    return values


def test_compare_exact() -> None:
    found = ideal.compare(TARGET, SCALE, FREQUENCIES, with_errors())
    assert abs(found.db) < 1e-12 and abs(found.deg) < 1e-12
    assert found.compared == FREQUENCIES.size
    assert ideal.misses({"v0": found}) == []


@pytest.mark.parametrize("factor, missed", [(1.01, 1), (0.99, 0)])
def test_compare_db_tolerance(factor: float, missed: int) -> None:
    found = ideal.compare(TARGET, SCALE, FREQUENCIES, with_errors(db={40: factor * ideal.TOLERANCE_DB}))
    assert found.db == pytest.approx(factor * ideal.TOLERANCE_DB, rel=1e-6)
    assert len(ideal.misses({"v0": found})) == missed


@pytest.mark.parametrize("factor, missed", [(1.01, 1), (0.99, 0)])
def test_compare_phase_tolerance(factor: float, missed: int) -> None:
    found = ideal.compare(TARGET, SCALE, FREQUENCIES, with_errors(deg={40: -factor * ideal.TOLERANCE_DEG}))
    assert found.deg == pytest.approx(-factor * ideal.TOLERANCE_DEG, rel=1e-6)
    assert len(ideal.misses({"v0": found})) == missed


@pytest.mark.parametrize("first, second", [(5e-4, -8e-4), (-8e-4, 5e-4)])
def test_compare_takes_the_worst(first: float, second: float) -> None:
    found = ideal.compare(TARGET, SCALE, FREQUENCIES, with_errors(db={10: first, 60: second},
                                                                  deg={10: 10 * first, 60: 10 * second}))
    at = FREQUENCIES[10] if abs(first) > abs(second) else FREQUENCIES[60]
    assert (found.db, found.db_hz) == (pytest.approx(-8e-4, rel=1e-6), at)
    assert (found.deg, found.deg_hz) == (pytest.approx(-8e-3, rel=1e-6), at)


def test_misses_take_the_worst_node() -> None:
    found = {"v0": ideal.compare(TARGET, SCALE, FREQUENCIES, with_errors(db={5: 2e-3})),
             "v1": ideal.compare(TARGET, SCALE, FREQUENCIES, with_errors(deg={70: 0.5}))}
    missed = ideal.misses(found)
    assert len(missed) == 2
    assert missed[0].startswith("v0: +0.002 dB") and missed[1].startswith("v1: +0.5 degrees")


@pytest.mark.parametrize("frequencies, values", [
    (np.array([]), np.array([])),
    (FREQUENCIES, np.where(np.arange(81) == 7, np.nan, with_errors())),
    (np.where(np.arange(81) == 7, np.nan, FREQUENCIES), with_errors()),
    (FREQUENCIES[:-1], with_errors()),
    (FREQUENCIES[:49], with_errors()[:49]),
    (FREQUENCIES[::-1], with_errors()[::-1]),
    (FREQUENCIES - FREQUENCIES[0], with_errors()),
    (FREQUENCIES, np.zeros(81, complex)),
], ids=["empty", "nan value", "nan frequency", "lengths differ", "49 points", "decreasing", "zero frequency",
        "zero values"])
def test_compare_refuses_garbled(frequencies: np.ndarray, values: np.ndarray) -> None:
    with pytest.raises(ideal.IdealError):
        ideal.compare(TARGET, SCALE, frequencies, values)


def test_misses_refuse_nothing_and_nan() -> None:
    with pytest.raises(ideal.IdealError):
        ideal.misses({})
    nan = ideal.Agreement(math.nan, 1e6, math.nan, 1e6, 81)
    assert len(ideal.misses({"v0": nan})) == 2


def test_floor_leaves_out_only_what_both_lack() -> None:
    sixth = prototype("butterworth", 6)
    exact = with_errors(target=sixth)
    assert abs(exact[-1]) < 10 ** (ideal.FLOOR_DB / 20)

    # both below the floor: left out
    found = ideal.compare(sixth, SCALE, FREQUENCIES, np.where(np.arange(81) == 80, 1.5 * exact, exact))
    assert abs(found.db) < 1e-12 and found.compared < FREQUENCIES.size

    # the simulation above it: compared
    found = ideal.compare(sixth, SCALE, FREQUENCIES, np.where(np.arange(81) == 80, 1e-6, exact))
    assert found.db > 100 and found.db_hz == FREQUENCIES[-1]

    # too few points above it
    far = FREQUENCIES * 1e3
    with pytest.raises(ideal.IdealError, match="points lie above"):
        ideal.compare(sixth, SCALE, far, sixth(1j * far / SCALE.f0_hz))


# ---- Crossing ---------------------------------------------------------------

STEPS = np.array([1.0, 2.0, 3.0, 4.0])


def test_crossing_between_points() -> None:
    assert ideal.crossing(STEPS, [-1.0, -2.999, -3.001, -5.0], -3.0) == pytest.approx(2.5)
    assert ideal.crossing(STEPS, [-1.0, -2.0, -6.0, -7.0], -3.0) == pytest.approx(2.25)


def test_crossing_on_a_point() -> None:
    assert ideal.crossing(STEPS, [-1.0, -3.0, -4.0, -5.0], -3.0) == 2.0

    # touching the level and rising again is no crossing
    assert ideal.crossing(STEPS, [-1.0, -3.0, -1.0, -5.0], -3.0) == pytest.approx(3.5)


def test_crossing_takes_the_first() -> None:
    assert ideal.crossing(STEPS, [0.0, -4.0, 0.0, -6.0], -3.0) == pytest.approx(1.75)
    assert ideal.crossing(STEPS, [0.0, 0.0, -6.0, -4.0], -3.0) == pytest.approx(2.5)


@pytest.mark.parametrize("db", [[-1.0, -2.0, -2.9, -2.999], [-3.001, -4.0, -5.0, -6.0],
                                [-5.0, -4.0, -3.5, -2.0]], ids=["above", "below", "rising"])
def test_crossing_missing_fails(db: list[float]) -> None:
    with pytest.raises(ideal.IdealError, match="does not fall through"):
        ideal.crossing(STEPS, db, -3.0)


@pytest.mark.parametrize("frequencies, db, level", [
    ([], [], -3.0),
    ([1.0], [-1.0], -3.0),
    (STEPS, [-1.0, math.nan, -4.0, -5.0], -3.0),
    (STEPS, [-1.0, -2.0, -4.0], -3.0),
    (STEPS[::-1], [-1.0, -2.0, -4.0, -5.0], -3.0),
    (STEPS, [-1.0, -2.0, -4.0, -5.0], math.nan),
    (STEPS, np.array([-1.0, -2.0, -4.0, -5.0]) + 0j, -3.0),
], ids=["empty", "one point", "nan", "lengths differ", "decreasing", "nan level", "complex"])
def test_crossing_refuses_garbled(frequencies: object, db: object, level: float) -> None:
    with pytest.raises(ideal.IdealError):
        ideal.crossing(frequencies, db, level)
