# -----------------------------------------------------------------------------
# predict.py  Predicted figures of flf3 at every corner and temperature
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from errflf.sizing import bias, ota, switches
from errflf.sizing.bias import CODES, Core, Ladder
from errflf.sizing.caps import CapSizes
from errflf.sizing.models import Devices, SizingError, body_tc, cutoff_ratio, settling

SEARCH_TEMP_C = 27.0


# ---- Design -----------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    """Every size of flf3; the ota_se here is the cell at k = 1."""
    f0_hz:       float              # 27 C centre after trim
    vcm:         float
    k:           float              # lever 1, every current into the HP node
    integrator:  ota.Integrator
    single:      ota.Single
    core:        Core
    caps:        CapSizes
    vcm_divider: switches.Divider
    precharge:   switches.Divider
    precharge_switch: switches.Switch
    t_bias_s:    float              # start-up share until the bias cell is simulated

    @property
    def ladder(self) -> Ladder:
        return self.core.ladder

    def finger_current(self, core_current: float) -> float:
        """Each tail finger, mirrored from the bias line's diode."""
        return core_current / self.core.reference


# ---- Figures at one corner, temperature and code ----------------------------

@dataclass(frozen=True)
class Figures:
    corner:       str
    temp_c:       float
    code:         int
    core:         bias.CoreState
    integrator:   ota.IntegratorState
    single:       ota.SingleState
    c1_f:         float
    vcm_ua:       float
    k:            float

    @property
    def gm_int(self) -> float:
        return self.integrator.gm

    @property
    def rho(self) -> float:
        return self.single.gm / self.integrator.gm

    @property
    def f0_hz(self) -> float:
        return self.integrator.gm / (2 * math.pi * self.c1_f)

    @property
    def lp_f3db_hz(self) -> float:
        return self.f0_hz * cutoff_ratio(self.rho)

    @property
    def gm_id(self) -> float:
        return self.integrator.pair.point.gm_id

    @property
    def currents_ua(self) -> dict[str, float]:
        """Supply current of each part of the block."""
        return {
            "integrators": 3 * self.integrator.idd(self.k) * 1e6,
            "ota_se":      2 * self.single.idd(self.k) * 1e6,
            "bias":        3 * self.core.current * 1e6,
            "vcm":         self.vcm_ua,
        }

    @property
    def total_ua(self) -> float:
        return sum(self.currents_ua.values())


def figures(design: Design, devices: Devices, code: int) -> Figures:
    resistance = design.ladder.resistance(devices, code)
    core = bias.solve(design.core, devices, resistance)
    reference = design.core.reference
    integrator = ota.fed_integrator(design.integrator, devices, reference, core.current, design.vcm)
    single = ota.fed_single(design.single, devices, reference, core.current, code, design.vcm)
    c1 = design.caps.units["c1"] * devices.capacitance(design.caps.side_um, design.caps.side_um)
    return Figures(devices.corner, devices.temp_c, code, core, integrator, single, c1,
                   design.vcm_divider.current(devices) * 1e6, design.k)


# ---- Trim search at 27 C ----------------------------------------------------

def search(design: Design, devices: Devices) -> Figures:
    """The code whose cut-off lies nearest the centre; ties go to the lower code.

    The cut-off rises with the code, so a bisection finds the two codes around the centre.
    """
    if devices.temp_c != SEARCH_TEMP_C:
        raise SizingError(f"the trim is searched at {SEARCH_TEMP_C:g} C, not {devices.temp_c:g} C")
    seen: dict[int, Figures] = {}

    def at(code: int) -> Figures:
        if code not in seen:
            seen[code] = figures(design, devices, code)
        return seen[code]

    low, high = 0, CODES - 1
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle).lp_f3db_hz < design.f0_hz:
            low = middle
        else:
            high = middle
    found = [at(code) for code in (low, high)]
    return min(found, key=lambda f: (abs(math.log(f.lp_f3db_hz / design.f0_hz)), f.code))


@dataclass
class Prediction:
    """Figures at every corner and temperature with the code that corner takes at 27 C."""
    codes:   dict[str, int] = field(default_factory=dict)
    at:      dict[tuple[str, float], Figures] = field(default_factory=dict)

    def worst(self, value, highest: bool = True) -> Figures:
        """The figures where value(f) is greatest (or least); a tie keeps the first in order."""
        items = list(self.at.values())
        if not items:
            raise SizingError("the prediction holds no corner")
        pick = max if highest else min
        return pick(items, key=value)


def predict(design: Design, folder: Path, corners: list[str], temps: list[float],
            levels: dict[str, str] | None = None) -> Prediction:
    """Every corner and temperature with its 27 C code; `levels` (corner -> res level) puts the
    kit's body tc back on every resistor."""
    if SEARCH_TEMP_C not in temps:
        raise SizingError(f"the temperatures {temps} do not hold the search temperature {SEARCH_TEMP_C:g} C")
    out = Prediction()
    for corner in corners:
        body = body_tc(levels[corner]) if levels is not None else None
        found = search(design, Devices(folder, corner, SEARCH_TEMP_C, body))
        out.codes[corner] = found.code
        for temp in temps:
            out.at[(corner, temp)] = found if temp == SEARCH_TEMP_C else \
                figures(design, Devices(folder, corner, temp, body), found.code)
    return out


# ---- Start-up ---------------------------------------------------------------

@dataclass(frozen=True)
class Startup:
    bias_s:      float
    precharge_s: float
    filter_s:    float

    @property
    def total_s(self) -> float:
        return self.bias_s + self.precharge_s + self.filter_s


def startup(design: Design, devices: Devices, found: Figures, band: float, switch_ohm: float) -> Startup:
    """t_enable as bias start, precharge of every cap node from 0 V and the filter's settling."""
    farads = sum(design.caps.units.values()) * devices.capacitance(design.caps.side_um, design.caps.side_um)
    pre = switches.precharge_time(devices, design.precharge, switch_ohm, farads)
    filter_s = settling(found.rho, band) / (2 * math.pi * found.f0_hz)
    return Startup(design.t_bias_s, pre, filter_s)


# ---- Current rule -----------------------------------------------------------

@dataclass(frozen=True)
class Budget:
    typical_ua: float               # tt, 27 C
    worst_ua:   float               # every corner and temperature, with its 27 C code


def check_current(totals: dict[tuple[str, float], float], budget: Budget, typical: tuple[str, float],
                  label: str = "") -> None:
    """Refuse a sizing whose tt, 27 C total or whose worst total is over its budget."""
    how = f" {label}" if label else ""
    if typical not in totals:
        raise SizingError(f"the prediction has no {typical[0]}, {typical[1]:g} C figure")
    if totals[typical] > budget.typical_ua:
        raise SizingError(f"the supply current at {typical[0]}, {typical[1]:g} C is predicted{how} at "
                          f"{totals[typical]:.2f} uA, over the budget of {budget.typical_ua:g} uA")
    (corner, temp), worst = max(totals.items(), key=lambda item: item[1])
    if worst > budget.worst_ua:
        raise SizingError(f"the supply current at {corner}, {temp:g} C is predicted{how} at {worst:.2f} uA with "
                          f"that corner's 27 C trim code, over the worst-case budget of {budget.worst_ua:g} uA")
