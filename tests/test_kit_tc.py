# -----------------------------------------------------------------------------
# test_kit_tc.py  The kit-tc copy of the flf3 testbenches
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from errflf.report import kit_tc
from errflf.sim import corners, ngspice
from errflf.sizing.models import body_tc

ROOT = Path(__file__).resolve().parents[1]
CUT  = 0.0592


def _corner(name: str = "tt") -> corners.Corner:
    return corners.corner(kit_tc.LIMITS, name)


# ---- Scaling ------------------------------------------------------------------

def test_every_body_length_follows_the_parameter() -> None:
    text = ("XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=4.3\n"
            "XR2 b c vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.4 mult=1\n"
            "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=4\n")
    lines = kit_tc.scaled(text, CUT).splitlines()
    assert lines[0] == "XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 l={0.0592+4.2408*body_scale}"
    assert lines[1] == "XR2 b c vss sky130_fd_pr__res_xhigh_po w=0.35 l={0.0592+3.3408*body_scale} mult=1"
    assert lines[2] == "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=4"


@pytest.mark.parametrize("text", ["", "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=4\n",
                                  "XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=0.05\n"])
def test_a_netlist_without_a_body_to_scale_fails(text: str) -> None:
    with pytest.raises(kit_tc.KitTcError):
        kit_tc.scaled(text, CUT)


def test_the_scale_waits_for_the_end_of_the_search() -> None:
    deck = "t\nR1 a 0 1\n.control\nwhile 1\nend\nalterparam code = $&trim_code\nreset\n.endc\n"
    out = kit_tc.held(deck, 0.8658)
    assert out.index(".param body_scale = 1") < out.index(".control")
    assert "alterparam code = $&trim_code\nalterparam body_scale = 0.8658\nreset" in out


@pytest.mark.parametrize("deck", ["t\n.control\nreset\n.endc\n",
                                  "t\nalterparam code = $&trim_code\n.endc\n",
                                  "t\n.control\nalterparam code = $&trim_code\nalterparam code = $&trim_code\n.endc\n"])
def test_a_deck_without_one_search_fails(deck: str) -> None:
    with pytest.raises(kit_tc.KitTcError):
        kit_tc.held(deck, 0.9)


def test_scale_is_the_kit_factor_over_its_factor_at_27_c() -> None:
    # typical level: tc1 = -1.47e-3 - 5e-7 x 2000 ohm/sq, tc2 = 2.7e-6, tnom = 25 C
    tc1, tc2 = -2.47e-3, 2.7e-6
    by_hand = (1 + tc1 * 60 + tc2 * 60 ** 2) / (1 + tc1 * 2 + tc2 * 2 ** 2)
    assert kit_tc.scale_at(_corner("tt"), 85) == pytest.approx(by_hand, rel=1e-6)
    assert kit_tc.scale_at(_corner("tt"), 85) < kit_tc.scale_at(_corner("tt"), -40)
    assert kit_tc.scale_at(_corner("tt"), 27) == 1.0


# ---- One resistor -------------------------------------------------------------

def _ohms(tmp_path: Path, temp_c: float, scale: float) -> float:
    corner = _corner("tt")
    body = kit_tc.scaled("XR1 a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=4.3\n", CUT)
    deck = (f"one resistor\n{corners.header(corner, temp_c)}.param body_scale = {scale:.6g}\n{body}"
            "V1 a 0 1\n.control\nop\nlet ohms = -1 / i(v1)\nprint ohms\n.endc\n.end\n")
    return ngspice.run(deck, tmp_path / f"r_{temp_c:g}", ["ohms"])["ohms"]


def test_one_resistor_at_85_c_is_its_27_c_value_times_the_kit_factor(tmp_path: Path) -> None:
    at_27 = _ohms(tmp_path, 27, 1.0)
    at_85 = _ohms(tmp_path, 85, kit_tc.scale_at(_corner("tt"), 85))
    tc = body_tc("typical")
    assert at_85 == pytest.approx(at_27 * tc.factor(85) / tc.factor(27), rel=0.005)
    assert _ohms(tmp_path, 85, 1.0) == pytest.approx(at_27, rel=0.005)


# ---- The ac testbench against the sizing ------------------------------------------

STUDY = ROOT / "reports" / "cutoff-study.md"
CELLS = ("ota_se", "ota_do", "bias", "vcm", "precharge", "mim_cc", "zeros", "flf3")


def _study(temp_c: float) -> float:
    """The cut-off study's trimmed kit-tc lp_f3db at tt, read from its section 3 table."""
    for line in STUDY.read_text().splitlines():
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells[0] == f"tt, {temp_c:g} C" and len(cells) == 7:
            return float(cells[6])
    raise AssertionError(f"the cut-off study gives no trimmed kit-tc figure at tt, {temp_c:g} C")


def _cutoff(tmp_path: Path, temp_c: float, during_search: bool = False) -> float:
    netlist = "\n".join((ROOT / "cells" / f"{c}.spice").read_text() for c in CELLS)
    corner = _corner("tt")
    scale = kit_tc.scale_at(corner, temp_c)
    deck = kit_tc.deck("flf3_ac", netlist, corner, temp_c, scale)
    if during_search:
        deck = deck.replace(f"alterparam body_scale = {scale:.6g}\n", "")
        deck = deck.replace(".param body_scale = 1\n", f".param body_scale = {scale:.6g}\n")
    name = f"ac_{temp_c:g}{'_early' if during_search else ''}"
    return ngspice.run(deck, tmp_path / name, ["lp_f3db_mhz_0v8"])["lp_f3db_mhz_0v8"]


@pytest.fixture(scope="module")
def at_27(tmp_path_factory) -> float:
    return _cutoff(tmp_path_factory.mktemp("kit_tc"), 27)


def test_tt_cutoff_at_85_c_over_27_c_follows_the_sizing(tmp_path: Path, at_27: float) -> None:
    ratio = _cutoff(tmp_path, 85) / at_27
    assert ratio == pytest.approx(_study(85) / _study(27), rel=0.02)


def test_a_scale_applied_during_the_search_is_caught(tmp_path: Path, at_27: float) -> None:
    ratio = _cutoff(tmp_path, 85, during_search=True) / at_27
    assert ratio != pytest.approx(_study(85) / _study(27), rel=0.02)
