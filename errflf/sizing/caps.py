# -----------------------------------------------------------------------------
# caps.py  Unit size and counts of the mim_cc array
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from errflf.sizing import sizes as sizes_file
from errflf.synthesis.flf import SOURCE

MIM   = "sky130_fd_pr__cap_mim_m3_1"
NETS  = ("c0", "c1", "c2")                  # top plates; every bottom plate on vss
PORTS = (*NETS, "vss")

# kit model at tt
CA_FF_UM2 = 2.00
DW_UM     = 0.15


@dataclass(frozen=True)
class CapSizes:
    side_um:      float          = 19.2     # w = l of one unit
    units:        dict[str, int] = field(default_factory=lambda: {"c0": 8, "c1": 4, "c2": 2})
    ring:         int            = 1        # rows of dummy units round the core
    # The unit's metal3 is 21.06 x 19.6 um with the bottom plate's via3 column on its
    # right, so x leaves one metal4 track between that column and the next top plate and
    # y leaves two tracks between rows.
    pitch_x_um:   float          = 22.75
    pitch_y_um:   float          = 22.0
    track_um:     float          = 0.5      # metal4 signal route width
    track_gap_um: float          = 0.5      # between the two tracks of one channel


def landed() -> CapSizes:
    data = sizes_file.read()["caps"]
    return CapSizes(side_um=data["side_um"], units=dict(data["units"]))


SIZES = landed()


def unit_ff(side_um: float = SIZES.side_um) -> float:
    """Unit capacitance at tt by the kit model's formula."""
    return CA_FF_UM2 * (side_um + DW_UM) ** 2


def check(sizes: CapSizes = SIZES) -> CapSizes:
    for net, n in sizes.units.items():
        if isinstance(n, bool) or not isinstance(n, int) or n <= 0:
            raise ValueError(f"{net}: unit count {n!r} must be a positive integer")
    if not 10.0 <= sizes.side_um <= 20.0:
        raise ValueError(f"unit side {sizes.side_um} um lies outside 10 to 20 um")
    if sizes.ring < 1:
        raise ValueError(f"dummy ring of {sizes.ring} rows: the array needs at least one")
    return sizes


# ---- Output noise -----------------------------------------------------------

BOLTZMANN    = 1.380649e-23
# Input-referred noise of one OTA is NOISE_FACTOR x 4kT/gm. Two pair devices near
# gamma = 0.7 and the loads and mirrors that copy their noise come to about 3.
NOISE_FACTOR = 3.0
NOISE_BAND   = (1e3, 10e6)                  # Hz
NOISE_POINTS = 4000


def output_noise(graph, scale, tap: str, factor: float = NOISE_FACTOR, temp_c: float = 27.0,
                 band: tuple[float, float] = NOISE_BAND) -> float:
    """RMS noise at a node of a synthesised graph, each OTA's noise fully correlated at its outputs."""
    nodes = graph.nodes
    if tap not in nodes:
        raise ValueError(f"node {tap} is not in the graph")
    index = {n: i for i, n in enumerate(nodes)}
    size = len(nodes)
    conductance = np.zeros((size, size))
    capacitance = np.zeros(size)
    for cap in graph.capacitors:
        capacitance[index[cap.node]] += float(cap.value) * scale.c_unit_f
    injection = []
    for ota in graph.otas:
        column = np.zeros(size)
        for output in ota.outputs:
            gain = float(ota.gain(output)) * scale.g_unit_s
            column[index[output.node]] += gain
            if ota.input != SOURCE:
                conductance[index[output.node], index[ota.input]] += gain
        density = factor * 4 * BOLTZMANN * (temp_c + 273.15) / (float(ota.gm) * scale.g_unit_s)
        injection.append((column, density))

    frequencies = np.geomspace(band[0], band[1], NOISE_POINTS)
    power = np.zeros_like(frequencies)
    for k, f in enumerate(frequencies):
        matrix = 2j * np.pi * f * np.diag(capacitance) - conductance
        for column, density in injection:
            response = np.linalg.solve(matrix, column)[index[tap]]
            power[k] += density * abs(response) ** 2
    return float(np.sqrt(np.trapezoid(power, frequencies)))


# ---- Array size -------------------------------------------------------------

SIDE_MIN_UM, SIDE_MAX_UM = 10.0, 20.0
SIDE_STEP_UM             = 0.1
RATIO                    = {"c0": 4, "c1": 2, "c2": 1}


def side_for(unit_f: float) -> float:
    """Square unit side for a capacitance at tt by the kit formula Ca (w + dw)^2."""
    side = (unit_f * 1e15 / CA_FF_UM2) ** 0.5 - DW_UM
    return round(round(side / SIDE_STEP_UM) * SIDE_STEP_UM, 1)


def size(c1_f: float) -> CapSizes:
    """The fewest units in 4 : 2 : 1 whose unit side lies in 10 to 20 um."""
    for multiple in (1, 2, 4, 8):
        units = {net: r * multiple for net, r in RATIO.items()}
        side = side_for(c1_f / units["c1"])
        if side <= SIDE_MAX_UM:
            if side < SIDE_MIN_UM:
                break
            return check(CapSizes(side_um=side, units=units))
    raise ValueError(f"C1 = {c1_f * 1e12:.3g} pF has no unit side between {SIDE_MIN_UM} and {SIDE_MAX_UM} um")


def area_um2(sizes: CapSizes) -> float:
    """Core units and their dummy ring at the layout's pitch."""
    count = sum(sizes.units.values())
    columns = math.ceil(count ** 0.5)
    rows = math.ceil(count / columns)
    return (columns + 2 * sizes.ring) * sizes.pitch_x_um * (rows + 2 * sizes.ring) * sizes.pitch_y_um
