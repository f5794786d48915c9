# -----------------------------------------------------------------------------
# conftest.py  Pending test rows, and the sizing begun early
# -----------------------------------------------------------------------------
from __future__ import annotations

import pickle
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

PENDING          = Path("signoff") / "pending"
PREFIX           = "errflf:"
MIN_REASON_WORDS = 3                    # same rule as signoff


def read_pending(path: Path) -> dict[str, str]:
    if not path.is_file():
        raise pytest.UsageError(
            f"{path} is missing: the pending list must exist (no open item is a file with no rows)")
    rows: dict[str, str] = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, *rest = text.split(None, 1)
        reason = rest[0] if rest else ""
        where = f"{path}:{number}"
        name, _, item = key.partition(":")
        if not name or not item or item.startswith(":") or key.endswith(":"):
            raise pytest.UsageError(f"{where}: {key!r} is not a key NAME:CHECK[:ITEM]")
        if len(reason.split()) < MIN_REASON_WORDS:
            raise pytest.UsageError(
                f"{where}: {key} needs its reason, in {MIN_REASON_WORDS} words or more, on the same line")
        if key in rows:
            raise pytest.UsageError(f"{where}: {key} is listed twice")
        rows[key] = reason
    return rows


def listed_cases(rows: dict[str, str]) -> dict[str, str]:
    # errflf:FILE::TEST rows only
    return {k.removeprefix(PREFIX): r for k, r in rows.items()
            if k.startswith(PREFIX) and "::" in k}


def case_id(nodeid: str) -> str:
    """tests/test_spread.py::test_order[bessel4] -> test_spread::test_order[bessel4]."""
    file, _, rest = nodeid.partition("::")
    return f"{file.removeprefix('tests/').removesuffix('.py')}::{rest}"


def narrowed_files(config: pytest.Config) -> set[str]:
    base = config.invocation_params.dir
    return {str((base / a.split("::")[0]).resolve()) for a in config.args if "::" in a}


# Run before -k and -m deselect, so that every listed case is seen.
@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config: pytest.Config, items: list[pytest.Item]) -> None:
    rows = listed_cases(read_pending(config.rootpath / PENDING))
    seen: set[str] = set()
    whole_files: set[str] = set()
    narrowed = narrowed_files(config)

    # mark listed cases
    for item in items:
        tid = case_id(item.nodeid)
        path = str(item.path.resolve())
        if path not in narrowed:
            whole_files.add(tid.split("::")[0])
        if tid in rows:
            seen.add(tid)
            item.add_marker(pytest.mark.xfail(
                strict=True,
                reason=f"pending row {PREFIX}{tid}: {rows[tid]}; if it passes, the row must go"))

    # Fail a row whose test is gone, since it holds nothing open. Require its file
    # everywhere, and its test only where the file was collected whole.
    bases = [config.rootpath / p for p in config.getini("testpaths")] or [config.rootpath]
    for tid in sorted(set(rows) - seen):
        stem = tid.split("::")[0]
        if not any((b / f"{stem}.py").is_file() for b in bases):
            raise pytest.UsageError(f"{PENDING}: {PREFIX}{tid} names no test file {stem}.py")
        if stem in whole_files:
            raise pytest.UsageError(
                f"{PENDING}: {PREFIX}{tid} names no test in {stem}.py: mend the row or drop it")


# ---- The fresh sizing, begun once the tests are collected ---------------------
# The sizes-file test sizes the design afresh, minutes of one core in Python. The session
# starts it in a process of its own as soon as the tests are collected, so that the tests
# before it run on the other core meanwhile. A subprocess, not a fork of this one, so that
# no thread of this process outlives a later fork.

SIZED_BY = "tests/test_sizing.py::"
SIZE_IT  = """
import pickle, sys
from pathlib import Path
from errflf.sizing import design, sizes
root = Path(sys.argv[1])
rules = design.rules(root / "specs" / "flf3.toml", root / "signoff" / "flf3.limits.toml")
sized = design.size(rules, root / "build" / "gmid", sizes.read()["design"]["tracking"])
Path(sys.argv[2]).write_bytes(pickle.dumps(sized))
"""
_sizing: dict[str, object] = {}


def pytest_collection_finish(session: pytest.Session) -> None:
    if any(item.nodeid.startswith(SIZED_BY) and "sized" in getattr(item, "fixturenames", ())
           for item in session.items):
        folder = Path(tempfile.mkdtemp(prefix="errflf-sizing-"))
        _sizing["out"] = folder / "sized.pickle"
        _sizing["log"] = (folder / "sizing.log").open("w")
        _sizing["process"] = subprocess.Popen(
            [sys.executable, "-c", SIZE_IT, str(session.config.rootpath), str(_sizing["out"])],
            cwd=session.config.rootpath, stdout=_sizing["log"], stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def sized_afresh() -> object:
    """The fresh sizing that the session began; a failure of it is raised here."""
    process = _sizing.get("process")
    if not isinstance(process, subprocess.Popen):
        raise RuntimeError("the session began no fresh sizing")
    if process.wait() != 0:
        log = Path(_sizing["log"].name).read_text()
        raise RuntimeError(f"the fresh sizing exited {process.returncode}: {log[-1500:]}")
    return pickle.loads(Path(_sizing["out"]).read_bytes())


def pytest_sessionfinish(session: pytest.Session) -> None:
    process = _sizing.pop("process", None)
    if isinstance(process, subprocess.Popen) and process.poll() is None:
        process.kill()
        process.wait()
