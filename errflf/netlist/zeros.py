# -----------------------------------------------------------------------------
# zeros.py  Series resistors of the integrating capacitors
# -----------------------------------------------------------------------------
from __future__ import annotations

from errflf.netlist.device import Device, netlist, unit
from errflf.sizing import sizes

CAPS   = ("c0", "c1", "c2")
TITLES = {"ladder": "a string from each cap node to its capacitor's top plate"}
PORTS  = [*CAPS, "t0", "t1", "t2", "vss"]


def plate(cap: str) -> str:
    return f"t{cap[1:]}"


def devices(data: dict | None = None) -> list[Device]:
    """Each cap node's string of equal units down to its top plate, the body on VSS."""
    data = data or sizes.read()
    size = unit(data["zeros"]["unit"])
    out: list[Device] = []
    for cap in CAPS:
        count = int(data["zeros"]["units"][cap])
        if count < 1:
            raise ValueError(f"the string of {cap} needs at least one unit, not {count}")
        nets = [cap, *(f"{cap}_{i}" for i in range(1, count)), plate(cap)]
        out += [Device(f"R{cap}_{i}", nets[i], "", nets[i + 1], "vss", size, "ladder", "R") for i in range(count)]
    return out


def zeros() -> str:
    return netlist("zeros", "Series resistors of the integrating capacitors", devices(), PORTS, TITLES)
