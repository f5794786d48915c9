# -----------------------------------------------------------------------------
# predict.py  Predicted figures of flf3 at every corner and temperature
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from errflf.sizing import bias, ota, summing, switches
from errflf.sizing.bias import CODES, Core, Ladder
from errflf.sizing.caps import CapSizes
from errflf.sizing.models import Devices, SizingError, body_tc, cutoff_ratio, lp_cutoff, settling, tap_shapes
from errflf.sizing.summing import Summing

SEARCH_TEMP_C = 27.0


# ---- Design -----------------------------------------------------------------

NODES = ("c0", "c1", "c2")
TAPS  = {"lp": "c0", "bp": "c1", "hp": "hp"}     # the node each tap's external load adds to


@dataclass(frozen=True)
class Design:
    """Every size of flf3; the ota_se here is the cell at k = 1."""
    f0_hz:       float              # 27 C centre of the sizing's own trim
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
    inputs:      tuple[float, ...]  # DC levels of IN that the testbenches run at
    cap_ratio:   dict[str, dict[str, float]]    # corner -> node -> extracted C over the bare units'
    wiring_ff:   tuple[float, float]            # output wiring of one ota_do and one ota_se

    @property
    def ladder(self) -> Ladder:
        return self.core.ladder

    def finger_current(self, core_current: float) -> float:
        """Each tail finger, mirrored from the bias line's diode."""
        return core_current / self.core.reference


# ---- Figures at one corner, temperature, code and input ---------------------

@dataclass(frozen=True)
class Figures:
    corner:       str
    temp_c:       float
    code:         int
    core:         bias.CoreState
    integrator:   ota.IntegratorState
    single:       ota.SingleState
    nodes:        dict[str, float]  # farads of c0, c1 and c2 as extracted
    summing:      Summing
    vcm_ua:       float
    k:            float
    held:         dict[float, float]    # ota_se gm at each DC input over its gm at VCM
    vin:          float
    loads:        dict[str, float] = field(default_factory=dict)    # tap -> external farads
    legs:         int = 3           # branches of the bias core from VDD

    @property
    def gm_int(self) -> float:
        return self.integrator.gm

    @property
    def c1_f(self) -> float:
        return self.nodes["c1"]

    @property
    def rho(self) -> float:
        return self.single.gm * self.held[self.vin] / self.integrator.gm

    @property
    def f0_hz(self) -> float:
        return self.integrator.gm / (2 * math.pi * self.c1_f)

    def load(self, tap: str) -> float:
        return self.loads.get(tap, 0.0)

    @property
    def hp_f(self) -> float:
        return self.summing.total + self.load("hp")

    @property
    def lp_f3db_hz(self) -> float:
        return lp_cutoff(self.integrator.gm, self.rho, self.k, self.nodes["c0"] + self.load("lp"),
                         self.nodes["c1"] + self.load("bp"), self.nodes["c2"], self.hp_f)

    @property
    def shapes(self) -> tuple[float, float]:
        """hp_shape and bp_shape of the graph, each over the LP -3.01 dB frequency."""
        return tap_shapes(self.integrator.gm, self.rho, self.k, self.nodes["c0"] + self.load("lp"),
                          self.nodes["c1"] + self.load("bp"), self.nodes["c2"], self.hp_f)

    @property
    def gm_id(self) -> float:
        return self.integrator.pair.point.gm_id

    @property
    def currents_ua(self) -> dict[str, float]:
        """Supply current of each part of the block."""
        return {
            "integrators": 3 * self.integrator.idd(self.k) * 1e6,
            "ota_se":      2 * self.single.idd(self.k) * 1e6,
            "bias":        self.legs * self.core.current * 1e6,
            "vcm":         self.vcm_ua,
        }

    @property
    def total_ua(self) -> float:
        return sum(self.currents_ua.values())


def nodes(design: Design, devices: Devices) -> dict[str, float]:
    """Each cap node's units times the bare unit, times the extracted array's ratio at this corner."""
    ratio = design.cap_ratio.get(devices.corner)
    if ratio is None:
        raise SizingError(f"no extracted capacitance ratio for corner {devices.corner}")
    unit = devices.capacitance(design.caps.side_um, design.caps.side_um)
    return {n: design.caps.units[n] * unit * ratio[n] for n in NODES}


def figures(design: Design, devices: Devices, code: int) -> Figures:
    """Every figure at one code, read at VCM; `held` gives ota_se at the other inputs."""
    resistance = design.ladder.resistance(devices, code)
    core = bias.solve(design.core, devices, resistance)
    reference = design.core.reference
    integrator = ota.fed_integrator(design.integrator, devices, reference, core.current, design.vcm)
    single = ota.fed_single(design.single, devices, reference, core.current, code, design.vcm)

    # ota_se at each input, its sides held
    centre = ota.single_offset(design.single, devices, single.side, code, design.vcm, 0.0).gm
    held = {vin: 1.0 if vin == design.vcm else
            ota.single_offset(design.single, devices, single.side, code, design.vcm, vin - design.vcm).gm / centre
            for vin in design.inputs}

    mirrors = (devices.diode(design.single.pmirror, design.single.pfingers, single.side).vgs,
               devices.diode(design.single.nmirror, design.single.nfingers, single.sunk).vgs)
    hp = summing.capacitance(devices, design.k, design.vcm, design.integrator, integrator, design.single,
                             mirrors, design.wiring_ff)
    return Figures(devices.corner, devices.temp_c, code, core, integrator, single, nodes(design, devices), hp,
                   design.vcm_divider.current(devices) * 1e6, design.k, held, design.vcm,
                   legs=design.core.legs)


# ---- Trim search at 27 C ----------------------------------------------------

Key = tuple[str, float, float]      # corner, temperature, input


@dataclass
class Prediction:
    """Figures at every corner, temperature and input with the code that corner takes at 27 C
    for that input."""
    codes:   dict[tuple[str, float], int] = field(default_factory=dict)     # (corner, input)
    at:      dict[Key, Figures] = field(default_factory=dict)

    def worst(self, value, highest: bool = True) -> Figures:
        """The figures where value(f) is greatest (or least); a tie keeps the first in order."""
        items = list(self.at.values())
        if not items:
            raise SizingError("the prediction holds no corner")
        pick = max if highest else min
        return pick(items, key=value)

    def by_input(self, vin: float) -> dict[tuple[str, float], Figures]:
        found = {(c, t): f for (c, t, v), f in self.at.items() if v == vin}
        if not found:
            raise SizingError(f"the prediction holds no figure at IN = {vin:g} V")
        return found

    def totals(self) -> dict[tuple[str, float], float]:
        """Supply current at each corner and temperature, the most of its inputs."""
        out: dict[tuple[str, float], float] = {}
        for (corner, temp, _), f in self.at.items():
            out[(corner, temp)] = max(out.get((corner, temp), 0.0), f.total_ua)
        return out


class Block:
    """One design's figures at each corner, temperature and code, each worked out once."""

    def __init__(self, design: Design, folder: Path, levels: dict[str, str] | None = None):
        self.design, self.folder, self.levels = design, Path(folder), levels
        self.seen: dict[tuple[str, float, int], Figures] = {}

    def devices(self, corner: str, temp: float) -> Devices:
        body = body_tc(self.levels[corner]) if self.levels is not None else None
        return Devices(self.folder, corner, temp, body)

    def at(self, corner: str, temp: float, code: int, vin: float, loads: dict[str, float] | None = None) -> Figures:
        key = (corner, temp, code)
        if key not in self.seen:
            self.seen[key] = figures(self.design, self.devices(corner, temp), code)
        return replace(self.seen[key], vin=vin, loads=dict(loads or {}))

    def search(self, corner: str, vin: float, loads: dict[str, float] | None = None) -> Figures:
        """The code whose cut-off lies nearest the centre; ties go to the lower code.

        The cut-off rises with the code, so a bisection finds the two codes around the centre.
        """
        low, high = 0, CODES - 1
        while high - low > 1:
            middle = (low + high) // 2
            if self.at(corner, SEARCH_TEMP_C, middle, vin, loads).lp_f3db_hz < self.design.f0_hz:
                low = middle
            else:
                high = middle
        found = [self.at(corner, SEARCH_TEMP_C, code, vin, loads) for code in (low, high)]
        return min(found, key=lambda f: (abs(math.log(f.lp_f3db_hz / self.design.f0_hz)), f.code))

    def predict(self, corners: list[str], temps: list[float], loads: dict[str, float] | None = None) -> Prediction:
        if SEARCH_TEMP_C not in temps:
            raise SizingError(f"the temperatures {temps} do not hold the search temperature {SEARCH_TEMP_C:g} C")
        out = Prediction()
        for corner in corners:
            for vin in self.design.inputs:
                code = self.search(corner, vin, loads).code
                out.codes[(corner, vin)] = code
                for temp in temps:
                    out.at[(corner, temp, vin)] = self.at(corner, temp, code, vin, loads)
        return out


def predict(design: Design, folder: Path, corners: list[str], temps: list[float],
            levels: dict[str, str] | None = None) -> Prediction:
    """Every corner, temperature and input with its 27 C code; `levels` (corner -> res level)
    puts the kit's body tc back on every resistor."""
    return Block(design, folder, levels).predict(corners, temps)


# ---- Tracking ---------------------------------------------------------------

def rho_ends(design: Design, folder: Path, corners: list[str], temps: list[float],
             levels: dict[str, str] | None = None) -> dict[int, tuple[Figures, Figures]]:
    """The least and greatest rho at VCM at both end codes over every corner and temperature."""
    block = Block(design, folder, levels)
    out = {}
    for code in (0, CODES - 1):
        found = [block.at(c, t, code, design.vcm) for c in corners for t in temps]
        if not found:
            raise SizingError("no corner to read rho at")
        out[code] = (min(found, key=lambda f: f.rho), max(found, key=lambda f: f.rho))
    return out


def departure(ends: dict[int, tuple[Figures, Figures]]) -> float:
    """The largest |rho - 1| of rho_ends."""
    return max(abs(f.rho - 1) for pair in ends.values() for f in pair)


# ---- Trim codes -------------------------------------------------------------

SPARE_CODES = 1                     # codes kept free at each end of the trim


def least_spare(codes: dict[tuple[str, float], int]) -> tuple[tuple[str, float], int]:
    """The corner and input whose code lies nearest an end of the trim, with the codes to spare."""
    if not codes:
        raise SizingError("no trim code to judge")
    key = min(codes, key=lambda k: min(codes[k], CODES - 1 - codes[k]))
    return key, min(codes[key], CODES - 1 - codes[key])


def check_codes(codes: dict[tuple[str, float], int], label: str = "") -> None:
    """Refuse a trim that leaves a corner at an end code at 27 C."""
    (corner, vin), spare = least_spare(codes)
    if spare < SPARE_CODES:
        how = f" {label}" if label else ""
        raise SizingError(f"{corner} takes the end code {codes[(corner, vin)]} at {SEARCH_TEMP_C:g} C and "
                          f"IN = {vin:g} V{how}, so the trim has nothing left there")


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
    farads = sum(found.nodes.values()) + found.load("lp") + found.load("bp")
    pre = switches.precharge_time(devices, design.precharge, switch_ohm, farads)

    # the HP node's pole moves the cut-off, so the settling scales with the cut-off read
    pole_hz = found.lp_f3db_hz / cutoff_ratio(found.rho)
    filter_s = settling(found.rho, band) / (2 * math.pi * pole_hz)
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
