# -----------------------------------------------------------------------------
# models.py  Operating points of the flf3 circuits from gm/ID tables
# -----------------------------------------------------------------------------
from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from errflf.gmid import table
from errflf.gmid.sweep import VGS_STOP
from errflf.sim import corners

VDD      = 1.8
VDS_MIN  = 0.05                     # lowest drain voltage in the tables
VSB_TOP  = 0.9                      # highest source voltage in the tables
ITERATE  = 60                       # fixed-point steps of one node voltage
SETTLED  = 1e-6                     # volts
SPLIT_SHARES = (0.6, 0.45, 0.3, 0.2)  # of a side's tail, what Rs may carry


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Unit:
    """One finger; a device is `fingers` of them in parallel."""
    model: str
    w:     float                    # um
    l:     float                    # um


@dataclass(frozen=True)
class Bias:
    """One device at its operating point, `current` in amperes through all its fingers."""
    current: float
    point:   table.Point
    vds:     float
    vsb:     float

    @property
    def gm(self) -> float:
        return self.point.gm_id * self.current

    @property
    def gds(self) -> float:
        return self.point.gds_id * self.current

    @property
    def vgs(self) -> float:
        return self.point.vgs

    @property
    def vdsat(self) -> float:
        # the usual 2/(gm/ID) of gm/ID design, 4 UT in weak inversion
        return 2 / self.point.gm_id


# ---- Tables at one corner and temperature -----------------------------------

@functools.lru_cache(maxsize=64)
def _load(folder: Path, model: str, corner: str, temp_c: float) -> table.Table:
    return table.load(folder, model, corner, temp_c)


# Many lookups repeat at the same bias (a mirror at VDD - VCM, a body at VSS), so curves
# are kept by their exact arguments.
@functools.lru_cache(maxsize=20_000)
def _curve(folder: Path, corner: str, temp_c: float, unit: Unit, vsb: float, vds: float) -> table.Curve:
    return _load(folder, unit.model, corner, temp_c).curve(unit.l, unit.w, vsb, vds)


class Devices:
    """The tables of one corner and temperature, each loaded once a process."""

    def __init__(self, folder: Path, corner: str, temp_c: float, body: "BodyTc | None" = None):
        self.folder, self.corner, self.temp_c = Path(folder), corner, float(temp_c)
        self.body = body                # the kit's body tc put back on res_xhigh_po, None as simulated

    def _table(self, model: str) -> table.Table:
        return _load(self.folder, model, self.corner, self.temp_c)

    def curve(self, unit: Unit, vsb: float, vds: float) -> table.Curve:
        return _curve(self.folder, self.corner, self.temp_c, unit, float(vsb), float(vds))

    def at(self, unit: Unit, fingers: int, current: float, vds: float, vsb: float = 0.0) -> Bias:
        """A device of `fingers` units carrying `current`, at the given magnitudes of VDS and VSB."""
        if current <= 0 or fingers < 1:
            raise SizingError(f"{unit.model}: {fingers} fingers at {current:.3g} A is no operating point")
        curve = self.curve(unit, vsb, vds)
        return Bias(current, curve.by_density(current / (fingers * unit.w)), vds, vsb)

    def diode(self, unit: Unit, fingers: int, current: float, vsb: float = 0.0) -> Bias:
        """A diode-connected device, VDS = VGS."""
        vds = 0.6
        for _ in range(ITERATE):
            found = self.at(unit, fingers, current, vds, vsb)
            if abs(found.vgs - vds) < SETTLED:
                return found
            vds = found.vgs
        raise SizingError(f"{unit.model}: the diode at {current:.3g} A did not settle")

    def resistance(self, w: float, l: float) -> float:
        simulated = table.resistance(self.folder, self.corner, self.temp_c, w, l)
        if self.body is None:
            return simulated
        per_um = table.resistance(self.folder, self.corner, self.temp_c, w, 2.0) - \
            table.resistance(self.folder, self.corner, self.temp_c, w, 1.0)
        return simulated + per_um * (l - self.body.length_cut) * (self.body.factor(self.temp_c) - 1)

    def capacitance(self, w: float, l: float) -> float:
        return table.capacitance(self.folder, self.corner, self.temp_c, w, l)


# ---- Solvers ----------------------------------------------------------------
# scipy takes most of a second to import, and each flf3 testbench that signoff runs as a
# command loads this module through the netlist writer, so the solvers import it on use.

def brentq(*args: object, **kwargs: object) -> float:
    from scipy.optimize import brentq as solve
    return solve(*args, **kwargs)


def minimize_scalar(*args: object, **kwargs: object) -> object:
    from scipy.optimize import minimize_scalar as solve
    return solve(*args, **kwargs)


# ---- Current mirrors --------------------------------------------------------

def copy(devices: Devices, unit: Unit, reference: int, fingers: int, current: float, vds: float) -> float:
    """Output current of a mirror: its diode of `reference` fingers carries `current`, the output
    of `fingers` sits at `vds`; the difference of VDS is what moves it from the finger ratio."""
    vgs = devices.diode(unit, reference, current).vgs
    return fingers * devices.curve(unit, 0.0, vds).by_vgs(vgs).id


# ---- Input pairs ------------------------------------------------------------

def source(devices: Devices, unit: Unit, fingers: int, current: float, gate: float, drain: float) -> Bias:
    """A pair device whose source settles where its VGS puts it, body at VSS."""
    def excess(vs: float) -> float:
        return gate - devices.at(unit, fingers, current, drain - vs, vs).vgs - vs

    def excess_at_top(vs: float) -> float:
        # At the top of the range the pair may sit so far in triode that no VGS of the
        # table carries its current. It would need more than the table's top VGS, so the
        # excess lies below the one that VGS gives, and the source settles lower.
        try:
            return excess(vs)
        except table.TableError:
            curve = devices.curve(unit, vs, drain - vs)
            if curve.values["id"][-1] / curve.w < current / (fingers * unit.w):
                return gate - VGS_STOP - vs
            raise

    low, high = 0.0, min(gate, VSB_TOP, drain - VDS_MIN)
    if excess(low) < 0:
        raise SizingError(f"{unit.model}: the source at gate {gate:.3f} V falls below ground; the pair has "
                          "no headroom")
    if excess_at_top(high) > 0:
        raise SizingError(f"{unit.model}: the source at gate {gate:.3f} V rises beyond {high:.3f} V")
    vs = brentq(excess_at_top, low, high, xtol=SETTLED, maxiter=200)
    return devices.at(unit, fingers, current, drain - vs, vs)


@dataclass(frozen=True)
class Split:
    """A degenerated split-tail pair with `tail` amperes under each side."""
    gm:        float                # output current per input volt, both sides mirrored
    current:   float                # through Rs, side 1 to side 2
    sources:   tuple[float, float]
    sides:     tuple[Bias, Bias]


def balance(devices: Devices, unit: Unit, fingers: int, tail: float, rs: float, vin: float, vcm: float,
            drains: tuple[float, float]) -> tuple[float, Bias, Bias]:
    """The current through Rs and both sides of the split tail at a DC input."""
    def mismatch(i: float) -> float:
        one = source(devices, unit, fingers, tail + i, vin, drains[0])
        two = source(devices, unit, fingers, tail - i, vcm, drains[1])
        return (one.vsb - two.vsb) / rs - i

    # narrow the bracket until both ends have an operating point
    for share in SPLIT_SHARES:
        try:
            if mismatch(-share * tail) * mismatch(share * tail) < 0:
                break
        except (SizingError, table.TableError):
            continue
    else:
        raise SizingError(f"the split tail at {vin:.3f} V has no solution within +/-{SPLIT_SHARES[-1]} of its tail")
    i = brentq(mismatch, -share * tail, share * tail, xtol=1e-15, maxiter=200)
    return (i,
            source(devices, unit, fingers, tail + i, vin, drains[0]),
            source(devices, unit, fingers, tail - i, vcm, drains[1]))


def split(devices: Devices, unit: Unit, fingers: int, tail: float, rs: float,
          vin: float, vcm: float, drains: tuple[float, float]) -> Split:
    """Large-signal solution of the split tail at a DC input; gm by a 1 mV difference."""
    step = 1e-3
    low = balance(devices, unit, fingers, tail, rs, vin - step / 2, vcm, drains)[0]
    high = balance(devices, unit, fingers, tail, rs, vin + step / 2, vcm, drains)[0]
    i, one, two = balance(devices, unit, fingers, tail, rs, vin, vcm, drains)
    # the mirrors add the two drain currents, so the output moves twice the Rs current
    return Split(2 * (high - low) / step, i, (one.vsb, two.vsb), (one, two))


# ---- Filter shape -----------------------------------------------------------

def cutoff_ratio(rho: float) -> float:
    """-3.01 dB frequency of rho / (s^3 + 2 s^2 + 2 s + rho) over its pole frequency."""
    if rho <= 0:
        raise SizingError(f"rho = {rho} is no filter")

    def excess(x: float) -> float:
        real = rho - 2 * x * x
        imag = 2 * x - x ** 3
        return (real * real + imag * imag) / (rho * rho) - 2.0

    return brentq(excess, 1e-6, 10.0, xtol=1e-12)


CUTOFF_GRID = 400                   # log steps from 1e-3 to 10 times gm/(2 pi C1)


def lp_cutoff(gm: float, rho: float, k: float, c0: float, c1: float, c2: float, hp: float) -> float:
    """-3.01 dB frequency of the LP tap in Hz, every cap node and the HP node with its own capacitance.

    V0 / Vin = rho / D(s), D = (1 + s hp / (k gm)) s^3 c0 c1 c2 / gm^3 + s^2 c0 c1 / gm^2 + s c0 / gm + rho.
    The lowest crossing is taken, since a large hp peaks the response.
    """
    if rho <= 0 or gm <= 0 or k <= 0 or min(c0, c1, c2) <= 0 or hp < 0:
        raise SizingError(f"gm {gm:g}, rho {rho:g}, k {k:g} and C {c0:g}, {c1:g}, {c2:g}, {hp:g} F are no filter")
    scale = gm / c1                                     # rad/s

    # D in p = s C1 / gm; a root in the right half-plane leaves no cut-off to read
    third = c0 * c2 / c1 ** 2
    roots = np.roots([third * hp / (k * c1), third, c0 / c1, c0 / c1, rho])
    if (roots.real >= 0).any():
        raise SizingError(f"the loop is unstable with {hp * 1e15:.0f} fF on the HP node at k = {k:g}, "
                          f"C1 = {c1 * 1e12:.3g} pF and rho = {rho:.3f}")

    def excess(x: float) -> float:
        s = 1j * x * scale
        d = (1 + s * hp / (k * gm)) * s ** 3 * c0 * c1 * c2 / gm ** 3 + s * s * c0 * c1 / gm ** 2 + s * c0 / gm + rho
        return abs(d) ** 2 / (rho * rho) - 2.0

    grid = [10 ** (-3 + 4 * n / CUTOFF_GRID) for n in range(CUTOFF_GRID + 1)]
    for low, high in zip(grid, grid[1:]):
        if excess(high) > 0:
            return brentq(excess, low, high, xtol=1e-12) * scale / (2 * math.pi)
    raise SizingError(f"the LP tap stays within 3.01 dB up to {grid[-1] * scale / (2 * math.pi):.4g} Hz")


SHAPE_TOP_HZ = 20e6                 # the HP tap's gain is read relative to its gain here


def tap_shapes(gm: float, rho: float, k: float, c0: float, c1: float, c2: float, hp: float) -> tuple[float, float]:
    """HP over LP and BP peak over LP, each taken at its -3.01 dB or peak frequency.

    The taps are V0 = rho / D, V1 = s c0 / gm x V0 and HP = s^3 c0 c1 c2 / gm^3 x V0, with D as in
    lp_cutoff. The HP tap is read relative to its gain at 20 MHz, at its lowest crossing.
    """
    lp = lp_cutoff(gm, rho, k, c0, c1, c2, hp)

    def d(f: float) -> complex:
        s = 2j * math.pi * f
        return (1 + s * hp / (k * gm)) * s ** 3 * c0 * c1 * c2 / gm ** 3 + s * s * c0 * c1 / gm ** 2 + s * c0 / gm + rho

    def high(f: float) -> float:
        s = 2j * math.pi * f
        return abs(s ** 3 * c0 * c1 * c2 / gm ** 3 / d(f))

    def band(f: float) -> float:
        return abs(2j * math.pi * f * c0 / gm / d(f))

    top = high(SHAPE_TOP_HZ)
    grid = [lp * 10 ** (-2 + 3 * n / CUTOFF_GRID) for n in range(CUTOFF_GRID + 1)]
    grid = [f for f in grid if f < SHAPE_TOP_HZ]

    def below(f: float) -> float:
        return 20 * math.log10(high(f) / top) + 10 * math.log10(2)

    hp_f = next((brentq(below, a, b, xtol=1e-6) for a, b in zip(grid, grid[1:]) if below(a) < 0 <= below(b)), None)
    if hp_f is None:
        raise SizingError(f"the HP tap stays within 3.01 dB of its gain at {SHAPE_TOP_HZ:g} Hz")

    peak = max(range(len(grid)), key=lambda n: band(grid[n]))
    if peak in (0, len(grid) - 1):
        raise SizingError("the BP tap has no peak inside the sweep")
    found = minimize_scalar(lambda x: -band(10 ** x), bracket=(math.log10(grid[peak - 1]), math.log10(grid[peak]),
                                                              math.log10(grid[peak + 1])), tol=1e-10)
    return hp_f / lp, 10 ** found.x / lp


def settling(rho: float, band: float = 0.01) -> float:
    """Time, in units of 1/(2 pi f0), until the step response stays within `band`."""
    from scipy import signal

    system = signal.lti([rho], [1.0, 2.0, 2.0, rho])
    t = [i * 0.002 for i in range(20001)]
    _, y = signal.step(system, T=t)
    outside = [k for k, value in enumerate(y) if abs(value - 1.0) > band]
    if not outside or outside[-1] == len(t) - 1:
        raise SizingError(f"the step response of rho = {rho} does not settle within {band:g}")
    return t[outside[-1] + 1]


# ---- The kit's body tc of res_xhigh_po --------------------------------------

# ngspice 45 drops the .model tc of a resistor whose value is an expression of node
# voltages, and the body of res_xhigh_po is one, so the tables keep the body at its tnom
# value. These read the tc that the kit's model file gives, to predict silicon as well.
KIT_SUBCKT = "sky130_fd_pr__res_xhigh_po"
_NUMBER    = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class BodyTc:
    tc1:       float
    tc2:       float
    tnom:      float
    length_cut: float               # leff = l - length_cut

    def factor(self, temp_c: float) -> float:
        dt = temp_c - self.tnom
        return 1 + self.tc1 * dt + self.tc2 * dt * dt


@functools.lru_cache(maxsize=8)
def body_tc(res_level: str) -> BodyTc:
    """tc1, tc2 and tnom of the body model at a res level, as the kit's files give them."""
    base = corners.combined() / "continuous"
    models = (base / "models_resistors.spice").read_text()
    start = models.find(f".subckt  {KIT_SUBCKT} ")
    if start < 0:
        start = models.find(f".subckt {KIT_SUBCKT} ")
    end = models.find(".ends", start)
    if start < 0 or end < 0:
        raise SizingError(f"the kit's models_resistors.spice holds no subcircuit {KIT_SUBCKT}")
    body = models[start:end]
    found = re.search(r"\.model resbody r tc1 = \{(" + _NUMBER + r")(" + _NUMBER + r")\*(\w+)\} tc2 = (" + _NUMBER
                      + r") tnom = (" + _NUMBER + r")", body)
    cut = re.search(r"leff = \{l-(" + _NUMBER + r")\}", body)
    if not found or not cut:
        raise SizingError(f"the body model of {KIT_SUBCKT} is not in the form this reader knows")
    constant, slope, name, tc2, tnom = found.groups()

    level = {"typical": "nom", "high": "high", "low": "low"}.get(res_level)
    if level is None:
        raise SizingError(f"res level {res_level!r} is none of typical, high or low")
    parameters = (base / f"parameters_res_{level}.spice").read_text()
    sheet = re.search(r"\.param " + name + r" = \{(" + _NUMBER + r")\+corner_factor\*(" + _NUMBER + r")\}",
                      parameters)
    if not sheet:
        raise SizingError(f"parameters_res_{level}.spice gives no {name}")
    rs = float(sheet[1]) + float(sheet[2])          # corner_factor = 1, as signoff sets it
    return BodyTc(float(constant) + float(slope) * rs, float(tc2), float(tnom), float(cut[1]))
