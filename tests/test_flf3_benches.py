# -----------------------------------------------------------------------------
# test_flf3_benches.py  flf3 testbench arithmetic against known circuits
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from errflf.netlist.benches import bench
from errflf.sim import corners, ngspice
from errflf.sizing import sizes

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases"
PARAM  = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M)
CELLS  = ("ota_se", "ota_do", "bias", "vcm", "precharge", "mim_cc", "flf3")
F0_HZ  = float(sizes.read()["design"]["f0_hz"])
LOADS  = {tap: float(farads) for tap, farads in sizes.read()["loads"].items()}

# Allow 0.5 % where the figure is read between sweep points, and one print step of the
# transient where it is a time; a factor of 2 or a swapped edge misses by far more.
REL    = 5e-3
STEP_S = 10e-9


# ---- Stand-in ---------------------------------------------------------------

def _stand_in(**changed: float) -> str:
    text = (CASES / "standin_flf3.spice").read_text()
    held = dict(PARAM.findall(text))
    for key, value in changed.items():
        assert key in held, f"the stand-in has no parameter {key}"
        text = re.sub(rf"^\.param\s+{key}\s*=.*$", f".param {key} = {value!r}", text, flags=re.M)
    return text


def _values(**changed: float) -> dict[str, float]:
    return {key: float(value) for key, value in PARAM.findall(_stand_in(**changed))}


def _run(name: str, stand_in: str, tmp: Path, wanted: list[str]) -> dict[str, float]:
    title, body = bench(name).split("\n", 1)
    return ngspice.run(f"{title}\n.param vdd=1.8\n{stand_in}\n{body}", tmp, wanted)


def _cutoff(v: dict[str, float], vin: float, code: float = 0) -> float:
    g = v["g0"] * (1 + v["per_code"] * code) * (1 + v["slope"] * (vin - 0.9))
    return g / (2 * math.pi * v["c_lp"])


# ---- ac ---------------------------------------------------------------------

AC = ["lp_f3db_mhz", "lp_f3db_mhz_0v8", "lp_f3db_mhz_1v0", "lp_dc_gain_db", "lp_atten_3mhz_db",
      "hp_over_lp_f3db", "bp_peak_over_lp_f3db", "trim_code"]


def test_ac_reads_a_first_order_low_pass(tmp_path: Path) -> None:
    v = _values()
    f = _run("flf3_ac", _stand_in(), tmp_path, AC)
    fc = _cutoff(v, 0.9)
    assert f["lp_f3db_mhz"] == pytest.approx(fc / 1e6, rel=REL)
    assert f["lp_dc_gain_db"] == pytest.approx(0.0, abs=1e-3)
    assert f["lp_atten_3mhz_db"] == pytest.approx(10 * math.log10(1 + (3e6 / fc) ** 2), rel=REL)

    # HP against its own gain at 20 MHz, BP at the LC resonance, each with the tap's load
    fh = 1 / (2 * math.pi * v["r_hp"] * (v["c_hp"] + LOADS["hp"]))
    gain = lambda x: 20 * math.log10(x / math.hypot(x, fh))
    hp = brentq(lambda x: gain(x) - gain(20e6) + 10 * math.log10(2), 1e4, 2e7)
    peak = 1 / (2 * math.pi * math.sqrt(v["l_bp"] * (v["c_bp"] + LOADS["bp"])))
    assert f["hp_over_lp_f3db"] == pytest.approx(hp / fc, rel=REL)
    assert f["bp_peak_over_lp_f3db"] == pytest.approx(peak / fc, rel=2 * REL)


@pytest.mark.parametrize("centre_hz, slope, worst_at", [
    (1.2e6, 0.5, 1.0), (1.2e6, -0.5, 0.8), (0.8e6, 0.5, 0.8), (0.8e6, -0.5, 1.0)])
def test_ac_prints_the_input_nearest_a_bound(tmp_path: Path, centre_hz: float, slope: float,
                                            worst_at: float) -> None:
    g0 = 2 * math.pi * 1e-12 * centre_hz
    v = _values(g0=g0, slope=slope)
    f = _run("flf3_ac", _stand_in(g0=g0, slope=slope), tmp_path, AC)
    assert f["lp_f3db_mhz_0v8"] == pytest.approx(_cutoff(v, 0.8) / 1e6, rel=REL)
    assert f["lp_f3db_mhz_1v0"] == pytest.approx(_cutoff(v, 1.0) / 1e6, rel=REL)
    assert f["lp_f3db_mhz"] == pytest.approx(_cutoff(v, worst_at) / 1e6, rel=REL)


def test_search_takes_the_code_nearest_the_centre(tmp_path: Path) -> None:
    """With the cut-off a line in the code, the code nearest f0 on a log scale is known."""
    per_code = 0.03
    g0 = 2 * math.pi * 1e-12 * 0.75e6
    v = _values(g0=g0, per_code=per_code)
    f = _run("flf3_ac", _stand_in(g0=g0, per_code=per_code), tmp_path,
             ["trim_code", "search_f3db_mhz", "search_lsb_mhz"])
    want = min(range(32), key=lambda c: (abs(math.log(_cutoff(v, 0.9, c) / F0_HZ)), c))
    assert f["trim_code"] == want
    assert f["search_f3db_mhz"] == pytest.approx(_cutoff(v, 0.9, want) / 1e6, rel=REL)


def test_search_ends_at_the_top_code_when_the_cutoff_stays_low(tmp_path: Path) -> None:
    g0 = 2 * math.pi * 1e-12 * 0.5e6
    f = _run("flf3_ac", _stand_in(g0=g0, per_code=0.01), tmp_path, ["trim_code"])
    assert f["trim_code"] == 31


def test_ac_without_a_crossing_fails(tmp_path: Path) -> None:
    # a cut-off far above the sweep leaves no -3.01 dB point
    with pytest.raises(ngspice.SimError):
        _run("flf3_ac", _stand_in(g0=1.0), tmp_path, AC)


def test_ac_without_the_block_fails(tmp_path: Path) -> None:
    with pytest.raises(ngspice.SimError):
        _run("flf3_ac", "", tmp_path, AC)


# ---- startup ----------------------------------------------------------------

START = ["t_settle_us", "t_settle_us_0v8", "t_settle_us_0v9", "t_settle_us_1v0", "t_step_us",
         "t_step_us_0v8", "t_step_us_1v0"]


def test_startup_is_rc_times_ln_100(tmp_path: Path) -> None:
    v = _values()
    tau = v["c_lp"] / v["g0"]
    f = _run("flf3_startup", _stand_in(), tmp_path, START)
    for tag in ("0v8", "0v9", "1v0"):
        assert f[f"t_settle_us_{tag}"] * 1e-6 == pytest.approx(tau * math.log(100), abs=STEP_S)

    # the band on the step from VCM: |IN| e^(-t / tau) = 0.01 |IN - 0.9| from 0 V
    assert f["t_step_us_0v8"] * 1e-6 == pytest.approx(tau * math.log(0.8 / 0.001), abs=STEP_S)
    assert f["t_step_us_1v0"] * 1e-6 == pytest.approx(tau * math.log(1.0 / 0.001), abs=STEP_S)
    assert f["t_step_us"] == max(f["t_step_us_0v8"], f["t_step_us_1v0"])


@pytest.mark.parametrize("fraction, late", [(0.011, True), (0.009, False)])
def test_startup_counts_an_excursion_just_past_the_band(tmp_path: Path, fraction: float, late: bool) -> None:
    """A 100 ns step of 1.1 % of IN at 4 us ends the settling there; one of 0.9 % does not."""
    v = _values()
    tau = v["c_lp"] / v["g0"]
    f = _run("flf3_startup", _stand_in(bump_v=0.8 * fraction), tmp_path, START)
    end = v["bump_at"] + 1e-7 - 105e-9
    want = end if late else tau * math.log(100)
    assert f["t_settle_us_0v8"] * 1e-6 == pytest.approx(want, abs=2 * STEP_S)


@pytest.mark.parametrize("slope, worst", [(0.5, "0v8"), (-0.5, "1v0")])
def test_startup_prints_the_slowest_input(tmp_path: Path, slope: float, worst: str) -> None:
    f = _run("flf3_startup", _stand_in(slope=slope), tmp_path, START)
    assert f["t_settle_us"] == f[f"t_settle_us_{worst}"]
    assert f["t_settle_us"] > min(f["t_settle_us_0v8"], f["t_settle_us_1v0"])


# ---- supply -----------------------------------------------------------------

@pytest.mark.parametrize("ohms", [1e6, 10e9])
def test_supply_on_a_resistor(tmp_path: Path, ohms: float) -> None:
    """The off current prints as it is at 1 MOhm and at 10 GOhm."""
    f = _run("flf3_supply", _stand_in(r_supply=ohms), tmp_path,
             ["idd_on_ua", "idd_precharge_ua", "idd_off_ua"])
    for name in ("idd_on_ua", "idd_precharge_ua", "idd_off_ua"):
        assert f[name] == pytest.approx(1.8e6 / ohms, rel=REL)


# ---- The trim search against a second simulation -----------------------------

def _deck(body: str, corner: str = "tt", temp_c: float = 27) -> str:
    where = corners.corner(ROOT / "signoff" / "flf3.limits.toml", corner)
    cells = "\n".join(f".include {ROOT / 'cells' / f'{c}.spice'}" for c in CELLS)
    title, rest = body.split("\n", 1)
    return f"{title}\n{corners.header(where, temp_c)}\n.param vdd=1.8\n{cells}\n{rest}"


def test_found_code_gives_the_searched_cutoff_in_a_fresh_run(tmp_path: Path) -> None:
    searched = ngspice.run(_deck(bench("flf3_ac")), tmp_path / "search",
                           ["trim_code", "search_f3db_mhz", "search_lsb_mhz"])
    code = int(searched["trim_code"])
    head, control = bench("flf3_ac").split(".control", 1)
    optran = re.search(r"^\s*(optran 0 0 0 \S+ \S+ 0)$", control, re.M).group(1)
    head = re.sub(r"^\.param code = \d+$", f".param code = {code}", head, flags=re.M)
    fresh = head + "\n".join([
        ".control", "set num_threads=1", optran, "ac dec 400 1k 30meg",
        "meas ac gain_1k find vdb(lp) at=1k", "let level = gain_1k - 3.0103",
        "meas ac fresh_f3db when vdb(lp)=$&level fall=1", "let fresh_f3db_mhz = fresh_f3db / 1e6",
        "print fresh_f3db_mhz", ".endc", ".end", ""])
    again = ngspice.run(_deck(fresh), tmp_path / "fresh", ["fresh_f3db_mhz"])
    assert abs(again["fresh_f3db_mhz"] - searched["search_f3db_mhz"]) < searched["search_lsb_mhz"] / 2


# ---- noise ------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
KELVIN    = 300.15


def _rc_noise(tmp: Path, corner_hz: float) -> tuple[float, float]:
    """The printed LP noise and the hand figure of an R into C over the bench's band."""
    text = (CASES / "standin_flf3_rc.spice").read_text()
    farads = 1e-12 + LOADS["lp"]
    ohms = 1 / (2 * math.pi * corner_hz * farads)
    text = re.sub(r"^\.param r_lp\s*=.*$", f".param r_lp      = {ohms!r}", text, flags=re.M)
    f = _run("flf3_noise", text, tmp, ["lp_noise_uvrms", "lp_noise_uvrms_0v8", "lp_noise_uvrms_1v0"])
    band = 2 / math.pi * (math.atan(10e6 / corner_hz) - math.atan(1e3 / corner_hz))
    return f["lp_noise_uvrms"], math.sqrt(BOLTZMANN * KELVIN / farads * band) * 1e6


def test_noise_of_an_rc_over_a_wide_band_is_kt_over_c(tmp_path: Path) -> None:
    printed, by_hand = _rc_noise(tmp_path, 100e3)
    farads = 1e-12 + LOADS["lp"]
    assert printed == pytest.approx(math.sqrt(BOLTZMANN * KELVIN / farads) * 1e6, rel=0.02)
    assert printed == pytest.approx(by_hand, rel=REL)


def test_noise_of_a_band_ending_just_past_the_corner_is_the_arctangent(tmp_path: Path) -> None:
    printed, by_hand = _rc_noise(tmp_path, 8e6)
    assert printed == pytest.approx(by_hand, rel=REL)


def test_noise_without_the_block_fails(tmp_path: Path) -> None:
    with pytest.raises(ngspice.SimError):
        _run("flf3_noise", "", tmp_path, ["lp_noise_uvrms"])


# ---- thd --------------------------------------------------------------------

THD = ["thd_db", "thd_db_0v8", "thd_db_0v9", "thd_db_1v0"]
WIDE = 2 * math.pi * 1e-12 * 20e6           # g0 of a 20 MHz LP, flat at the tone


@pytest.mark.parametrize("h2, h3, want", [(0.0, 0.01, -40.0), (0.005, 0.0, -46.02)])
def test_thd_reads_a_known_harmonic(tmp_path: Path, h2: float, h3: float, want: float) -> None:
    f = _run("flf3_thd", _stand_in(g0=WIDE, h2=h2, h3=h3), tmp_path, THD)
    for tag in ("0v8", "0v9", "1v0"):
        assert f[f"thd_db_{tag}"] == pytest.approx(want, abs=0.1)


def test_thd_prints_the_worst_input(tmp_path: Path) -> None:
    # a 2nd harmonic that grows with the DC input puts the worst at 1.0 V
    text = _stand_in(g0=WIDE).replace("tone_v * (h2 *", "tone_v * ((v(in) - 0.75) / 10 *")
    f = _run("flf3_thd", text, tmp_path, THD)
    assert f["thd_db_0v8"] < f["thd_db_0v9"] < f["thd_db_1v0"]
    assert f["thd_db"] == f["thd_db_1v0"]


def test_thd_of_a_record_of_no_whole_number_of_periods_fails(tmp_path: Path) -> None:
    title, body = bench("flf3_thd").split("\n", 1)
    assert body.count("tran 2e-08 3e-05 1e-05 2e-08 uic") == 1
    body = body.replace("tran 2e-08 3e-05 1e-05 2e-08 uic", "tran 2e-08 3.25e-05 1e-05 2e-08 uic")
    with pytest.raises(ngspice.SimError):
        ngspice.run(f"{title}\n.param vdd=1.8\n{_stand_in(g0=WIDE, h3=0.01)}\n{body}", tmp_path, THD)


def test_thd_without_the_block_fails(tmp_path: Path) -> None:
    with pytest.raises(ngspice.SimError):
        _run("flf3_thd", "", tmp_path, THD)
