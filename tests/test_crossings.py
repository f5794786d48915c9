# -----------------------------------------------------------------------------
# test_crossings.py  Rows, keys and runs of the crossings report
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from errflf.report import crossings
from errflf.report.flf3 import ReportError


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
