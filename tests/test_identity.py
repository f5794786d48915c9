# -----------------------------------------------------------------------------
# test_identity.py  Derived H(s) of each graph against its target
# -----------------------------------------------------------------------------
from __future__ import annotations

from fractions import Fraction

import pytest

from errflf.synthesis.flf import DESIGNS, Output, multi_output, universal
from errflf.synthesis.identity import mismatches, prove
from errflf.synthesis.prototypes import KINDS, Polynomial, SynthesisError, Target, prototype

RIPPLE_DB = {"chebyshev1": 1.0}

# Third-order test functions over the Butterworth denominator. The first has a
# negative numerator coefficient that makes g_b1 negative, the second has b_3 = 0,
# which removes OTA_b3.
NEGATIVE = [1, -2, 0, 1]
ZERO     = [1, 0, -1, 0]


def _prototype(kind: str, order: int) -> Target:
    return prototype(kind, order, RIPPLE_DB.get(kind))


def _over_butterworth(numerator: list[int]) -> Target:
    return Target(Polynomial(ascending=numerator), prototype("butterworth", 3).denominator, "test function")


# ---- Both structures --------------------------------------------------------

@pytest.mark.parametrize("design", DESIGNS)
@pytest.mark.parametrize("order", range(1, 7))
@pytest.mark.parametrize("kind", KINDS)
def test_multi_output(kind: str, order: int, design: str) -> None:
    realisation = multi_output(_prototype(kind, order), design)

    assert len(realisation.graph.otas) == order + 2
    assert len(realisation.graph.capacitors) == order
    assert len(realisation.responses) == order + 1
    assert mismatches(realisation) == []


@pytest.mark.parametrize("order", range(1, 6))
@pytest.mark.parametrize("kind", KINDS)
def test_universal(kind: str, order: int) -> None:
    realisation = universal(_prototype(kind, order))

    assert len(realisation.graph.otas) <= 2 * order + 2
    assert mismatches(realisation) == []


def test_summing_scale_keeps_every_response() -> None:
    realisation = multi_output(prototype("butterworth", 3), summing_scale=Fraction(27, 50))

    assert {float(o.gm) for o in realisation.graph.otas if o.name in ("in", "0")} == {0.54}
    assert mismatches(realisation) == []


# ---- Universal test functions -----------------------------------------------

def test_negative_numerator_coefficient() -> None:
    realisation = universal(_over_butterworth(NEGATIVE))
    prove(realisation)

    # b0 and b2 drive the inverting input, b1 has g_b negative and so drives the other
    swapped = {o.name: o.sign for o in realisation.graph.otas if o.name.startswith("b")}
    assert swapped == {"b0": -1, "b1": 1, "b2": -1, "b3": 1}
    assert all(o.gm > 0 for o in realisation.graph.otas)
    assert len(realisation.graph.otas) == 8


def test_zero_numerator_coefficient_removes_an_ota() -> None:
    realisation = universal(_over_butterworth(ZERO))
    prove(realisation)

    names = [o.name for o in realisation.graph.otas]
    assert "b3" not in names
    assert len(names) == 7


# ---- The identity fails a wrong graph ---------------------------------------

def test_doubled_capacitor_is_found() -> None:
    realisation = multi_output(prototype("butterworth", 3))
    graph = realisation.graph
    graph.capacitors[1] = type(graph.capacitors[1])("C1", "v1", graph.capacitors[1].value * 2)

    found = mismatches(realisation)
    assert found and all(m.startswith("v") for m in found)
    with pytest.raises(SynthesisError, match="does not realise"):
        prove(realisation)


def test_flipped_output_is_found() -> None:
    realisation = universal(_over_butterworth(NEGATIVE))
    graph = realisation.graph
    b1 = next(i for i, o in enumerate(graph.otas) if o.name == "b1")
    ota = graph.otas[b1]
    graph.otas[b1] = type(ota)(ota.name, ota.input, -ota.sign, ota.gm, ota.outputs)

    with pytest.raises(SynthesisError, match="v3"):
        prove(realisation)


def test_floating_node_is_refused() -> None:
    realisation = multi_output(prototype("butterworth", 2))
    graph = realisation.graph
    # two equal and opposite outputs leave v9 with no equation
    ota = type(graph.otas[0])
    graph.otas.append(ota("x", "v9", 1, Fraction(1), (Output("v9", 1),)))
    graph.otas.append(ota("y", "v9", 1, Fraction(1), (Output("v9", -1),)))

    with pytest.raises(SynthesisError, match="no unique solution"):
        prove(realisation)
