# -----------------------------------------------------------------------------
# ota.py  First-cut sizes of ota_se and ota_do
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RES  = "sky130_fd_pr__res_xhigh_po_0p35"

F0_HZ       = 0.95e6
C1_F        = 3e-12
GM_DESIGN_S = 2 * math.pi * F0_HZ * C1_F


@dataclass(frozen=True)
class Unit:
    """One finger; a device is `fingers` of them in parallel."""
    model: str
    w: float    # um
    l: float    # um


@dataclass(frozen=True)
class OtaSizes:
    ibias_a:          float = 1.3e-6                      # into IBIAS of ota_do
    se_ibias_a:       float = 1.6e-6                      # into IBIAS of ota_se
    pair:             Unit  = Unit(NFET, 0.8, 2.0)        # ota_do
    pair_fingers:     int   = 2                           # per side
    se_pair:          Unit  = Unit(NFET, 4.0, 1.0)        # ota_se
    se_pair_fingers:  int   = 2                           # per side
    se_rdeg:          Unit  = Unit(RES, 0.35, 9.0)        # ota_se, source to source
    se_pmirror:       Unit  = Unit(PFET, 4.0, 2.0)        # ota_se loads and mirrors
    tail:             Unit  = Unit(NFET, 2.0, 2.0)
    bias_fingers:     int   = 2                           # diode fed from IBIAS
    tail_ratio:       int   = 2                           # tail fingers over bias fingers
    pmirror:          Unit  = Unit(PFET, 2.0, 2.0)
    nmirror:          Unit  = Unit(NFET, 1.0, 4.0)
    nswitch:          Unit  = Unit(NFET, 0.42, 0.15)
    pswitch:          Unit  = Unit(PFET, 0.42, 0.15)

    @property
    def tail_fingers(self) -> int:
        return self.tail_ratio * self.bias_fingers

    def __post_init__(self) -> None:
        for name in ("pair_fingers", "se_pair_fingers", "bias_fingers", "tail_ratio"):
            if getattr(self, name) < 1:
                raise ValueError(f"{name} must be at least 1")


SIZES = OtaSizes()
