# -----------------------------------------------------------------------------
# test_sizing.py  Sizing figures against hand calculations and ngspice
# -----------------------------------------------------------------------------
from __future__ import annotations

import difflib
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from conftest import PENDING, read_pending, sized_afresh
from errflf.gmid import sweep, table
from errflf.report import compare
from errflf.gmid.table import TableError
from errflf.sim import corners, ngspice
from errflf.sizing import bias, caps, design, models, ota, sizes
from errflf.sizing.bias import CoreState, Ladder
from errflf.sizing.models import Devices, SizingError, Unit
from errflf.sizing.predict import Budget, Figures, Prediction, check_current
from errflf.sizing.sizes import SizesError
from errflf.sizing.summing import Summing
from errflf.synthesis.flf import Graph, Output, Scale

ROOT    = Path(__file__).resolve().parent.parent
TABLES  = ROOT / "build" / "gmid"
SPEC    = ROOT / "specs" / "flf3.toml"
LIMITS  = ROOT / "signoff" / "flf3.limits.toml"
COMMAND = "errflf size specs/flf3.toml"

CORNER  = "tt"
TEMP    = 27.0
VCM     = 0.9
LVT     = "sky130_fd_pr__nfet_01v8_lvt"
PAIR    = Unit(LVT, 1.0, 4.0)
PLOAD   = Unit(ota.PFET, 4.0, 2.0)
NLOAD   = Unit(ota.NFET, 2.0, 2.0)
TAIL    = Unit(ota.NFET, 2.0, 1.0)
LADDER  = Unit(bias.RES, 1.41, 2.87)

# integrator of 3 fingers a side on a 2.6 uA tail
INT_FINGERS = 3
INT_TAIL_A  = 2.6e-6
# ota_se of 8 fingers a side, 3.4 uA under each, Rs near 2/gm1
SE_FINGERS  = 8
SE_SIDE_A   = 3.4e-6
SE_RS_OHM   = 40e3

STEP_V      = 5e-3                  # gate step either side of VCM in the ngspice run


@pytest.fixture(scope="module")
def tables() -> Path:
    if not (TABLES / sweep.INDEX).is_file():
        pytest.fail(f"{TABLES} holds no gm/ID tables; build them with `make tables`", pytrace=False)
    return TABLES


@pytest.fixture(scope="module")
def typical(tables: Path) -> Devices:
    return Devices(tables, CORNER, TEMP)


@pytest.fixture(scope="module")
def integrator(typical: Devices) -> ota.IntegratorState:
    sz = ota.Integrator(PAIR, INT_FINGERS, TAIL, 2 * INT_FINGERS, PLOAD, NLOAD)
    return ota.integrator(sz, typical, INT_TAIL_A, VCM)


@pytest.fixture(scope="module")
def single(typical: Devices) -> ota.SingleState:
    sz = ota.Single(PAIR, SE_FINGERS, TAIL, SE_FINGERS, Ladder(LADDER, 37), PLOAD, 4, NLOAD, 4)
    return ota.single_at(sz, typical, SE_SIDE_A, SE_RS_OHM, VCM)


def figures_of(integrator: ota.IntegratorState, single: ota.SingleState, vcm_ua: float = 1.5) -> Figures:
    core = CoreState(current=1.28e-6, resistance=53e3, m1_vgs=0.6, m2_vsb=0.07, density=0.43e-6)
    nodes = {"c0": 6e-12, "c1": 3e-12, "c2": 1.5e-12}
    return Figures(CORNER, TEMP, 18, core, integrator, single, nodes, Summing(0.0, 0.0, 0.0, 0.0), vcm_ua, 0.5,
                   {VCM: 1.0}, VCM)


# ---- Pair source ------------------------------------------------------------

def test_pair_source_settles_below_a_top_in_deep_triode(tables: Path) -> None:
    """At the top of its range the source leaves the pair 50 mV of VDS, where no VGS of the
    table carries 2.69 uA, so the source settles lower, where one does."""
    devices = Devices(tables, "ss_rlow_clow", 85.0)
    found = models.source(devices, PAIR, 1, 2.69e-6, VCM, 0.5638)
    assert found.point.vgs + found.vsb == pytest.approx(VCM, abs=1e-3)
    assert 0.05 < found.vsb < 0.2
    with pytest.raises(SizingError, match="falls below ground"):
        models.source(devices, PAIR, 1, 8e-6, VCM, 0.5638)


# ---- Zeros ------------------------------------------------------------------

def _zeros(typical: Devices):
    rules = design.rules(SPEC, LIMITS)
    array = caps.size(rules.c1_f)
    ratios = {rules.typical: {n: rules.extracted.ratio(n, rules.cap_levels[rules.typical]) for n in caps.NETS}}
    ladder = bias.Ladder(models.Unit(design.RES, 1.41, 3.64), 25)
    return rules, array, ratios, ladder


def _ladder_ohms(typical: Devices, ladder: dict, code: int) -> float:
    """The open segments of a zeros ladder at a code, the fixed one always open."""
    ohms = 0.0
    for segment, (unit, parallel) in ladder.items():
        if segment == "fixed" or not code >> int(segment[3:]) & 1:
            ohms += typical.resistance(unit.w, unit.l) / parallel
    return ohms


def _open_lsbs(ladder, code: int, gain: float) -> float:
    """The zeros ladder's LSB count at a code: the bias ladder's fixed count, the midpoint of
    any bits that the ladder leaves out, and each open bit segment's count times gain."""
    lower = sum(2 ** b for b in range(5) if b not in design.ZERO_BITS) / 2
    return ladder.fixed + lower + gain * sum(2 ** b for b in design.ZERO_BITS if not code >> b & 1)


def test_zero_of_each_integrating_capacitor_at_its_multiple_of_f0(typical: Devices) -> None:
    """Each ladder's LSB is the one that would put the zero at ZERO_OVER_F0 times f0 at the
    nominal code without the bit gain, within the resistor's grid and the capacitance's
    rounding."""
    rules, array, ratios, ladder = _zeros(typical)
    found = design.zeros_for(rules, typical, array, ratios, ladder, 19)
    plain = _open_lsbs(ladder, 19, 1.0) / _open_lsbs(ladder, 19, design.ZERO_BIT_GAIN)
    assert sorted(found) == sorted(array.units)
    for name, units in array.units.items():
        assert sorted(found[name]) == sorted(["fixed", *(f"bit{b}" for b in design.ZERO_BITS)])
        farads = units * typical.capacitance(array.side_um, array.side_um) * ratios[rules.typical][name]
        zero = 1 / (2 * math.pi * _ladder_ohms(typical, found[name], 19) * farads)
        assert zero == pytest.approx(design.ZERO_OVER_F0 * rules.f0_hz * plain, rel=0.015), name


@pytest.mark.parametrize("code", [0, 7, 8, 24, 31])
def test_zeros_follow_the_bias_ladder_over_the_codes(typical: Devices, code: int) -> None:
    """The zero over gm, the bias ladder's LSB count over the zeros ladder's resistance, at a
    code over its value at the top code follows the segments' LSB counts within 2 %."""
    rules, array, ratios, ladder = _zeros(typical)
    found = design.zeros_for(rules, typical, array, ratios, ladder, 19)
    gain = design.ZERO_BIT_GAIN
    exact = (ladder.lsb_count(code) / _open_lsbs(ladder, code, gain)) / (ladder.lsb_count(31) / _open_lsbs(ladder, 31, gain))
    for name in array.units:
        top = ladder.lsb_count(31) / _ladder_ohms(typical, found[name], 31)
        ratio = ladder.lsb_count(code) / _ladder_ohms(typical, found[name], code) / top
        assert ratio == pytest.approx(exact, rel=0.02), (name, code)
        # the low codes take the zero lower, the top codes keep it
        if code == 0:
            assert ratio < 0.92, name
    # at the top code the zeros move up by nearly the bias ladder's own ratio, not by none
    for name in array.units:
        assert _ladder_ohms(typical, found[name], 31) / _ladder_ohms(typical, found[name], 19) < 0.75


def test_each_segment_is_drawn_at_least_the_shortest_unit_long(typical: Devices) -> None:
    rules, array, ratios, ladder = _zeros(typical)
    found = design.zeros_for(rules, typical, array, ratios, ladder, 19)
    for segments in found.values():
        for unit, parallel in segments.values():
            assert unit.l >= design.LADDER_L_MIN_UM and unit.w in design.ZERO_WIDTHS_UM and parallel >= 1


@pytest.mark.parametrize("code", [-1, 32])
def test_a_code_outside_the_trim_has_no_ladders(typical: Devices, code: int) -> None:
    rules, array, ratios, ladder = _zeros(typical)
    with pytest.raises(SizingError, match="outside 0 to 31"):
        design.zeros_for(rules, typical, array, ratios, ladder, code)


def test_a_segment_that_needs_too_many_resistors_in_parallel_fails(typical: Devices) -> None:
    """A few ohms would take more 1.41 um units of 2 um than ZERO_PARALLEL_MAX."""
    with pytest.raises(SizingError, match="more than 8"):
        design._drawn(typical, 50.0)


# ---- gm and branch currents -------------------------------------------------

def pair_finger(folder: Path, drain: float, source: float, current: float) -> dict[str, float]:
    """One pair finger with its source fed by the tail current, and three at a held source."""
    typical = corners.corner(LIMITS, CORNER)
    lines = [f"* {LVT} pair finger at VCM",
             corners.header(typical, TEMP).rstrip("\n"),
             ".option seed=1",
             f"Vdt dt 0 {drain:.6f}",
             f"Vgt gt 0 {VCM:.6f}",
             f"It  st 0 {current:.6e}",
             f"Xt  dt gt st 0 {LVT} w={PAIR.w:g} l={PAIR.l:g}",
             f"Vs  s 0 {source:.6f}"]
    steps = {"below": -STEP_V, "centre": 0.0, "above": STEP_V}
    for name, step in steps.items():
        lines += [f"Vd{name} d{name} 0 {drain:.6f}",
                  f"Vg{name} g{name} 0 {VCM + step:.6f}",
                  f"X{name} d{name} g{name} s 0 {LVT} w={PAIR.w:g} l={PAIR.l:g}"]
    lines += [".control", "set num_threads=1", "option numdgt=12", "op",
              "let settled = v(st)", "print settled"]
    for name in steps:
        lines += [f"let {name} = abs(i(vd{name}))", f"print {name}"]
    lines += [".endc", ".end", ""]
    return ngspice.run("\n".join(lines), folder, ["settled", *steps])


def test_integrator_gm_against_table_and_ngspice(tables: Path, integrator: ota.IntegratorState,
                                                 tmp_path: Path) -> None:
    side = INT_TAIL_A / 2
    pair = integrator.pair
    assert pair.current == pytest.approx(side, rel=1e-12)

    # gm = (gm/ID at the side's density) x ID of one side x the mean gain of the two mirror paths
    curve = table.load(tables, LVT, CORNER, TEMP).curve(PAIR.l, PAIR.w, pair.vsb, pair.vds)
    looked_up = curve.by_density(side / (INT_FINGERS * PAIR.w)).gm_id * side
    po, no = integrator.outputs
    gain = (po.current + no.current) / (2 * side)
    assert pair.gm == pytest.approx(looked_up, rel=1e-9)
    assert integrator.gm == pytest.approx(looked_up * gain, rel=1e-9)
    assert gain == pytest.approx(1.0, abs=0.05)

    # gm = fingers x (ID(VCM + 5 mV) - ID(VCM - 5 mV)) / 10 mV of one finger in ngspice
    drain = pair.vds + pair.vsb
    run = pair_finger(tmp_path / "pair", drain, pair.vsb, side / INT_FINGERS)
    gm_run = INT_FINGERS * (run["above"] - run["below"]) / (2 * STEP_V)
    print(f"source {pair.vsb:.4f} V against {run['settled']:.4f} V in ngspice, "
          f"gm {pair.gm * 1e6:.3f} uS against {gm_run * 1e6:.3f} uS")
    assert run["settled"] == pytest.approx(pair.vsb, abs=3e-3)
    assert run["centre"] == pytest.approx(side / INT_FINGERS, rel=0.03)
    assert pair.gm == pytest.approx(gm_run, rel=0.03)


def test_branch_currents(integrator: ota.IntegratorState, single: ota.SingleState) -> None:
    # each output branch copies a 1.3 uA side through its mirror, within a few percent
    for branch in (integrator.sourced, integrator.sunk):
        assert branch == pytest.approx(INT_TAIL_A / 2, rel=0.05)

    # 2.6 tail + both branches + both again at k = 0.5, about 6.5 uA
    assert integrator.idd(0.5) == pytest.approx(INT_TAIL_A + 1.5 * (integrator.sourced + integrator.sunk), rel=1e-12)
    assert integrator.idd(0.5) == pytest.approx(6.5e-6, rel=0.03)
    # 2.6 + 2.6 + 2.6 at k = 1, about 7.8 uA
    assert integrator.idd(1.0) == pytest.approx(7.8e-6, rel=0.03)

    # 0.5 x (2 x 3.4 tails + two branches of about 3.4), about 6.8 uA
    assert single.idd(0.5) == pytest.approx(0.5 * (2 * SE_SIDE_A + single.sourced + single.sunk), rel=1e-12)
    assert single.idd(0.5) == pytest.approx(6.8e-6, rel=0.05)
    assert single.side == SE_SIDE_A


# ---- Cut-off, rho and settling ----------------------------------------------

def test_f0_and_cutoff(integrator: ota.IntegratorState, single: ota.SingleState) -> None:
    found = figures_of(integrator, single)

    # f0 = gm / (2 pi 3 pF)
    assert found.f0_hz == pytest.approx(integrator.gm / (2 * math.pi * 3e-12), rel=1e-12)
    assert found.rho == pytest.approx(single.gm / integrator.gm, rel=1e-12)
    assert found.lp_f3db_hz == pytest.approx(found.f0_hz * models.cutoff_ratio(found.rho), rel=1e-9)

    # Butterworth, |D(jx)|^2 = x^6 + 1 = 2 at x = 1
    assert models.cutoff_ratio(1.0) == pytest.approx(1.0, abs=1e-9)

    # |D(jx)|^2 = 2 rho^2 gives u^3 + (4 - 4 rho) u - rho^2 = 0 in u = x^2
    rho = 0.5
    roots = np.roots([1.0, 0.0, 4 - 4 * rho, -rho * rho])
    u = [r.real for r in roots if abs(r.imag) < 1e-12 and r.real > 0]
    assert len(u) == 1
    print(f"cutoff_ratio(0.5) = {models.cutoff_ratio(rho):.6f} against {math.sqrt(u[0]):.6f}")
    assert models.cutoff_ratio(rho) == pytest.approx(math.sqrt(u[0]), rel=1e-6)

    with pytest.raises(SizingError):
        models.cutoff_ratio(0.0)


def test_split_gm_between_its_bounds(typical: Devices, single: ota.SingleState) -> None:
    pair = single.pair
    plain = 1 / (1 / single.gm1 + SE_RS_OHM / 2)

    # n = 1 + gmb/gm, gmb from ID at VSB +/- 50 mV and the same VGS
    step = 0.05
    above = typical.curve(PAIR, pair.vsb + step, pair.vds).by_vgs(pair.vgs).id
    below = typical.curve(PAIR, pair.vsb - step, pair.vds).by_vgs(pair.vgs).id
    n = 1 + (math.log(below) - math.log(above)) / (2 * step) / pair.point.gm_id
    body = 1 / (1 / single.gm1 + n * SE_RS_OHM / 2)
    print(f"split gm {single.gm * 1e6:.3f} uS, 1/(1/gm1 + Rs/2) {plain * 1e6:.3f} uS, "
          f"with n = {n:.3f} {body * 1e6:.3f} uS")

    assert single.rs == SE_RS_OHM
    assert 0.97 * body <= single.gm <= 1.001 * plain
    assert single.gm == pytest.approx(plain, rel=0.15)
    assert single.gm != pytest.approx(2 * plain, rel=0.3)


def test_settling_of_butterworth() -> None:
    # step of 1/((s + 1)(s^2 + s + 1)) is 1 - e^-t - (2/sqrt 3) e^(-t/2) sin(sqrt(3) t / 2)
    t = np.linspace(0.0, 40.0, 400001)
    y = 1 - np.exp(-t) - 2 / math.sqrt(3) * np.exp(-t / 2) * np.sin(math.sqrt(3) * t / 2)
    closed = t[np.flatnonzero(np.abs(y - 1) > 0.01)[-1] + 1]

    found = models.settling(1.0)
    print(f"settling to 1 % at 1 MHz: {found / (2 * math.pi * 1e6) * 1e6:.4f} us, closed form {closed:.4f}")
    assert found / (2 * math.pi * 1e6) == pytest.approx(1.50e-6, rel=0.02)
    assert found == pytest.approx(closed, rel=1e-3)


# ---- Noise ------------------------------------------------------------------

def test_noise_of_one_integrator() -> None:
    graph = Graph("one integrator")
    graph.ota("a", "v0", 1, 1, [Output("v0", -1)])
    graph.capacitor("C0", "v0", 1)
    scale = Scale(1e6, 1e-12)
    factor, temp, band = 3.0, 85.0, (1e3, 10e6)

    # factor kT/C (2/pi)(atan(f2/fc) - atan(f1/fc)), fc = gm / (2 pi C) = 1 MHz
    kt_c = caps.BOLTZMANN * (temp + 273.15) / scale.c_unit_f
    share = 2 / math.pi * (math.atan(band[1] / 1e6) - math.atan(band[0] / 1e6))
    power = caps.output_noise(graph, scale, "v0", factor, temp, band) ** 2
    print(f"{math.sqrt(power) * 1e6:.3f} uV rms against {math.sqrt(factor * kt_c * share) * 1e6:.3f} uV")
    assert power == pytest.approx(factor * kt_c * share, rel=0.01)


# ---- Supply current ---------------------------------------------------------

def test_total_is_the_sum_of_its_parts(integrator: ota.IntegratorState, single: ota.SingleState) -> None:
    found = figures_of(integrator, single)

    # 3 integrators, 2 ota_se, 3 x 1.28 bias, 1.5 VCM, in uA, about 38.4 in all
    parts = {"integrators": 3 * integrator.idd(0.5) * 1e6, "ota_se": 2 * single.idd(0.5) * 1e6, "bias": 3.84,
             "vcm": 1.5}
    assert found.currents_ua.keys() == parts.keys()
    for name, value in parts.items():
        assert found.currents_ua[name] == pytest.approx(value, rel=1e-9), name
    assert found.total_ua == pytest.approx(sum(parts.values()), rel=1e-9)
    assert found.total_ua == pytest.approx(38.44, rel=0.03)


def spec_budget() -> Budget:
    return design.rules(SPEC, LIMITS).budget


def test_current_rule_on_the_worst_total() -> None:
    budget = spec_budget()
    typical = (CORNER, TEMP)
    over = {typical: 0.5 * budget.typical_ua, ("ss_rhigh_chigh", 85.0): 1.01 * budget.worst_ua}
    under = {typical: 0.5 * budget.typical_ua, ("ss_rhigh_chigh", 85.0): 0.99 * budget.worst_ua}

    with pytest.raises(SizingError) as refused:
        check_current(over, budget, typical)
    assert f"worst-case budget of {budget.worst_ua:g} uA" in str(refused.value)
    assert "ss_rhigh_chigh, 85 C" in str(refused.value)
    check_current(under, budget, typical)


def test_current_rule_on_the_typical_total() -> None:
    budget = spec_budget()
    typical = (CORNER, TEMP)
    hot = ("ff_rhigh_chigh", 85.0)

    with pytest.raises(SizingError) as refused:
        check_current({typical: 1.01 * budget.typical_ua, hot: 0.9 * budget.worst_ua}, budget, typical)
    assert f"budget of {budget.typical_ua:g} uA" in str(refused.value)
    assert "tt, 27 C" in str(refused.value)
    check_current({typical: 0.99 * budget.typical_ua, hot: 0.9 * budget.worst_ua}, budget, typical)

    with pytest.raises(SizingError, match="no tt, 27 C figure"):
        check_current({hot: 1.0}, budget, typical)


def test_worst_is_found_in_either_order(integrator: ota.IntegratorState, single: ota.SingleState) -> None:
    budget = Budget(38.0, 70.0)
    totals = [(("tt", 27.0), 30.0), (("ff_rhigh_chigh", -40.0), 72.0), (("ss_rhigh_chigh", 85.0), 75.0)]
    for order in (totals, totals[::-1]):
        with pytest.raises(SizingError, match=r"at ss_rhigh_chigh, 85 C is predicted at 75\.00 uA"):
            check_current(dict(order), budget, ("tt", 27.0))

    base = figures_of(integrator, single)
    at = {("tt", 27.0): 1.5, ("ss_rhigh_chigh", 85.0): 9.0, ("ff_rlow_clow", -40.0): 0.5}
    rows = [(key, replace(base, corner=key[0], temp_c=key[1], vcm_ua=vcm)) for key, vcm in at.items()]
    for order in (rows, rows[::-1]):
        prediction = Prediction(at=dict(order))
        high = prediction.worst(lambda f: f.total_ua)
        low = prediction.worst(lambda f: f.total_ua, highest=False)
        assert (high.corner, high.temp_c) == ("ss_rhigh_chigh", 85.0)
        assert (low.corner, low.temp_c) == ("ff_rlow_clow", -40.0)

    with pytest.raises(SizingError, match="no corner"):
        Prediction().worst(lambda f: f.total_ua)


# ---- Trim ladder ------------------------------------------------------------

def test_ladder_segments() -> None:
    for fixed in (1, 2, 3, 4, 5, 6, 7, 37):
        ladder = Ladder(LADDER, fixed)
        segments = ladder.segments()
        bits = {s.bit: s for s in segments if s.bit is not None}
        assert sorted(bits) == list(range(bias.BITS))
        for bit, segment in bits.items():
            assert segment.lsb == 2 ** bit, segment.name

        for code in range(bias.CODES):
            kept = sum(s.lsb for s in segments if s.bit is None or not code >> s.bit & 1)
            assert kept == ladder.lsb_count(code), (fixed, code)
        assert ladder.lsb_count(0) == fixed + 31
        assert ladder.lsb_count(31) == fixed

    ladder = Ladder(LADDER, 37)
    for code in (-1, 32):
        with pytest.raises(SizingError, match=f"trim code {code}"):
            ladder.lsb_count(code)


def test_ladder_resistance(typical: Devices) -> None:
    # a unit is four LSB, so code 0 is (37 + 31) / 4 units
    unit = typical.resistance(LADDER.w, LADDER.l)
    ladder = Ladder(LADDER, 37)
    assert ladder.resistance(typical, 0) == pytest.approx(17 * unit, rel=1e-12)
    assert ladder.resistance(typical, 31) == pytest.approx(37 / 4 * unit, rel=1e-12)


# ---- Body tc of res_xhigh_po ------------------------------------------------

def test_body_tc_from_the_kit(tables: Path) -> None:
    # tc1 = -1.47e-3 - 5e-7 x rs, rs = 2000 typical, 2300 high and 1700 low
    typical, high = models.body_tc("typical"), models.body_tc("high")
    assert typical.tc1 == pytest.approx(-2.47e-3, rel=1e-9)
    assert high.tc1 == pytest.approx(-2.62e-3, rel=1e-9)
    assert models.body_tc("low").tc1 == pytest.approx(-2.32e-3, rel=1e-9)
    assert (typical.tc2, typical.tnom, typical.length_cut) == (2.7e-6, 25.0, 0.0592)
    with pytest.raises(SizingError, match="res level"):
        models.body_tc("nominal")

    def factor(temp: float) -> float:
        return 1 - 2.47e-3 * (temp - 25) + 2.7e-6 * (temp - 25) ** 2

    simulated = {t: Devices(tables, CORNER, t) for t in (27.0, 85.0)}
    silicon = {t: Devices(tables, CORNER, t, typical) for t in (27.0, 85.0)}
    for w, l in ((0.35, 30.0), (LADDER.w, LADDER.l)):
        cold, hot = simulated[27.0].resistance(w, l), simulated[85.0].resistance(w, l)
        # R(85)/R(27) = Rsim(85)/Rsim(27) + share (f(85) - f(27)), share = b (l - 0.0592) / R
        per_um = simulated[27.0].resistance(w, 2.0) - simulated[27.0].resistance(w, 1.0)
        share = per_um * (l - 0.0592) / cold
        hand = hot / cold + share * (factor(85.0) - factor(27.0))
        ratio = silicon[85.0].resistance(w, l) / silicon[27.0].resistance(w, l)
        print(f"res_xhigh_po {w:g} x {l:g} um: R(85)/R(27) {ratio:.4f}, hand {hand:.4f}, body share {share:.3f}")
        assert ratio == pytest.approx(hand, rel=0.01)


# ---- Refused inputs ---------------------------------------------------------

def test_missing_tables_name_the_sweep(tmp_path: Path) -> None:
    rules = design.rules(SPEC, LIMITS)
    with pytest.raises((TableError, SizingError), match=r"python3 -m errflf\.gmid\.sweep"):
        design.size(rules, tmp_path / "none")


def test_unknown_corner_and_device(typical: Devices, tables: Path, tmp_path: Path) -> None:
    with pytest.raises(TableError, match="no corner 'sf'"):
        Devices(tables, "sf", TEMP).resistance(0.35, 4.0)
    with pytest.raises(TableError, match="nokit"):
        typical.at(Unit("nokit_fd_pr__nfet_01v8", 1.0, 2.0), 1, 1e-6, 0.9)

    # limits whose tt corner is renamed sf
    text = LIMITS.read_text()
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace('name = "tt"\nprocess = "tt"', 'name = "sf"\nprocess = "sf"'))
    assert limits.read_text() != text
    with pytest.raises(SizingError, match="holds 0 typical corners"):
        design.rules(SPEC, limits)


# rules that no table, array or core serves
UNSERVED = {
    "f0 50 MHz":     {"f0_hz": 50e6},
    "f0 1 kHz":      {"f0_hz": 1e3},
    "C1 100 pF":     {"c1_f": 100e-12},
    "trim x0.1-x10": {"trim_range": (0.1, 10.0)},
}


@pytest.mark.parametrize("change", UNSERVED.values(), ids=UNSERVED.keys())
def test_rules_the_sizing_cannot_serve(tables: Path, change: dict) -> None:
    rules = replace(design.rules(SPEC, LIMITS), **change)
    with pytest.raises(SizingError):
        design.size(rules, tables)


def test_spec_missing_budget_or_key(tmp_path: Path) -> None:
    text = SPEC.read_text()
    start, end = text.index("[budget]"), text.index("[trim]")
    cases = {"budget": (text[:start] + text[end:], r"\[budget\] section is missing"),
             "key":    (text.replace("total_ua_worst", "total_ua_hot"), "'total_ua_worst' is missing")}
    for name, (body, message) in cases.items():
        spec = tmp_path / f"{name}.toml"
        spec.write_text(body)
        with pytest.raises(SizingError, match=message):
            design.rules(spec, LIMITS)


def test_trim_centre_read_checked_or_f0(tmp_path: Path) -> None:
    text = SPEC.read_text()
    line = next(row for row in text.splitlines() if row.startswith("centre_mhz"))
    spec = tmp_path / "spec.toml"
    spec.write_text(text.replace(line, "centre_mhz = 1.29"))
    assert design.rules(spec, LIMITS).centre_hz == pytest.approx(1.29e6)
    spec.write_text(text.replace(line, ""))
    assert design.rules(spec, LIMITS).centre_hz == design.rules(spec, LIMITS).f0_hz
    cases = {"1.31": "lies outside the lp_f3db row", "0.69": "lies outside the lp_f3db row",
             '"fast"': "centre_mhz is 'fast', not a number"}
    for value, message in cases.items():
        spec.write_text(text.replace(line, f"centre_mhz = {value}"))
        with pytest.raises(SizingError, match=message):
            design.rules(spec, LIMITS)


def test_sizes_file_missing_or_garbled(tmp_path: Path) -> None:
    with pytest.raises(SizesError, match="is missing"):
        sizes.read(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[design\nk = 0.5\n")
    with pytest.raises(SizesError, match="is not TOML"):
        sizes.read(garbled)


# ---- The sizes file is current ----------------------------------------------

@pytest.fixture(scope="module")
def sized(tables: Path) -> design.Sized:
    # the tracking attempt that the sizes file names, sized as the session began
    return sized_afresh()


def test_sizes_file_is_current(sized: design.Sized) -> None:
    fresh = sizes.text(design.tables(sized), COMMAND)
    kept = sizes.PATH.read_text()
    changes = "".join(difflib.unified_diff(kept.splitlines(True), fresh.splitlines(True), "sizes.toml", "now"))
    assert fresh == kept, f"{sizes.PATH} is stale; run `{COMMAND}`\n{changes}"


def test_halved_tail_ratio(sized: design.Sized, typical: Devices) -> None:
    line = sized.prediction.at[(CORNER, TEMP, VCM)].core.current
    kept, halved = sized.design, compare.scaled_tails(sized.design, 0.5)
    assert halved.core.reference == 2 * kept.core.reference
    tails = [ota.fed_integrator(d.integrator, typical, d.core.reference, line, VCM).tail for d in (kept, halved)]
    assert tails[1] / tails[0] == pytest.approx(0.5, rel=0.02)
    with pytest.raises(SizingError, match=r"a tail ratio of x0\.4 needs 7\.5 line fingers"):
        compare.scaled_tails(sized.design, 0.4)


# ---- Predicted beside simulated ---------------------------------------------

def test_goal_just_past_fifteen_percent() -> None:
    inside = compare.Row("ota_do_gm_us", CORNER, TEMP, 18, 1.149, 1.0)
    outside = compare.Row("ota_do_gm_us", CORNER, TEMP, 18, 1.151, 1.0)
    under = compare.Row("ota_do_gm_us", CORNER, TEMP, 18, 0.849, 1.0)
    assert inside.met and not outside.met and not under.met
    assert outside.key == "errflf:sizing:ota_do_gm_us:tt:27C"


def test_worst_row_in_either_order() -> None:
    small = compare.Row("a", "tt", 27.0, 0, 1.02, 1.0)
    large = compare.Row("a", "ss_rhigh_chigh", 85.0, 30, 0.9, 1.0)
    assert compare.worst([small, large]) == large == compare.worst([large, small])
    with pytest.raises(ValueError):
        compare.worst([])
    with pytest.raises(ValueError):
        compare.Row("a", "tt", 27.0, 0, 1.0, 0.0).error


@pytest.fixture(scope="module")
def agreement(sized: design.Sized, tables: Path, tmp_path_factory: pytest.TempPathFactory) -> list[compare.Row]:
    return compare.agreement(sized, LIMITS, tables, tmp_path_factory.mktemp("agreement"), workers=2)


def test_predicted_beside_simulated(agreement: list[compare.Row]) -> None:
    # errflf:sizing:FIGURE:CORNER:TEMP rows are the cells', errflf:sizing:FIGURE:CORNER the block's
    listed = {k: r for k, r in read_pending(PENDING).items()
              if k.startswith("errflf:sizing:") and k.count(":") == 4}
    rows = {r.key: r for r in agreement}
    for r in agreement:
        print(f"{r.figure:22s} {r.corner:15s} {r.temp_c:5g} C  predicted {r.predicted:9.4g}  "
              f"simulated {r.simulated:9.4g}  {100 * r.error:+6.1f} %")
    unlisted = [f"{r.key} predicted {r.predicted:.4g} simulated {r.simulated:.4g}"
                for r in agreement if not r.met and r.key not in listed]
    stale = [k for k in listed if k not in rows or rows[k].met]
    assert not unlisted, "misses of the 15 % goal not in signoff/pending: " + "; ".join(unlisted)
    assert not stale, "rows in signoff/pending that meet the goal or name no figure: " + ", ".join(stale)
