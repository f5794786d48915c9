# -----------------------------------------------------------------------------
# precharge.py  Device list of the cap node precharge
# -----------------------------------------------------------------------------
from __future__ import annotations

from errflf.netlist.device import Device, fingers, netlist, unit
from errflf.sizing import sizes

GROUPS = ("ladder", "switch", "pulldown", "nlogic", "pullup", "plogic")

TITLES = {
    "ladder":   "divider at half the supply",
    "switch":   "switches to the cap nodes, C0's from IN",
    "pulldown": "divider foot switch",
    "nlogic":   "window logic, NMOS",
    "pullup":   "divider head switch",
    "plogic":   "window logic, PMOS",
}

PORTS = ["en_bias", "en_filt", "in", "c0", "c1", "c2", "vdd", "vss"]
NODES = ("c0", "c1", "c2")

# C0 is LP, which follows IN at DC, so that the filter starts at its DC state and the end
# of the window makes no step that could start a limit cycle.
SOURCE = {"c0": "in", "c1": "mid", "c2": "mid"}


def devices(data: dict | None = None) -> list[Device]:
    """The window `on` is EN_BIAS and not EN_FILT, a NOR of the inverted EN_BIAS and
    EN_FILT; `off` is its inverse."""
    data = data or sizes.read()
    pre = data["precharge"]
    n, p = unit(data["enable"]["nswitch"]), unit(data["enable"]["pswitch"])
    size, count = unit(pre["unit"]), int(pre["units"])
    switch, switch_fingers = unit(pre["switch"]), int(pre["switch_fingers"])

    # divider
    nets = ["head"] + [f"u{i}" for i in range(1, count)] + ["mid"] + [f"d{i}" for i in range(1, count)] + ["foot"]
    devs = [Device(f"R{i}", nets[i], "", nets[i + 1], "vss", size, "ladder", "R") for i in range(2 * count)]
    devs += fingers("Sfoot", switch_fingers, "foot", "on", "vss", "vss", switch, "pulldown", "F")
    devs += fingers("Shead", int(pre["pullup_fingers"]), "head", "off", "vdd", "vdd", unit(pre["pullup"]),
                    "pullup", "H")
    for node in NODES:
        devs += fingers(f"S{node}", switch_fingers, node, "on", SOURCE[node], "vss", switch, "switch", "S")

    # window logic
    devs += [Device("Ninv",  "bias_b", "en_bias", "vss", "vss", n, "nlogic", "I"),
             Device("Nnor1", "on",     "bias_b",  "vss", "vss", n, "nlogic", "A"),
             Device("Nnor2", "on",     "en_filt", "vss", "vss", n, "nlogic", "B"),
             Device("Noff",  "off",    "on",      "vss", "vss", n, "nlogic", "O"),
             Device("Pinv",  "bias_b", "en_bias", "vdd", "vdd", p, "plogic", "I"),
             Device("Pnor1", "nor",    "bias_b",  "vdd", "vdd", p, "plogic", "A"),
             Device("Pnor2", "on",     "en_filt", "nor", "vdd", p, "plogic", "B"),
             Device("Poff",  "off",    "on",      "vdd", "vdd", p, "plogic", "O")]
    return sorted(devs, key=lambda d: GROUPS.index(d.group))


def precharge() -> str:
    return netlist("precharge", "Cap node precharge to IN and half the supply", devices(), PORTS, TITLES)
