# -----------------------------------------------------------------------------
# test_losses.py  Trim switches, HP node and trim ends of the sizing
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from errflf.gmid import sweep
from errflf.sim import corners, ngspice
from errflf.sizing import bias, design, models, predict, summing, switches
from errflf.sizing.bias import Core, Ladder
from errflf.sizing.models import Devices, SizingError, Unit
from errflf.sizing.switches import Switch

ROOT    = Path(__file__).resolve().parent.parent
TABLES  = ROOT / "build" / "gmid"
SPEC    = ROOT / "specs" / "flf3.toml"
LIMITS  = ROOT / "signoff" / "flf3.limits.toml"

SLOW    = ("ss_rhigh_chigh", -40.0)
TYPICAL = ("tt", 27.0)
NODE_V  = 0.3                       # source of a closed switch
STEP_V  = 1e-3                      # drain over source in the ngspice run
LADDER  = Unit(bias.RES, 1.41, 2.87)
LVT     = "sky130_fd_pr__nfet_01v8_lvt"
PLOAD   = Unit("sky130_fd_pr__pfet_01v8", 4.0, 2.0)


@pytest.fixture(scope="module")
def tables() -> Path:
    if not (TABLES / sweep.INDEX).is_file():
        pytest.fail(f"{TABLES} holds no gm/ID tables; build them with `make tables`", pytrace=False)
    return TABLES


# ---- Switch on-resistance ---------------------------------------------------

def ngspice_ohms(folder: Path, corner: str, temp: float, unit: Unit) -> float:
    """One finger closed, its drain 1 mV over its source, from its own operating point."""
    found = corners.corner(LIMITS, corner)
    deck = "\n".join([f"* {unit.model} switch at {corner}, {temp:g} C",
                      corners.header(found, temp).rstrip("\n"),
                      f"Vs s 0 {NODE_V}",
                      f"Vd d 0 {NODE_V + STEP_V}",
                      f"Vg g 0 {models.VDD}",
                      f"X1 d g s 0 {unit.model} w={unit.w:g} l={unit.l:g}",
                      ".control", "set num_threads=1", "option numdgt=12", "op",
                      f"let ohms = {STEP_V} / abs(i(vd))", "print ohms", ".endc", ".end", ""])
    return ngspice.run(deck, folder, ["ohms"])["ohms"]


def test_switch_against_an_operating_point(tables: Path, tmp_path: Path) -> None:
    devices = Devices(tables, *SLOW)
    sized = switches.on_resistance(devices, Switch(switches.TRIM, 1), NODE_V)
    simulated = ngspice_ohms(tmp_path, *SLOW, switches.TRIM)
    print(f"trim switch at {SLOW}: {sized:.1f} Ohm from the tables, {simulated:.1f} Ohm from ngspice")
    assert sized == pytest.approx(simulated, rel=0.02)

    # four fingers side by side are a quarter
    assert switches.on_resistance(devices, Switch(switches.TRIM, 4), NODE_V) == pytest.approx(sized / 4, rel=1e-12)


def test_ladder_at_the_top_code_against_a_hand_sum(tables: Path) -> None:
    devices = Devices(tables, *SLOW)
    switch = Switch(switches.TRIM, 4)
    ron = switches.on_resistance(devices, switch, NODE_V)
    ladder = Ladder(LADDER, 37, switch, NODE_V)

    # every bit closed: the fixed 37 LSB, and 2^b LSB beside a switch for each of five bits
    lsb = devices.resistance(LADDER.w, LADDER.l) / bias.UNIT_LSB
    hand = 37 * lsb + sum(1 / (1 / (2 ** b * lsb) + 1 / ron) for b in range(bias.BITS))
    print(f"code 31: {ladder.resistance(devices, 31):.1f} Ohm, hand sum {hand:.1f} Ohm, "
          f"fixed part and five switches {37 * lsb + 5 * ron:.1f} Ohm")
    assert ladder.resistance(devices, 31) == pytest.approx(hand, rel=1e-9)
    assert ladder.resistance(devices, 31) == pytest.approx(37 * lsb + 5 * ron, rel=0.01)

    # code 0 opens every switch
    assert ladder.resistance(devices, 0) == pytest.approx(68 * lsb, rel=1e-9)


def test_switch_just_past_its_share(tables: Path) -> None:
    slow, typical = Devices(tables, *SLOW), Devices(tables, *TYPICAL)
    switch = Switch(switches.TRIM, 2)
    ron = {d.corner: switches.on_resistance(d, switch, NODE_V) for d in (slow, typical)}
    share = switches.TRIM_SHARE

    def lsb_at(factor: float):
        # the typical LSB is wide, so only the slow corner can refuse
        return lambda d: ron[d.corner] / (share * factor) if d.corner == SLOW[0] else 100 * ron[d.corner]

    for order in ([slow, typical], [typical, slow]):
        with pytest.raises(SizingError, match=r"at ss_rhigh_chigh, -40 C, over 5% of its LSB"):
            switches.check_trim(order, switch, lsb_at(1.01), NODE_V)
        switches.check_trim(order, switch, lsb_at(0.99), NODE_V)


def test_fewest_switch_fingers(tables: Path) -> None:
    slow = Devices(tables, *SLOW)
    one = switches.on_resistance(slow, Switch(switches.TRIM, 1), NODE_V)

    # an LSB that three fingers just serve and two do not
    lsb = one / 2.5 / switches.TRIM_SHARE
    assert switches.trim_for([slow], lambda d: lsb, NODE_V).fingers == 3
    assert switches.trim_for([slow], lambda d: lsb, NODE_V, step=4).fingers == 4


# ---- Trim ends --------------------------------------------------------------

def test_end_code_is_refused_naming_the_corner() -> None:
    inside = {("tt", 0.9): 16, ("ss_rhigh_chigh", 0.8): 30, ("ff_rlow_clow", 1.0): 1}
    predict.check_codes(inside)

    for top in ({("tt", 0.9): 16, ("ss_rhigh_chigh", 0.8): 31}, {("ss_rhigh_chigh", 0.8): 31, ("tt", 0.9): 16}):
        with pytest.raises(SizingError, match=r"ss_rhigh_chigh takes the end code 31 at 27 C and IN = 0\.8 V"):
            predict.check_codes(top)
    with pytest.raises(SizingError, match=r"ff_rlow_clow takes the end code 0"):
        predict.check_codes({("tt", 0.9): 16, ("ff_rlow_clow", 1.0): 0})
    with pytest.raises(SizingError, match="no trim code"):
        predict.check_codes({})


def test_least_spare_in_either_order() -> None:
    codes = [(("tt", 0.9), 16), (("ss_rhigh_chigh", 0.8), 29), (("ff_rlow_clow", 1.0), 3)]
    for order in (codes, codes[::-1]):
        assert predict.least_spare(dict(order)) == (("ss_rhigh_chigh", 0.8), 2)
    low = [(("tt", 0.9), 16), (("ff_rlow_clow", 0.8), 1), (("ss_rhigh_chigh", 1.0), 29)]
    for order in (low, low[::-1]):
        assert predict.least_spare(dict(order)) == (("ff_rlow_clow", 0.8), 1)


# ---- HP summing node --------------------------------------------------------

def test_hp_node_against_the_ideal_graph() -> None:
    # 0.1 pF at k = 1/4 on C1 = 3 pF
    ratio = design.summing_ratio(0.25, 3e-12, 0.1e-12)
    print(f"lp_f3db with 0.1 pF on the HP node: x{ratio:.4f}")
    assert ratio == pytest.approx(1.055, abs=1e-3)

    # |D(jx)|^2 = 2 of (1 + j x tau) (jx)^3 + 2 (jx)^2 + 2 jx + 1, tau = Cp / (k C1)
    tau = 0.1e-12 / (0.25 * 3e-12)
    x = np.logspace(-1, 1, 200001)
    s = 1j * x
    gain = np.abs((1 + s * tau) * s ** 3 + 2 * s ** 2 + 2 * s + 1) ** 2
    first = x[np.flatnonzero(gain > 2)[0]]
    assert ratio == pytest.approx(first, rel=1e-4)

    # none on the node, no shift; half the k, about twice the shift
    assert design.summing_ratio(0.25, 3e-12, 0.0) == pytest.approx(1.0, rel=1e-12)
    assert design.summing_ratio(0.5, 3e-12, 0.1e-12) - 1 == pytest.approx((ratio - 1) / 2, rel=0.15)


def test_hp_node_stability_against_routh() -> None:
    # tau s^4 + s^3 + 2 s^2 + 2 s + 1 is stable for tau < 3/4 (Routh), tau = Cp / (k C1)
    k, c1 = 0.25, 3e-12
    gm = 2 * math.pi * 1e6 * c1
    edge = 0.75 * k * c1
    models.lp_cutoff(gm, 1.0, k, 2 * c1, c1, c1 / 2, 0.99 * edge)
    with pytest.raises(SizingError, match="unstable with 568 fF on the HP node"):
        models.lp_cutoff(gm, 1.0, k, 2 * c1, c1, c1 / 2, 1.01 * edge)


def test_tap_shapes_against_the_butterworth_and_numpy() -> None:
    k, c1 = 0.25, 3e-12
    gm = 2 * math.pi * 1e6 * c1
    assert models.tap_shapes(gm, 1.0, k, 2 * c1, c1, c1 / 2, 0.0) == pytest.approx((1.000, 0.891), abs=1e-3)

    # 0.15 pF on the HP node, read again on a fine numpy sweep in x = f / f0
    tau = 0.15e-12 / (k * c1)
    x = np.logspace(-2, math.log10(20.0), 400001)
    s = 1j * x
    d = (1 + s * tau) * s ** 3 + 2 * s ** 2 + 2 * s + 1
    high, band, low = np.abs(s ** 3 / d), np.abs(2 * s / d), np.abs(1 / d)
    lp = x[np.flatnonzero(low < 1 / math.sqrt(2))[0]]
    hp = x[np.flatnonzero(high >= high[-1] / math.sqrt(2))[0]]
    shapes = models.tap_shapes(gm, 1.0, k, 2 * c1, c1, c1 / 2, 0.15e-12)
    print(f"tap shapes with 0.15 pF on the HP node: {shapes[0]:.4f}, {shapes[1]:.4f}")
    assert shapes == pytest.approx((hp / lp, x[np.argmax(band)] / lp), rel=1e-3)
    assert shapes[0] < 0.9

    with pytest.raises(SizingError, match="are no filter"):
        models.tap_shapes(gm, 1.0, k, 2 * c1, -c1, c1 / 2, 0.0)


def test_trunk_against_a_hand_figure() -> None:
    # 300 um x (17.5 aF/um2 x 0.3 um + 2 x 37.76 aF/um) = 24.2 fF
    assert summing.trunk_f() == pytest.approx(24.231e-15, rel=1e-4)
    assert summing.trunk_f(600.0) == pytest.approx(2 * summing.trunk_f(), rel=1e-12)


# ---- Extracted capacitance through the rules -------------------------------

def test_missing_or_garbled_extracted_entry(tmp_path: Path) -> None:
    with pytest.raises(SizingError, match="is missing"):
        design.rules(SPEC, LIMITS, tmp_path / "none.toml")

    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[run\nname = 'C3'\n")
    with pytest.raises(SizingError, match="is not TOML"):
        design.rules(SPEC, LIMITS, garbled)

    text = (ROOT / "errflf" / "sizing" / "extracted.toml").read_text()
    lacking = tmp_path / "lacking.toml"
    lacking.write_text(text.replace("ratio        = {c0 = 1.0527", "ratio        = {c0 = -1.0527", 1))
    with pytest.raises(SizingError, match=r"ratio\.c0"):
        design.rules(SPEC, LIMITS, lacking)


# ---- Bias core bound --------------------------------------------------------

def test_core_bound_exactly_at_the_least_m2_vds(tables: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    devices = Devices(tables, *TYPICAL)
    core = Core(Unit(LVT, 1.0, 4.0), 2, 4, PLOAD, 4, Ladder(LADDER, 37), 2)
    resistance = 60e3

    # the bracket's first top and M2's VDS there, worked out as solve does
    high = min(0.5 / resistance, 20e-6 * core.m1 * core.nunit.w)
    vds = models.VDD - devices.diode(core.punit, core.pfingers, high).vgs - high * resistance
    assert high * resistance <= bias.VSB_MAX and vds > 0

    brackets = []
    real = bias.brentq

    def spy(f, a, b, **options):
        brackets.append(b)
        return real(f, a, b, **options)

    monkeypatch.setattr(bias, "brentq", spy)
    for bound, kept in ((vds, True), (math.nextafter(vds, 1.0), False)):
        monkeypatch.setattr(bias, "M2_VDS_MIN", bound)
        brackets.clear()
        bias.solve(core, devices, resistance)
        assert brackets, "solve never searched"
        assert (brackets[0] == high) is kept, (bound, brackets[0], high)
