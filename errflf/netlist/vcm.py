# -----------------------------------------------------------------------------
# vcm.py  Device list of the VCM divider
# -----------------------------------------------------------------------------
from __future__ import annotations

from errflf.netlist.device import Device, netlist, unit
from errflf.sizing import sizes

GROUPS = ("ladder", "nswitch", "pswitch")

TITLES = {
    "ladder":  "divider, equal strings above and below VCM",
    "nswitch": "foot switch, pull-down of VCM and the inverter's NMOS",
    "pswitch": "head switch and the inverter's PMOS",
}

PORTS = ["en", "vcm", "vdd", "vss"]


def _string(name: str, count: int, top: str, foot: str, size) -> list[Device]:
    nets = [top] + [f"{name}{i}" for i in range(1, count)] + [foot]
    return [Device(f"R{name}{i}", nets[i], "", nets[i + 1], "vss", size, "ladder", "R") for i in range(count)]


def devices(data: dict | None = None) -> list[Device]:
    """With EN low both switches open and VCM is held at ground, so no node floats."""
    data = data or sizes.read()
    size, count = unit(data["vcm"]["unit"]), int(data["vcm"]["units"])
    n, p = unit(data["enable"]["nswitch"]), unit(data["enable"]["pswitch"])
    devs  = _string("u", count, "head", "vcm", size) + _string("d", count, "vcm", "foot", size)
    devs += [Device("Sfoot", "foot", "en",  "vss", "vss", n, "nswitch", "S"),
             Device("Shold", "vcm",  "enb", "vss", "vss", n, "nswitch", "H"),
             Device("Sinvn", "enb",  "en",  "vss", "vss", n, "nswitch", "I"),
             Device("Shead", "head", "enb", "vdd", "vdd", p, "pswitch", "S"),
             Device("Sinvp", "enb",  "en",  "vdd", "vdd", p, "pswitch", "I")]
    return sorted(devs, key=lambda d: GROUPS.index(d.group))


def vcm() -> str:
    return netlist("vcm", "Divider for the common-mode voltage", devices(), PORTS, TITLES)
