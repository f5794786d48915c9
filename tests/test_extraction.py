# -----------------------------------------------------------------------------
# test_extraction.py  Schematic against extracted netlist of each cell
# -----------------------------------------------------------------------------
from __future__ import annotations

import subprocess
from collections import Counter
from collections.abc import Callable
from pathlib import Path

import pytest

from errflf.netlist import ota
from errflf.sim import agreement
from errflf.sim.agreement import AgreementError

ROOT      = Path(__file__).resolve().parents[1]
FIXTURES  = Path(__file__).with_name("fixtures")
CONFIG    = "signoff/cells.toml"
TOLERANCE = 0.02

MAIN_FIGURES = {
    "op_se":        ["gm_us"],
    "op_do":        ["gmp_us", "gmn_us"],
    "op_bias":      ["idd_ua"],
    "op_vcm":       ["vcm_rel", "idd_ua"],
    "op_precharge": ["level_rel", "idd_ua"],
    "trim":         ["rho_low", "rho_high", "trim_range"],
    "block":        ["idd_block_ua"],
    "cap":          ["c0_over_c2", "c1_over_c2"],
}


# ---- Cells ------------------------------------------------------------------

Simulated = Callable[[str, bool], tuple[str, dict[str, dict[str, float]]]]


@pytest.fixture(scope="session")
def simulated() -> Simulated:
    """Each testbench's `signoff sim` on the schematic or the extracted cells, run once a session."""
    done: dict[tuple[str, bool], tuple[str, dict[str, dict[str, float]]]] = {}

    def run(bench: str, schematic: bool) -> tuple[str, dict[str, dict[str, float]]]:
        if (bench, schematic) not in done:
            done[bench, schematic] = agreement.parse(agreement.simulate(CONFIG, bench, schematic, ROOT), bench)
        return done[bench, schematic]
    return run


@pytest.mark.parametrize("bench", list(MAIN_FIGURES))
def test_schematic_and_extracted_agree(bench: str, simulated: Simulated) -> None:
    mode_s, schematic = simulated(bench, True)
    mode_e, extracted = simulated(bench, False)
    assert (mode_s, mode_e) == ("schematic", "extracted")
    assert agreement.misses(schematic, extracted, MAIN_FIGURES[bench], TOLERANCE) == []


def test_trim_monotonic_on_the_schematic(simulated: Simulated) -> None:
    """All 32 codes raise the gm of both OTAs, at every corner and temperature."""
    mode, runs = simulated("trim", True)
    assert mode == "schematic" and len(runs) == 15
    assert {name: run["trim_monotonic"] for name, run in runs.items() if run["trim_monotonic"] != 1} == {}


def test_resistors_netlisted_as_extracted() -> None:
    cells = ["ota_se", "ota_do", "bias", "vcm", "precharge", "mim_cc", "zeros"]
    extracted = agreement.extract(CONFIG, cells, ROOT)
    for cell in cells:
        drawn = agreement.resistors((ROOT / "cells" / f"{cell}.spice").read_text())
        assert drawn == agreement.resistors(extracted[cell]), cell
    assert sum(agreement.resistors(extracted["ota_se"]).values()) == len(ota.devices("ota_se")) - sum(
        1 for d in ota.devices("ota_se") if d.g)


# ---- Reading signoff sim ----------------------------------------------------

def _text(kind: str) -> str:
    return (FIXTURES / f"signoff_sim_op_se_{kind}.txt").read_text()


def test_parse_reads_every_run() -> None:
    mode, runs = agreement.parse(_text("extracted"), "op_se")
    assert mode == "extracted"
    assert len(runs) == 9
    assert runs["tt temp=27"]["gm_us"] == pytest.approx(17.696)
    assert runs["ff_rlow_clow temp=85"]["idd_off_ua"] == pytest.approx(7.9133e-05)
    assert agreement.parse(_text("schematic"), "op_se")[0] == "schematic"
    several = _text("schematic").replace("Schematic of ota_se;", "Schematic of bias, ota_se;")
    assert agreement.parse(several, "op_se")[0] == "schematic"


@pytest.mark.parametrize("old, new", [
    ("gm_us=17.696", "gm_us=17.6.96"),                     # garbled value
    ("gm_us=17.696", "gm_us"),                             # value missing
    ("op_se tt temp=27:", "op_do tt temp=27:"),            # another testbench
    ("Not a sign-off. Extracted netlists;", "Done."),      # netlist kind unknown
    ("op_se tt temp=85:", "op_se tt temp=27:"),            # one run twice
])
def test_parse_refuses_garbled_output(old: str, new: str) -> None:
    text = _text("extracted")
    assert old in text
    with pytest.raises(AgreementError):
        agreement.parse(text.replace(old, new), "op_se")


@pytest.mark.parametrize("code, tail, read", [
    (1, "row rho_low, missed on the schematic: 1.07\nNot a sign-off. Schematic of bias; runs in x", True),
    (1, "row rho_low, met on the schematic: 1.0\nNot a sign-off. Schematic of bias; runs in x", False),
    (1, "row rho_low, missed on the schematic: 1.07", False),
    (2, "row rho_low, missed on the schematic: 1.07\nNot a sign-off. Schematic of bias; runs in x", False),
])
def test_a_missed_row_is_read_and_nothing_else(code: int, tail: str, read: bool) -> None:
    done = subprocess.CompletedProcess(["signoff"], code, "trim tt: rho_low=1.07\n" + tail, "")
    assert agreement.finished(done) is read


def test_parse_refuses_empty_output() -> None:
    with pytest.raises(AgreementError):
        agreement.parse("", "op_se")
    with pytest.raises(AgreementError):
        agreement.parse("Not a sign-off. Extracted netlists; runs in build\n", "op_se")


# ---- Agreement within the tolerance -----------------------------------------

def _runs(value: float) -> dict[str, dict[str, float]]:
    return {"tt temp=27": {"gm_us": value}}


@pytest.mark.parametrize("schematic, extracted", [(100.0, 101.99), (100.0, 98.01), (101.99, 100.0)])
def test_within_tolerance_passes(schematic: float, extracted: float) -> None:
    assert agreement.misses(_runs(schematic), _runs(extracted), ["gm_us"], TOLERANCE) == []


@pytest.mark.parametrize("schematic, extracted", [(100.0, 102.01), (100.0, 97.99), (102.5, 100.0), (100.0, 102.5)])
def test_just_past_tolerance_misses(schematic: float, extracted: float) -> None:
    assert len(agreement.misses(_runs(schematic), _runs(extracted), ["gm_us"], TOLERANCE)) == 1


def test_missing_run_or_figure_fails() -> None:
    with pytest.raises(AgreementError):
        agreement.misses(_runs(1.0), {"tt temp=85": {"gm_us": 1.0}}, ["gm_us"], TOLERANCE)
    with pytest.raises(AgreementError):
        agreement.misses(_runs(1.0), _runs(1.0), ["gmp_us"], TOLERANCE)


# ---- Resistor lines ---------------------------------------------------------

SIZED   = "XRs s1 s2 vss sky130_fd_pr__res_xhigh_po_0p35 l=9.0\n"
GENERIC = "XRs s1 s2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=9\n"


def test_resistor_model_and_size_are_compared() -> None:
    assert agreement.resistors(SIZED) == Counter({("sky130_fd_pr__res_xhigh_po_0p35", (("l", 9.0),)): 1})
    assert agreement.resistors(SIZED) == agreement.resistors("X11 s2 s1 vss sky130_fd_pr__res_xhigh_po_0p35 l=9\n")
    assert agreement.resistors(SIZED) != agreement.resistors(GENERIC)
    assert agreement.resistors(SIZED) != agreement.resistors(SIZED.replace("l=9.0", "l=9.5"))
    assert agreement.resistors(SIZED) != agreement.resistors(SIZED + SIZED)
    assert agreement.resistors("XRs s1 s2 vss sky130_fd_pr__res_xhigh_po\n+ w=0.35 l=9\n") == agreement.resistors(GENERIC)
    assert agreement.resistors("XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n") == Counter()


@pytest.mark.parametrize("line", ["XRs a b vss sky130_fd_pr__res_xhigh_po_0p35 l=nine\n",
                                  "XRs a b vss sky130_fd_pr__res_xhigh_po_0p35 mult\n"])
def test_garbled_resistor_line_fails(line: str) -> None:
    with pytest.raises(AgreementError):
        agreement.resistors(line)
