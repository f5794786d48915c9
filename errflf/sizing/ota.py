# -----------------------------------------------------------------------------
# ota.py  Sizes and operating points of ota_se and ota_do
# -----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, replace

from errflf.sizing.bias import Ladder
from errflf.sizing.models import ITERATE, VDD, Bias, Devices, SizingError, Unit, balance, copy, source, split

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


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
    tail:     float
    pair:     Bias                  # one side
    load:     Bias
    outputs:  tuple[Bias, Bias]     # Po and No at the output
    gm:       float
    gout:     float
    tail_vds: float
    sourced:  float                 # Po, a copy of one side through the PMOS mirror
    sunk:     float                 # Pm into the NMOS mirror

    @property
    def gm_over_gout(self) -> float:
        return self.gm / self.gout

    def idd(self, k: float) -> float:
        """Tail, main output pair of branches and the second pair at k."""
        return self.tail + (1 + k) * (self.sourced + self.sunk)


def _outputs(devices: Devices, pmirror: Unit, pfingers: int, nmirror: Unit, nfingers: int, side: float,
             vcm: float) -> tuple[Bias, float, float, float, Bias, Bias]:
    """The load diode and the output mirror gains: PMOS to the output, PMOS then NMOS to it."""
    load = devices.diode(pmirror, pfingers, side)
    sourced = copy(devices, pmirror, pfingers, pfingers, side, VDD - vcm)
    sunk = side
    for _ in range(ITERATE):
        nm = devices.diode(nmirror, nfingers, sunk)
        following = copy(devices, pmirror, pfingers, pfingers, side, VDD - nm.vgs)
        if abs(following - sunk) < 1e-12:
            break
        sunk = following
    drawn = copy(devices, nmirror, nfingers, nfingers, sunk, vcm)
    gain = (sourced / side + drawn / side) / 2
    po = devices.at(pmirror, pfingers, sourced, VDD - vcm)
    no = devices.at(nmirror, nfingers, drawn, vcm)
    return load, sourced, sunk, gain, po, no


def integrator(sz: Integrator, devices: Devices, tail: float, vcm: float) -> IntegratorState:
    side = tail / 2
    load, sourced, sunk, gain, po, no = _outputs(devices, sz.pmirror, 1, sz.nmirror, 1, side, vcm)
    pair = source(devices, sz.pair, sz.pair_fingers, side, vcm, VDD - load.vgs)
    return IntegratorState(tail, pair, load, (po, no), pair.gm * gain, po.gds + no.gds, pair.vsb, sourced, sunk)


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
    side:    float                  # tail of each side
    gm1:     float
    rs:      float
    gm:      float
    pair:    Bias
    sourced: float
    sunk:    float

    def idd(self, k: float) -> float:
        """Two tails and two output branches, scaled by k."""
        return k * (2 * self.side + self.sourced + self.sunk)


def single(sz: Single, devices: Devices, side: float, code: int, vcm: float) -> SingleState:
    """gm by the large-signal solution at VCM, which holds the body effect that 1/(1/gm1 + Rs/2) leaves out."""
    return single_at(sz, devices, side, sz.rs.resistance(devices, code), vcm)


def single_at(sz: Single, devices: Devices, side: float, rs: float, vcm: float) -> SingleState:
    load, sourced, sunk, gain, _, _ = _outputs(devices, sz.pmirror, sz.pfingers, sz.nmirror, sz.nfingers, side, vcm)
    solved = split(devices, sz.pair, sz.pair_fingers, side, rs, vcm, vcm, (VDD - load.vgs, VDD - load.vgs))
    pair = solved.sides[0]
    return SingleState(side, pair.gm, rs, solved.gm * gain, pair, sourced, sunk)


def single_offset(sz: Single, devices: Devices, side: float, code: int, vcm: float, offset: float):
    """The split tail at IN = VCM + offset, by its large-signal solution."""
    load = devices.diode(sz.pmirror, sz.pfingers, side)
    rs = sz.rs.resistance(devices, code)
    return split(devices, sz.pair, sz.pair_fingers, side, rs, vcm + offset, vcm,
                 (VDD - load.vgs, VDD - load.vgs))


def linear(sz: Single, devices: Devices, side: float, code: int, vcm: float, offset: float) -> float:
    """gm of the split tail at IN = VCM + offset over its gm at VCM; the mirrors scale both alike."""
    return single_offset(sz, devices, side, code, vcm, offset).gm / single_offset(sz, devices, side, code, vcm, 0.0).gm


# ---- Tails from the bias line -----------------------------------------------

TAIL_STEPS = 20


def fed_integrator(sz: Integrator, devices: Devices, reference: int, line: float, vcm: float) -> IntegratorState:
    """ota_do with its tail copied from the line's diode of `reference` tail fingers carrying `line`."""
    tail = line * sz.tail_fingers / reference
    for _ in range(TAIL_STEPS):
        state = integrator(sz, devices, tail, vcm)
        following = copy(devices, sz.tail, reference, sz.tail_fingers, line, state.tail_vds)
        if abs(following - tail) < 1e-13:
            break
        tail = following
    return integrator(sz, devices, tail, vcm)


def fed_single(sz: Single, devices: Devices, reference: int, line: float, code: int, vcm: float) -> SingleState:
    """ota_se with each side's tail copied from the line likewise."""
    rs = sz.rs.resistance(devices, code)
    side = line * sz.tail_fingers / reference
    for _ in range(TAIL_STEPS):
        drain = VDD - devices.diode(sz.pmirror, sz.pfingers, side).vgs
        _, pair, _ = balance(devices, sz.pair, sz.pair_fingers, side, rs, vcm, vcm, (drain, drain))
        following = copy(devices, sz.tail, reference, sz.tail_fingers, line, pair.vsb)
        if abs(following - side) < 1e-13:
            break
        side = following
    return single_at(sz, devices, side, rs, vcm)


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
