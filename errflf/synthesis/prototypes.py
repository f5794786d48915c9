# -----------------------------------------------------------------------------
# prototypes.py  Target responses and low-pass prototypes
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction
from numbers import Real

import numpy as np

KINDS     = ("butterworth", "chebyshev1", "bessel")
MAX_ORDER = 8


class SynthesisError(ValueError):
    pass


# ---- Polynomials in s -------------------------------------------------------

def exact(value: object, what: str) -> Fraction:
    """A finite real number as an exact fraction; a float keeps its binary value."""
    if isinstance(value, bool) or not isinstance(value, Real):
        raise SynthesisError(f"{what} is {value!r}, not a real number")
    if isinstance(value, (int, Fraction)):
        return Fraction(value)
    value = float(value)
    if not math.isfinite(value):
        raise SynthesisError(f"{what} is {value}, not a finite number")
    return Fraction(value)


class Polynomial:
    """Coefficients of a polynomial in s, held in ascending powers."""

    __slots__ = ("ascending",)

    def __init__(self, *unordered: object, ascending: object = None, descending: object = None) -> None:
        # A bare array is refused because [1, 2, 2, 1] reads the same both ways and
        # [1, 2.613, 3.414] does not.
        if unordered or (ascending is None) == (descending is None):
            raise SynthesisError("coefficients given without their order; name them ascending= (a_0 first) "
                                 "or descending= (a_n first)")
        given = ascending if ascending is not None else descending
        if isinstance(given, (str, bytes)) or not hasattr(given, "__iter__"):
            raise SynthesisError(f"coefficients {given!r} are not a sequence")
        values = list(given)
        if not values:
            raise SynthesisError("no coefficients given")
        if descending is not None:
            values.reverse()
        self.ascending = tuple(exact(v, f"coefficient of s^{i}") for i, v in enumerate(values))

    @property
    def degree(self) -> int:
        """Highest power with a coefficient that is not zero; -1 for the zero polynomial."""
        for i in range(len(self.ascending) - 1, -1, -1):
            if self.ascending[i] != 0:
                return i
        return -1

    def scaled(self, factor: Fraction) -> Polynomial:
        return Polynomial(ascending=[c * factor for c in self.ascending])

    def __call__(self, s: np.ndarray | complex) -> np.ndarray | complex:
        out = 0j * np.asarray(s)
        for c in reversed(self.ascending):
            out = out * s + float(c)
        return out

    def __eq__(self, other: object) -> bool:
        return isinstance(other, Polynomial) and self.ascending == other.ascending

    def __hash__(self) -> int:
        return hash(self.ascending)

    def __repr__(self) -> str:
        return f"Polynomial(ascending=[{', '.join(f'{float(c):.6g}' for c in self.ascending)}])"


# ---- Targets ----------------------------------------------------------------

@dataclass(frozen=True)
class Target:
    """A stable transfer function N(s)/D(s) of order 1 or more, a_n positive."""

    numerator:   Polynomial
    denominator: Polynomial
    name:        str = "target"

    def __post_init__(self) -> None:
        for part in ("numerator", "denominator"):
            if not isinstance(getattr(self, part), Polynomial):
                raise SynthesisError(f"{self.name}: the {part} is {type(getattr(self, part)).__name__}; "
                                     "coefficients given without their order, give a Polynomial with "
                                     "ascending= or descending=")
        a = self.denominator.ascending
        order = len(a) - 1
        if order < 1:
            raise SynthesisError(f"{self.name}: order 0; the denominator needs degree 1 or more")
        if a[-1] == 0:
            raise SynthesisError(f"{self.name}: a zero a_n, the coefficient of s^{order} of the denominator")
        if self.numerator.degree < 0:
            raise SynthesisError(f"{self.name}: the numerator is zero")
        if self.numerator.degree > order:
            raise SynthesisError(f"{self.name}: the numerator has degree {self.numerator.degree}, higher "
                                 f"than the denominator's {order}")

        roots = np.roots([float(c) for c in reversed(a)])
        unstable = [r for r in roots if r.real >= 0]
        if unstable:
            shown = ", ".join(f"{r.real:.4g}{r.imag:+.4g}j" for r in unstable)
            raise SynthesisError(f"{self.name}: the denominator has a root at {shown}, not in the left half-plane")

        # A Hurwitz denominator has coefficients of one sign; make them positive
        if a[-1] < 0:
            object.__setattr__(self, "numerator", self.numerator.scaled(Fraction(-1)))
            object.__setattr__(self, "denominator", self.denominator.scaled(Fraction(-1)))

        numerator = self.numerator.ascending[:order + 1]
        numerator += (Fraction(0),) * (order + 1 - len(numerator))
        object.__setattr__(self, "numerator", Polynomial(ascending=numerator))

    @property
    def order(self) -> int:
        return len(self.denominator.ascending) - 1

    def __call__(self, s: np.ndarray | complex) -> np.ndarray | complex:
        return self.numerator(s) / self.denominator(s)


# ---- Low-pass prototypes ----------------------------------------------------

def prototype(kind: str, order: int, ripple_db: float | None = None) -> Target:
    """Low-pass prototype at 1 rad/s, its denominator monic.

    Butterworth is 3.01 dB down at 1 rad/s, Chebyshev I ends its ripple band there,
    and Bessel has unit group delay at DC.
    """
    if kind not in KINDS:
        raise SynthesisError(f"unknown prototype kind {kind!r}; known: {', '.join(KINDS)}")
    if isinstance(order, bool) or not isinstance(order, int):
        raise SynthesisError(f"order {order!r} is not an integer")
    if not 1 <= order <= MAX_ORDER:
        raise SynthesisError(f"order {order}; a prototype has order 1 to {MAX_ORDER}")
    if (kind == "chebyshev1") != (ripple_db is not None):
        raise SynthesisError("chebyshev1 needs ripple_db and the other kinds take none")

    # imported here, since every flf3 testbench command loads this module but none needs it
    from scipy import signal

    if kind == "butterworth":
        zeros, poles, gain = signal.buttap(order)
    elif kind == "bessel":
        zeros, poles, gain = signal.besselap(order, norm="delay")
    else:
        ripple = exact(ripple_db, "ripple_db")
        if ripple <= 0:
            raise SynthesisError(f"ripple_db {ripple_db} must be above 0")
        zeros, poles, gain = signal.cheb1ap(order, float(ripple))

    b, a = signal.zpk2tf(zeros, poles, gain)
    b, a = np.real_if_close(b), np.real_if_close(a)
    return Target(numerator=Polynomial(descending=[float(c) for c in np.atleast_1d(b)]),
                  denominator=Polynomial(descending=[float(c) for c in a]),
                  name=f"{kind}{order}")
