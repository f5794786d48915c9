# -----------------------------------------------------------------------------
# test_op_bench.py  Testbench arithmetic against stand-ins of known figures
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from errflf.netlist.benches import FAST_STOP, SLOW_STEP, SLOW_STOP, bench
from errflf.sim import corners, ngspice
from errflf.sim.deck import compose
from errflf.sizing import sizes

CASES = Path(__file__).parent / "cases"
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M)

# Allow 0.5 %, since a factor of 2, a swapped sign or a swapped unit in a bench misses
# by far more.
REL = 5e-3


# ---- Stand-ins --------------------------------------------------------------

def _stand_in(name: str, **changed: float) -> str:
    """A stand-in with some of its parameters set anew; an unknown name fails."""
    text = (CASES / name).read_text()
    held = dict(PARAM.findall(text))
    for key, value in changed.items():
        assert key in held, f"{name} has no parameter {key}"
        text = re.sub(rf"^\.param\s+{key}\s*=.*$", f".param {key} = {value!r}", text, flags=re.M)
    return text


def _values(name: str) -> dict[str, float]:
    return {key: float(value) for key, value in PARAM.findall((CASES / name).read_text())}


def _run(name: str, stand_ins: list[str], tmp: Path, wanted: list[str]) -> dict[str, float]:
    title, body = bench(name).split("\n", 1)
    deck = f"{title}\n.param vdd=1.8\n" + "\n".join(stand_ins) + f"\n{body}"
    return ngspice.run(deck, tmp, wanted)


# ---- OTA benches ------------------------------------------------------------

def test_op_se_against_resistors(tmp_path: Path) -> None:
    v = _values("standin_ota_se.spice")
    f = _run("op_se", [_stand_in("standin_ota_se.spice"), _stand_in("standin_bias.spice")], tmp_path,
             ["gm_us", "gout_ns", "gm_over_gout", "idd_ua", "idd_off_ua", "gm_up_rel", "gm_down_rel"])
    assert f["gm_us"] == pytest.approx(1e6 / v["r_in"], rel=REL)
    assert f["gout_ns"] == pytest.approx(1e9 * (1 / v["r_in"] + 1 / v["r_out"]), rel=REL)
    assert f["gm_over_gout"] == pytest.approx((1 / v["r_in"]) / (1 / v["r_in"] + 1 / v["r_out"]), rel=REL)
    assert f["idd_ua"] == pytest.approx(1.8e6 / v["r_supply"], rel=REL)
    assert f["idd_off_ua"] == pytest.approx(1.8e6 / v["r_supply"] + 1.8e6 / v["r_en"], rel=REL)

    # a resistor is linear
    assert f["gm_up_rel"] == pytest.approx(1.0, abs=1e-6)
    assert f["gm_down_rel"] == pytest.approx(1.0, abs=1e-6)


def test_op_do_signs_and_second_output(tmp_path: Path) -> None:
    v = _values("standin_ota_do.spice")
    k = float(sizes.read()["integrator"]["second_ratio"])
    f = _run("op_do", [_stand_in("standin_ota_do.spice"), _stand_in("standin_bias.spice")], tmp_path,
             ["gmp_us", "gmn_us", "goutp_ns", "goutn_ns", "gm_second_rel"])
    assert f["gmp_us"] == pytest.approx(1e6 / v["r_in"], rel=REL)
    assert f["gmn_us"] == pytest.approx(-1e6 * v["g_vccs"], rel=REL)
    assert f["goutp_ns"] == pytest.approx(1e9 * (1 / v["r_in"] + 1 / v["r_out"]), rel=REL)
    assert f["goutn_ns"] == pytest.approx(1e9 * 2 / v["r_out"], rel=REL)
    assert f["gm_second_rel"] == pytest.approx(v["g_vccs"] * v["r_in"] / k, rel=REL)


# ---- Bias, VCM and precharge benches ----------------------------------------

def test_op_bias_against_resistors(tmp_path: Path) -> None:
    v = _values("standin_bias.spice")
    f = _run("op_bias", [_stand_in("standin_bias.spice")], tmp_path, ["idd_ua", "nbias_v", "idd_off_ua"])
    on = 1.8e6 / v["r_supply"] + 1.8e6 / (2 * v["r_line"])
    assert f["idd_ua"] == pytest.approx(on, rel=REL)
    assert f["nbias_v"] == pytest.approx(0.9, rel=REL)
    assert f["idd_off_ua"] == pytest.approx(on + 1.8e6 / v["r_en"], rel=REL)


def test_op_vcm_against_resistors(tmp_path: Path) -> None:
    v = _values("standin_vcm.spice")
    f = _run("op_vcm", [_stand_in("standin_vcm.spice")], tmp_path, ["vcm_rel", "idd_ua", "idd_off_ua"])
    assert f["vcm_rel"] == pytest.approx(v["r_bot"] / (v["r_top"] + v["r_bot"]), rel=REL)
    assert f["idd_ua"] == pytest.approx(1.8e6 / (v["r_top"] + v["r_bot"]), rel=REL)
    assert f["idd_off_ua"] == pytest.approx(f["idd_ua"] + 1.8e6 / v["r_en"], rel=REL)


def test_precharge_time_is_rc_times_ln_100(tmp_path: Path) -> None:
    """Each node charges alone through r_node, so the largest node sets the time."""
    v = _values("standin_precharge.spice")
    text = bench("op_precharge")
    farads = max(float(c) for c in re.findall(r"^Cc\d\s+c\d\s+0\s+(\S+)$", text, re.M))
    f = _run("op_precharge", [_stand_in("standin_precharge.spice")], tmp_path,
             ["precharge_us", "level_rel", "input_rel", "idd_ua", "idd_filt_ua", "idd_off_ua"])
    assert f["precharge_us"] == pytest.approx(v["r_node"] * farads * math.log(100) * 1e6, rel=0.02)
    assert f["level_rel"] == pytest.approx(0.5, rel=REL)
    assert f["input_rel"] == pytest.approx(1.0, rel=REL)

    # an enable draws through its resistor only while it is low
    assert f["idd_ua"] == pytest.approx(1.8e6 / v["r_supply"] + 1.8e6 / v["r_en"], rel=REL)
    assert f["idd_filt_ua"] == pytest.approx(1.8e6 / v["r_supply"], rel=REL)
    assert f["idd_off_ua"] == pytest.approx(1.8e6 / v["r_supply"] + 2 * 1.8e6 / v["r_en"], rel=REL)


def test_block_current_is_the_sum_of_its_cells(tmp_path: Path) -> None:
    se, do, b, vc = (_values(f"standin_{n}.spice") for n in ("ota_se", "ota_do", "bias", "vcm"))
    f = _run("block", [_stand_in(f"standin_{n}.spice") for n in ("ota_se", "ota_do", "bias", "vcm")], tmp_path,
             ["idd_block_ua", "idd_block_off_ua"])
    on = (2 * 1.8e6 / se["r_supply"] + 3 * 1.8e6 / do["r_supply"] + 1.8e6 / b["r_supply"]
          + 1.8e6 / (2 * b["r_line"]) + 1.8e6 / (vc["r_top"] + vc["r_bot"]))
    off = on + 1.8e6 * (2 / se["r_en"] + 3 / do["r_en"] + 1 / b["r_en"] + 1 / vc["r_en"])
    assert f["idd_block_ua"] == pytest.approx(on, rel=REL)
    assert f["idd_block_off_ua"] == pytest.approx(off, rel=REL)


# ---- Trim and start-up benches ----------------------------------------------

def _trim(tmp: Path, **ota_se: float) -> dict[str, float]:
    stand_ins = [_stand_in("standin_coded_otas.spice", **ota_se), _stand_in("standin_coded_bias.spice")]
    return _run("trim", stand_ins, tmp, ["rho_low", "rho_high", "trim_range", "trim_step_pct", "trim_monotonic",
                                         "gm_low_us"])


def test_trim_range_step_and_rho(tmp_path: Path) -> None:
    step = _values("standin_coded_bias.spice")["step"]
    o = _values("standin_coded_otas.spice")
    f = _trim(tmp_path)
    assert f["trim_range"] == pytest.approx(1 + 31 * step, rel=REL)
    assert f["trim_step_pct"] == pytest.approx(100 * step, rel=REL)      # the first step is the largest
    assert f["trim_monotonic"] == 1
    assert f["gm_low_us"] == pytest.approx(1e6 * o["g0"], rel=REL)
    assert f["rho_low"] == pytest.approx(1.0, rel=REL)
    assert f["rho_high"] == pytest.approx(1 + 31 * o["skew"], rel=1e-4)


def test_trim_rho_in_both_orders(tmp_path: Path) -> None:
    f = _trim(tmp_path, skew=-1e-3)
    assert f["rho_low"] == pytest.approx(1.0, rel=REL)
    assert f["rho_high"] == pytest.approx(1 - 31e-3, rel=1e-4)


def test_trim_finds_a_dip_in_ota_se(tmp_path: Path) -> None:
    f = _trim(tmp_path, dip=0.05)
    assert f["trim_monotonic"] == 0


def test_startup_is_rc_times_ln_100(tmp_path: Path) -> None:
    """The bias line is one RC behind EN; the time counts from the middle of EN's edge."""
    v = _values("standin_slow_bias.spice")
    stand_ins = [_stand_in("standin_slow_bias.spice"), _stand_in("standin_coded_otas.spice")]
    f = _run("startup", stand_ins, tmp_path, ["start_zero_us", "start_off_us"])
    tau_us = v["r_line"] * v["c_line"] * 1e6
    assert f["start_zero_us"] == pytest.approx(tau_us * math.log(100), rel=0.02)
    assert f["start_off_us"] == pytest.approx(tau_us * math.log(100), rel=0.02)


def test_startup_just_past_the_share_reads_past_it(tmp_path: Path) -> None:
    """An RC whose 1 % time is 1.01 us reads over the 1.0 us row."""
    c_line = 1.01e-6 / math.log(100) / 1e6
    stand_ins = [_stand_in("standin_slow_bias.spice", c_line=c_line), _stand_in("standin_coded_otas.spice")]
    f = _run("startup", stand_ins, tmp_path, ["start_zero_us"])
    assert 1.0 < f["start_zero_us"] < 1.03


def test_slow_enable_reaches_the_line(tmp_path: Path) -> None:
    stand_ins = [_stand_in("standin_slow_bias.spice"), _stand_in("standin_coded_otas.spice")]
    f = _run("slow_enable", stand_ins, tmp_path, ["slow_line_rel"])
    assert f["slow_line_rel"] == pytest.approx(1.0, abs=1e-3)


# ---- Shortcuts against their long forms on the schematic -----------------------

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "flf3.limits.toml"
BITS   = re.compile(r"(  let bit_level = .*\n  alter vtrim\d dc = \$&bit_level\n){5}")


def _schematic(text: str, tmp: Path, wanted: list[str], corner: str = "tt", temp_c: float = 27) -> dict[str, float]:
    cells = "\n".join(f".include {ROOT / 'cells' / f'{c}.spice'}" for c in ("bias", "ota_se", "ota_do"))
    return ngspice.run(compose(text, cells, corners.corner(LIMITS, corner), temp_c), tmp, wanted)


def test_trim_reads_every_code_as_the_long_form(tmp_path: Path) -> None:
    """The long form sets each code by alterparam and a reset, which reloads the models; the
    two agree within the solver's relative tolerance."""
    text = bench("trim")
    assert len(BITS.findall(text)) == 1
    long = BITS.sub("  alterparam code = $&c\n  reset\n", text)
    wanted = ["rho_low", "rho_high", "trim_range", "trim_step_pct", "trim_monotonic", "gm_low_us"]
    with ProcessPoolExecutor(max_workers=2) as pool:
        short, again = pool.map(_schematic, (text, long), (tmp_path / "short", tmp_path / "long"), (wanted, wanted))
    for name in wanted:
        assert short[name] == pytest.approx(again[name], rel=2e-3), name


def test_startup_reads_the_long_forms_times(tmp_path: Path) -> None:
    """The long form runs to 4 us, at the slowest corner and temperature of the cells' rows.
    The start from 0 V alone runs, since the start from off takes the same transient."""
    text = bench("startup")
    runs = re.findall(r"^tran (\S+) (\S+)(?: uic)?$", text, re.M)
    assert len(runs) == 2 and all(float(stop) == FAST_STOP for _, stop in runs)
    text = re.sub(r"(?s)\* start from the disabled state.*?print start_off_us\n", "", text)
    long = re.sub(rf"^tran (\S+) {FAST_STOP:g}", r"tran \1 4e-06", text, flags=re.M)
    wanted = ["start_zero_us"]
    with ProcessPoolExecutor(max_workers=2) as pool:
        short, again = pool.map(_schematic, (text, long), (tmp_path / "short", tmp_path / "long"), (wanted, wanted),
                                ("ss_rlow_clow",) * 2, (-40,) * 2)
    for name in wanted:
        assert short[name] == pytest.approx(again[name], abs=1e-3), name


def test_slow_enable_reads_the_long_forms_line(tmp_path: Path) -> None:
    """The long form takes steps of at most 50 ns, at the slowest corner and temperature."""
    text = bench("slow_enable")
    assert re.findall(r"^tran (\S+) (\S+)$", text, re.M) == [(f"{SLOW_STEP:g}", f"{SLOW_STOP:g}")]
    long = text.replace(f"tran {SLOW_STEP:g} ", "tran 5e-08 ")
    wanted = ["slow_line_rel"]
    with ProcessPoolExecutor(max_workers=2) as pool:
        short, again = pool.map(_schematic, (text, long), (tmp_path / "short", tmp_path / "long"), (wanted, wanted),
                                ("ss_rlow_clow",) * 2, (-40,) * 2)
    assert short["slow_line_rel"] == pytest.approx(again["slow_line_rel"], rel=1e-4)


# ---- Failures ---------------------------------------------------------------

def test_missing_cell_fails(tmp_path: Path) -> None:
    with pytest.raises(ngspice.SimError):
        _run("op_se", [], tmp_path, ["gm_us"])


def test_garbled_figure_fails() -> None:
    with pytest.raises(ngspice.SimError):
        ngspice.figures("gm_us = 1.2.3e")
    with pytest.raises(ngspice.SimError):
        ngspice.figures("gm_us = nan")
    assert ngspice.figures("gm_us = 1.5e+01\nnoise line") == {"gm_us": 15.0}
