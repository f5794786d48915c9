# -----------------------------------------------------------------------------
# conftest.py  Tests listed in signoff/pending run as expected failures
# -----------------------------------------------------------------------------
from __future__ import annotations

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
