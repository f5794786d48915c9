# -----------------------------------------------------------------------------
# test_crossings.py  Rows, keys and runs of the crossings report
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from errflf.netlist.benches import bench
from errflf.report import crossings
from errflf.report.flf3 import ReportError
from errflf.sim import agreement, ngspice
from errflf.sim.deck import compose

ROOT = Path(__file__).resolve().parents[1]


def test_keys_name_process_temperature_supply_and_row() -> None:
    assert crossings.key("ss", -40.0, 1.62, "se_gm_up") == "errflf:crossing-ss-m40c-1v62-se_gm_up"
    assert crossings.key("ff", 85.0, 1.8, "se_gm") == "errflf:crossing-ff-85c-1v80-se_gm"


def test_rows_hold_the_block_corner_rows_and_the_cell_rows() -> None:
    found = {(r.bench, r.name) for r in crossings.rows()}
    assert ("flf3_ac", "lp_f3db") in found and ("flf3_startup", "t_enable") in found
    assert ("op_precharge", "precharge_input") in found and ("op_se", "se_gm") in found
    assert not any(name.endswith("_mc") for _, name in found)


def test_every_crossing_is_off_the_locked_corners() -> None:
    assert {(p, t, v) for p, t, v in crossings.CROSSINGS} == {
        ("ss", -40.0, 1.8), ("ff", 85.0, 1.8), ("ff", 85.0, 1.62), ("ss", -40.0, 1.62)}
    assert all(crossings.corner(p, v).res == "typical" for p, _, v in crossings.CROSSINGS)


def test_runs_that_were_not_made_fail(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    with pytest.raises(ReportError):
        crossings.read_all()


def test_precharge_window_holds_its_level_at_the_hot_fast_crossing(tmp_path: Path) -> None:
    """At ff, 85 C and 1.8 V gmin stepping once settled the extracted precharge cell on a false
    point with C1 above the supply and a negative supply current. The window's operating
    point now comes from a transient, and the cell's rows hold there."""
    netlist = agreement.extract("signoff/cells.toml", ["precharge"], ROOT)["precharge"]
    deck = compose(bench("op_precharge"), netlist, crossings.corner("ff", 1.8), 85.0)
    found = ngspice.run(deck, tmp_path, ["level_rel", "input_rel", "idd_ua", "precharge_us"])
    assert 0.49 <= found["level_rel"] <= 0.51
    assert found["input_rel"] == pytest.approx(1.0, abs=0.01)
    assert 0 < found["idd_ua"] < 100
    assert found["precharge_us"] < 1.0


def _found(failed: str | None = None) -> dict:
    """Every row's figure at its row's centre or bound, one testbench left empty."""
    figures = {}
    for row in crossings.rows():
        value = row.low if row.low is not None else row.high
        figures.setdefault(row.bench, {"trim_code": 20.0})[row.figure] = value
    if failed:
        figures[failed] = {}
    return {c: figures for c in crossings.CROSSINGS}


def test_a_failed_testbench_misses_each_of_its_rows() -> None:
    text = crossings.text(_found("flf3_ac"), "abc1234", "L0", "C0")
    assert "| flf3_ac | lp_f3db | none | 0.7 to 1.3 | missed, the run failed |" in text
    assert "| ss, -40 C, 1.62 V | lp_f3db | none | errflf:crossing-ss-m40c-1v62-lp_f3db |" in text
    assert "flf3 found code 20." in text


def test_rows_at_their_bounds_are_met() -> None:
    assert "No binding or cell row is missed at a crossing." in crossings.text(_found(), "abc1234", "L0", "C0")


@pytest.mark.parametrize("failed, code", [((), 20), (("flf3_ac",), 21), (("flf3_ac", "flf3_supply", "flf3_startup"), None)])
def test_the_code_comes_from_the_first_block_testbench_that_found_one(failed: tuple, code: int | None) -> None:
    benches = {"flf3_ac": {"trim_code": 20.0}, "flf3_supply": {"trim_code": 21.0}, "flf3_startup": {"trim_code": 22.0},
               "op_se": {"trim_code": 5.0}}
    for name in failed:
        benches[name] = {}
    assert crossings.found_code(benches) == code


def test_a_cell_testbench_without_a_code_is_not_run(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    assert crossings._run(("op_se", "", "ss", -40.0, 1.62, None, ["se_gm"])) == {}
    assert not any(tmp_path.iterdir())


def test_a_testbench_that_fails_to_simulate_gives_no_figure(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    assert crossings._run(("flf3_supply", "", "ss", -40.0, 1.62, None, ["idd_on_ua"])) == {}
    assert (tmp_path / "ss_-40C_1.62V" / "flf3_supply" / "run.out").is_file()
