# -----------------------------------------------------------------------------
# test_spread.py  Element values in index order against Table II
# -----------------------------------------------------------------------------
from __future__ import annotations

import pytest

from errflf.synthesis.flf import multi_output, universal
from errflf.synthesis.prototypes import prototype

# Three decimals as printed in Table II; a value off by one index misses by far more.
PRINTED = 5e-4

BUTTERWORTH_CAPS  = [2.613, 1.307, 0.765, 0.383]
BUTTERWORTH_GA    = [0.383, 0.765, 1.307, 2.613, 1.0]
BESSEL_CAPS       = [1.0, 0.4286, 0.2222, 0.1]
BESSEL_GA         = [1.0, 2.3333, 4.5, 10.0, 1.0]


def _approx(values: list[float]) -> object:
    return pytest.approx(values, abs=PRINTED)


# ---- Equal gm ---------------------------------------------------------------

@pytest.mark.parametrize("kind, caps", [("butterworth", BUTTERWORTH_CAPS), ("bessel", BESSEL_CAPS)])
def test_multi_output_equal_gm(kind: str, caps: list[float]) -> None:
    graph = multi_output(prototype(kind, 4)).graph

    assert [float(c.value) for c in graph.capacitors] == _approx(caps)
    assert [c.node for c in graph.capacitors] == ["v0", "v1", "v2", "v3"]
    assert {float(o.gm) for o in graph.otas} == {1.0}


# ---- Equal C ----------------------------------------------------------------

@pytest.mark.parametrize("kind, ga", [("butterworth", BUTTERWORTH_GA), ("bessel", BESSEL_GA)])
def test_universal_equal_c(kind: str, ga: list[float]) -> None:
    graph = universal(prototype(kind, 4)).graph
    core = {o.name: float(o.gm) for o in graph.otas if o.name.startswith("a")}

    assert [core[f"a{i}"] for i in range(5)] == _approx(ga)
    assert {float(c.value) for c in graph.capacitors} == {1.0}


@pytest.mark.parametrize("kind, ga", [("butterworth", BUTTERWORTH_GA), ("bessel", BESSEL_GA)])
def test_multi_output_equal_c(kind: str, ga: list[float]) -> None:
    graph = multi_output(prototype(kind, 4), "equal-c").graph
    integrators = {o.name: float(o.gm) for o in graph.otas}

    assert [integrators[str(i)] for i in range(1, 5)] == _approx(ga[:4])
    assert {float(c.value) for c in graph.capacitors} == {1.0}


# ---- Spread -----------------------------------------------------------------

def test_butterworth_spread_of_table_2() -> None:
    caps = [float(c.value) for c in multi_output(prototype("butterworth", 4)).graph.capacitors]
    gms  = [float(o.gm) for o in universal(prototype("butterworth", 4)).graph.otas if o.name.startswith("a")]

    assert (min(caps), max(caps)) == _approx([0.383, 2.613])
    assert (min(gms), max(gms)) == _approx([0.383, 2.613])
