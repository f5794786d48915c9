# -----------------------------------------------------------------------------
# test_flf3_benches.py  flf3 testbench arithmetic against known circuits
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from errflf.netlist.benches import (BIAS_AT, RISE, RUN_STOP, SOURCE_R, STEP_DOWN, STEP_STOP, STEP_UP,
                                    bench)
from errflf.sim import corners, ngspice
from errflf.sim.deck import compose
from errflf.sizing import sizes

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases"
PARAM  = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.M)
CELLS  = ("ota_se", "ota_do", "bias", "vcm", "precharge", "mim_cc", "zeros", "flf3")
CENTRE = float(sizes.read()["design"]["centre_hz"])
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


def _run(name: str, stand_in: str, tmp: Path, wanted: list[str], code: int | None = None) -> dict[str, float]:
    """A testbench on a stand-in, with its own search or holding the given code, which it
    then does not print."""
    title, body = bench(name, code).split("\n", 1)
    if code is not None:
        wanted = [w for w in wanted if w != "trim_code"]
    return ngspice.run(f"{title}\n.param vdd=1.8\n{stand_in}\n{body}", tmp, wanted)


def _cutoff(v: dict[str, float], vin: float, code: float = 0) -> float:
    g = v["g0"] * (1 + v["per_code"] * code) * (1 + v["slope"] * (vin - 0.9))
    return g / (2 * math.pi * v["c_lp"])


# ---- ac ---------------------------------------------------------------------

AC = ["lp_f3db_mhz", "lp_f3db_mhz_0v8", "lp_f3db_mhz_1v0", "lp_f3db_high_mhz", "lp_dc_gain_db",
      "lp_atten_3mhz_db", "hp_over_lp_f3db", "bp_peak_over_lp_f3db", "trim_code"]


def _shapes(v: dict[str, float], hp_load: float, bp_load: float) -> tuple[float, float]:
    """HP's -3.01 dB point against its own gain at 20 MHz, and BP's LC resonance, each with
    the tap's load."""
    fh = 1 / (2 * math.pi * v["r_hp"] * (v["c_hp"] + hp_load))
    gain = lambda x: 20 * math.log10(x / math.hypot(x, fh))
    hp = brentq(lambda x: gain(x) - gain(20e6) + 10 * math.log10(2), 1e4, 2e7)
    return hp, 1 / (2 * math.pi * math.sqrt(v["l_bp"] * (v["c_bp"] + bp_load)))


@pytest.mark.parametrize("name, loaded", [("flf3_ac", True), ("flf3_unloaded", False)])
def test_ac_reads_a_first_order_low_pass(tmp_path: Path, name: str, loaded: bool) -> None:
    """The loaded and the unloaded testbench read the same LP, and HP and BP with their
    loads or without."""
    v = _values()
    f = _run(name, _stand_in(), tmp_path, AC)
    fc = _cutoff(v, 0.9)
    assert f["lp_f3db_mhz"] == pytest.approx(fc / 1e6, rel=REL)
    assert f["lp_dc_gain_db"] == pytest.approx(0.0, abs=1e-3)
    assert f["lp_atten_3mhz_db"] == pytest.approx(10 * math.log10(1 + (3e6 / fc) ** 2), rel=REL)
    hp, peak = _shapes(v, LOADS["hp"] * loaded, LOADS["bp"] * loaded)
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
    assert f["lp_f3db_high_mhz"] == pytest.approx(max(_cutoff(v, 0.8), _cutoff(v, 1.0)) / 1e6, rel=REL)


def test_search_takes_the_code_nearest_the_centre(tmp_path: Path) -> None:
    """With the cut-off a line in the code, the code nearest f0 on a log scale is known."""
    per_code = 0.03
    g0 = 2 * math.pi * 1e-12 * 0.75e6
    v = _values(g0=g0, per_code=per_code)
    f = _run("flf3_ac", _stand_in(g0=g0, per_code=per_code), tmp_path,
             ["trim_code", "search_f3db_mhz", "search_lsb_mhz"])
    want = min(range(32), key=lambda c: (abs(math.log(_cutoff(v, 0.9, c) / CENTRE)), c))
    assert f["trim_code"] == want
    assert f["search_f3db_mhz"] == pytest.approx(_cutoff(v, 0.9, want) / 1e6, rel=REL)


def test_search_ends_at_the_top_code_when_the_cutoff_stays_low(tmp_path: Path) -> None:
    g0 = 2 * math.pi * 1e-12 * 0.5e6
    f = _run("flf3_ac", _stand_in(g0=g0, per_code=0.01), tmp_path, ["trim_code"])
    assert f["trim_code"] == 31


def test_search_ends_at_the_bottom_code_when_the_cutoff_stays_high(tmp_path: Path) -> None:
    g0 = 2 * math.pi * 1e-12 * 2e6
    f = _run("flf3_ac", _stand_in(g0=g0, per_code=0.01), tmp_path, ["trim_code", "search_f3db_mhz"])
    assert f["trim_code"] == 0
    assert f["search_f3db_mhz"] == pytest.approx(2.0, rel=REL)


# Each simulated code counts once in search_runs, and search_codes counts the codes that
# hold a cut-off afterwards, so a code simulated twice leaves search_codes behind.
@pytest.mark.parametrize("centre_hz, per_code", [
    (0.75e6, 0.03), (0.9e6, 0.006), (0.6e6, 0.03), (0.4e6, 0.05), (0.3e6, 0.01), (2e6, 0.01)])
def test_search_simulates_each_code_once(tmp_path: Path, centre_hz: float, per_code: float) -> None:
    g0 = 2 * math.pi * 1e-12 * centre_hz
    v = _values(g0=g0, per_code=per_code)
    f = _run("flf3_ac", _stand_in(g0=g0, per_code=per_code), tmp_path,
             ["trim_code", "search_runs", "search_codes"])
    want = min(range(32), key=lambda c: (abs(math.log(_cutoff(v, 0.9, c) / CENTRE)), c))
    assert f["trim_code"] == want
    assert f["search_runs"] == f["search_codes"]
    assert 1 <= f["search_runs"] <= 8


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


def test_start_through_the_source_adds_rc(tmp_path: Path) -> None:
    """LP's conductance draws from IN through the source, so LP settles with C (R + 1 / g)."""
    v = _values()
    tau = v["c_lp"] * (SOURCE_R + 1 / v["g0"])
    f = _run("flf3_startup", _stand_in(), tmp_path, ["t_settle_source_us"])
    assert f["t_settle_source_us"] * 1e-6 == pytest.approx(tau * math.log(100), abs=STEP_S)


def test_start_through_the_source_away_from_in_reads_the_whole_run(tmp_path: Path) -> None:
    """LP settled 2 % off IN never comes within 1 % of it."""
    f = _run("flf3_startup", _stand_in(lp_offset=0.02), tmp_path, ["t_settle_source_us"])
    assert f["t_settle_source_us"] * 1e-6 == pytest.approx(RUN_STOP - BIAS_AT - RISE / 2, abs=STEP_S)


# ---- step -------------------------------------------------------------------

STEP = ["t_recover_us", "t_recover_us_up", "t_recover_us_down"]


def test_step_recovers_in_rc_times_the_log_of_step_over_band(tmp_path: Path) -> None:
    """From 0.8 to 1.0 V LP comes within 1 % of 1.0 V after tau ln 20, and back after tau ln 25."""
    v = _values()
    tau = v["c_lp"] / v["g0"]
    f = _run("flf3_step", _stand_in(), tmp_path, STEP)
    assert f["t_recover_us_up"] * 1e-6 == pytest.approx(tau * math.log(20), abs=STEP_S)
    assert f["t_recover_us_down"] * 1e-6 == pytest.approx(tau * math.log(25), abs=STEP_S)
    assert f["t_recover_us"] == f["t_recover_us_down"]


@pytest.mark.parametrize("slope, worst", [(2.0, "down"), (-2.0, "up")])
def test_step_prints_the_slower_step(tmp_path: Path, slope: float, worst: str) -> None:
    f = _run("flf3_step", _stand_in(slope=slope), tmp_path, STEP)
    assert f["t_recover_us"] == f[f"t_recover_us_{worst}"]
    assert f["t_recover_us"] > min(f["t_recover_us_up"], f["t_recover_us_down"])


@pytest.mark.parametrize("fraction, late", [(0.011, True), (0.009, False)])
def test_step_counts_an_excursion_just_past_the_band(tmp_path: Path, fraction: float, late: bool) -> None:
    """A 100 ns step of 1.1 % of IN 3 us after the upward edge ends the recovery there; one of
    0.9 % does not."""
    v = _values()
    tau = v["c_lp"] / v["g0"]
    f = _run("flf3_step", _stand_in(bump_v=fraction, bump_at=STEP_UP + 3e-6), tmp_path, STEP)
    want = 3e-6 + 1e-7 if late else tau * math.log(20)
    assert f["t_recover_us_up"] * 1e-6 == pytest.approx(want, abs=2 * STEP_S)


def test_step_that_never_reaches_in_reads_each_window(tmp_path: Path) -> None:
    f = _run("flf3_step", _stand_in(lp_offset=0.02), tmp_path, STEP)
    assert f["t_recover_us_up"] * 1e-6 == pytest.approx(STEP_DOWN - STEP_UP, abs=STEP_S)
    assert f["t_recover_us_down"] * 1e-6 == pytest.approx(STEP_STOP - STEP_DOWN, abs=STEP_S)


def test_step_without_the_block_fails(tmp_path: Path) -> None:
    with pytest.raises(ngspice.SimError):
        _run("flf3_step", "", tmp_path, STEP)


# ---- supply -----------------------------------------------------------------

@pytest.mark.parametrize("ohms", [1e6, 10e9])
def test_supply_on_a_resistor(tmp_path: Path, ohms: float) -> None:
    """The off current prints as it is at 1 MOhm and at 10 GOhm."""
    f = _run("flf3_supply", _stand_in(r_supply=ohms), tmp_path,
             ["idd_on_ua", "idd_precharge_ua", "idd_off_ua"])
    for name in ("idd_on_ua", "idd_precharge_ua", "idd_off_ua"):
        assert f[name] == pytest.approx(1.8e6 / ohms, rel=REL)


# ---- Shortcuts against their long forms on the block ------------------------
# Each runs on the schematic at tt, 27 C, once a session.

def _deck(body: str, corner: str = "tt", temp_c: float = 27) -> str:
    where = corners.corner(ROOT / "signoff" / "flf3.limits.toml", corner)
    cells = "\n".join(f".include {ROOT / 'cells' / f'{c}.spice'}" for c in CELLS)
    return compose(body, cells, where, temp_c)


def _bits(code: int) -> list[str]:
    return [f"alter vtrim{b} dc = {1.8 * ((code >> b) & 1):g}" for b in range(5)]


@pytest.fixture(scope="module")
def searched(tmp_path_factory: pytest.TempPathFactory) -> dict[str, float]:
    return ngspice.run(_deck(bench("flf3_ac")), tmp_path_factory.mktemp("search"),
                       ["trim_code", "search_f3db_mhz", "search_lsb_mhz", "search_runs", "search_codes",
                        "lp_f3db_mhz_0v8", "lp_f3db_mhz_0v9", "lp_f3db_mhz_1v0"])


def test_search_finds_the_code_of_the_long_form(tmp_path: Path, searched: dict[str, float]) -> None:
    """The long form reads the cut-off at the found code and both its neighbours with the same
    operating-point transient and sweep. The found code must be the nearer on a log scale of
    the two adjacent codes around f0, with the cut-off that the search and the measurement
    at IN = VCM read, and a sweep four times finer must agree within half a step."""
    code = int(searched["trim_code"])
    near = [c for c in (code - 1, code, code + 1) if 0 <= c <= 31]
    head, control = bench("flf3_ac").split(".control", 1)
    optran = re.search(r"^\s*(optran 0 0 0 \S+ \S+ 0)$", control, re.M).group(1)
    lines = [".control", "set num_threads=1"]
    for c in near:
        lines += [*_bits(c), optran, "ac dec 100 1k 30meg", "meas ac gain_1k find vdb(lp) at=1k",
                  "let level = gain_1k - 3.0103", f"meas ac cutoff_{c} when vdb(lp)=$&level fall=1",
                  f"print cutoff_{c}"]
    lines += [*_bits(code), optran, "ac dec 400 1k 30meg", "meas ac gain_1k find vdb(lp) at=1k",
              "let level = gain_1k - 3.0103", "meas ac fine when vdb(lp)=$&level fall=1", "print fine",
              ".endc", ".end", ""]
    found = ngspice.run(_deck(head + "\n".join(lines)), tmp_path, [f"cutoff_{c}" for c in near] + ["fine"])
    f = {c: found[f"cutoff_{c}"] for c in near}

    below = [c for c in f if f[c] < CENTRE]
    above = [c for c in f if f[c] >= CENTRE]
    pair = [c for c in (max(below, default=None), min(above, default=None)) if c is not None]
    assert code in pair
    if len(pair) == 2:
        assert pair[1] - pair[0] == 1
        assert code == min(pair, key=lambda c: (abs(math.log(f[c] / CENTRE)), c))
    assert searched["search_f3db_mhz"] * 1e6 == pytest.approx(f[code], rel=1e-6)
    assert searched["lp_f3db_mhz_0v9"] * 1e6 == pytest.approx(f[code], rel=1e-6)
    assert abs(found["fine"] - f[code]) < searched["search_lsb_mhz"] * 1e6 / 2
    assert searched["search_runs"] == searched["search_codes"]


def test_held_code_reads_what_the_searching_testbench_read(tmp_path: Path, searched: dict[str, float]) -> None:
    """signoff runs each testbench with its chip's code in place of its own search."""
    names = ["lp_f3db_mhz_0v8", "lp_f3db_mhz_0v9", "lp_f3db_mhz_1v0"]
    held = ngspice.run(_deck(bench("flf3_ac", int(searched["trim_code"]))), tmp_path, names)
    for name in names:
        assert held[name] == pytest.approx(searched[name], rel=1e-9), name


def test_search_alone_finds_the_same_code_from_any_run_temperature(tmp_path: Path,
                                                                   searched: dict[str, float]) -> None:
    """The search sets 27 C itself, so a run at -40 C finds what one at 27 C finds, and what
    the testbench's own search found. signoff_bench keeps one search a chip on that."""
    wanted = ["trim_code", "search_f3db_mhz", "search_runs"]
    found = _runs({"cold": _deck(bench("flf3_search"), temp_c=-40), "room": _deck(bench("flf3_search"))},
                  tmp_path, wanted)
    for name in wanted:
        assert found["cold"][name] == found["room"][name] == pytest.approx(searched[name], rel=1e-9), name


def test_operating_point_transient_ends_where_a_longer_one_does(tmp_path: Path, searched: dict[str, float]) -> None:
    """The operating-point transient leaves every cap node and HP within 0.1 mV of where one
    twice as long leaves them, at the found code and IN = VCM."""
    head, control = bench("flf3_ac", int(searched["trim_code"])).split(".control", 1)
    step, stop = re.search(r"^\s*optran 0 0 0 (\S+) (\S+) 0$", control, re.M).groups()
    nodes = ["lp", "bp", "xdut.v2", "hp"]
    decks = {}
    for name, length in (("short", float(stop)), ("long", 2 * float(stop))):
        lines = [".control", "set num_threads=1", *_bits(int(searched["trim_code"])),
                 f"optran 0 0 0 {step} {length:g} 0", "op"]
        lines += [f"let node_{n.replace('.', '_')} = v({n})" for n in nodes]
        lines += [f"print node_{n.replace('.', '_')}" for n in nodes] + [".endc", ".end", ""]
        decks[name] = _deck(head + "\n".join(lines))
    wanted = [f"node_{n.replace('.', '_')}" for n in nodes]
    found = _runs(decks, tmp_path, wanted)
    for name in wanted:
        assert abs(found["short"][name] - found["long"][name]) < 0.1e-3, name


def _runs(decks: dict[str, str], folder: Path, wanted: list[str]) -> dict[str, dict[str, float]]:
    with ProcessPoolExecutor(max_workers=len(decks)) as pool:
        done = {name: pool.submit(ngspice.run, deck, folder / name, wanted) for name, deck in decks.items()}
        return {name: job.result() for name, job in done.items()}


@pytest.fixture(scope="module")
def started(tmp_path_factory: pytest.TempPathFactory, searched: dict[str, float]) -> dict[str, dict[str, float]]:
    """The startup testbench at its own step and at the long form's 10 ns, at the searched code."""
    text = bench("flf3_startup", int(searched["trim_code"]))
    step = re.search(r"^  tran (\S+) (\S+) 0 (\S+) uic$", text, re.M)
    assert step and float(step[3]) > 10e-9
    long = text.replace(step[0], f"  tran {step[1]} {step[2]} 0 1e-08 uic")
    return _runs({"short": _deck(text), "long": _deck(long)}, tmp_path_factory.mktemp("started"), START)


def test_startup_step_reads_the_long_forms_times(started: dict[str, dict[str, float]]) -> None:
    """The coarser step reads every settling time within its own length of the long form's."""
    step_us = float(re.search(r"^  tran \S+ \S+ 0 (\S+) uic$", bench("flf3_startup"), re.M)[1]) * 1e6
    for name in START:
        assert started["short"][name] == pytest.approx(started["long"][name], abs=step_us), name


def test_thd_record_reads_the_long_forms_distortion(tmp_path: Path, searched: dict[str, float]) -> None:
    """The long form records two periods from 10 us at 20 ns steps. At IN = 1.0 V, the input of
    the latched run, the shorter record reads the distortion within 0.5 dB of it, a twentieth
    of its margin to the -40 dB row. With one input the figure stands first, as thd_db_0v8."""
    text = bench("flf3_thd", int(searched["trim_code"]))
    assert text.count("foreach level 0.8 0.9 1.0") == 1
    text = text.replace("foreach level 0.8 0.9 1.0", "foreach level 1.0")
    (step, stop, start, most), = THD_RUN.findall(text)
    long = text.replace(f"  tran {step} {stop} {start} {most} uic", "  tran 2e-08 3e-05 1e-05 2e-08 uic")
    found = _runs({"short": _deck(text), "long": _deck(long)}, tmp_path, ["thd_db_0v8"])
    assert found["short"]["thd_db_0v8"] == pytest.approx(found["long"]["thd_db_0v8"], abs=0.5)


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


THD_RUN = re.compile(r"^  tran (\S+) (\S+) (\S+) (\S+) uic$", re.M)


def test_thd_of_a_record_of_no_whole_number_of_periods_fails(tmp_path: Path) -> None:
    title, body = bench("flf3_thd").split("\n", 1)
    run = THD_RUN.findall(body)
    assert len(run) == 1
    step, stop, start, most = run[0]
    longer = float(stop) + 0.25 / 100e3
    body = body.replace(f"  tran {step} {stop} {start} {most} uic", f"  tran {step} {longer:g} {start} {most} uic")
    with pytest.raises(ngspice.SimError, match="periods"):
        ngspice.run(f"{title}\n.param vdd=1.8\n{_stand_in(g0=WIDE, h3=0.01)}\n{body}", tmp_path, THD)


# A block in a wrong state: a fundamental that falls short of the tone, as the latched
# block's 0.012 mV did against 50 mV, or LP off IN.
@pytest.mark.parametrize("cut, passes", [(0.099, True), (0.101, False), (1 - 0.012 / 50, False)])
def test_thd_refuses_a_fundamental_off_the_tone(tmp_path: Path, cut: float, passes: bool) -> None:
    text = _stand_in(g0=WIDE, cut=cut)
    if passes:
        assert math.isfinite(_run("flf3_thd", text, tmp_path, THD)["thd_db"])
    else:
        with pytest.raises(ngspice.SimError, match="fundamental"):
            _run("flf3_thd", text, tmp_path, THD)


@pytest.mark.parametrize("name, wanted, g0", [
    ("flf3_thd", THD, WIDE), ("flf3_startup", START, 5e-6), ("flf3_ac", AC, 5e-6),
    ("flf3_supply", ["idd_on_ua", "idd_off_ua"], 5e-6), ("flf3_noise", ["lp_noise_uvrms"], 5e-6)])
@pytest.mark.parametrize("offset, passes", [(0.0499, True), (0.0501, False), (-0.0501, False)])
@pytest.mark.parametrize("code", [None, 12])
def test_lp_off_in_is_a_wrong_state(tmp_path: Path, name: str, wanted: list[str], g0: float, offset: float,
                                    passes: bool, code: int | None) -> None:
    text = _stand_in(g0=g0, lp_offset=offset)
    if passes:
        assert set(wanted) - {"trim_code"} <= set(_run(name, text, tmp_path, wanted, code))
    else:
        with pytest.raises(ngspice.SimError, match="wrong state|off IN"):
            _run(name, text, tmp_path, wanted, code)


def test_thd_without_the_block_fails(tmp_path: Path) -> None:
    with pytest.raises(ngspice.SimError):
        _run("flf3_thd", "", tmp_path, THD)
