# -----------------------------------------------------------------------------
# ota.py  Sizes and operating points of ota_se and ota_do
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass, replace

from errflf.sizing import sizes
from errflf.sizing.bias import Ladder
from errflf.sizing.models import VDD, Bias, Devices, SizingError, Unit, source, split

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RES  = "sky130_fd_pr__res_xhigh_po_0p35"
RES_W_UM = 0.35                     # the width that RES stands for

# design point of the landed cells
F0_HZ       = 0.95e6
C1_F        = 3e-12
GM_DESIGN_S = 2 * math.pi * F0_HZ * C1_F


# ---- Landed cells -----------------------------------------------------------

# The first-cut central cells, signed off by signoff/cells.toml. The sized OTAs of flf3
# (low-Vt pairs, loads in fingers, Rs in trimmed segments) take new templates and layouts.
LANDED = {
    "ibias_a":         1.3e-6,
    "se_ibias_a":      1.6e-6,
    "pair":            Unit(NFET, 0.8, 2.0),
    "pair_fingers":    2,
    "se_pair":         Unit(NFET, 4.0, 1.0),
    "se_pair_fingers": 2,
    "se_rdeg":         Unit(RES, 0.35, 9.0),
    "se_pmirror":      Unit(PFET, 4.0, 2.0),
    "tail":            Unit(NFET, 2.0, 2.0),
    "bias_fingers":    2,
    "tail_ratio":      2,
    "pmirror":         Unit(PFET, 2.0, 2.0),
    "nmirror":         Unit(NFET, 1.0, 4.0),
    "nswitch":         Unit(NFET, 0.42, 0.15),
    "pswitch":         Unit(PFET, 0.42, 0.15),
}


@dataclass(frozen=True)
class OtaSizes:
    """The sizes that the netlists, testbenches and layouts of ota_se and ota_do read."""
    ibias_a:          float = LANDED["ibias_a"]            # into IBIAS of ota_do
    se_ibias_a:       float = LANDED["se_ibias_a"]         # into IBIAS of ota_se
    pair:             Unit  = LANDED["pair"]               # ota_do
    pair_fingers:     int   = LANDED["pair_fingers"]       # per side
    se_pair:          Unit  = LANDED["se_pair"]
    se_pair_fingers:  int   = LANDED["se_pair_fingers"]    # per side
    se_rdeg:          Unit  = LANDED["se_rdeg"]            # source to source
    se_pmirror:       Unit  = LANDED["se_pmirror"]         # ota_se loads and mirrors
    tail:             Unit  = LANDED["tail"]
    bias_fingers:     int   = LANDED["bias_fingers"]       # diode fed from IBIAS
    tail_ratio:       int   = LANDED["tail_ratio"]         # tail fingers over bias fingers
    pmirror:          Unit  = LANDED["pmirror"]
    nmirror:          Unit  = LANDED["nmirror"]
    nswitch:          Unit  = LANDED["nswitch"]
    pswitch:          Unit  = LANDED["pswitch"]

    @property
    def tail_fingers(self) -> int:
        return self.tail_ratio * self.bias_fingers

    def __post_init__(self) -> None:
        for name in ("pair_fingers", "se_pair_fingers", "bias_fingers", "tail_ratio"):
            if getattr(self, name) < 1:
                raise ValueError(f"{name} must be at least 1")


def landed() -> OtaSizes:
    data = sizes.read()["cells"]
    units = {k: Unit(**v) for k, v in data.items() if isinstance(v, dict)}
    scalars = {k: v for k, v in data.items() if not isinstance(v, dict)}
    return OtaSizes(**units, **scalars)


SIZES = landed()


# ---- Integrator, ota_do -----------------------------------------------------

@dataclass(frozen=True)
class Integrator:
    pair:         Unit
    pair_fingers: int               # per side
    tail:         Unit
    tail_fingers: int
    pmirror:      Unit              # P1, P2, Po, Pm; Po2 and Pm2 are k times as wide in flf3
    nmirror:      Unit              # Nm, No; Nm2 and No2 likewise


@dataclass(frozen=True)
class IntegratorState:
    tail:    float
    pair:    Bias                   # one side
    load:    Bias
    outputs: tuple[Bias, Bias]      # Po and No at the output
    gm:      float
    gout:    float
    tail_vds: float

    @property
    def gm_over_gout(self) -> float:
        return self.gm / self.gout

    def idd(self, k: float) -> float:
        """Tail, main output pair of branches and the second pair at k."""
        return self.tail + 2 * self.pair.current + 2 * k * self.pair.current


def integrator(sz: Integrator, devices: Devices, tail: float, vcm: float) -> IntegratorState:
    side = tail / 2
    load = devices.diode(sz.pmirror, 1, side)
    pair = source(devices, sz.pair, sz.pair_fingers, side, vcm, VDD - load.vgs)
    po = devices.at(sz.pmirror, 1, side, VDD - vcm)
    no = devices.at(sz.nmirror, 1, side, vcm)
    return IntegratorState(tail, pair, load, (po, no), pair.gm, po.gds + no.gds, pair.vsb)


# ---- Single-output OTA, ota_se ----------------------------------------------

@dataclass(frozen=True)
class Single:
    """The cell at k = 1; flf3 takes widths and currents times k and Rs over k."""
    pair:         Unit
    pair_fingers: int               # per side
    tail:         Unit
    tail_fingers: int               # per side
    rs:           Ladder            # way a: the bias ladder's segments in another unit
    pmirror:      Unit
    pfingers:     int               # each of P1, P2, Po and Pm
    nmirror:      Unit
    nfingers:     int               # each of Nm and No


@dataclass(frozen=True)
class SingleState:
    side:   float                   # tail of each side
    gm1:    float
    rs:     float
    gm:     float
    pair:   Bias

    def idd(self, k: float) -> float:
        """Two tails and two output branches, scaled by k."""
        return 4 * k * self.side


def single(sz: Single, devices: Devices, side: float, code: int, vcm: float) -> SingleState:
    """gm by the large-signal solution at VCM, which holds the body effect that 1/(1/gm1 + Rs/2) leaves out."""
    return single_at(sz, devices, side, sz.rs.resistance(devices, code), vcm)


def single_at(sz: Single, devices: Devices, side: float, rs: float, vcm: float) -> SingleState:
    load = devices.diode(sz.pmirror, sz.pfingers, side)
    solved = split(devices, sz.pair, sz.pair_fingers, side, rs, vcm, vcm, (VDD - load.vgs, VDD - load.vgs))
    pair = solved.sides[0]
    return SingleState(side, pair.gm, rs, solved.gm, pair)


def single_offset(sz: Single, devices: Devices, side: float, code: int, vcm: float, offset: float):
    """The split tail at IN = VCM + offset, by its large-signal solution."""
    load = devices.diode(sz.pmirror, sz.pfingers, side)
    rs = sz.rs.resistance(devices, code)
    return split(devices, sz.pair, sz.pair_fingers, side, rs, vcm + offset, vcm,
                 (VDD - load.vgs, VDD - load.vgs))


def tail_margin(tail: Unit, fingers: int, devices: Devices, current: float, vds: float) -> float:
    """VDS of a tail over its VDSsat."""
    if vds <= 0:
        raise SizingError(f"the tail has {vds:.3f} V across it")
    found = devices.at(tail, fingers, current, vds)
    return vds - found.vdsat


def scaled(sz: Single, k: float) -> Single:
    """ota_se at k: every finger count times k, Rs drawn the same (flf3 puts 1/k of them in series)."""
    counts = {name: getattr(sz, name) * k for name in ("pair_fingers", "tail_fingers", "pfingers", "nfingers")}
    broken = [name for name, n in counts.items() if abs(n - round(n)) > 1e-9 or round(n) < 1]
    if broken:
        raise SizingError(f"ota_se does not scale by k = {k:g}: {', '.join(broken)} would not be whole")
    return replace(sz, **{name: round(n) for name, n in counts.items()})
