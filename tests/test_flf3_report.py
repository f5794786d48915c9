# -----------------------------------------------------------------------------
# test_flf3_report.py  Worst figures and margins of the flf3 report
# -----------------------------------------------------------------------------
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import PENDING, read_pending
from errflf.report import datasheet, flf3
from errflf.report.flf3 import ReportError, Run


def _folder(tmp: Path, logs: dict[str, str], bench: str = "ac", log: str = "run.log") -> Path:
    for name, text in logs.items():
        sub = tmp / "spec" / bench / name
        sub.mkdir(parents=True)
        (sub / log).write_text(text)
    return tmp


# ---- Margin and worst ---------------------------------------------------------

def test_margin_to_the_nearer_bound() -> None:
    assert flf3.margin(1.2, 0.7, 1.3) == pytest.approx(0.1)
    assert flf3.margin(0.75, 0.7, 1.3) == pytest.approx(0.05)
    assert flf3.margin(1.31, 0.7, 1.3) == pytest.approx(-0.01)
    assert flf3.margin(4.2, None, 5) == pytest.approx(0.8)
    assert flf3.margin(5.01, None, 5) == pytest.approx(-0.01)
    assert flf3.margin(24.9, 25, None) == pytest.approx(-0.1)
    with pytest.raises(ReportError):
        flf3.margin(1.0, None, None)


@pytest.mark.parametrize("found", [[(0.86, "a"), (1.04, "b")], [(1.04, "b"), (0.86, "a")]])
def test_worst_in_both_orders(found: list) -> None:
    assert flf3.worst(found, 0.7, 1.3) == (0.86, "a")
    assert flf3.worst(found, None, 1.0) == (1.04, "b")


def test_worst_tie_goes_to_the_first_and_empty_fails() -> None:
    assert flf3.worst([(1.0, "a"), (3.0, "b")], 0.0, 4.0) == (1.0, "a")
    with pytest.raises(ReportError):
        flf3.worst([], 0.7, 1.3)


def test_worst_input_names_the_input_that_printed_it() -> None:
    run = Run("ac", "tt", 27.0, None, {"lp_f3db_mhz": 1.04, "lp_f3db_mhz_0v8": 1.04,
                                       "lp_f3db_mhz_0v9": 1.03, "lp_f3db_mhz_1v0": 1.02})
    assert flf3.worst_input(run, "lp_f3db_mhz", 1.04) == 0.8
    assert flf3.worst_input(run, "idd_on_ua", 50.0) is None
    with pytest.raises(ReportError):
        flf3.worst_input(run, "lp_f3db_mhz", 1.05)


# ---- Reading runs -------------------------------------------------------------

@pytest.mark.parametrize("log", ["run.log", "command.log"])
def test_runs_reads_corners_and_samples(tmp_path: Path, log: str) -> None:
    folder = _folder(tmp_path, {"tt_temp_-40": "lp_f3db_mhz = 1.0\n", "tt_sample_3": "lp_f3db_mhz = 9.9e-01\n"},
                     log=log)
    got = {(r.corner, r.temp_c, r.sample): r.values["lp_f3db_mhz"] for r in flf3.runs(folder, "ac")}
    assert got == {("tt", -40.0, None): 1.0, ("tt", None, 3): 0.99}


@pytest.mark.parametrize("log, deck", [("run.log", "run.sp"), ("command.log", "header.spice")])
def test_a_run_without_a_corner_in_its_name_reads_its_temperature(tmp_path: Path, log: str, deck: str) -> None:
    folder = _folder(tmp_path, {"tt": "lp_f3db_mhz = 1.0\n"}, log=log)
    (folder / "spec" / "ac" / "tt" / deck).write_text("* tt\n.temp 85\n")
    found, = flf3.runs(folder, "ac")
    assert (found.corner, found.temp_c) == ("tt", 85.0)


@pytest.mark.parametrize("logs", [
    {"tt_temp_27": ""},
    {"tt_temp_27": "lp_f3db_mhz = fast\n"},
    {"tt_temp_27": "lp_f3db_mhz = nan\n"},
    {"somewhere": "lp_f3db_mhz = 1.0\n"},
])
def test_garbled_runs_fail(tmp_path: Path, logs: dict[str, str]) -> None:
    with pytest.raises(ReportError):
        flf3.runs(_folder(tmp_path, logs), "ac")


def test_a_run_whose_testbench_names_a_wrong_state_reads_no_figure(tmp_path: Path) -> None:
    """A testbench that stops on a wrong state keeps its run, with no figure, beside one that
    printed; a log with neither a figure nor that word fails above."""
    says = "flf3 testbench: LP's mean over the record lies 1.36 V at IN = 0.9 V\nngspice-45 done\n"
    found = flf3.runs(_folder(tmp_path, {"tt_temp_27": "thd_db = -52\n", "tt_temp_-40": says}), "ac")
    assert {r.temp_c: r.values for r in found} == {27.0: {"thd_db": -52.0}, -40.0: {}}
    with pytest.raises(ReportError, match="prints no figure"):
        flf3.runs(_folder(tmp_path / "other", {"tt_temp_-40": "ngspice-45 done\n"}), "ac")


def test_missing_runs_fail(tmp_path: Path) -> None:
    with pytest.raises(ReportError):
        flf3.runs(tmp_path, "ac")
    (tmp_path / "spec" / "ac" / "tt_temp_27").mkdir(parents=True)
    with pytest.raises(ReportError):
        flf3.runs(tmp_path, "ac")


# ---- The committed report against signoff/pending -----------------------------

def test_every_miss_of_the_datasheet_is_a_pending_row() -> None:
    """Each figure and corner that misses the goal in the extracted block's datasheet has its
    row, and no block row stands without a miss."""
    text = datasheet.REPORT.read_text()
    misses = {(figure, corner) for figure, corner in
              re.findall(r"^\| (\w+) \| (\w+), -?\d+ C \| [+-][\d.]+ % \|$", text, re.M)}
    misses |= {("lp_noise_uvrms", corner) for corner in
               re.findall(r"^\| (\w+), -?\d+ C \| [\d.]+ \| [\d.]+ \| [+-][\d.]+ %, missed \|$", text, re.M)}
    assert misses, "the datasheet lists no miss; its section 6 has changed its form"
    rows = {tuple(k.split(":")[2:]) for k in read_pending(PENDING) if k.startswith("errflf:sizing:")
            and k.count(":") == 3}
    assert rows == misses
