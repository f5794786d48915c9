"""Sizes of the filter capacitor array mim_cc: the one place netlist and layout read.

C0 : C1 : C2 = 4 : 2 : 1 (Errflf architecture, section 4.4 "Budgets": caps 2 : 1 : 0.5
at C1 = 3 pF), drawn as 8, 4 and 2 equal units of sky130_fd_pr__cap_mim_m3_1, so the
ratios rest on unit matching and not on the absolute MiM capacitance.

Hand calculation of the unit (kit model sky130_fd_pr__cap_mim_m3_1 as sign-off simulates
it, the kit's continuous model set):
    C = Ca (w + dw)(l + dw)          Ca = 2.00 fF/um2, dw = 0.15 um at tt
For C = 0.75 pF: (w + 0.15)**2 = 375 um2, w = 19.21 um, drawn w = l = 19.2 um:
    C = 2.00 * 19.35**2 = 748.8 fF (tt)
    cap high (Ca 2.23 fF/um2, dw 0.245 um): 843.2 fF, +12.6 %
    cap low  (Ca 1.78 fF/um2, dw 0.055 um): 659.9 fF, -11.9 %
so C0 = 5.99 pF, C1 = 3.00 pF and C2 = 1.50 pF at tt. Mismatch (0.47 % um over
sqrt(area)): 0.024 % per unit, 0.019 % on c0/c2: the ratios rest on the wiring.

Wiring counts in the ratios: the extracted ratio error is about (w0/8 - w2/2) / Cu for
c0/c2 and (w1/4 - w2/2) / Cu for c1/c2, w being each net's wiring capacitance, so the
routes are laid out for equal wiring per unit, not for the least wiring in all.
Magic's extraction also puts about 33 fF between the top and bottom plate of every
unit (the plate's metal4 counted over metal3), the same in each unit, so it leaves the
ratios alone and raises the extracted values by 4.4 %.
"""
from __future__ import annotations

from dataclasses import dataclass, field

MIM = "sky130_fd_pr__cap_mim_m3_1"
NETS = ("c0", "c1", "c2")                       # top plates; every bottom plate is on vss
PORTS = (*NETS, "vss")                          # the subcircuit's port order

# Kit model constants at tt (continuous model set); used only by unit_ff below.
CA_FF_UM2 = 2.00
DW_UM = 0.15


@dataclass(frozen=True)
class CapSizes:
    side_um: float = 19.2                       # w = l of one unit
    units: dict[str, int] = field(default_factory=lambda: {"c0": 8, "c1": 4, "c2": 2})
    ring: int = 1                               # rows of dummy units round the core
    # Unit centre pitch. A unit's metal3 is 21.06 x 19.6 um (the generator's via3
    # column for the bottom plate sits on its right); x leaves one metal4 track
    # between that column and the next top plate, y two tracks between rows.
    pitch_x_um: float = 22.75
    pitch_y_um: float = 22.0
    track_um: float = 0.5                       # metal4 signal route width
    track_gap_um: float = 0.5                   # between the two tracks of one channel


SIZES = CapSizes()


def unit_ff(side_um: float = SIZES.side_um) -> float:
    """Unit capacitance at tt by the kit model's formula (fF)."""
    return CA_FF_UM2 * (side_um + DW_UM) ** 2


def check(sizes: CapSizes = SIZES) -> CapSizes:
    """Refuse sizes that no array can be drawn from, with the reason."""
    for net, n in sizes.units.items():
        if isinstance(n, bool) or not isinstance(n, int) or n <= 0:
            raise ValueError(f"{net}: unit count {n!r} must be a positive integer")
    if not 10.0 <= sizes.side_um <= 20.0:
        raise ValueError(f"unit side {sizes.side_um} um lies outside 10 to 20 um (architecture, section 5)")
    if sizes.ring < 1:
        raise ValueError(f"dummy ring of {sizes.ring} rows: the array needs at least one")
    return sizes
