# -----------------------------------------------------------------------------
# caps.py  Unit size and counts of the mim_cc array
# -----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field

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


SIZES = CapSizes()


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
