# -----------------------------------------------------------------------------
# zeros.py  Trimmed series resistors of the integrating capacitors
# -----------------------------------------------------------------------------
from __future__ import annotations

from errflf.netlist.device import TRIM, Device, fingers, netlist, unit
from errflf.sizing import sizes

CAPS   = ("c0", "c1", "c2")
TITLES = {"ladder": "a ladder from each cap node to its capacitor's top plate",
          "trim":   "trim switches across the bit segments"}


def plate(cap: str) -> str:
    return f"t{cap[1:]}"


def ports(data: dict | None = None) -> list[str]:
    """The cap nodes, the top plates, the trimmed bits from the lowest and VSS."""
    data = data or sizes.read()
    return [*CAPS, *(plate(c) for c in CAPS), *(TRIM[int(b)] for b in sorted(data["zeros"]["bits"])), "vss"]


def _segment(name: str, table: dict, top: str, foot: str) -> list[Device]:
    count = int(table["parallel"])
    if count < 1:
        raise ValueError(f"segment {name} needs at least one resistor, not {count}")
    size = unit({key: table[key] for key in ("model", "w", "l")})
    return [Device(f"{name}_{p}", top, "", foot, "vss", size, "ladder", "R") for p in range(count)]


def devices(data: dict | None = None) -> list[Device]:
    """Each cap node's fixed segment, then one segment for each trimmed bit down to its top
    plate, each bit's switch across its segment, the bodies on VSS."""
    data = data or sizes.read()
    zeros = data["zeros"]
    switch, count = unit(zeros["switch"]), int(zeros["switch_fingers"])
    out: list[Device] = []
    for cap in CAPS:
        ladder, tag = zeros[cap], f"z{cap[1:]}"
        bits = [int(b) for b in zeros["bits"]]
        nodes = [cap, *(f"{tag}_n{bit}" for bit in bits), plate(cap)]
        out += _segment(f"R{tag}_fixed", ladder["fixed"], nodes[0], nodes[1])
        for bit, top, foot in zip(bits, nodes[1:], nodes[2:]):
            out += _segment(f"R{tag}_bit{bit}", ladder[f"bit{bit}"], top, foot)
            out += fingers(f"S{tag}_bit{bit}", count, top, TRIM[bit], foot, "vss", switch, "trim", "S")
    return sorted(out, key=lambda d: tuple(TITLES).index(d.group))


def zeros() -> str:
    return netlist("zeros", "Trimmed series resistors of the integrating capacitors", devices(), ports(), TITLES)
