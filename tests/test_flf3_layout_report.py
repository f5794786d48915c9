# -----------------------------------------------------------------------------
# test_flf3_layout_report.py  flf3 layout datasheet from a sign-off run
# -----------------------------------------------------------------------------
from __future__ import annotations

import json
from pathlib import Path

import pytest

from errflf.layout import floorplan as fl
from errflf.layout.floorplan import Instance, Plan, Port, Subcell
from errflf.report import flf3_layout as sheet
from errflf.report.flf3_layout import ReportError

ROOT    = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "signoff_flf3_l1"
RINGS   = ["flf3       p  (1.000, 1.000, 9.000, 9.000)  vss  gates   4  pass",
           "flf3: 1 rings, 4 gates, pass"]


def floorplan() -> fl.Floorplan:
    row = (Port("a", 90.0, 40.0),)
    cells = {"ota_do": Subcell("ota_do", (0.0, 0.0, 100.0, 40.0), row),
             "vcm":    Subcell("vcm", (0.0, 0.0, 10.0, 30.0), (Port("a", 5.0, 30.0),)),
             "mim_cc": Subcell("mim_cc", (0.0, 0.0, 60.0, 50.0), (Port("c0", 10.0, 0.5),))}
    plan = Plan(lower=(Instance("A1", "ota_do"), Instance("A2", "ota_do")), upper=(Instance("B", "vcm"),),
                array=Instance("M", "mim_cc"),
                nets={"A1": {"a": "a"}, "A2": {"a": "a"}, "B": {"a": "a"}, "M": {"c0": "a"}},
                channel=("a",), pin_column=(), side_pins=())
    return fl.place(cells, plan)


# ---- Sign-off items ---------------------------------------------------------

def test_items_and_area_come_from_the_run():
    items, figures = sheet.signoff(FIXTURE)
    assert [status for status, _ in items.values()] == ["pass", "pass", "pass", "pass"]
    assert figures["flf3.area_um2"] == pytest.approx(65016, abs=1)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        sheet.signoff(tmp_path)


@pytest.mark.parametrize("text", ["{\"checks\": ", "[]", "{\"figures\": {}}"])
def test_garbled_report_fails(tmp_path, text):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(ReportError, match="unreadable"):
        sheet.signoff(tmp_path)


@pytest.mark.parametrize("check", sheet.ITEMS)
def test_report_without_a_layout_item_fails(tmp_path, check):
    report = json.loads((FIXTURE / "report.json").read_text())
    del report["checks"][check]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(ReportError, match=f"no {check} check"):
        sheet.signoff(tmp_path)


# ---- Datasheet --------------------------------------------------------------

def test_area_margins_against_plan_and_row():
    fp = floorplan()
    text = sheet.text(fp, sheet.signoff(FIXTURE)[0], {"flf3.area_um2": 72000.0}, RINGS, "L0", "0000000")

    # 72,000 um2 against the 80,000 um2 row leaves 10 %
    assert "| flf3.area_um2 of the run | 72,000 | 80,000 | 10.0% |" in text
    assert f"| {fp.area:,.0f} | 70,000 | {1 - fp.area / 70000:.1%} |" in text


def test_subcells_are_counted_once_each():
    text = sheet.text(floorplan(), sheet.signoff(FIXTURE)[0], {"flf3.area_um2": 1.0}, RINGS, "L0", "0000000")
    assert "| ota_do | 100.00 | 40.00 | 4,000 | 2 |" in text
    assert "| vcm | 10.00 | 30.00 | 300 | 1 |" in text


@pytest.mark.parametrize("rings", [[], RINGS[:1], ["flf3: 1 rings, 4 gates, FAIL, 1 faults"]])
def test_rule_check_without_a_passing_verdict_fails(rings):
    with pytest.raises(ReportError, match="verdict"):
        sheet.text(floorplan(), sheet.signoff(FIXTURE)[0], {"flf3.area_um2": 1.0}, rings, "L0", "0000000")


def test_run_without_an_area_fails():
    with pytest.raises(ReportError, match="area_um2"):
        sheet.text(floorplan(), sheet.signoff(FIXTURE)[0], {}, RINGS, "L0", "0000000")



def test_report_without_the_ring_gap_fault_fails(tmp_path):
    report = json.loads((FIXTURE / "report.json").read_text())
    report["checks"]["faults"]["items"] = [i for i in report["checks"]["faults"]["items"] if i["name"] != "ring_gap"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(ReportError, match="no fault item ring_gap"):
        sheet.signoff(tmp_path)
