# -----------------------------------------------------------------------------
# test_synth_command.py  errflf synth on good and bad spec files
# -----------------------------------------------------------------------------
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from errflf.cli import main

SPEC = Path(__file__).parents[1] / "specs" / "flf3.toml"


def _spec(folder: Path, edit: object = None) -> Path:
    path = folder / "specs" / "flf3.toml"
    path.parent.mkdir()
    shutil.copy(SPEC, path)
    if edit:
        path.write_text(edit(path.read_text()))
    return path


def test_flf3_element_table(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                            capsys: pytest.CaptureFixture[str]) -> None:
    monkeypatch.chdir(tmp_path)
    _spec(tmp_path)

    assert main(["synth", "specs/flf3.toml"]) == 0
    out = capsys.readouterr().out

    # 2 pi 1.03 MHz 3 pF = 19.415 uS on every OTA, and C = 6, 3, 1.5 pF
    assert out.count("|     19.42 | uS   |") == 5
    for row in ("| C0 at v0 ", "| C1 at v1 ", "| C2 at v2 "):
        assert row in out
    assert "|         6 | pF   |" in out and "|         3 | pF   |" in out and "|       1.5 | pF   |" in out
    assert "taps lp v0, bp v1, hp v3" in out
    assert (tmp_path / "build" / "synth" / "flf3" / "ideal.sp").is_file()


@pytest.mark.parametrize("edit, message", [
    (lambda s: s.replace('f0_mhz    = 1.03', 'f0_mhs    = 1.03'), "unknown key 'f0_mhs'"),
    (lambda s: s.replace('taps      =', '# taps      ='), "the key 'taps' is missing"),
    (lambda s: s.replace('order     = 3', 'order     = 0'), "order 0"),
    (lambda s: s.replace('hp = 3', 'hp = 4'), "tap hp is node 4"),
])
def test_bad_spec_writes_nothing(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                 capsys: pytest.CaptureFixture[str], edit: object, message: str) -> None:
    monkeypatch.chdir(tmp_path)
    _spec(tmp_path, edit)

    assert main(["synth", "specs/flf3.toml"]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_missing_spec_writes_nothing(tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                     capsys: pytest.CaptureFixture[str]) -> None:
    monkeypatch.chdir(tmp_path)

    assert main(["synth", "specs/none.toml"]) == 1
    assert "specs/none.toml does not exist" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()
