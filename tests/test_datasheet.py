# -----------------------------------------------------------------------------
# test_datasheet.py  Figures of the flf3 datasheet and its plots
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from errflf.report import datasheet, plots
from errflf.report.flf3 import ReportError, Row, Run

ROW = Row("lp_f3db", "ac.lp_f3db_mhz", 0.7, 1.3, "MHz", False, 0)

SCHEMATIC = """# flf3 on the schematic

## 3. Rows

The table below gives each row's worst figure.

| Row | Limit | Worst | At | Input (V) | Margin | Status |
|---|---|---|---|---|---|---|
| lp_f3db | 0.7 or more and 1.3 or less MHz | 0.8512 | ss_rhigh_chigh, 85 C | 1 | +0.1512 | met |
| idd_enabled | 80 or less uA | 68.05 | tt, 85 C |  | +11.95 | met |

## 4. Predicted beside simulated
"""


# ---- Schematic figures --------------------------------------------------------

def test_schematic_figures_are_read_from_section_3() -> None:
    found = datasheet.schematic(SCHEMATIC)
    assert found == {"lp_f3db": (0.8512, "ss_rhigh_chigh, 85 C"), "idd_enabled": (68.05, "tt, 85 C")}


@pytest.mark.parametrize("text", ["", "## 3. Rows\n\n## 4. Next\n", SCHEMATIC.replace("0.8512", "n/a")])
def test_a_missing_or_garbled_schematic_report_fails(text: str) -> None:
    with pytest.raises(ReportError):
        datasheet.schematic(text)


# ---- Spread and worst ---------------------------------------------------------

def test_spread_against_a_hand_calculation() -> None:
    mean, sigma = datasheet.spread([1.0, 1.1, 0.9, 1.2])
    assert mean == pytest.approx(1.05)
    assert sigma == pytest.approx(math.sqrt((0.0025 + 0.0025 + 0.0225 + 0.0225) / 3))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")]])
def test_a_spread_of_too_few_or_bad_values_fails(values: list[float]) -> None:
    with pytest.raises(ReportError):
        datasheet.spread(values)


def _run(value: float, sample: int) -> Run:
    return Run("ac", "tt", None, sample, {"lp_f3db_mhz": value})


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_worst_row_in_both_orders(order: list[int]) -> None:
    pool = [[_run(1.02, 1), _run(0.74, 2), _run(1.25, 3)][k] for k in order]
    value, run = datasheet.worst_row(ROW, pool)
    assert (value, run.sample) == (0.74, 2)


def test_a_run_without_the_figure_gives_no_worst() -> None:
    pool = [_run(1.02, 1), Run("ac", "tt", None, 2, {"trim_code": 27})]
    assert datasheet.worst_row(ROW, pool) is None


# ---- Written responses ----------------------------------------------------------

def test_a_response_keeps_x_and_each_vector(tmp_path: Path) -> None:
    path = tmp_path / "response_0.9"
    np.savetxt(path, [[1e3, -0.1, 1e3, -40.0], [1e4, -0.2, 1e4, -20.0]])
    data = plots.response(path, 2)
    assert data.tolist() == [[1e3, -0.1, -40.0], [1e4, -0.2, -20.0]]


@pytest.mark.parametrize("text", [None, "", "1 2 3\n4 5 6\n", "1 2 x 4\n5 6 7 8\n"])
def test_a_missing_short_or_garbled_response_fails(tmp_path: Path, text: str | None) -> None:
    path = tmp_path / "response_0.9"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ReportError):
        plots.response(path, 2)


# ---- Harmonics and noise ------------------------------------------------------

def _record(h2: float, h3: float, periods: int = 2, points: int = 1000) -> np.ndarray:
    t = np.linspace(0, periods / 100e3, points + 1)
    w = 2 * np.pi * 100e3 * t
    return np.column_stack([t, 0.9 + 0.05 * (np.sin(w) + h2 * np.sin(2 * w) + h3 * np.sin(3 * w + 0.3))])


def test_harmonics_of_a_known_record() -> None:
    levels = plots.harmonics(_record(0.005, 0.01), 2)
    assert levels[0] == pytest.approx(0.0)
    assert levels[1] == pytest.approx(-46.02, abs=0.01)
    assert levels[2] == pytest.approx(-40.0, abs=0.01)
    assert levels[3] < -200 and levels[4] < -200


def test_harmonics_of_a_short_record_fail() -> None:
    with pytest.raises(ReportError):
        plots.harmonics(_record(0.0, 0.01, points=20), 2)


def test_predicted_noise_is_read_from_the_sizing_report() -> None:
    text = "| Figure | Value |\n|---|---|\n| LP output noise, 1 kHz to 10 MHz | 156 uVrms at 27 C |\n"
    assert datasheet.predicted_noise(text) == 156.0
    with pytest.raises(ReportError):
        datasheet.predicted_noise(text.replace("156", "n/a"))


def test_noise_lines_mark_a_miss_past_15_percent_either_way() -> None:
    runs = [Run("noise", "tt", 27.0, None, {"lp_noise_uvrms": value}) for value in (114.0, 180.0, 179.0, 133.0)]
    lines = datasheet.noise_lines(runs, 156.0)[2:]
    assert [line.endswith("missed |") for line in lines] == [True, True, False, False]
    assert "-26.9 %" in lines[0] and "+15.4 %" in lines[1]
