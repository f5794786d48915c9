# -----------------------------------------------------------------------------
# test_budget.py  CI time read from run folders
# -----------------------------------------------------------------------------
from __future__ import annotations

import os
from pathlib import Path

import pytest

from errflf.report import budget

T0 = 1_800_000_000.0


def _file(path: Path, at: float, text: str = "x") -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (at, at))


def _deck_run(folder: Path, start: float, seconds: float) -> None:
    _file(folder / "run.sp", start)
    _file(folder / "run.log", start + seconds)


def _command_run(folder: Path, start: float, seconds: float) -> None:
    _file(folder / "header.spice", start)
    _file(folder / "command.log", start + seconds)


def _clone(root: Path, cells: dict[str, list[float]], flf3: dict[str, list[float]], pytest_s: float) -> Path:
    start = T0
    for config, found in (("cells", cells), ("flf3", flf3)):
        spec = root / "build" / "signoff" / config / "spec"
        for name, seconds in found.items():
            for i, s in enumerate(seconds):
                _deck_run(spec / name / f"tt_sample_{i}", start, s)
                start += s
        _file(root / "build" / "signoff" / config / "report.json", start)
    _file(root / "ci.out", start, f"===== 12 passed, 1 xfailed in {pytest_s}s (0:01:00) =====\n")
    return root


# ---- Runs -------------------------------------------------------------------

def test_a_deck_run_lasts_from_its_deck_to_its_log(tmp_path: Path) -> None:
    _deck_run(tmp_path, T0, 12.5)
    assert budget.span(tmp_path) == pytest.approx(12.5)


def test_a_command_run_lasts_from_its_header_to_its_log(tmp_path: Path) -> None:
    _command_run(tmp_path, T0, 40.0)
    assert budget.span(tmp_path) == pytest.approx(40.0)


def test_a_run_without_its_log_fails(tmp_path: Path) -> None:
    _file(tmp_path / "run.sp", T0)
    with pytest.raises(budget.BudgetError, match="no deck and log"):
        budget.span(tmp_path)


def test_a_log_older_than_its_deck_fails(tmp_path: Path) -> None:
    _deck_run(tmp_path, T0, -1.0)
    with pytest.raises(budget.BudgetError, match="older"):
        budget.span(tmp_path)


# ---- Testbenches ------------------------------------------------------------

@pytest.mark.parametrize("order", [(3.0, 7.0), (7.0, 3.0)])
def test_a_testbench_sums_its_runs_in_either_order(tmp_path: Path, order: tuple[float, float]) -> None:
    for i, s in enumerate(order):
        _deck_run(tmp_path / "ac" / f"tt_temp_{i}", T0, s)
    found, = budget.benches(tmp_path)
    assert (found.name, found.total, found.mean) == ("ac", pytest.approx(10.0), pytest.approx(5.0))


def test_searches_count_as_a_testbench(tmp_path: Path) -> None:
    _command_run(tmp_path / "ac" / "tt_temp_27", T0, 30.0)
    _deck_run(tmp_path / "searches" / "0123abcd", T0, 12.0)
    (tmp_path / "searches" / "0123abcd.json").write_text("{}")
    found = {b.name: b.total for b in budget.benches(tmp_path)}
    assert found == {"ac": pytest.approx(30.0), "searches": pytest.approx(12.0)}


def test_a_testbench_without_runs_fails(tmp_path: Path) -> None:
    (tmp_path / "ac").mkdir()
    with pytest.raises(budget.BudgetError, match="no runs"):
        budget.benches(tmp_path)


@pytest.mark.parametrize("made", [False, True])
def test_a_missing_or_empty_spec_folder_fails(tmp_path: Path, made: bool) -> None:
    spec = tmp_path / "spec"
    if made:
        spec.mkdir()
    with pytest.raises(budget.BudgetError):
        budget.benches(spec)


# ---- Steps ------------------------------------------------------------------

@pytest.mark.parametrize("text, count", [("nothing here\n", 0),
                                         ("== 3 passed in 1.0s ==\n== 4 passed in 2.0s ==\n", 2)])
def test_a_log_without_one_pytest_summary_fails(tmp_path: Path, text: str, count: int) -> None:
    (tmp_path / "ci.out").write_text(text)
    with pytest.raises(budget.BudgetError, match=f"{count} pytest"):
        budget.pytest_seconds(tmp_path / "ci.out")


def test_steps_read_their_own_files(tmp_path: Path) -> None:
    clone = _clone(tmp_path, {"op_se": [10.0, 20.0]}, {"ac": [100.0]}, pytest_s=60.0)
    found = budget.steps(budget.Run("B9", "abc1234", 2, clone, clone / "ci.out", 400.0))
    assert found == {"pytest": pytest.approx(60.0), "signoff run of cells": pytest.approx(30.0),
                     "signoff run of flf3": pytest.approx(100.0), "whole": 400.0}


@pytest.mark.parametrize("whole, passes", [(100.0, True), (99.0, False)])
def test_a_step_longer_than_the_whole_fails(tmp_path: Path, whole: float, passes: bool) -> None:
    clone = _clone(tmp_path, {"op_se": [10.0]}, {"ac": [100.0]}, pytest_s=60.0)
    run = budget.Run("B9", "abc1234", 2, clone, clone / "ci.out", whole)
    if passes:
        assert budget.steps(run)["whole"] == whole
    else:
        with pytest.raises(budget.BudgetError, match="longer than its whole"):
            budget.steps(run)


def test_a_sign_off_without_its_report_fails(tmp_path: Path) -> None:
    clone = _clone(tmp_path, {"op_se": [10.0]}, {"ac": [100.0]}, pytest_s=60.0)
    (clone / "build" / "signoff" / "flf3" / "report.json").unlink()
    with pytest.raises(budget.BudgetError, match="report.json"):
        budget.steps(budget.Run("B9", "abc1234", 2, clone, clone / "ci.out", 400.0))


def _report(tmp_path: Path, before: Path, after: Path, *more: str) -> str:
    out = tmp_path / "ci-budget.md"
    assert budget.main(["--run", "B8", "abc1234", "2", str(before), str(before / "ci.out"), "400",
                        "--run", "B9", "def5678", "2", str(after), str(after / "ci.out"), "200",
                        *more, "--out", str(out)]) == 0
    return out.read_text()


def test_the_report_names_both_runs_and_every_testbench(tmp_path: Path) -> None:
    before = _clone(tmp_path / "before", {"op_se": [10.0]}, {"ac": [100.0, 80.0]}, pytest_s=60.0)
    after = _clone(tmp_path / "after", {"op_se": [8.0]}, {"ac": [50.0], "searches": [20.0]}, pytest_s=50.0)
    text = _report(tmp_path, before, after, "--conditions", "Both ran side by side.")
    assert "on two cores. Both ran side by side." in text
    assert "| ac | 2 | 180 | 90.0 | 1 | 50 | 50.0 |" in text
    assert "| searches | 0 | 0 |  | 1 | 20 | 20.0 |" in text
    assert "| all |  | 180 |  |  | 50 |  |" in text
    assert "| whole | 6.7 | 3.3 |" in text


def test_a_run_reads_its_testbenches_from_its_spans_run(tmp_path: Path) -> None:
    before = _clone(tmp_path / "before", {"op_se": [10.0]}, {"ac": [100.0]}, pytest_s=60.0)
    after = _clone(tmp_path / "after", {"op_se": [30.0]}, {"ac": [90.0]}, pytest_s=50.0)
    alone = _clone(tmp_path / "alone", {"op_se": [8.0]}, {"ac": [40.0]}, pytest_s=50.0)
    text = _report(tmp_path, before, after, "--spans", "B9", "S9", str(alone))
    assert "The testbenches of run B9 come from run S9" in text
    assert "| ac | 1 | 100 | 100.0 | 1 | 40 | 40.0 |" in text
    assert "| op_se | 1 | 10 | 10.0 | 1 | 8 | 8.0 |" in text


@pytest.mark.parametrize("cores, more", [("8", []), ("2", ["--spans", "B7", "S7", "."])],
                         ids=["eight cores first", "spans of no run"])
def test_a_refused_list_of_runs_fails(tmp_path: Path, cores: str, more: list[str]) -> None:
    clone = _clone(tmp_path, {"op_se": [10.0]}, {"ac": [100.0]}, pytest_s=60.0)
    args = [str(clone), str(clone / "ci.out"), "400"]
    assert budget.main(["--run", "B8", "a", cores, *args, "--run", "B9", "b", "2", *args, *more,
                        "--out", str(tmp_path / "x.md")]) == 1
