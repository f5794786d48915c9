# -----------------------------------------------------------------------------
# test_extracted.py  Extracted capacitance file against run C2
# -----------------------------------------------------------------------------
from __future__ import annotations

import json
import shutil
import subprocess
import tomllib
from collections.abc import Callable
from pathlib import Path

import pytest

from errflf.sizing import caps, extracted
from errflf.sizing.extracted import Extracted, ExtractedError
from errflf.sizing.models import SizingError

RUN     = Path(__file__).with_name("fixtures") / "signoff_cells_c2"
CONFIG  = RUN / "cells.toml"        # the configuration of run C2, three corners
COMMIT  = "87e48a3"
COMMAND = "python3 -m errflf.sizing.extracted RUN_FOLDER --run C2"
DIGITS  = 1e-5                      # the file keeps six


@pytest.fixture(scope="module")
def landed() -> Extracted:
    return extracted.read()


def stored_units(landed: Extracted) -> Callable[[str, float], float]:
    return lambda corner, side_um: landed.corners[corner].unit_pf


def edited(tmp_path: Path, change: Callable[[dict], None]) -> Path:
    data = tomllib.loads(extracted.PATH.read_text())
    change(data)
    path = tmp_path / "extracted.toml"
    path.write_text(extracted.text(data, COMMAND))
    return path


# ---- Committed file ---------------------------------------------------------

def test_committed_file_reads_back(landed: Extracted) -> None:
    assert (landed.run, landed.command, landed.commit, landed.signoff) == \
        ("C2", "signoff run signoff/cells.toml", COMMIT, "1.6c")
    assert (landed.side_um, landed.units) == (19.2, {"c0": 8, "c1": 4, "c2": 2})
    assert {name: c.cap for name, c in landed.corners.items()} == \
        {"tt": "typical", "ss_rhigh_chigh": "high", "ff_rlow_clow": "low"}
    for level in ("typical", "high", "low"):
        for node in ("c0", "c1", "c2"):
            assert 1.0 < landed.ratio(node, level) < 1.1
    assert set(landed.wiring) == {"ota_do", "ota_se"}


def test_committed_file_is_what_the_generator_gives(landed: Extracted) -> None:
    stored = tomllib.loads(extracted.PATH.read_text())
    data = extracted.build(RUN, "C2", stored_units(landed), COMMIT, CONFIG)
    again = tomllib.loads(extracted.text(data, COMMAND))

    # inputs written as read
    assert again["run"] == stored["run"]
    assert again["array"] == stored["array"]
    assert again["wiring_ff"] == stored["wiring_ff"]
    assert list(again["corner"]) == list(stored["corner"])

    # The units come back rounded to six digits, so bare C and the ratios agree to that.
    for name, corner in stored["corner"].items():
        now = again["corner"][name]
        assert (now["cap"], now["unit_pf"], now["extracted_pf"]) == \
            (corner["cap"], corner["unit_pf"], corner["extracted_pf"])
        for key in ("bare_pf", "ratio"):
            assert now[key] == pytest.approx(corner[key], rel=DIGITS), f"{name} {key}"


def test_sized_array_is_the_extracted_one(landed: Extracted) -> None:
    landed.matches(caps.SIZES.side_um, caps.SIZES.units)


# ---- Hand checks ------------------------------------------------------------

def test_c1_ratio_at_tt_by_hand(landed: Extracted) -> None:
    # cap_c1 at tt from values.csv, and the tables' 19.2 um unit at tt and 27 C
    extracted_pf = 3.15219216
    unit_pf = 0.748845
    assert landed.ratio("c1", "typical") == pytest.approx(extracted_pf / (4 * unit_pf), rel=DIGITS)


def test_ota_se_output_wiring_by_hand(landed: Extracted) -> None:
    # every Cw line of ota_se.spice on out
    touching_f = [6.01834e-15, 1.3935e-16, 5.74e-17, 2.86552e-15, 9.819e-17, 5.752e-17,
                  3.68394e-15, 4.731e-17, 5.47e-17, 7.90484e-15, 2.5819e-15]
    by_hand_ff = sum(touching_f) * 1e15
    assert extracted.wiring(RUN, "ota_se", "out") == pytest.approx(by_hand_ff, rel=1e-12)
    assert landed.wiring_ff("ota_se", "out") == pytest.approx(by_hand_ff, rel=DIGITS)


# ---- Refusals ---------------------------------------------------------------

def test_error_is_a_sizing_error() -> None:
    assert issubclass(ExtractedError, SizingError)


def test_missing_file_says_how_to_write_it(tmp_path: Path) -> None:
    with pytest.raises(ExtractedError, match=r"absent\.toml is missing; `python3 -m errflf\.sizing\.extracted "
                                             r"RUN_FOLDER --run NAME` writes it"):
        extracted.read(tmp_path / "absent.toml")


def test_garbled_toml(tmp_path: Path) -> None:
    path = tmp_path / "extracted.toml"
    path.write_text(extracted.PATH.read_text().replace('name    = "C2"', 'name    = "C2'))
    with pytest.raises(ExtractedError, match=r"extracted\.toml is not TOML"):
        extracted.read(path)


def test_missing_ratio_entry(tmp_path: Path) -> None:
    path = edited(tmp_path, lambda data: data["corner"]["tt"]["ratio"].pop("c1"))
    with pytest.raises(ExtractedError, match=r"extracted\.toml: \[corner\.tt\] ratio lacks c1"):
        extracted.read(path)


def test_ratio_as_a_string(tmp_path: Path) -> None:
    path = edited(tmp_path, lambda data: data["corner"]["tt"]["ratio"].update(c1="1.05235"))
    with pytest.raises(ExtractedError, match=r"\[corner\.tt\] ratio\.c1 is '1\.05235', "
                                             r"not a positive finite number"):
        extracted.read(path)


def test_ratio_of_two(tmp_path: Path) -> None:
    path = edited(tmp_path, lambda data: data["corner"]["tt"]["ratio"].update(c1=2.0))
    with pytest.raises(ExtractedError, match=r"\[corner\.tt\] ratio\.c1 = 2 lies outside 0\.9 to 1\.5"):
        extracted.read(path)


def test_cap_level_the_run_lacks(tmp_path: Path) -> None:
    short = extracted.read(edited(tmp_path, lambda data: data["corner"].pop("ss_rhigh_chigh")))
    assert short.ratio("c1", "low") == pytest.approx(1.0594, rel=DIGITS)
    with pytest.raises(ExtractedError, match=r"run C2 has no corner at cap level 'high'; "
                                             r"its levels: typical, low"):
        short.ratio("c1", "high")


def test_array_that_does_not_match(landed: Extracted) -> None:
    with pytest.raises(ExtractedError, match=r"sized array \(side 19\.2 um, units c0 = 16, c1 = 8, c2 = 4\) "
                                             r"is not the array extracted in run C2 "
                                             r"\(side 19\.2 um, units c0 = 8, c1 = 4, c2 = 2\)"):
        landed.matches(19.2, {"c0": 16, "c1": 8, "c2": 4})
    with pytest.raises(ExtractedError, match=r"side 14\.1 um, units c0 = 8, c1 = 4, c2 = 2\) is not"):
        landed.matches(14.1, {"c0": 8, "c1": 4, "c2": 2})


def test_run_that_failed(landed: Extracted, tmp_path: Path) -> None:
    run = shutil.copytree(RUN, tmp_path / "cells")
    report = run / "report.json"
    report.write_text(json.dumps({**json.loads(report.read_text()), "verdict": "FAIL"}))
    with pytest.raises(ExtractedError, match=r"report\.json: verdict FAIL; only a run that passed is kept"):
        extracted.build(run, "C2", stored_units(landed), COMMIT, CONFIG)


def test_changed_cells_refuse_the_commit(tmp_path: Path) -> None:
    git = ["git", "-c", "user.name=errflf test", "-c", "user.email=test@localhost"]
    (tmp_path / "cells").mkdir()
    cell = tmp_path / "cells" / "ota_se.spice"
    cell.write_text(".subckt ota_se\n.ends\n")
    for step in (["init", "-q"], ["add", "."], ["commit", "-q", "-m", "one cell"]):
        subprocess.run([*git, *step], cwd=tmp_path, check=True, capture_output=True)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, check=True,
                          capture_output=True, text=True).stdout.strip()
    assert extracted.commit(tmp_path) == head

    cell.write_text(".subckt ota_se in\n.ends\n")
    with pytest.raises(ExtractedError, match=r"holds changes under .*\(cells/ota_se\.spice\), so the run "
                                             rf"would not be that of commit {head}"):
        extracted.commit(tmp_path)
