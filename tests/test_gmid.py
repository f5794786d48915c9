# -----------------------------------------------------------------------------
# test_gmid.py  gm/ID tables, corners and passives against ngspice
# -----------------------------------------------------------------------------
from __future__ import annotations

import shutil
from pathlib import Path

import numpy as np
import pytest

from errflf.gmid import sweep, table
from errflf.gmid.table import TableError
from errflf.sim import corners, ngspice

ROOT     = Path(__file__).resolve().parent.parent
LIMITS   = ROOT / "signoff" / "flf3.limits.toml"
FIXTURES = Path(__file__).parent / "fixtures"
SLICE    = Path(__file__).parent / "cases" / "gmid"

CORNER   = "tt"
TEMP     = 27.0
STEP     = 5e-3                      # V either side of the bias
GM_MATCH = 0.02

# device, |VGS| in moderate inversion at L = 1 um, W = 2 um, VSB = 0, VDS = 0.9 V
POINTS   = [("nfet", 0.7), ("pfet", 1.1)]
MODELS   = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# device, |VGS|, |VSB| and |VDS| in saturation at L = 1 um, W = 2 um
CAP_POINTS = [("nfet", 0.75, 0.2, 0.9), ("pfet", 1.1, 0.4, 0.6)]
CAP_MATCH  = 0.02
AC_HZ      = 1e6
# ad, as in um^2 and pd, ps in um of one 2 um finger, as Magic extracts it
DIFFUSION  = "ad=0.58 as=0.58 pd=4.58 ps=4.58"


@pytest.fixture(scope="session")
def built(tmp_path_factory: pytest.TempPathFactory) -> Path:
    """Full-grid tables of one corner at one temperature, swept once per session."""
    out = tmp_path_factory.mktemp("gmid")
    sweep.sweep(LIMITS, out, corners=[CORNER], temps=[TEMP])
    return out


# ---- Second simulations -----------------------------------------------------

def drain_current(folder: Path, device: str, vgs: float) -> float:
    """|ID| of one finger from its own .op run, written apart from the sweep's deck."""
    def nodes(high: str, low: str) -> str:
        return f"{high} {low}" if device == "nfet" else f"{low} {high}"

    typical = corners.corner(LIMITS, CORNER)
    supply  = 0.0 if device == "nfet" else typical.vdd
    deck = "\n".join([f"* {device} operating point at |VGS| {vgs:g} V",
                      corners.header(typical, TEMP).rstrip("\n"),
                      ".option seed=1",
                      f"Vs  s 0 {supply:g}",
                      f"Vgs {nodes('g', 's')} {vgs:.6f}",
                      f"Vds {nodes('d', 's')} 0.9",
                      f"Vsb {nodes('s', 'b')} 0",
                      f"X1  d g s b {MODELS[device]} w=2 l=1",
                      ".control", "set num_threads=1", "option numdgt=12", "op",
                      "let drain = abs(i(vds))", "print drain", ".endc", ".end", ""])
    return ngspice.run(deck, folder / f"{device}_{vgs:.3f}", ["drain"])["drain"]


def ac_capacitance(folder: Path, device: str, vgs: float, vsb: float, vds: float, driven: str) -> float:
    """Farads of one finger from its own AC run, written apart from the sweep's deck.

    With "drain" driven, the drain node's capacitance to the held gate, source and body.
    With "source" driven, the gate-to-source capacitance read from the gate current.
    """
    typical = corners.corner(LIMITS, CORNER)
    sign    = 1 if device == "nfet" else -1
    body    = 0.0 if device == "nfet" else typical.vdd
    volts   = {"b": body, "s": body + sign * vsb, "g": body + sign * (vsb + vgs), "d": body + sign * (vsb + vds)}
    node    = {"drain": "d", "source": "s"}[driven]

    # The signs differ, since i(v) is minus the current into the device and a rising source
    # draws charge out of the gate.
    reading = {"drain":  f"let farads = -imag(i(vd)) / (2 * pi * {AC_HZ:g})",
               "source": f"let farads = imag(i(vg)) / (2 * pi * {AC_HZ:g})"}[driven]
    deck = "\n".join([f"* {device} {driven} driven at |VGS| {vgs:g} V, |VSB| {vsb:g} V, |VDS| {vds:g} V",
                      corners.header(typical, TEMP).rstrip("\n"),
                      ".option seed=1",
                      *[f"V{n}  {n} 0 dc {v:.6f}" + (" ac 1" if n == node else "") for n, v in volts.items()],
                      f"X1  d g s b {MODELS[device]} w=2 l=1 {DIFFUSION}",
                      ".control", "set num_threads=1", "option numdgt=12", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                      reading, "print farads", ".endc", ".end", ""])
    return ngspice.run(deck, folder / f"{device}_{driven}", ["farads"])["farads"]


def agrees(a: float, b: float, match: float = GM_MATCH) -> bool:
    return abs(a - b) <= match * abs(b)


@pytest.mark.parametrize("device, vgs", POINTS)
def test_gm_against_two_operating_points(built: Path, tmp_path: Path, device: str, vgs: float) -> None:
    above, below = drain_current(tmp_path, device, vgs + STEP), drain_current(tmp_path, device, vgs - STEP)
    gm_run = (above - below) / (2 * STEP)
    gm     = {d: table.load(built, d, CORNER, TEMP).curve(1, 2, 0, 0.9).by_vgs(vgs).gm for d in sweep.DEVICES}
    other  = "pfet" if device == "nfet" else "nfet"
    print(f"{device} |VGS| {vgs:g} V: table gm {gm[device] * 1e6:.3f} uS, difference of ID {gm_run * 1e6:.3f} uS")

    assert agrees(gm_run, gm[device])
    assert not agrees(gm_run, 2 * gm[device])
    assert not agrees(gm_run, gm[other])


@pytest.mark.parametrize("device, vgs, vsb, vds", CAP_POINTS)
def test_capacitances_against_ac_runs(built: Path, tmp_path: Path, device: str, vgs: float, vsb: float,
                                      vds: float) -> None:
    point  = table.load(built, device, CORNER, TEMP).curve(1, 2, vsb, vds).by_vgs(vgs)
    drain  = ac_capacitance(tmp_path, device, vgs, vsb, vds, "drain")
    source = ac_capacitance(tmp_path, device, vgs, vsb, vds, "source")
    print(f"{device} |VGS| {vgs:g} V, |VSB| {vsb:g} V, |VDS| {vds:g} V: "
          f"table cdd {point.cdd * 1e15:.4f} fF, AC drain {drain * 1e15:.4f} fF; "
          f"table cgs {point.cgs * 1e15:.4f} fF, AC source to gate {source * 1e15:.4f} fF")

    assert agrees(drain, point.cdd, CAP_MATCH)
    assert not agrees(drain, 2 * point.cdd, CAP_MATCH)
    assert not agrees(drain, point.cgs, CAP_MATCH)
    assert agrees(source, point.cgs, CAP_MATCH)
    assert not agrees(source, 2 * point.cgs, CAP_MATCH)
    assert not agrees(source, point.cdd, CAP_MATCH)


def test_slice_matches_a_fresh_sweep(built: Path) -> None:
    for device in sweep.DEVICES:
        kept, fresh = table.load(SLICE, device, CORNER, TEMP), table.load(built, device, CORNER, TEMP)
        for l in kept.l:
            for vsb in kept.vsb:
                for vds in kept.vds:
                    a, b = kept.curve(l, 2, vsb, vds), fresh.curve(l, 2, vsb, vds)
                    for q in sweep.QUANTITIES:
                        np.testing.assert_allclose(a.values[q], b.values[q], rtol=1e-6, err_msg=f"{device} {q}")


# ---- Lookups ----------------------------------------------------------------

@pytest.mark.parametrize("device", list(sweep.DEVICES))
@pytest.mark.parametrize("vds", [0.9, 0.5])
def test_gm_id_round_trip(device: str, vds: float) -> None:
    curve = table.load(SLICE, device, CORNER, TEMP).curve(2, 2, 0.1, vds)
    for x in (6.0, 10.0, 14.0):
        point = curve.by_gm_id(x)
        assert point.gm_id == pytest.approx(x, rel=1e-9)
        assert curve.by_vgs(point.vgs).gm_id == pytest.approx(x, rel=1e-9)
        assert curve.by_density(point.id_per_w).vgs == pytest.approx(point.vgs, abs=1e-9)


def test_lookups_outside_the_table_raise(built: Path) -> None:
    nfet  = table.load(built, "sky130_fd_pr__nfet_01v8", CORNER, TEMP)
    curve = nfet.curve(1, 2, 0, 0.9)
    ratio = curve.values["gm"] / curve.values["id"]
    with pytest.raises(TableError, match="outside"):
        curve.by_gm_id(1.01 * ratio.max())
    with pytest.raises(TableError, match="outside"):
        curve.by_gm_id(0.99 * ratio.min())
    with pytest.raises(TableError, match="outside"):
        curve.by_density(1.01 * curve.values["id"][-1] / curve.w)
    with pytest.raises(TableError, match="not tabulated"):
        nfet.curve(0.7, 2, 0, 0.9)
    with pytest.raises(TableError, match="not tabulated"):
        nfet.curve(1, 3, 0, 0.9)
    with pytest.raises(TableError, match="VDS"):
        nfet.curve(1, 2, 0, nfet.vds[-1] + 0.1)
    with pytest.raises(TableError, match="VSB"):
        nfet.curve(1, 2, nfet.vsb[-1] + 0.1, 0.9)


def test_top_of_the_grid_within_its_match_is_taken() -> None:
    nfet = table.load(SLICE, "nfet", CORNER, TEMP)
    vsb, vds = float(nfet.vsb[-1]), float(nfet.vds[-1])
    top = nfet.curve(2, 2, vsb, vds)

    # exactly on the bound, the grid's own top point
    edge = nfet.curve(2, 2, vsb + table.GRID_MATCH, vds + table.GRID_MATCH)
    assert edge.values["id"] == pytest.approx(top.values["id"], rel=1e-12)
    with pytest.raises(TableError, match="outside"):
        nfet.curve(2, 2, vsb + 2 * table.GRID_MATCH, vds)


def test_gm_id_reached_twice_is_refused() -> None:
    # The pfet model's gm/ID rises again for a short stretch near threshold.
    curve = table.load(SLICE, "pfet", CORNER, TEMP).curve(2, 2, 0, 0.9)
    ratio = curve.values["gm"] / curve.values["id"]
    top   = int(np.argmax(ratio))
    rises = np.flatnonzero(np.diff(ratio[top:]) > 0) + top
    assert len(rises), "the slice's pfet curve no longer rises above its greatest gm/ID"
    k = rises[0]
    with pytest.raises(TableError, match="more than one VGS"):
        curve.by_gm_id((ratio[k] + ratio[k + 1]) / 2)


def test_missing_unknown_and_wrong_kit_tables(tmp_path: Path) -> None:
    with pytest.raises(TableError, match=r"python3 -m errflf\.gmid\.sweep --out"):
        table.load(tmp_path / "none", "nfet", CORNER, TEMP)
    with pytest.raises(TableError, match=f"its corners: {CORNER}"):
        table.load(SLICE, "nfet", "ss_rhigh_chigh", TEMP)
    with pytest.raises(TableError, match="no table at 30 C"):
        table.load(SLICE, "nfet", CORNER, 30.0)
    with pytest.raises(TableError, match="nokit"):
        table.load(SLICE, "nokit_fd_pr__nfet_01v8", CORNER, TEMP)


def test_tables_without_capacitances_are_refused(tmp_path: Path) -> None:
    name = sweep.fet_file("nfet", CORNER, TEMP)
    with np.load(SLICE / name) as data:
        arrays = {k: np.array(data[k]) for k in data.files}

    # a table from before cdd and cgs
    old = tmp_path / "old"
    shutil.copytree(SLICE, old)
    np.savez_compressed(old / name, **{k: v for k, v in arrays.items() if k not in ("cdd", "cgs")})
    with pytest.raises(TableError, match=r"holds no cdd, cgs; rebuild the tables with `make tables`"):
        table.load(old, "nfet", CORNER, TEMP)
    with pytest.raises(sweep.SweepError, match=r"holds no cdd, cgs; rebuild the tables with `make tables`"):
        sweep.write_slice(old, tmp_path / "slice")

    # zero and misshapen capacitances
    for label, cdd in (("zero", np.zeros_like(arrays["cdd"])), ("short", arrays["cdd"][..., :-1])):
        garbled = tmp_path / label
        shutil.copytree(SLICE, garbled)
        np.savez_compressed(garbled / name, **{**arrays, "cdd": cdd})
        with pytest.raises(TableError, match="not positive" if label == "zero" else "but cdd is"):
            table.load(garbled, "nfet", CORNER, TEMP)


# ---- Runner checks ----------------------------------------------------------

def test_short_or_nan_output_names_its_folder(tmp_path: Path) -> None:
    names = ["a", "b"]
    (tmp_path / "short.txt").write_text(" v-sweep a b\n 0 1 2\n")
    (tmp_path / "nan.txt").write_text(" v-sweep a b\n 0 1 2\n 1 nan 2\n")
    for name in ("short.txt", "nan.txt", "none.txt"):
        with pytest.raises(ngspice.SimError, match=str(tmp_path)):
            ngspice.columns(tmp_path / name, names, 2)


def test_refused_save_fails_the_run(tmp_path: Path) -> None:
    # ngspice keeps no vector of a save of more than 1000 and runs on
    vectors = " ".join(["v(a)"] * 1001)
    deck = f"* save of 1001 vectors\nV1 a 0 1\nR1 a 0 1k\n.control\nsave {vectors}\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimError, match="too many args"):
        ngspice.execute(deck, tmp_path / "save")


# ---- Corners ----------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss_rhigh_chigh", "ff_rlow_clow"])
def test_header_as_signoff_writes_it(name: str) -> None:
    written = (FIXTURES / f"signoff_models_{name}.sp").read_text().splitlines()
    assert corners.header(corners.corner(LIMITS, name), TEMP).splitlines() == written + [".temp 27"]


def test_unknown_corner_and_missing_model_file(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    with pytest.raises(corners.CornerError, match="its corners: tt, "):
        corners.corner(LIMITS, "sf")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(corners.CornerError, match="parameters_fet_tt.spice does not exist"):
        corners.header(corners.corner(LIMITS, CORNER), TEMP)


# ---- Passives ---------------------------------------------------------------

def test_resistance_law_and_a_second_run(built: Path, tmp_path: Path) -> None:
    with np.load(built / sweep.passive_file(CORNER, TEMP)) as data:
        simulated = dict(zip(data["res_l"], data["res"][0]))
    for l in (2.0, 16.0):
        assert table.resistance(built, CORNER, TEMP, 0.35, l) == pytest.approx(simulated[l], rel=sweep.RES_LAW)

    # an untabulated length and the larger MiM unit at another frequency
    deck = "\n".join(["* res_xhigh_po and cap_mim_m3_1",
                      corners.header(corners.corner(LIMITS, CORNER), TEMP).rstrip("\n"),
                      ".option seed=1",
                      "Vr r 0 0.1", "XR r 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=6",
                      "Vc c 0 dc 0 ac 1", "XC c 0 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2",
                      ".control", "set num_threads=1", "option numdgt=12", "op",
                      "let ohms = -0.1 / i(vr)", "print ohms", "ac lin 1 100k 100k",
                      "let farads = -imag(i(vc)) / (2 * pi * 100e3)", "print farads", ".endc", ".end", ""])
    run = ngspice.run(deck, tmp_path / "passive", ["ohms", "farads"])
    assert table.resistance(built, CORNER, TEMP, 0.35, 6.0) == pytest.approx(run["ohms"], rel=0.01)
    assert table.capacitance(built, CORNER, TEMP, 19.2, 19.2) == pytest.approx(run["farads"], rel=0.01)

    with pytest.raises(TableError, match="outside the tabulated span"):
        table.resistance(built, CORNER, TEMP, 0.35, 100.0)
    with pytest.raises(TableError, match="not tabulated"):
        table.resistance(built, CORNER, TEMP, 0.5, 9.0)
    with pytest.raises(TableError, match="no tabulated unit"):
        table.capacitance(built, CORNER, TEMP, 15.0, 15.0)
