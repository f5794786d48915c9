# -----------------------------------------------------------------------------
# bias.py  Constant-gm bias core and its trimmed resistor
# -----------------------------------------------------------------------------
from __future__ import annotations

import functools
from dataclasses import dataclass

from scipy.optimize import brentq

from errflf.gmid import table
from errflf.sizing.models import ITERATE, SETTLED, VDD, Devices, SizingError, Unit, source
from errflf.sizing.switches import Switch, on_resistance

RES         = "sky130_fd_pr__res_xhigh_po"
BITS        = 5
CODES       = 2 ** BITS
UNIT_LSB    = 4                     # one resistor unit is four LSB
LENGTH_STEP = 0.01                  # um
M2_VDS_MIN  = 0.1                   # V
VSB_MAX     = 0.9                   # V, the tables' top


# ---- Trim ladder ------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    name:     str
    series:   int                   # units in series in each string
    parallel: int                   # strings side by side
    bit:      int | None            # shorted by TRIM[bit] high, None for the fixed part

    @property
    def lsb(self) -> float:
        return UNIT_LSB * self.series / self.parallel

    @property
    def units(self) -> int:
        return self.series * self.parallel


def _quarters(lsb: int, name: str) -> list[Segment]:
    """`lsb` below one unit as parallel groups: 1 -> four units side by side, 2 -> two."""
    out = []
    if lsb & 2:
        out.append(Segment(f"{name}_half", 1, 2, None))
    if lsb & 1:
        out.append(Segment(f"{name}_quarter", 1, 4, None))
    return out


@dataclass(frozen=True)
class Ladder:
    """R = LSB (fixed + 31 - code): TRIM = 31 closes every bit's switch and gives the most gm."""
    unit:   Unit                    # one res_xhigh_po unit of UNIT_LSB LSB
    fixed:  int                     # LSB that no code shorts
    switch: Switch | None = None    # NMOS across each bit segment, gate at VDD when its bit is high
    node_v: float = 0.0             # highest source voltage of the switches
    bits:   tuple[Unit, ...] = ()   # a unit of each bit's own where the segments are unequal

    def lsb_count(self, code: int) -> int:
        if not 0 <= code < CODES:
            raise SizingError(f"trim code {code} lies outside 0 to {CODES - 1}")
        return self.fixed + (CODES - 1 - code)

    def lsb(self, devices: Devices) -> float:
        return devices.resistance(self.unit.w, self.unit.l) / UNIT_LSB

    @functools.cached_property
    def drawn(self) -> tuple[Segment, ...]:
        return tuple(self.segments())

    def unit_of(self, segment: Segment) -> Unit:
        return self.bits[segment.bit] if self.bits and segment.bit is not None else self.unit

    def segment_ohms(self, devices: Devices, segment: Segment) -> float:
        unit = self.unit_of(segment)
        return devices.resistance(unit.w, unit.l) * segment.series / segment.parallel

    def resistance(self, devices: Devices, code: int) -> float:
        """The open segments, and each closed segment in parallel with its switch."""
        self.lsb_count(code)
        ron = on_resistance(devices, self.switch, self.node_v) if self.switch is not None else 0.0
        total = 0.0
        for segment in self.drawn:
            ohms = self.segment_ohms(devices, segment)
            if segment.bit is not None and code >> segment.bit & 1:
                ohms = ohms * ron / (ohms + ron)
            total += ohms
        return total

    def scaled(self, unit: Unit) -> "Ladder":
        """The same segments drawn with another unit, without switches."""
        return Ladder(unit, self.fixed)

    def segments(self) -> list[Segment]:
        bits = [Segment(f"bit{b}", max(1, 2 ** b // UNIT_LSB), max(1, UNIT_LSB // 2 ** b), b) for b in range(BITS)]
        whole, rest = divmod(self.fixed, UNIT_LSB)
        fixed = [Segment("fixed", whole, 1, None)] if whole else []
        return bits + fixed + _quarters(rest, "fixed")


def length_for(devices: Devices, w: float, ohms: float) -> float:
    """The drawn length of a resistor of width w, rounded to the grid."""
    short, long = 1.0, 2.0
    r_short, r_long = devices.resistance(w, short), devices.resistance(w, long)
    per_um = r_long - r_short
    head = r_short - per_um * short
    length = (ohms - head) / per_um
    if length <= 0:
        raise SizingError(f"{ohms:.4g} Ohm is below the heads of a {w} um res_xhigh_po")
    return round(round(length / LENGTH_STEP) * LENGTH_STEP, 2)


# ---- Beta-multiplier core ---------------------------------------------------

@dataclass(frozen=True)
class Core:
    """M1 a diode, M2 K times as wide with the ladder under its source, PMOS mirror 1 : 1."""
    nunit:    Unit                  # M1 and M2 finger, the input pairs' unit
    m1:       int                   # fingers
    ratio:    int                   # K, M2 over M1
    punit:    Unit
    pfingers: int                   # each PMOS of the mirror
    ladder:   Ladder
    reference: int                  # fingers of the tail unit in the line's diode for each branch's current
    gate_v:   float = 0.0           # a follower of M1's unit at this gate lifts M1 and the ladder; 0 leaves them on VSS
    line:     int = 1               # the bias line's current over a branch's, P3 and the line diode drawn as many times

    @property
    def legs(self) -> int:
        """Branch currents drawn from VDD: M1, M2, the bias line and, where lifted, the follower."""
        return 2 + self.line + (1 if self.gate_v else 0)


@dataclass(frozen=True)
class CoreState:
    current:    float               # each branch
    resistance: float
    m1_vgs:     float
    m2_vsb:     float               # across the ladder
    density:    float               # M1, A/um
    base_v:     float = 0.0         # M1's source and the ladder's foot


def lift(core: Core, devices: Devices, current: float) -> float:
    """The follower's source, where an input pair's source sits at the same density and gate."""
    if not core.gate_v:
        return 0.0
    drain = VDD - devices.diode(core.punit, core.pfingers, current).vgs
    return source(devices, core.nunit, core.m1, current, core.gate_v, drain).vsb


def solve(core: Core, devices: Devices, resistance: float) -> CoreState:
    """The non-zero state: VGS1 = VGS2 + I R; the start-up circuit takes the core away from zero."""
    n = core.nunit

    def m2_vds(i: float, base: float) -> float:
        return VDD - devices.diode(core.punit, core.pfingers, i).vgs - base - i * resistance

    def excess(i: float) -> float:
        base = lift(core, devices, i)
        one = devices.diode(n, core.m1, i, base)
        vsb = base + i * resistance
        two = devices.at(n, core.m1 * core.ratio, i, m2_vds(i, base), vsb)
        return one.vgs - two.vgs - i * resistance

    # the upper end keeps M1 under 20 uA/um and M2 out of its linear region
    low, high = 1e-9, min(0.5 / resistance, 20e-6 * core.m1 * n.w)
    for _ in range(ITERATE):
        try:
            base = lift(core, devices, high)
            if m2_vds(high, base) >= M2_VDS_MIN and base + high * resistance <= VSB_MAX:
                break
        except (table.TableError, SizingError):
            pass                                    # the PMOS or the follower beyond its table
        high *= 0.8
    try:
        i = brentq(excess, low, high, xtol=1e-13, maxiter=200)
    except ValueError as error:
        raise SizingError(f"the bias core has no state between {low:g} and {high:g} A with "
                          f"{resistance:.4g} Ohm: {error}") from error
    base = lift(core, devices, i)
    one = devices.diode(n, core.m1, i, base)
    return CoreState(i, resistance, one.vgs, i * resistance, i / (core.m1 * n.w), base)


def resistance_for(core: Core, devices: Devices, current: float) -> float:
    """The core resistor that gives `current` in each branch, R = (VGS1 - VGS2) / I."""
    n = core.nunit
    base = lift(core, devices, current)
    one = devices.diode(n, core.m1, current, base)
    p = devices.diode(core.punit, core.pfingers, current)
    vsb = 0.0
    for _ in range(ITERATE):
        two = devices.at(n, core.m1 * core.ratio, current, VDD - p.vgs - base - vsb, base + vsb)
        following = one.vgs - two.vgs
        if following <= 0:
            raise SizingError(f"M2 at {core.ratio} times M1 needs no resistor at {current:.3g} A")
        if abs(following - vsb) < SETTLED:
            return following / current
        vsb = following
    raise SizingError(f"the core resistor for {current:.3g} A did not settle")
