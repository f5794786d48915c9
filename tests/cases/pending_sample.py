# -----------------------------------------------------------------------------
# pending_sample.py  Sample tests for the pending hook
# -----------------------------------------------------------------------------
import pytest


def test_fails():
    assert 1 + 1 == 3


def test_passes():
    assert 1 + 1 == 2


@pytest.mark.parametrize("n", [2, 3])
def test_even(n):
    assert n % 2 == 0
