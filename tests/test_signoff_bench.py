# -----------------------------------------------------------------------------
# test_signoff_bench.py  flf3 testbenches as signoff commands with one search
# -----------------------------------------------------------------------------
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from errflf.sim import ngspice, signoff_bench
from errflf.sizing.models import body_tc

CASES  = Path(__file__).parent / "cases"
HEADER = "* tt temp={temp}\n.option seed=1\n.temp {temp}\n.param vdd=1.8\n"


def _chip(tmp: Path, temp: float = 27, **changed: float) -> tuple[Path, Path]:
    """A header and a stand-in netlist as signoff hands them to a command."""
    text = (CASES / "standin_flf3.spice").read_text()
    for key, value in changed.items():
        text, count = re.subn(rf"^\.param\s+{key}\s*=.*$", f".param {key} = {value!r}", text, flags=re.M)
        assert count == 1, key
    netlist = tmp / f"cells_{len(changed)}_{'_'.join(map(str, changed.values()))}.spice"
    netlist.write_text(text)
    header = tmp / f"header_{temp:g}.spice"
    header.write_text(HEADER.format(temp=f"{temp:g}"))
    return header, netlist


def _run(monkeypatch: pytest.MonkeyPatch, tmp: Path, name: str, header: Path, netlist: Path,
         point: str = "tt_temp_27") -> dict[str, float]:
    folder = tmp / "spec" / name / point
    folder.mkdir(parents=True, exist_ok=True)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return ngspice.figures(signoff_bench.run(name))


def _searches(tmp: Path) -> list[Path]:
    return sorted((tmp / "spec" / "searches").glob("*.json"))


def test_one_search_serves_every_testbench_and_temperature_of_a_chip(tmp_path: Path,
                                                                     monkeypatch: pytest.MonkeyPatch) -> None:
    g0 = 2 * 3.141592653589793 * 1e-12 * 0.75e6
    header, netlist = _chip(tmp_path, g0=g0, per_code=0.03)
    ac = _run(monkeypatch, tmp_path, "flf3_ac", header, netlist)
    assert len(_searches(tmp_path)) == 1
    kept = json.loads(_searches(tmp_path)[0].read_text())
    assert ac["trim_code"] == kept["trim_code"] == 9
    assert ac["search_runs"] == ac["search_codes"]
    assert "lp_f3db_mhz" in ac

    # another testbench and another temperature of the same chip find the kept search, with
    # the netlist's copy headed by that testbench's name as signoff writes it
    hot, _ = _chip(tmp_path, temp=85, g0=g0, per_code=0.03)
    copy = tmp_path / "supply_cells.spice"
    copy.write_text("* The cells of bench supply\n" + netlist.read_text())
    supply = _run(monkeypatch, tmp_path, "flf3_supply", hot, copy, "tt_temp_85")
    assert len(_searches(tmp_path)) == 1
    assert supply["trim_code"] == 9 and "idd_on_ua" in supply


def test_the_unloaded_testbench_holds_a_search_of_its_own(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    g0 = 2 * 3.141592653589793 * 1e-12 * 0.75e6
    header, netlist = _chip(tmp_path, g0=g0, per_code=0.03)
    _run(monkeypatch, tmp_path, "flf3_ac", header, netlist)
    unloaded = _run(monkeypatch, tmp_path, "flf3_unloaded", header, netlist, "tt_temp_27_unloaded")
    assert len(_searches(tmp_path)) == 2
    hot, _ = _chip(tmp_path, temp=85, g0=g0, per_code=0.03)
    again = _run(monkeypatch, tmp_path, "flf3_unloaded", hot, netlist, "tt_temp_85_unloaded")
    assert len(_searches(tmp_path)) == 2
    assert unloaded["trim_code"] == again["trim_code"] == 9


def test_another_chip_searches_again(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    g0 = 2 * 3.141592653589793 * 1e-12 * 0.75e6
    header, netlist = _chip(tmp_path, g0=g0, per_code=0.03)
    _run(monkeypatch, tmp_path, "flf3_ac", header, netlist)
    _, other = _chip(tmp_path, g0=g0, per_code=0.02)
    found = _run(monkeypatch, tmp_path, "flf3_ac", header, other, "tt_sample_1")
    assert len(_searches(tmp_path)) == 2
    assert found["trim_code"] != 12


@pytest.mark.parametrize("unset", signoff_bench.NEEDED)
def test_a_missing_input_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, unset: str) -> None:
    header, netlist = _chip(tmp_path)
    folder = tmp_path / "spec" / "flf3_ac" / "tt"
    folder.mkdir(parents=True)
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", folder)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv(unset)
    assert signoff_bench.main(["flf3_ac"]) == 1


@pytest.mark.parametrize("args", [[], ["op_se"], ["flf3_ac", "flf3_supply"]])
def test_a_wrong_testbench_fails(args: list[str]) -> None:
    assert signoff_bench.main(args) == 1


@pytest.mark.parametrize("header, says", [
    (".temp 27\n.param vdd=1.8\n", "comment"),
    ("* tt\n.param vdd=1.8\n", "0 .temp"),
    ("* tt\n.temp 27\n.temp 85\n", "2 .temp")])
def test_a_garbled_header_fails(header: str, says: str) -> None:
    with pytest.raises(signoff_bench.BenchError, match=says):
        signoff_bench.at_search(header)


def test_a_failing_search_keeps_nothing(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    # a cut-off far above the sweep leaves the search no -3.01 dB point
    header, netlist = _chip(tmp_path, g0=1.0)
    with pytest.raises(ngspice.SimError):
        _run(monkeypatch, tmp_path, "flf3_ac", header, netlist)
    assert _searches(tmp_path) == []


# ---- Kit's resistor tc -------------------------------------------------------

def _kit_header(tmp: Path, temp: float, level: str = "high") -> Path:
    header = tmp / f"kit_header_{level}_{temp:g}.spice"
    header.write_text(HEADER.format(temp=f"{temp:g}")
                      + f".include /pdk/combined/rescap/res_{level}__cap_{level}.spice\n")
    return header


@pytest.mark.parametrize("temp, above", [(-40, True), (85, False)])
def test_the_kit_factor_is_the_bodys_own_over_its_factor_at_27_c(tmp_path: Path, temp: float, above: bool) -> None:
    level, scale = signoff_bench.kit_scale(_kit_header(tmp_path, temp).read_text())
    tc = body_tc("high")
    assert level == "high"
    assert scale == pytest.approx(tc.factor(temp) / tc.factor(27))
    # the body's negative tc lengthens it when cold
    assert (scale > 1) == above


@pytest.mark.parametrize("header, says", [
    ("* tt\n.temp 27\n", "0 res levels"),
    ("* tt\n.temp 27\n.include /a/rescap/res_high__cap_high.spice\n.include /a/rescap/res_low__cap_low.spice\n",
     "2 res levels"),
    ("* tt\n.include /a/rescap/res_high__cap_high.spice\n", "0 temperatures"),
    ("* tt\n.temp hot\n.include /a/rescap/res_high__cap_high.spice\n", "no kit factor"),
    ("* tt\n.temp 27\n.include /a/rescap/res_odd__cap_odd.spice\n", "no kit factor")])
def test_a_header_without_one_res_level_and_temperature_fails(header: str, says: str) -> None:
    with pytest.raises(signoff_bench.BenchError, match=says):
        signoff_bench.kit_scale(header)


def test_the_kit_run_scales_every_body_after_the_search(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    g0 = 2 * 3.141592653589793 * 1e-12 * 0.75e6
    _, netlist = _chip(tmp_path, g0=g0, per_code=0.03)
    text, count = re.subn(r"^\.ends\b", "Xbody hp vss vss sky130_fd_pr__res_xhigh_po_0p35 l=9\n.ends",
                          netlist.read_text(), count=1, flags=re.M)
    assert count == 1
    netlist.write_text(text)
    hot = _kit_header(tmp_path, 85)
    monkeypatch.setattr(signoff_bench, "deck", lambda body, header, path: f"{body}\n* netlist {path}\n")
    seen = {}
    monkeypatch.setattr(signoff_bench, "searched", lambda *args: {"trim_code": 12.0})
    monkeypatch.setattr(signoff_bench.ngspice, "execute", lambda deck, folder: seen.setdefault("deck", deck))
    folder = tmp_path / "spec" / "ac_kit_tc" / "tt_temp_85"
    for name, value in (("SIGNOFF_HEADER", hot), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", folder)):
        monkeypatch.setenv(name, str(value))
    signoff_bench.run("flf3_ac", kit=True)

    tc = body_tc("high")
    scale = float(re.search(r"^\.param body_scale = (\S+)$", seen["deck"], re.M)[1])
    assert scale == pytest.approx(tc.factor(85) / tc.factor(27), rel=1e-5)
    copy = (folder / "kit_tc.spice").read_text()
    assert f"l={{{tc.length_cut:g}+{9 - tc.length_cut:g}*body_scale}}" in copy
    assert f"* netlist {folder / 'kit_tc.spice'}" in seen["deck"]


def test_a_kit_run_on_a_netlist_without_a_body_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    _, netlist = _chip(tmp_path)
    folder = tmp_path / "spec" / "ac_kit_tc" / "tt_temp_85"
    for name, value in (("SIGNOFF_HEADER", _kit_header(tmp_path, 85)), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", folder)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(signoff_bench, "searched", lambda *args: {"trim_code": 12.0})
    assert signoff_bench.main(["flf3_ac", "--kit"]) == 1


@pytest.mark.parametrize("args", [["flf3_ac", "--kt"], ["flf3_ac", "--kit", "--kit"]])
def test_a_wrong_kit_switch_fails(args: list[str]) -> None:
    assert signoff_bench.main(args) == 1


# ---- Codes either side of the found one ----------------------------------------

@pytest.mark.parametrize("found, sides, expected", [
    (13, True, [12, 13, 14]), (0, True, [0, 1]), (31, True, [30, 31]), (13, False, [13])])
def test_the_codes_either_side_stay_inside_the_trim(found: int, sides: bool, expected: list[int]) -> None:
    assert signoff_bench.codes(found, sides) == expected


@pytest.mark.parametrize("found", [-1, 32])
def test_a_found_code_outside_the_trim_fails(found: int) -> None:
    with pytest.raises(signoff_bench.BenchError, match="outside 0 to 31"):
        signoff_bench.codes(found, True)


@pytest.mark.parametrize("values, slowest", [((2.0, 3.5, 2.5), 13), ((3.5, 2.0, 2.5), 12), ((2.0, 2.5, 3.5), 14)])
def test_the_slowest_recovery_of_the_three_codes_is_reported(values: tuple[float, ...], slowest: int) -> None:
    texts = {code: f"t_recover_us_up = 1\nt_recover_us = {value}\n" for code, value in zip((12, 13, 14), values)}
    figures = ngspice.figures(signoff_bench.worst(texts, 13))
    assert figures["t_recover_us"] == max(values)
    assert figures["t_recover_us_worst_code"] == slowest
    assert [figures[f"t_recover_us_at_code_{c}"] for c in (12, 13, 14)] == list(values)


def test_a_code_that_prints_no_recovery_fails() -> None:
    texts = {12: "t_recover_us = 2\n", 13: "t_recover_us = 2.5\n", 14: "trim_code = 14\n"}
    with pytest.raises(signoff_bench.BenchError, match="code 14 printed no t_recover_us"):
        signoff_bench.worst(texts, 13)


def test_a_garbled_recovery_fails() -> None:
    texts = {12: "t_recover_us = 2\n", 13: "t_recover_us = soon\n"}
    with pytest.raises(ngspice.SimError, match="unreadable"):
        signoff_bench.worst(texts, 13)


@pytest.mark.parametrize("args", [["flf3_step", "--either-side", "--either-side"], ["flf3_step", "--sides"],
                                  ["--kit"]])
def test_a_wrong_flag_fails(args: list[str]) -> None:
    assert signoff_bench.main(args) == 1
