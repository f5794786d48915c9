"""Pending test cases.

A test case that fails stays in the suite and stands in signoff/pending as
`errflf:TEST_ID`, where TEST_ID is the pytest node id with the leading `tests/` and the
`.py` dropped: tests/test_spread.py::test_order[bessel4] stands as
`errflf:test_spread::test_order[bessel4]`.
Such a test still runs. Its failure is reported as an expected failure and does not fail
the run; if it passes, the run fails (a strict xfail), because its pending row must go.

signoff reads the same file but leaves every `errflf:` row to the project, so this hook
also checks the file's form: a missing file, a garbled line, or a test row that names no
test is an error, never an empty list.
"""
from __future__ import annotations

from pathlib import Path

import pytest

PENDING = Path("signoff") / "pending"
PREFIX = "errflf:"
# signoff asks the same of its own rows: a reason of three words or more on the key's line.
MIN_REASON_WORDS = 3


def read_pending(path: Path) -> dict[str, str]:
    """Every row of the pending file as KEY -> reason; comments and blank lines skipped."""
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
    """The rows that name a test case (TEST_ID holds '::'); errflf:PART rows name parts."""
    return {k.removeprefix(PREFIX): r for k, r in rows.items()
            if k.startswith(PREFIX) and "::" in k}


def case_id(nodeid: str) -> str:
    """tests/test_spread.py::test_order[bessel4] -> test_spread::test_order[bessel4]."""
    file, _, rest = nodeid.partition("::")
    return f"{file.removeprefix('tests/').removesuffix('.py')}::{rest}"


def narrowed_files(config: pytest.Config) -> set[str]:
    """Files that the command line narrowed to some of their tests (path::name)."""
    base = config.invocation_params.dir
    return {str((base / a.split("::")[0]).resolve()) for a in config.args if "::" in a}


@pytest.hookimpl(tryfirst=True)  # before -k and -m deselect, so every listed case is seen
def pytest_collection_modifyitems(config: pytest.Config, items: list[pytest.Item]) -> None:
    rows = listed_cases(read_pending(config.rootpath / PENDING))
    seen: set[str] = set()
    whole_files: set[str] = set()
    narrowed = narrowed_files(config)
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
    # A row whose test was renamed or removed would hold nothing open; judge it wherever
    # its file was collected whole, and require the file itself everywhere.
    bases = [config.rootpath / p for p in config.getini("testpaths")] or [config.rootpath]
    for tid in sorted(set(rows) - seen):
        stem = tid.split("::")[0]
        if not any((b / f"{stem}.py").is_file() for b in bases):
            raise pytest.UsageError(f"{PENDING}: {PREFIX}{tid} names no test file {stem}.py")
        if stem in whole_files:
            raise pytest.UsageError(
                f"{PENDING}: {PREFIX}{tid} names no test in {stem}.py: mend the row or drop it")
