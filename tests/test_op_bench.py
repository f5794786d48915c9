"""The op benches' own arithmetic against elements whose answer is known by hand.

A stand-in subcircuit with the OTA's ports replaces the cell: a resistor R from IN to
the output is a transconductance +1/R into it, an ideal VCCS a negative one, and the
output conductance is the sum of the conductances hung on the output. A factor of 2, a
swapped sign or a swapped unit shows as a miss far beyond the 0.5 % allowed here.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from errflf.netlist.benches import op_bench
from errflf.sim import ngspice

R_IN = 100e3       # gm = +10 uS
R_OUT = 400e3      # with R_IN, gout = 12.5 uS
R_SUPPLY = 1e6     # vdd to vss: 1.8 uA enabled and disabled
R_EN = 2e6         # vdd to en: 0.9 uA more with EN low

STAND_IN_SE = f"""
.subckt ota_se in vcm out ibias en vdd vss
R1 in out {R_IN}
R2 out vss {R_OUT}
R3 vdd vss {R_SUPPLY}
R4 vdd en {R_EN}
R5 ibias vss 1meg
.ends
"""
STAND_IN_DO = f"""
.subckt ota_do in vcm outp outn ibias en vdd vss
R1 in outp {R_IN}
R2 outp vss {R_OUT}
* -10 uS into outn: the VCCS draws gm * v(in, vcm) out of outn
G1 outn vss in vcm 10u
R6 outn vss {R_OUT / 2}
R3 vdd vss {R_SUPPLY}
R4 vdd en {R_EN}
R5 ibias vss 1meg
.ends
"""


def _run(cell: str, stand_in: str, tmp: Path, wanted: list[str]) -> dict[str, float]:
    bench = op_bench(cell)
    title, body = bench.split("\n", 1)
    deck = f"{title}\n.param vdd=1.8\n{stand_in}\n{body}"
    return ngspice.run(deck, tmp, wanted)


def test_op_se_against_resistors(tmp_path: Path) -> None:
    f = _run("ota_se", STAND_IN_SE, tmp_path, ["gm_us", "gout_ns", "gm_over_gout", "idd_ua", "idd_off_ua",
                                                "gm_up_rel", "gm_down_rel"])
    assert f["gm_us"] == pytest.approx(1e6 / R_IN, rel=5e-3)
    assert f["gout_ns"] == pytest.approx(1e9 * (1 / R_IN + 1 / R_OUT), rel=5e-3)
    assert f["gm_over_gout"] == pytest.approx((1 / R_IN) / (1 / R_IN + 1 / R_OUT), rel=5e-3)
    assert f["idd_ua"] == pytest.approx(1.8e6 / R_SUPPLY, rel=5e-3)
    assert f["idd_off_ua"] == pytest.approx(1.8e6 / R_SUPPLY + 1.8e6 / R_EN, rel=5e-3)
    # a resistor is linear: the same gm 100 mV either side of VCM
    assert f["gm_up_rel"] == pytest.approx(1.0, abs=1e-6)
    assert f["gm_down_rel"] == pytest.approx(1.0, abs=1e-6)


def test_op_do_signs_and_match(tmp_path: Path) -> None:
    f = _run("ota_do", STAND_IN_DO, tmp_path, ["gmp_us", "gmn_us", "goutp_ns", "goutn_ns", "gm_mismatch_pct"])
    assert f["gmp_us"] == pytest.approx(10.0, rel=5e-3)
    assert f["gmn_us"] == pytest.approx(-10.0, rel=5e-3)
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
