# -----------------------------------------------------------------------------
# test_targets.py  Prototypes, and bad targets refused by name
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from errflf.synthesis.flf import Graph, Output, Scale
from errflf.synthesis.prototypes import KINDS, MAX_ORDER, Polynomial, SynthesisError, Target, prototype
from errflf.synthesis.spec import read

SPEC = Path(__file__).parents[1] / "specs" / "flf3.toml"
RIPPLE_DB = {"chebyshev1": 1.0}


def _denominator(*ascending: float) -> Polynomial:
    return Polynomial(ascending=list(ascending))


# ---- Prototypes -------------------------------------------------------------

@pytest.mark.parametrize("order", range(1, MAX_ORDER + 1))
@pytest.mark.parametrize("kind", KINDS)
def test_prototype_is_monic_and_stable(kind: str, order: int) -> None:
    target = prototype(kind, order, RIPPLE_DB.get(kind))

    assert target.order == order
    assert target.denominator.ascending[-1] == 1
    assert all(c > 0 for c in target.denominator.ascending)


def test_butterworth_is_3db_down_at_1_rad_per_s() -> None:
    for order in range(1, MAX_ORDER + 1):
        target = prototype("butterworth", order)
        assert abs(target(1j)) ** 2 == pytest.approx(0.5, rel=1e-12)
        assert abs(target(0j)) == pytest.approx(1.0, rel=1e-12)


def test_ascending_and_descending_read_alike() -> None:
    # 1 + 2.613 s + 3.414 s^2 is not palindromic, so a reversed reading shows
    up   = Polynomial(ascending=[1, 2.613, 3.414])
    down = Polynomial(descending=[3.414, 2.613, 1])

    assert up == down
    assert up.ascending[0] == 1
    assert up(2.0) == pytest.approx(1 + 2.613 * 2 + 3.414 * 4)


def test_bessel_fourth_order_coefficients() -> None:
    target = prototype("bessel", 4)

    assert [float(c) for c in target.denominator.ascending] == pytest.approx([105, 105, 45, 10, 1])


# ---- Bad targets ------------------------------------------------------------

@pytest.mark.parametrize("kind", KINDS)
def test_order_0_is_refused(kind: str) -> None:
    with pytest.raises(SynthesisError, match="order 0"):
        prototype(kind, 0, RIPPLE_DB.get(kind))
    with pytest.raises(SynthesisError, match="order 0"):
        Target(Polynomial(ascending=[1]), _denominator(1))


def test_order_above_8_is_refused() -> None:
    with pytest.raises(SynthesisError, match="order 9"):
        prototype("butterworth", 9)


@pytest.mark.parametrize("denominator", [(1, -1, 1), (1, 0, 1), (0, 1, 1), (-1, 1)])
def test_root_outside_the_left_half_plane_is_refused(denominator: tuple[float, ...]) -> None:
    with pytest.raises(SynthesisError, match="not in the left half-plane"):
        Target(Polynomial(ascending=[1]), _denominator(*denominator))


def test_numerator_above_the_denominator_is_refused() -> None:
    with pytest.raises(SynthesisError, match="numerator has degree 3, higher than the denominator's 2"):
        Target(Polynomial(ascending=[1, 0, 0, 1]), _denominator(1, 1.414, 1))


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, np.float64("nan")])
def test_coefficient_not_finite_is_refused(bad: float) -> None:
    with pytest.raises(SynthesisError, match="not a finite number"):
        _denominator(1, bad, 1)


def test_coefficient_not_a_number_is_refused() -> None:
    with pytest.raises(SynthesisError, match="not a real number"):
        _denominator(1, "2", 1)


def test_zero_a_n_is_refused() -> None:
    with pytest.raises(SynthesisError, match="zero a_n"):
        Target(Polynomial(ascending=[1]), Polynomial(descending=[0, 1, 2, 1]))


def test_zero_numerator_is_refused() -> None:
    with pytest.raises(SynthesisError, match="numerator is zero"):
        Target(Polynomial(ascending=[0, 0]), _denominator(1, 1))


def test_coefficients_without_their_order_are_refused() -> None:
    with pytest.raises(SynthesisError, match="without their order"):
        Polynomial([1, 2, 2, 1])
    with pytest.raises(SynthesisError, match="without their order"):
        Polynomial(ascending=[1, 2], descending=[2, 1])
    with pytest.raises(SynthesisError, match="without their order"):
        Target([1], [1, 2, 2, 1])


def test_negative_a_n_is_turned_positive() -> None:
    target = Target(Polynomial(ascending=[-1]), _denominator(-1, -2, -1))

    assert target.denominator.ascending == (1, 2, 1)
    assert target.numerator.ascending == (1, 0, 0)


def test_chebyshev_needs_its_ripple() -> None:
    with pytest.raises(SynthesisError, match="ripple_db"):
        prototype("chebyshev1", 3)
    with pytest.raises(SynthesisError, match="ripple_db"):
        prototype("butterworth", 3, 1.0)


# ---- The graph builder ------------------------------------------------------

def test_graph_refuses_a_negative_gm() -> None:
    graph = Graph("test")
    with pytest.raises(SynthesisError, match="negative transconductance"):
        graph.ota("b1", "in", 1, Fraction(-8), [Output("v1", 1)])
    with pytest.raises(SynthesisError, match="zero gm"):
        graph.ota("b1", "in", 1, 0, [Output("v1", 1)])
    assert graph.otas == []


def test_graph_refuses_an_undriven_node() -> None:
    graph = Graph("test")
    graph.ota("1", "v1", 1, 1, [Output("v0", 1)])
    with pytest.raises(SynthesisError, match="node v1 is driven by no OTA output"):
        graph.check()


# ---- Spec files -------------------------------------------------------------

def test_flf3_spec_reads() -> None:
    job = read(SPEC)

    assert (job.target.name, job.structure, job.design) == ("flf3", "multi-output", "equal-gm")
    assert job.taps == {"lp": 0, "bp": 1, "hp": 3}
    assert job.scale.g_unit_s == pytest.approx(2 * math.pi * 1.03e6 * 3e-12)


def test_prototype_job_takes_its_file_name(tmp_path: Path) -> None:
    # chebyshev1 of order 5 once printed as chebyshev15
    text = SPEC.read_text().replace('kind      = "butterworth"', 'kind      = "chebyshev1"\nripple_db = 0.5')
    text = text.replace("order     = 3", "order     = 5")
    spec = tmp_path / "ripple5.toml"
    spec.write_text(text)

    job = read(spec)
    assert job.target.order == 5
    assert (job.name, job.target.name) == ("ripple5", "ripple5")


@pytest.mark.parametrize("edit, message", [
    (lambda s: s.replace('f0_mhz    = 1.03', 'f0_mhs    = 1.03'), "unknown key 'f0_mhs'"),
    (lambda s: s.replace('c_unit_pf = 3.0', '# c_unit_pf'), "the key 'c_unit_pf' is missing"),
    (lambda s: s.replace('[target]', '[targte]'), "unknown section 'targte'"),
    (lambda s: s.replace('order     = 3', 'order     = 0'), "order 0"),
    (lambda s: s.replace('f0_mhz    = 1.03', 'f0_mhz    = nan'), "f0_hz is nan"),
    (lambda s: s.replace('kind      = "butterworth"', 'kind      = "buterworth"'), "kind is 'buterworth'"),
    (lambda s: s + "[", "is not TOML"),
])
def test_bad_spec_is_refused(tmp_path: Path, edit: object, message: str) -> None:
    path = tmp_path / "bad.toml"
    path.write_text(edit(SPEC.read_text()))

    with pytest.raises(SynthesisError, match=message):
        read(path)


def test_custom_coefficients_need_their_order(tmp_path: Path) -> None:
    path = tmp_path / "custom.toml"
    path.write_text('[target]\nkind = "custom"\nstructure = "universal"\nf0_mhz = 1.0\nc_unit_pf = 1.0\n'
                    'numerator_ascending = [1, -2, 0, 1]\ndenominator = [1, 2, 2, 1]\n')

    with pytest.raises(SynthesisError, match="unknown key 'denominator'"):
        read(path)

    path.write_text(path.read_text().replace("denominator =", "denominator_descending ="))
    assert read(path).target.numerator.ascending == (1, -2, 0, 1)


def test_graph_refuses_bad_ratios_names_and_scales() -> None:
    graph = Graph("test")
    with pytest.raises(SynthesisError, match="ratio of 0 into v0"):
        graph.ota("1", "v1", 1, 1, [Output("v0", 1, 0)])
    with pytest.raises(SynthesisError, match="not a finite number"):
        graph.ota("1", "v1", 1, 1, [Output("v0", 1, math.nan)])

    drawn = graph.ota("1", "v1", 1, 1, [Output("v0", 1, 0.5)])
    assert drawn.outputs[0].ratio == Fraction(1, 2)

    graph.capacitor("C0", "v0", 1)
    with pytest.raises(SynthesisError, match="C0 is drawn twice"):
        graph.capacitor("C0", "v1", 1)

    graph.ota("2", "gnd", 1, 1, [Output("v1", 1)])
    with pytest.raises(SynthesisError, match="name of ground"):
        graph.check()

    for bad in (True, 0.0, -1.0, math.inf, "1e6"):
        with pytest.raises(SynthesisError, match="finite number above 0"):
            Scale(bad, 1e-12)
    assert Scale(np.float32(1e6), 3e-12).f0_hz == pytest.approx(1e6)
