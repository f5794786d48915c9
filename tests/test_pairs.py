# -----------------------------------------------------------------------------
# test_pairs.py  Interdigitation patterns of matched devices
# -----------------------------------------------------------------------------
from __future__ import annotations

import pytest

from errflf.layout.pairs import centroids, interdigitate


def test_abba_with_dummies() -> None:
    assert interdigitate({"A": 2, "B": 2}) == "DABBAD"


@pytest.mark.parametrize("counts", [{"B": 2, "T": 4}, {"T": 4, "B": 2}])
def test_unequal_counts_both_orders_share_a_centroid(counts: dict[str, int]) -> None:
    p = interdigitate(counts)
    assert p[0] == p[-1] == "D"
    body = p[1:-1]
    assert body == body[::-1]                          # palindrome cancels a linear gradient
    assert {k: body.count(k) for k in counts} == counts
    c = centroids(p)
    assert c["B"] == pytest.approx(c["T"])


def test_three_devices_even_counts() -> None:
    p = interdigitate({"B": 2, "T": 4, "U": 4})
    c = centroids(p)
    assert c["B"] == pytest.approx(c["T"]) == pytest.approx(c["U"])


def test_two_odd_counts_cannot_be_symmetric() -> None:
    # 1 : 3 has no palindrome
    for counts in ({"A": 1, "B": 3}, {"A": 3, "B": 1}):
        p = interdigitate(counts, dummies=False)
        assert sorted(p) == sorted("A" * counts["A"] + "B" * counts["B"])
        c = centroids(p)
        assert c["A"] != pytest.approx(c["B"])


@pytest.mark.parametrize("counts", [{}, {"A": 0}, {"A": -1, "B": 2}, {"D": 2}, {"AB": 1}, {"A": 1.5}])
def test_bad_counts_refused(counts: dict) -> None:
    with pytest.raises(ValueError):
        interdigitate(counts)
