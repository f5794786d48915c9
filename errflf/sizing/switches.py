# -----------------------------------------------------------------------------
# switches.py  Trim, power-down and precharge switches and dividers
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass

from errflf.sizing.models import VDD, VDS_MIN, Devices, SizingError, Unit

NFET        = "sky130_fd_pr__nfet_01v8"
NFET_LVT    = "sky130_fd_pr__nfet_01v8_lvt"
# A cap node switch sits at VCM with its body at VSS, where an nfet_01v8 of 0.15 um
# is 23 kOhm a finger at ss, -40 C; the low-Vt device of 0.35 um is about 2.3 kOhm.
PRECHARGE   = Unit(NFET_LVT, 4.0, 0.35)
TRIM        = Unit(NFET, 4.0, 0.15)
TRIM_SHARE  = 0.05                  # on-resistance over one LSB of its ladder
MAX_FINGERS = 64
SETTLE_1PCT = math.log(100)         # time constants to 1 %


@dataclass(frozen=True)
class Switch:
    unit:    Unit
    fingers: int


def on_resistance(devices: Devices, switch: Switch, node_v: float, gate_v: float = VDD) -> float:
    """NMOS at VDS near 0 with its source at node_v and body at VSS.

    ID / VDS falls with VDS in the linear region, so it is read at the two smallest VDS of
    the tables and carried back to VDS = 0. gds carried back the same way reads about 15 %
    low, since it bends more near VDS = 0.
    """
    vgs = gate_v - node_v
    near = devices.curve(switch.unit, node_v, VDS_MIN).by_vgs(vgs).id / VDS_MIN
    far = devices.curve(switch.unit, node_v, 2 * VDS_MIN).by_vgs(vgs).id / (2 * VDS_MIN)
    return 1 / (switch.fingers * (2 * near - far))


def size_for(devices_list: list[Devices], limit_ohm: float, node_v: float, unit: Unit = PRECHARGE) -> Switch:
    """The fewest fingers whose worst on-resistance is under `limit_ohm`."""
    for fingers in range(1, MAX_FINGERS + 1):
        worst = max(on_resistance(d, Switch(unit, fingers), node_v) for d in devices_list)
        if worst <= limit_ohm:
            return Switch(unit, fingers)
    raise SizingError(f"no NMOS switch of up to {MAX_FINGERS} fingers reaches {limit_ohm:.4g} Ohm at {node_v} V")


# ---- Trim switches ----------------------------------------------------------

def check_trim(devices_list: list[Devices], switch: Switch, lsb: Callable[[Devices], float], node_v: float,
               share: float = TRIM_SHARE) -> None:
    """Refuse a trim switch whose on-resistance passes `share` of one LSB at any corner and temperature."""
    for devices in devices_list:
        ron, step = on_resistance(devices, switch, node_v), lsb(devices)
        if ron > share * step:
            view = "" if devices.body is None else " with the kit's body tc"
            raise SizingError(f"the trim switch of {switch.fingers} x {switch.unit.w:g}/{switch.unit.l:g} um is "
                              f"{ron:.1f} Ohm at {devices.corner}, {devices.temp_c:g} C{view}, over "
                              f"{share:.0%} of its LSB of {step:.0f} Ohm")


def trim_for(devices_list: list[Devices], lsb: Callable[[Devices], float], node_v: float, unit: Unit = TRIM,
             share: float = TRIM_SHARE, step: int = 1) -> Switch:
    """The fewest fingers, a multiple of `step`, that keep every on-resistance under `share` of an LSB."""
    last = ""
    for fingers in range(step, MAX_FINGERS + 1, step):
        try:
            check_trim(devices_list, Switch(unit, fingers), lsb, node_v, share)
            return Switch(unit, fingers)
        except SizingError as why:
            last = str(why)
    raise SizingError(f"no trim switch of up to {MAX_FINGERS} fingers is under {share:.0%} of an LSB: {last}")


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
