# -----------------------------------------------------------------------------
# switches.py  Trim, power-down and precharge switches and dividers
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass

from errflf.sizing.models import VDD, VDS_MIN, Devices, SizingError, Unit

NFET        = "sky130_fd_pr__nfet_01v8"
NFET_LVT    = "sky130_fd_pr__nfet_01v8_lvt"
# A cap node switch sits at VCM with its body at VSS, where an nfet_01v8 of 0.15 um
# is 23 kOhm a finger at ss, -40 C; the low-Vt device of 0.35 um is about 2.3 kOhm.
PRECHARGE   = Unit(NFET_LVT, 4.0, 0.35)
MAX_FINGERS = 64
SETTLE_1PCT = math.log(100)         # time constants to 1 %


@dataclass(frozen=True)
class Switch:
    unit:    Unit
    fingers: int


def on_resistance(devices: Devices, switch: Switch, node_v: float, gate_v: float = VDD) -> float:
    """NMOS at its smallest tabulated VDS with its source at node_v and body at VSS."""
    curve = devices.curve(switch.unit, node_v, VDS_MIN)
    point = curve.by_vgs(gate_v - node_v)
    return 1 / (switch.fingers * point.gds)


def size_for(devices_list: list[Devices], limit_ohm: float, node_v: float, unit: Unit = PRECHARGE) -> Switch:
    """The fewest fingers whose worst on-resistance is under `limit_ohm`."""
    for fingers in range(1, MAX_FINGERS + 1):
        worst = max(on_resistance(d, Switch(unit, fingers), node_v) for d in devices_list)
        if worst <= limit_ohm:
            return Switch(unit, fingers)
    raise SizingError(f"no NMOS switch of up to {MAX_FINGERS} fingers reaches {limit_ohm:.4g} Ohm at {node_v} V")


# ---- Dividers ---------------------------------------------------------------

@dataclass(frozen=True)
class Divider:
    """Two equal res_xhigh_po strings from VDD to VSS, each `units` units long."""
    unit:  Unit
    units: int

    def total(self, devices: Devices) -> float:
        return 2 * self.units * devices.resistance(self.unit.w, self.unit.l)

    def current(self, devices: Devices) -> float:
        return VDD / self.total(devices)

    def thevenin(self, devices: Devices) -> float:
        return self.total(devices) / 4


def divider_for(devices: Devices, unit: Unit, current: float) -> Divider:
    """The divider nearest `current` at the given corner."""
    per_unit = devices.resistance(unit.w, unit.l)
    units = max(1, round(VDD / current / 2 / per_unit))
    return Divider(unit, units)


def precharge_time(devices: Devices, divider: Divider, switch_ohm: float, farads: float) -> float:
    """To 1 % of VCM through the divider and one node's switch, every cap node together."""
    return SETTLE_1PCT * (divider.thevenin(devices) + switch_ohm) * farads
