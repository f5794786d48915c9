# -----------------------------------------------------------------------------
# flf.py  OTA and grounded capacitor graphs of both FLF structures
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass, field
from fractions import Fraction
from numbers import Real

from errflf.synthesis.prototypes import Polynomial, SynthesisError, Target, exact

SOURCE  = "in"
GROUNDS = ("0", "gnd")
DESIGNS = ("equal-gm", "equal-c")


# ---- Graph ------------------------------------------------------------------

@dataclass(frozen=True)
class Output:
    node:  str
    sign:  int                          # +1 sources the current into the node, -1 sinks it
    ratio: Fraction = Fraction(1)       # output mirror against the input pair


@dataclass(frozen=True)
class Ota:
    """A single-ended-input OTA whose other input sits at VCM, an AC ground."""

    name:    str
    input:   str
    sign:    int                        # +1 signal on the non-inverting input, -1 inputs swapped
    gm:      Fraction
    outputs: tuple[Output, ...]

    def gain(self, output: Output) -> Fraction:
        """Current into the output's node per volt at the input."""
        return self.sign * output.sign * output.ratio * self.gm


@dataclass(frozen=True)
class Capacitor:
    name:  str
    node:  str
    value: Fraction


@dataclass
class Graph:
    structure:  str
    otas:       list[Ota] = field(default_factory=list)
    capacitors: list[Capacitor] = field(default_factory=list)
    taps:       dict[str, str] = field(default_factory=dict)

    def ota(self, name: str, input: str, sign: int, gm: object, outputs: list[Output]) -> Ota:
        value = exact(gm, f"gm of OTA_{name}")
        if value < 0:
            raise SynthesisError(f"OTA_{name} has gm {float(value):.6g}; a negative transconductance is drawn "
                                 "as a positive gm with its inputs swapped")
        if value == 0:
            raise SynthesisError(f"OTA_{name} has gm 0; an OTA of zero gm is left out")
        if sign not in (1, -1) or any(o.sign not in (1, -1) for o in outputs):
            raise SynthesisError(f"OTA_{name}: every sign is +1 or -1")
        if not 1 <= len(outputs) <= 2:
            raise SynthesisError(f"OTA_{name} has {len(outputs)} outputs; an OTA has one or two")
        outputs = [Output(o.node, o.sign, exact(o.ratio, f"output ratio of OTA_{name}")) for o in outputs]
        for o in outputs:
            if o.ratio <= 0:
                raise SynthesisError(f"OTA_{name} has an output ratio of {float(o.ratio):.6g} into {o.node}; "
                                     "a ratio is above 0")
        if any(o.node == SOURCE for o in outputs):
            raise SynthesisError(f"OTA_{name} drives the input node {SOURCE}")
        if any(o.name == name for o in self.otas):
            raise SynthesisError(f"OTA_{name} is drawn twice")
        drawn = Ota(name, input, sign, value, tuple(outputs))
        self.otas.append(drawn)
        return drawn

    def capacitor(self, name: str, node: str, value: object) -> Capacitor:
        farads = exact(value, f"{name}")
        if farads <= 0:
            raise SynthesisError(f"{name} is {float(farads):.6g}; a capacitor is above 0")
        if node == SOURCE:
            raise SynthesisError(f"{name} loads the input node {SOURCE}")
        if any(c.name == name for c in self.capacitors):
            raise SynthesisError(f"{name} is drawn twice")
        drawn = Capacitor(name, node, farads)
        self.capacitors.append(drawn)
        return drawn

    @property
    def nodes(self) -> list[str]:
        """Every node but the input, in the order first drawn."""
        seen: dict[str, None] = {}
        for ota in self.otas:
            for node in (ota.input, *(o.node for o in ota.outputs)):
                if node != SOURCE:
                    seen[node] = None
        for cap in self.capacitors:
            seen[cap.node] = None
        return list(seen)

    def check(self) -> None:
        """Every node is driven, none is ground, and every tap names a node."""
        driven = {o.node for ota in self.otas for o in ota.outputs}
        for node in self.nodes:
            if node.lower() in GROUNDS:
                raise SynthesisError(f"node {node} is the name of ground")
            if node not in driven:
                raise SynthesisError(f"node {node} is driven by no OTA output")
        for tap, node in self.taps.items():
            if node not in self.nodes:
                raise SynthesisError(f"tap {tap} names node {node}, which the graph does not hold")


@dataclass(frozen=True)
class Realisation:
    """A graph and the response each of its tapped nodes must have."""

    graph:     Graph
    responses: dict[str, Target]        # node -> V(node) / V(in)


# ---- Multi-output structure (paper Section II) ------------------------------

def node(i: int) -> str:
    return f"v{i}"


def feedback_gains(denominator: Polynomial) -> list[Fraction]:
    """g_a0 to g_an of eq. 15."""
    a = denominator.ascending
    n = len(a) - 1
    return [a[i] / a[i + 1] for i in range(n)] + [a[n]]


def multi_output(target: Target, design: str = "equal-gm", taps: dict[str, int] | None = None,
                 summing_scale: object = 1) -> Realisation:
    """Fig. 1: n + 2 OTAs whose nodes V_i carry a_i s^i / D(s).

    The summing scale k multiplies every current into V_n, which leaves every
    response as it is.
    """
    if design not in DESIGNS:
        raise SynthesisError(f"unknown design {design!r}; known: {', '.join(DESIGNS)}")
    k = exact(summing_scale, "summing_scale")
    if k <= 0:
        raise SynthesisError(f"summing_scale {float(k):.6g} must be above 0")
    a = target.denominator.ascending
    ga = feedback_gains(target.denominator)
    n = target.order
    hp = node(n)
    graph = Graph("multi-output")

    # input and LP feedback into V_n
    graph.ota("in", SOURCE, 1, k, [Output(hp, 1)])
    graph.ota("0", node(0), 1, k, [Output(hp, -1)])

    # integrators, V_i onto the capacitor of V_(i-1) and back into V_n
    for i in range(1, n + 1):
        if design == "equal-gm":
            gm, back = Fraction(1), k
        else:
            gm = ga[i - 1]
            back = k / gm
        graph.ota(str(i), node(i), 1, gm, [Output(node(i - 1), 1), Output(hp, -1, back)])

    for i in range(n):
        graph.capacitor(f"C{i}", node(i), a[i + 1] / a[i] if design == "equal-gm" else 1)

    tapped = taps if taps is not None else {"lp": 0, "hp": n}
    for name, index in tapped.items():
        if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index <= n:
            raise SynthesisError(f"tap {name} is node {index!r}; the nodes are V_0 to V_{n}")
        graph.taps[name] = node(index)
    graph.check()

    responses = {}
    for i in range(n + 1):
        tap = Polynomial(ascending=[0] * i + [a[i]])
        responses[node(i)] = Target(tap, target.denominator, f"{target.name} V_{i}")
    return Realisation(graph, responses)


# ---- Universal structure (paper Section III) --------------------------------

def input_gains(target: Target, ga: list[Fraction]) -> list[Fraction]:
    """g_b0 to g_bn of eq. 17, solved from b_0 upwards."""
    b = target.numerator.ascending
    n = target.order

    def weight(i: int, j: int) -> Fraction:
        return math.prod((ga[k] for k in range(i - j, n - j)), start=Fraction(1))

    gb: list[Fraction] = []
    for i in range(n):
        known = sum((gb[j] * weight(i, j) for j in range(i)), start=Fraction(0))
        gb.append((b[i] - known) / weight(i, i))
    gb.append(b[n])
    return gb


def universal(target: Target) -> Realisation:
    """Fig. 2: the core of Fig. 1 with unit capacitors and the input spread by g_b.

    g_bj for j < n drives the capacitor of V_(n-1-j), its signal on the inverting
    input, and g_bn drives V_n. A negative g_b swaps the OTA's inputs.
    """
    n = target.order
    out = node(n)
    ga = feedback_gains(target.denominator)
    gb = input_gains(target, ga)
    graph = Graph("universal")

    # core
    graph.ota("a0", node(0), 1, ga[0], [Output(out, -1)])
    for i in range(1, n + 1):
        graph.ota(f"a{i}", node(i), 1, ga[i], [Output(node(i - 1), 1), Output(out, -1)])
    for i in range(n):
        graph.capacitor(f"C{i}", node(i), 1)

    # input distribution
    for j, g in enumerate(gb):
        if g == 0:
            continue
        polarity = 1 if j == n else -1
        if g < 0:
            polarity = -polarity
        graph.ota(f"b{j}", SOURCE, polarity, abs(g), [Output(out if j == n else node(n - 1 - j), 1)])

    graph.taps["out"] = out
    graph.check()
    return Realisation(graph, {out: target})


# ---- Element values ---------------------------------------------------------

@dataclass(frozen=True)
class Scale:
    """Unit capacitance and the frequency that 1 rad/s of the prototype becomes."""

    f0_hz:    float
    c_unit_f: float

    def __post_init__(self) -> None:
        for name in ("f0_hz", "c_unit_f"):
            value = getattr(self, name)
            number = isinstance(value, Real) and not isinstance(value, bool)
            if not (number and math.isfinite(value) and value > 0):
                raise SynthesisError(f"{name} is {value!r}; it is a finite number above 0")
            object.__setattr__(self, name, float(value))

    @property
    def g_unit_s(self) -> float:
        return 2 * math.pi * self.f0_hz * self.c_unit_f


def connection(ota: Ota) -> str:
    """OTA_1: v1 -> +v0, -v3 (a ratio other than 1 stands before the node)."""
    source = ota.input if ota.sign > 0 else f"-{ota.input}"
    ends = []
    for o in ota.outputs:
        ratio = "" if o.ratio == 1 else f"{float(o.ratio):.4g} "
        ends.append(f"{'+' if o.sign > 0 else '-'}{ratio}{o.node}")
    return f"OTA_{ota.name}: {source} -> {', '.join(ends)}"


def elements(graph: Graph, scale: Scale) -> list[tuple[str, float, str]]:
    """Each element with its value: gm in uS, capacitance in pF."""
    rows = [(connection(o), float(o.gm) * scale.g_unit_s * 1e6, "uS") for o in graph.otas]
    rows += [(f"{c.name} at {c.node}", float(c.value) * scale.c_unit_f * 1e12, "pF") for c in graph.capacitors]
    return rows


def markdown(rows: list[tuple[str, float, str]]) -> str:
    width = max(len(r[0]) for r in rows)
    lines = [f"| {'Element':<{width}} | {'Value':>9} | Unit |",
             f"|{'-' * (width + 2)}|{'-' * 10}:|------|"]
    lines += [f"| {name:<{width}} | {value:>9.4g} | {unit:<4} |" for name, value, unit in rows]
    return "\n".join(lines)
