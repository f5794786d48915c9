# -----------------------------------------------------------------------------
# test_pending_hook.py  Pending hook of conftest.py on a sample project
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

pytest_plugins = ["pytester"]

HOOK     = Path(__file__).with_name("conftest.py")
SAMPLE   = Path(__file__).parent / "cases" / "pending_sample.py"
PART_ROW = "errflf:sympy-identity  not built yet, no graph"


@pytest.fixture
def project(pytester: pytest.Pytester) -> pytest.Pytester:
    pytester.makeconftest(HOOK.read_text())
    pytester.makeini("[pytest]\n")                       # its own root
    pytester.makepyfile(test_sample=SAMPLE.read_text())
    (pytester.path / "signoff").mkdir()
    return pytester


def pending(project: pytest.Pytester, *rows: str) -> None:
    text = "# test rows\n" + "".join(f"{r}\n" for r in rows)
    (project.path / "signoff" / "pending").write_text(text)


def test_unlisted_failure_fails(project: pytest.Pytester) -> None:
    pending(project, PART_ROW)
    result = project.runpytest()
    result.assert_outcomes(passed=2, failed=2)
    assert result.ret == pytest.ExitCode.TESTS_FAILED


def test_listed_failure_is_expected(project: pytest.Pytester) -> None:
    pending(project, PART_ROW,
            "errflf:test_sample::test_fails  sum is wrong on purpose",
            "errflf:test_sample::test_even[3]  odd case kept on purpose")
    result = project.runpytest("-rx")
    result.assert_outcomes(passed=2, xfailed=2)
    assert result.ret == pytest.ExitCode.OK
    result.stdout.fnmatch_lines(["*pending row errflf:test_sample::test_fails: sum is wrong*"])


def test_listed_pass_fails_the_run(project: pytest.Pytester) -> None:
    pending(project, "errflf:test_sample::test_passes  was failing before the fix",
            "errflf:test_sample::test_fails  sum is wrong on purpose",
            "errflf:test_sample::test_even[3]  odd case kept on purpose")
    result = project.runpytest()
    result.assert_outcomes(passed=1, failed=1, xfailed=2)
    assert result.ret == pytest.ExitCode.TESTS_FAILED
    result.stdout.fnmatch_lines(["*XPASS(strict)*test_passes*the row must go*"])


def test_deselected_listed_case_is_not_stale(project: pytest.Pytester) -> None:
    pending(project, "errflf:test_sample::test_fails  sum is wrong on purpose")
    result = project.runpytest("-k", "test_passes")
    result.assert_outcomes(passed=1)
    assert result.ret == pytest.ExitCode.OK


@pytest.mark.parametrize("line, says", [
    ("errflf:test_sample::test_fails",                      "needs its reason"),
    ("errflf:test_sample::test_fails  too short",           "needs its reason"),
    ("sympy-identity  not built yet",                       "is not a key"),
    ("errflf:  not built yet",                              "is not a key"),
    ("errflf:test_sample::test_gone  renamed since then",   "names no test in test_sample.py"),
    ("errflf:test_nowhere::test_fails  file never written", "names no test file"),
])
def test_garbled_row_fails(project: pytest.Pytester, line: str, says: str) -> None:
    pending(project, PART_ROW, line)
    result = project.runpytest()
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    result.stderr.fnmatch_lines([f"*{says}*"])


def test_duplicate_row_fails(project: pytest.Pytester) -> None:
    row = "errflf:test_sample::test_fails  sum is wrong on purpose"
    pending(project, row, row)
    result = project.runpytest()
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    result.stderr.fnmatch_lines(["*listed twice*"])


def test_missing_pending_file_fails(project: pytest.Pytester) -> None:
    result = project.runpytest()
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    result.stderr.fnmatch_lines(["*pending is missing*"])
