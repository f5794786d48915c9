# -----------------------------------------------------------------------------
# test_op_bench.py  Op bench arithmetic against stand-ins of known gm
# -----------------------------------------------------------------------------
from __future__ import annotations

import re
from pathlib import Path

import pytest

from errflf.netlist.benches import op_bench
from errflf.sim import ngspice

CASES = Path(__file__).parent / "cases"


# ---- Stand-ins --------------------------------------------------------------

R_IN     = 100e3       # gm 10 uS
R_OUT    = 400e3       # gout 12.5 uS with R_IN
R_SUPPLY = 1e6         # idd 1.8 uA on and off
R_EN     = 2e6         # 0.9 uA more with EN low
G_VCCS   = 10e-6       # gm -10 uS into outn

SE_VALUES = {"r_in": R_IN, "r_out": R_OUT, "r_supply": R_SUPPLY, "r_en": R_EN}
DO_VALUES = {**SE_VALUES, "g_vccs": G_VCCS}

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M)


def _stand_in(name: str, values: dict[str, float]) -> str:
    text = (CASES / name).read_text()
    held = {key: float(value) for key, value in PARAM.findall(text)}
    assert held == values, f"{name} holds {held}, the test expects {values}"
    return text


def _run(cell: str, stand_in: str, tmp: Path, wanted: list[str]) -> dict[str, float]:
    bench = op_bench(cell)
    title, body = bench.split("\n", 1)
    deck = f"{title}\n.param vdd=1.8\n{stand_in}\n{body}"
    return ngspice.run(deck, tmp, wanted)


# ---- Benches ----------------------------------------------------------------

def test_op_se_against_resistors(tmp_path: Path) -> None:
    stand_in = _stand_in("standin_ota_se.spice", SE_VALUES)
    f = _run("ota_se", stand_in, tmp_path, ["gm_us", "gout_ns", "gm_over_gout", "idd_ua", "idd_off_ua",
                                            "gm_up_rel", "gm_down_rel"])

    # Allow 0.5 %, since a factor of 2, a swapped sign or a swapped unit in the
    # bench misses by far more.
    assert f["gm_us"] == pytest.approx(1e6 / R_IN, rel=5e-3)
    assert f["gout_ns"] == pytest.approx(1e9 * (1 / R_IN + 1 / R_OUT), rel=5e-3)
    assert f["gm_over_gout"] == pytest.approx((1 / R_IN) / (1 / R_IN + 1 / R_OUT), rel=5e-3)
    assert f["idd_ua"] == pytest.approx(1.8e6 / R_SUPPLY, rel=5e-3)
    assert f["idd_off_ua"] == pytest.approx(1.8e6 / R_SUPPLY + 1.8e6 / R_EN, rel=5e-3)

    # a resistor is linear
    assert f["gm_up_rel"] == pytest.approx(1.0, abs=1e-6)
    assert f["gm_down_rel"] == pytest.approx(1.0, abs=1e-6)


def test_op_do_signs_and_match(tmp_path: Path) -> None:
    stand_in = _stand_in("standin_ota_do.spice", DO_VALUES)
    f = _run("ota_do", stand_in, tmp_path, ["gmp_us", "gmn_us", "goutp_ns", "goutn_ns", "gm_mismatch_pct"])
    assert f["gmp_us"] == pytest.approx(1e6 / R_IN, rel=5e-3)
    assert f["gmn_us"] == pytest.approx(-1e6 * G_VCCS, rel=5e-3)
    assert f["goutp_ns"] == pytest.approx(1e9 * (1 / R_IN + 1 / R_OUT), rel=5e-3)
    assert f["goutn_ns"] == pytest.approx(1e9 * 2 / R_OUT, rel=5e-3)
    assert f["gm_mismatch_pct"] == pytest.approx(0.0, abs=1e-3)


def test_missing_cell_fails(tmp_path: Path) -> None:
    with pytest.raises(ngspice.SimError):
        _run("ota_se", "", tmp_path, ["gm_us"])


def test_garbled_figure_fails() -> None:
    with pytest.raises(ngspice.SimError):
        ngspice.figures("gm_us = 1.2.3e")
    with pytest.raises(ngspice.SimError):
        ngspice.figures("gm_us = nan")
    assert ngspice.figures("gm_us = 1.5e+01\nnoise line") == {"gm_us": 15.0}
