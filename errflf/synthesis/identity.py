# -----------------------------------------------------------------------------
# identity.py  Nodal analysis of a graph in exact rationals
# -----------------------------------------------------------------------------
from __future__ import annotations

import sympy as sp

from errflf.synthesis.flf import SOURCE, Graph, Realisation
from errflf.synthesis.prototypes import SynthesisError, Target

S = sp.Symbol("s")


def rational(value: object) -> sp.Rational:
    return sp.Rational(value.numerator, value.denominator)


def transfer(graph: Graph) -> dict[str, sp.Expr]:
    """V(node) / V(in) of every node, from KCL with V(in) = 1."""
    nodes = graph.nodes
    index = {n: i for i, n in enumerate(nodes)}
    size = len(nodes)
    matrix = sp.zeros(size, size)
    drive = sp.zeros(size, 1)

    # Each row sums the currents into its node; capacitors draw s C V
    for cap in graph.capacitors:
        row = index[cap.node]
        matrix[row, row] -= S * rational(cap.value)
    for ota in graph.otas:
        for output in ota.outputs:
            row = index[output.node]
            gain = rational(ota.gain(output))
            if ota.input == SOURCE:
                drive[row] -= gain
            else:
                matrix[row, index[ota.input]] += gain

    try:
        solved = matrix.LUsolve(drive)
    except ValueError as error:
        raise SynthesisError(f"the {graph.structure} graph has no unique solution; a node floats") from error
    return {n: sp.cancel(solved[index[n]]) for n in nodes}


def expression(target: Target) -> sp.Expr:
    num = sum(rational(c) * S**i for i, c in enumerate(target.numerator.ascending))
    den = sum(rational(c) * S**i for i, c in enumerate(target.denominator.ascending))
    return num / den


def mismatches(realisation: Realisation) -> list[str]:
    """Each node whose derived response differs from its target; none when it holds."""
    derived = transfer(realisation.graph)
    out = []
    for name, target in realisation.responses.items():
        if name not in derived:
            out.append(f"{name}: the graph has no such node")
            continue
        difference = sp.cancel(sp.together(derived[name] - expression(target)))
        if difference != 0:
            out.append(f"{name}: derived {sp.factor(derived[name])} differs from the target by {difference}")
    return out


def prove(realisation: Realisation) -> None:
    found = mismatches(realisation)
    if found:
        raise SynthesisError("the graph does not realise its target: " + "; ".join(found))
