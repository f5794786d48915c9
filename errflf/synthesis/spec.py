# -----------------------------------------------------------------------------
# spec.py  Target response files read into a synthesis job
# -----------------------------------------------------------------------------
from __future__ import annotations

import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from errflf.synthesis import flf
from errflf.synthesis.prototypes import KINDS, Polynomial, SynthesisError, Target, prototype

SECTIONS   = ("target", "bias_point", "budget", "loads", "trim")
STRUCTURES = ("multi-output", "universal")

# key -> required
COMMON     = {"kind": True, "structure": True, "f0_mhz": True, "c_unit_pf": True}
BY_KIND    = {
    "butterworth": {"order": True},
    "bessel":      {"order": True},
    "chebyshev1":  {"order": True, "ripple_db": True},
    "custom":      {"numerator_ascending": False, "numerator_descending": False,
                    "denominator_ascending": False, "denominator_descending": False},
}
BY_STRUCTURE = {
    "multi-output": {"design": True, "taps": True},
    "universal":    {},
}


@dataclass(frozen=True)
class Job:
    name:      str
    target:    Target
    structure: str
    design:    str
    taps:      dict[str, int]
    scale:     flf.Scale

    def realise(self) -> flf.Realisation:
        if self.structure == "universal":
            return flf.universal(self.target)
        return flf.multi_output(self.target, self.design, self.taps)


def _polynomial(table: dict, part: str, where: str) -> Polynomial:
    given = [order for order in ("ascending", "descending") if f"{part}_{order}" in table]
    if len(given) != 1:
        raise SynthesisError(f"{where}: give {part}_ascending (a_0 first) or {part}_descending (a_n first), "
                             "one of them")
    return Polynomial(**{given[0]: table[f"{part}_{given[0]}"]})


def load(path: Path) -> dict:
    """The tables of one spec file."""
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise SynthesisError(f"{path} does not exist") from error
    except tomllib.TOMLDecodeError as error:
        raise SynthesisError(f"{path} is not TOML: {error}") from error


def read(path: Path) -> Job:
    """The job of one spec file; a missing, unknown or misspelt key is refused."""
    where = str(path)
    data = load(path)

    unknown = sorted(set(data) - set(SECTIONS))
    if unknown:
        raise SynthesisError(f"{where}: unknown section {unknown[0]!r}; known: {', '.join(SECTIONS)}")
    table = data.get("target")
    if not isinstance(table, dict):
        raise SynthesisError(f"{where}: the [target] section is missing")
    where += " [target]"

    # keys
    kind, structure = table.get("kind"), table.get("structure")
    if kind not in BY_KIND:
        raise SynthesisError(f"{where}: kind is {kind!r}; known: {', '.join(BY_KIND)}")
    if structure not in STRUCTURES:
        raise SynthesisError(f"{where}: structure is {structure!r}; known: {', '.join(STRUCTURES)}")
    allowed = {**COMMON, **BY_KIND[kind], **BY_STRUCTURE[structure]}
    for key in table:
        if key not in allowed:
            raise SynthesisError(f"{where}: unknown key {key!r} for a {kind} target in the {structure} "
                                 f"structure; known: {', '.join(allowed)}")
    for key, required in allowed.items():
        if required and key not in table:
            raise SynthesisError(f"{where}: the key {key!r} is missing")

    # response
    if kind == "custom":
        target = Target(_polynomial(table, "numerator", where), _polynomial(table, "denominator", where),
                        path.stem)
    else:
        target = replace(prototype(kind, table["order"], table.get("ripple_db")), name=path.stem)

    taps = table.get("taps", {})
    if not isinstance(taps, dict):
        raise SynthesisError(f"{where}: taps is a table of tap name = node index")
    for number in ("f0_mhz", "c_unit_pf"):
        value = table[number]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SynthesisError(f"{where}: {number} is {value!r}, not a number")
    scale = flf.Scale(table["f0_mhz"] * 1e6, table["c_unit_pf"] * 1e-12)
    return Job(path.stem, target, structure, table.get("design", ""), dict(taps), scale)
