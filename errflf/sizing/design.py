# -----------------------------------------------------------------------------
# design.py  Sizing of flf3 from the gm/ID tables
# -----------------------------------------------------------------------------
from __future__ import annotations

import itertools
import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from scipy.optimize import brentq

from errflf.gmid import table
from errflf.sim import corners as corner_file
from errflf.synthesis import spec as spec_file
from errflf.synthesis.prototypes import SynthesisError
from errflf.sizing import bias, caps, extracted, ota, summing, switches
from errflf.sizing.bias import CODES, UNIT_LSB, Core, Ladder
from errflf.sizing.models import Devices, SizingError, Unit, body_tc, lp_cutoff
from errflf.sizing.predict import (NODES, SEARCH_TEMP_C, SPARE_CODES, TAPS, Block, Budget, Design, Prediction,
                                   check_codes, check_current, departure, rho_ends)

NFET, PFET = ota.NFET, ota.PFET
RES        = bias.RES

# ---- Choices ----------------------------------------------------------------

# Input pairs and the bias core are low-Vt: at ss, -40 C an nfet_01v8 pair near gm/ID 15
# leaves its sources about 0.1 V lower, too low for a tail in saturation.
PAIR_MODEL       = "sky130_fd_pr__nfet_01v8_lvt"
PAIR_UNITS       = tuple((w, l) for l in (2.0, 1.0, 4.0) for w in (1.0, 2.0, 4.0))   # (w, l) um
PAIR_FINGERS_MAX = 8            # per side
MIRROR_W_UM      = {"pmos": 4.0, "nmos": 2.0}
# The PMOS mirror unit is the bias core's too. At 1 um its output conductance squeezed the
# trim range of the extracted core to 1.37 at ff_rhigh_chigh, -40 C, so it starts at 2 um.
MIRROR_L_UM      = (2.0, 4.0)                    # the PMOS mirrors, first that fits
# The NMOS mirrors are long, and so is ota_se's PMOS mirror. With every mirror at 2 um the
# tables passed the integrators' gm/gout, but ngspice gave 70 for ota_do and 33 for
# ota_se at ss_rhigh_chigh, 85 C, the NMOS output's gds five times the PMOS's. ota_se
# carries the integrators' branch currents at k times their gm, so its output must be
# stiffer still: with its PMOS at 2 um it gave 79 to 97, at 4 um 111 to 127. Its PMOS
# takes twice the fingers at 4 um, so that its VGS stays where the linear range holds.
NMIRROR_L_UM     = 8.0
SINGLE_PMIRROR_L = 4.0
TAIL_UNITS       = ((2.0, 1.0), (4.0, 1.0), (2.0, 0.5), (4.0, 0.5))      # (w, l) um, first that fits
CORE_RATIO       = 4
RES_W_UM         = 0.35
LADDER_W_UM      = (0.35, 0.69, 1.41)                                    # narrowest first
LADDER_L_MIN_UM  = 2.0
SCALES           = (1.0, 0.5, 0.25)                                      # k, largest first
SCALE_STEP       = 4            # 1 / the smallest k, so that every count scales whole
SINGLE_FINGERS   = range(4, 25, 4)                                       # per side, whole at k = 1/4
GM_ID_MARGINS    = (0.5, 1.0, 1.5, 2.0, 3.0)   # below the budget's gm/ID at the design point
GOUT_MARGIN      = 1.2
LINEAR_MIN       = 0.95         # gm at VCM +/- 100 mV over gm at VCM
LINEAR_MARGIN    = 0.005
OFFSET_V         = 0.1
TAIL_MARGIN_V    = 0.05         # VDS over VDSsat at IN = 0.8 V, ss, -40 C, top code
HEADROOM_IN_V    = 0.8
HEADROOM_TEMP_C  = -40.0
VCM_UNIT_L_UM    = 30.0
VCM_UA           = 1.5
# With the LP and BP loads on c0 and c1, 4 um units at 30 uA took 1.14 us at
# ss_rhigh_chigh, 85 C.
PRECHARGE_UNIT_L = 3.4
PRECHARGE_UA     = 35.0
# Each integrating capacitor has a resistor ladder in series, whose zero at this multiple
# of f0 cancels most of the excess phase of the OTAs' mirrors and the HP node's pole. The
# ladder switches with the upper TRIM bits, since a fixed resistor left the low codes too
# little lead to recover from a 0.2 V step and cost the top code a fifth of its cut-off.
ZERO_OVER_F0        = 2.2
ZERO_BITS           = (4, 3, 2)
# The bit segments hold this many times the bias ladder's LSB counts, so that the zero sits
# lower at the low codes where the low-passive corners trim, near 1.95 f0, and the top codes
# keep it. Their smaller tails slew longer after a 0.2 V step of IN, and with the kit's tc
# at -40 C a zero that followed gm exactly left them in a limit cycle.
ZERO_BIT_GAIN       = 1.4
ZERO_SWITCH         = Unit(NFET, 4.0, 0.15)
ZERO_SWITCH_FINGERS = 2
ZERO_PARALLEL_MAX   = 8
ZERO_WIDTHS_UM      = (0.35, 1.41)               # the widths whose layout generators errflf uses
BIAS_START_TAUS  = 3.0          # line charged by its own current, settled in three of its times
LINE_RATIO       = 2            # bias line current over a core branch's
RS_RANGE         = (1e3, 1e6)   # Ohm
RS_SPAN          = 1.5          # a centred Rs is sought within this factor of the first
# The tracking attempts: Rs fitted at both end codes (ends), the same with M1 lifted to the
# input pairs' source (lifted), and Rs in the bias ladder's own ratio over the lifted core
# (ratio), where geometry alone sets rho.
ATTEMPTS         = ("ends", "lifted", "ratio")
TRACKING         = "lifted"
TRIM_TRIES       = 10
SPAN_TRIES       = 4            # widenings of the trim span
SPAN_MARGIN      = 1.04         # past what a corner at an end code falls short, about one step
NODE_STEP_V      = 0.01         # switch source voltages are rounded up to this
SWITCH_SHARE     = 0.1          # precharge switch on-resistance over the divider's

# Start-up and power-down devices, drawn alike in every cell. The pull-up's 0.2 uA or less
# loses at once to the sensing device, four fingers of the line diode's unit. Four pull-up
# fingers in series charged the wiring of the start-up node too slowly and held the
# extracted line at 0 V for 0.8 us at ss_rhigh_chigh, -40 C. Half the pull-up's length, or
# only two sensing fingers, left x high enough at code 0 at ff_rhigh_chigh, -40 C to lift
# the core's current and squeeze the trim range to 1.40.
STARTUP = {
    "inject":         Unit(NFET, 0.42, 1.0),
    "sense_fingers":  4,
    "pullup":         Unit(PFET, 0.42, 16.0),
    "pullup_fingers": 1,
}

ENABLE = {
    "nswitch":        Unit(NFET, 0.42, 0.15),
    "pswitch":        Unit(PFET, 0.42, 0.15),
}

# The precharge divider's pull-up is four times its pull-down's width, so that the two
# on-resistances match and the divider stays at half the supply.
PRECHARGE_PULLUP  = Unit(PFET, 4.0, 0.35)
PULLUP_WIDTH      = 4


@dataclass(frozen=True)
class Rules:
    f0_hz:         float
    centre_hz:     float                # the trim search's 27 C centre
    c1_f:          float
    vcm:           float
    gm_id_max:     float
    budget:        Budget
    bias_ua:       float
    trim_range:    tuple[float, float]
    lsb_max:       float
    typical:       str
    corners:       list[str]
    temps:         list[float]
    processes:     dict[str, str]   # corner -> process
    levels:        dict[str, str]   # corner -> res level
    cap_levels:    dict[str, str]   # corner -> cap level
    inputs:        tuple[float, ...]
    cutoff_hz:     tuple[float, float]  # the lp_f3db row
    idd_max_ua:    float                # the idd_enabled row
    extracted:     extracted.Extracted
    loads_f:       dict[str, float]     # tap -> the largest external load that the datasheet states


@dataclass
class Sized:
    design:     Design
    prediction: Prediction              # as the simulator sees the kit
    silicon:    Prediction              # with the kit's body tc on every resistor
    notes:      dict[str, object] = field(default_factory=dict)


# ---- Integrator -------------------------------------------------------------

def _tail_for_gm(sz: ota.Integrator, devices: Devices, gm: float, vcm: float) -> float:
    def excess(tail: float) -> float:
        return ota.integrator(sz, devices, tail, vcm).gm - gm

    # gm/ID between 4 and 40 brackets every pair worth drawing
    try:
        return brentq(excess, gm / 20, gm / 2, xtol=1e-13, maxiter=200)
    except (ValueError, table.TableError, SizingError) as error:
        raise SizingError(f"no tail current gives {gm * 1e6:.3g} uS from {sz.pair_fingers} fingers a side: "
                          f"{error}") from error


def integrator(rules: Rules, typical: Devices, gm: float, tail: Unit, mirror_l: float,
               margin: float) -> ota.Integrator:
    """The pair whose gm/ID comes nearest under the design point, and so draws the least current."""
    limit = rules.gm_id_max - margin
    pmirror = Unit(PFET, MIRROR_W_UM["pmos"], mirror_l)
    nmirror = Unit(NFET, MIRROR_W_UM["nmos"], NMIRROR_L_UM)
    best, best_gm_id = None, 0.0
    for w, l in PAIR_UNITS:
        for fingers in range(1, PAIR_FINGERS_MAX + 1):
            trial = ota.Integrator(Unit(PAIR_MODEL, w, l), fingers, tail, 2 * fingers, pmirror, nmirror)
            try:
                current = _tail_for_gm(trial, typical, gm, rules.vcm)
            except SizingError:
                continue
            gm_id = ota.integrator(trial, typical, current, rules.vcm).pair.point.gm_id
            if best_gm_id < gm_id <= limit:
                best, best_gm_id = trial, gm_id
    if best is not None:
        return best
    raise SizingError(f"no pair of up to {PAIR_FINGERS_MAX} fingers a side gives {gm * 1e6:.3g} uS at gm/ID "
                      f"{limit:g} or less")


# ---- Bias core and ladder ---------------------------------------------------

def ladder_for(span: tuple[float, float], typical: Devices, core: Core, nominal: float,
               narrower: int = 0) -> Ladder:
    """The narrowest ladder whose end codes give gm inside the span, an LSB of four units.

    gm of the core falls slower than 1/R away from weak inversion, so the R span is found
    from the core's own gm at both ends of the range.
    """
    low, high = span
    reference = _core_gm(core, typical, nominal)

    def resistance_at(ratio: float) -> float:
        # the core has its state between a half and three times the nominal R
        bracket = (nominal / 2, nominal) if ratio > 1 else (nominal, nominal * 3)
        try:
            return brentq(lambda r: _core_gm(core, typical, r) / reference - ratio, *bracket, xtol=1e-3,
                          maxiter=200)
        except (ValueError, SizingError) as error:
            raise SizingError(f"no core resistor from {bracket[0] / 1e3:.4g} to {bracket[1] / 1e3:.4g} kOhm gives "
                              f"x{ratio:g} of its gm; "
                              f"the trim range x{low:g} to x{high:g} lies beyond the core") from error

    shortest, longest = resistance_at(high), resistance_at(low)
    fixed = math.ceil((CODES - 1) * shortest / (longest - shortest)) + narrower
    lsb = math.sqrt(shortest / fixed * longest / (fixed + CODES - 1))
    for width in LADDER_W_UM:
        length = bias.length_for(typical, width, UNIT_LSB * lsb)
        if length >= LADDER_L_MIN_UM:
            return Ladder(Unit(RES, width, length), fixed)
    raise SizingError(f"a ladder unit of {UNIT_LSB * lsb:.4g} Ohm is shorter than {LADDER_L_MIN_UM} um "
                      f"at every width {LADDER_W_UM}")


def _core_gm(core: Core, devices: Devices, resistance: float) -> float:
    state = bias.solve(core, devices, resistance)
    return devices.diode(core.nunit, core.m1, state.current).gm


def nominal_code(ladder: Ladder, typical: Devices, nominal: float) -> int:
    return min(range(CODES), key=lambda c: (abs(ladder.resistance(typical, c) - nominal), c))


def trim_gm(core: Core, typical: Devices) -> list[float]:
    """gm of M1 at every code, relative to its value at the nominal resistance."""
    return [_core_gm(core, typical, core.ladder.resistance(typical, code)) for code in range(CODES)]


# ---- Sizing -----------------------------------------------------------------

def size(rules: Rules, folder: Path, tracking: str = TRACKING) -> Sized:
    if tracking not in ATTEMPTS:
        raise SizingError(f"tracking {tracking!r} is none of {', '.join(ATTEMPTS)}")
    typical = Devices(folder, rules.typical, SEARCH_TEMP_C)
    try:
        array = caps.size(rules.c1_f)
    except ValueError as error:
        raise SizingError(str(error)) from error
    rules.extracted.matches(array.side_um, array.units)
    ratios = {c: {n: rules.extracted.ratio(n, rules.cap_levels[c]) for n in NODES} for c in rules.corners}
    c1 = array.units["c1"] * typical.capacitance(array.side_um, array.side_um) * ratios[rules.typical]["c1"]

    # a trimmed corner whose pair runs above the gm/ID budget lowers the design point
    last = ""
    for margin in GM_ID_MARGINS:
        for (tail_w, tail_l), mirror_l in itertools.product(TAIL_UNITS, MIRROR_L_UM):
            try:
                sized = _size(rules, folder, typical, array, ratios, c1, Unit(NFET, tail_w, tail_l), mirror_l,
                              margin, tracking)
            except _Inversion as why:
                last = str(why)
                break
            except _Retry as why:
                last = str(why)
                continue
            sized.notes["loads_f"] = dict(rules.loads_f)
            sized.notes["loads_hold"] = loads_hold(sized.design, rules, folder)
            return sized
    raise SizingError(f"no choice meets every rule; the last try: {last}")


class _Retry(SizingError):
    pass


class _Inversion(_Retry):
    pass


def _every(rules: Rules, folder: Path) -> list[Devices]:
    """Each corner and temperature, as simulated and with the kit's body tc."""
    return [Devices(folder, c, t, body) for c in rules.corners for t in rules.temps
            for body in (None, body_tc(rules.levels[c]))]


def _volts_up(v: float) -> float:
    return math.ceil(v / NODE_STEP_V - 1e-9) * NODE_STEP_V


def summing_ratio(k: float, c1: float, hp: float) -> float:
    """lp_f3db with the HP node's capacitance over its value without, at rho = 1."""
    gm = 2 * math.pi * c1
    return lp_cutoff(gm, 1.0, k, 2 * c1, c1, c1 / 2, hp) / lp_cutoff(gm, 1.0, k, 2 * c1, c1, c1 / 2, 0.0)


def _size(rules: Rules, folder: Path, typical: Devices, array: caps.CapSizes, ratios: dict[str, dict[str, float]],
          c1: float, tail: Unit, mirror_l: float, margin: float, tracking: str) -> Sized:
    wiring = tuple(rules.extracted.wiring_ff(*net) for net in (summing.INTEGRATOR_OUTPUT, summing.SINGLE_OUTPUT))
    bare = 2 * math.pi * rules.f0_hz * c1
    refusals = []

    # lever 1: the largest k that meets the current rule
    for k in SCALES:
        first = integrator(rules, typical, bare, tail, mirror_l, margin)
        state = ota.integrator(first, typical, _tail_for_gm(first, typical, bare, rules.vcm), rules.vcm)
        guess = summing.capacitance(typical, k, rules.vcm, first, state, None, None, wiring)
        shift = summing_ratio(k, c1, guess.total)
        try:
            sized = _size_at(rules, folder, typical, array, ratios, c1, bare / shift, k, tail, mirror_l, margin,
                             wiring, tracking)
        except _Scale as why:
            refusals.append(f"k = {k:g}: {why}")
            continue
        sized.notes.update(refused=refusals, hp_guess_f=guess.total, hp_shift=shift, gm_bare_s=bare)
        return sized
    raise _Retry("; ".join(refusals))


class _Scale(_Retry):
    """k refused by the current rule or by whole finger counts."""


def _size_at(rules: Rules, folder: Path, typical: Devices, array: caps.CapSizes,
             ratios: dict[str, dict[str, float]], c1: float, gm: float, k: float, tail: Unit, mirror_l: float,
             margin: float, wiring: tuple[float, float], tracking: str) -> Sized:
    notes: dict[str, object] = {"gm_s": gm, "c1_f": c1, "tail": tail, "mirror_l": mirror_l, "tracking": tracking,
                                "extracted_run": f"{rules.extracted.run} at {rules.extracted.commit}"}
    every = _every(rules, folder)

    # integrator at the design point
    sz = integrator(rules, typical, gm, tail, mirror_l, margin)
    tail_current = _tail_for_gm(sz, typical, gm, rules.vcm)
    finger = tail_current / sz.tail_fingers
    notes["finger_a"] = finger

    # gm/gout at the typical corner refuses a mirror length before anything else is sized
    for temp in rules.temps:
        state = ota.integrator(sz, Devices(folder, rules.typical, temp), tail_current, rules.vcm)
        if state.gm_over_gout < 100 * GOUT_MARGIN:
            raise _Retry(f"gm/gout is {state.gm_over_gout:.0f} at {rules.typical}, {temp:g} C")

    # bias core, M1 at the pairs' density
    m1 = max(1, round(rules.bias_ua * 1e-6 / 3 / finger))
    lifted = rules.vcm if tracking in ("lifted", "ratio") else 0.0
    probe = Core(sz.pair, m1, CORE_RATIO, sz.pmirror, 1, Ladder(Unit(RES, RES_W_UM, 10.0), 1), m1, lifted, LINE_RATIO)
    current = m1 * finger
    nominal = bias.resistance_for(probe, typical, current)
    core_node = _volts_up(bias.lift(probe, typical, current) + current * nominal)

    vcm_divider = switches.divider_for(typical, Unit(RES, RES_W_UM, VCM_UNIT_L_UM), VCM_UA * 1e-6)
    precharge = switches.divider_for(typical, Unit(RES, RES_W_UM, PRECHARGE_UNIT_L), PRECHARGE_UA * 1e-6)
    plain = [d for d in every if d.body is None]
    precharge_switch = switches.size_for(plain, SWITCH_SHARE * precharge.thevenin(typical), rules.vcm)

    # trim span, widened until no corner takes an end code at 27 C
    span, tries = rules.trim_range, []
    for _ in range(SPAN_TRIES):
        ladder = _trim_ladder(span, typical, probe, nominal, every, core_node)
        core = replace(probe, ladder=ladder)
        code, gms = nominal_code(ladder, typical, nominal), trim_gm(core, typical)
        steps = [gms[c + 1] / gms[c] - 1 for c in range(CODES - 1)]
        if max(steps) > rules.lsb_max:
            raise SizingError(f"the trim span x{span[0]:.3f} to x{span[1]:.3f} needs a step of {max(steps):.2%}, "
                              f"over {rules.lsb_max:.0%}")
        if min(steps) <= 0:
            raise SizingError("gm does not rise with every trim code")

        single = _ota_se(rules, folder, typical, sz, core, finger, code, gm, k, every)
        line = typical.at(tail, core.reference, current, 0.6).point.cgg * (core.reference * core.line
                                                                           + sz.tail_fingers * 3
                                                                           + 2 * 2 * single.tail_fingers)
        t_bias = BIAS_START_TAUS * line * typical.diode(tail, core.reference, current).vgs / (current * core.line)
        design = Design(rules.f0_hz, rules.vcm, k, sz, single, core, array, vcm_divider, precharge,
                        precharge_switch, t_bias, rules.inputs, ratios, wiring)

        # the typical current alone refuses a k before the Rs ladder is fitted
        tt = Block(design, folder).search(rules.typical, rules.vcm)
        if tt.total_ua > rules.budget.typical_ua:
            raise _Scale(f"the supply current at {rules.typical}, {SEARCH_TEMP_C:g} C is predicted at "
                         f"{tt.total_ua:.2f} uA, over the budget of {rules.budget.typical_ua:g} uA")
        if tracking != "ratio":
            design = replace(design, single=_fitted(plain, typical, sz, core, single, every, k, rules.vcm))
        simulated = Block(design, folder)

        prediction = simulated.predict(rules.corners, rules.temps)
        silicon = Block(design, folder, rules.levels).predict(rules.corners, rules.temps)
        tries.append((span, prediction, silicon))
        wider = _wider(span, design, prediction, silicon)
        if wider == span:
            break
        span = wider
    else:
        raise SizingError(f"the trim span stops short after {SPAN_TRIES} widenings: {_ends(tries[-1][1:])}")
    steps_pct = max(steps)
    notes["centre_hz"] = rules.centre_hz
    notes["zeros"] = zeros_for(rules, typical, array, ratios, ladder, code)
    notes.update(nominal_ohm=nominal, nominal_code=code, trim_low=gms[0] / gms[code], trim_high=gms[-1] / gms[code],
                 trim_step=steps_pct, span=span, spans=[(s, p.totals(), q.totals()) for s, p, q in tries],
                 core_node_v=core_node)

    for label, found in (("", prediction), ("with the kit's body tc", silicon)):
        check_codes(found.codes, label)
        try:
            check_current(found.totals(), rules.budget, (rules.typical, SEARCH_TEMP_C), label)
        except SizingError as why:
            raise _Scale(str(why)) from why
    _rules_hold(rules, design, prediction, folder)
    return Sized(design, prediction, silicon, notes)


def zeros_for(rules: Rules, typical: Devices, array: caps.CapSizes, ratios: dict[str, dict[str, float]],
              ladder: Ladder, code: int) -> dict[str, dict[str, tuple[Unit, int]]]:
    """Each capacitor's ladder, a fixed segment and one for each of ZERO_BITS. Its LSB is the
    one that would put the zero at ZERO_OVER_F0 times f0 at the nominal code if the ladder
    followed the bias ladder exactly. The fixed segment holds the bias ladder's fixed LSB
    and the lower bits' at their midpoint, and each bit segment ZERO_BIT_GAIN times its
    bit's LSB count."""
    if not 0 <= code < CODES:
        raise SizingError(f"trim code {code} lies outside 0 to {CODES - 1}")
    tau = 1 / (2 * math.pi * ZERO_OVER_F0 * rules.f0_hz)
    lower = sum(2 ** b for b in range(bias.BITS) if b not in ZERO_BITS) / 2
    lsbs = {"fixed": ladder.fixed + lower} | {f"bit{b}": 2 ** b for b in ZERO_BITS}
    nominal = lsbs["fixed"] + sum(2 ** b for b in ZERO_BITS if not code >> b & 1)
    gains = {segment: 1.0 if segment == "fixed" else ZERO_BIT_GAIN for segment in lsbs}
    out = {}
    for name, units in array.units.items():
        c = units * typical.capacitance(array.side_um, array.side_um) * ratios[rules.typical][name]
        out[name] = {segment: _drawn(typical, tau / c / nominal * count * gains[segment])
                     for segment, count in lsbs.items()}
    return out


def _drawn(typical: Devices, ohms: float) -> tuple[Unit, int]:
    """The fewest res_xhigh_po in parallel, each of the narrowest width that is at least
    LADDER_L_MIN_UM long, that give `ohms`."""
    for parallel in range(1, ZERO_PARALLEL_MAX + 1):
        for width in ZERO_WIDTHS_UM:
            length = bias.length_for(typical, width, ohms * parallel)
            if length >= LADDER_L_MIN_UM:
                return Unit(RES, width, length), parallel
    raise SizingError(f"{ohms:.4g} Ohm needs more than {ZERO_PARALLEL_MAX} res_xhigh_po in parallel")


def _trim_ladder(span: tuple[float, float], typical: Devices, probe: Core, nominal: float,
                 every: list[Devices], node_v: float) -> Ladder:
    """The bias ladder that spans `span` with its switches in; the narrowest that stays inside."""
    for narrower in range(TRIM_TRIES):
        ladder = ladder_for(span, typical, probe, nominal, narrower)
        switch = switches.trim_for(every, ladder.lsb, node_v)
        ladder = replace(ladder, switch=switch, node_v=node_v)
        core = replace(probe, ladder=ladder)
        code = nominal_code(ladder, typical, nominal)
        gms = trim_gm(core, typical)
        if span[0] <= gms[0] / gms[code] and gms[-1] / gms[code] <= span[1]:
            return ladder
    raise SizingError(f"no ladder keeps gm within x{span[0]:.3f} to x{span[1]:.3f} at its end codes")


def _wider(span: tuple[float, float], design: Design, *predictions: Prediction) -> tuple[float, float]:
    """The span that takes every corner off the end codes, from how far each falls short there."""
    low, high = span
    for prediction in predictions:
        for (corner, vin), code in prediction.codes.items():
            if SPARE_CODES <= code <= CODES - 1 - SPARE_CODES:
                continue
            short = design.f0_hz / prediction.at[(corner, SEARCH_TEMP_C, vin)].lp_f3db_hz
            if code > CODES // 2:
                high = max(high, span[1] * max(short, 1.0) * SPAN_MARGIN)
            else:
                low = min(low, span[0] * min(short, 1.0) / SPAN_MARGIN)
    return (low, high)


def _ends(predictions) -> str:
    return "; ".join(f"{corner} at code {code}, IN = {vin:g} V" for p in predictions
                     for (corner, vin), code in p.codes.items() if not SPARE_CODES <= code < CODES - SPARE_CODES)


def _ota_se(rules: Rules, folder: Path, typical: Devices, sz: ota.Integrator, core: Core, finger: float,
            code: int, gm: float, k: float, every: list[Devices]) -> ota.Single:
    """ota_se, way a: the fewest fingers that hold the linear range, Rs in the bias ladder's ratio."""
    single, kept = None, []
    for fingers in SINGLE_FINGERS:
        trial = _single(typical, sz, core.ladder, fingers, finger, code, gm, rules.vcm)
        if trial is None:
            continue
        ratio = _linear(trial, folder, rules, core)
        kept.append((fingers, ratio))
        if ratio >= LINEAR_MIN + LINEAR_MARGIN:
            single = trial
            break
    if single is None:
        raise _Retry(f"no ota_se of up to {SINGLE_FINGERS[-1]} fingers a side keeps {LINEAR_MIN} of its gm "
                     f"at {OFFSET_V} V: {kept}")
    try:
        ota.scaled(single, k)
    except SizingError as why:
        raise _Scale(str(why)) from why

    # switches at the highest source voltage the pair reaches, whole fingers at k
    plain = [d for d in every if d.body is None]
    node = _volts_up(max(_sources(single, d, core, code, max(rules.inputs) - rules.vcm, rules.vcm) for d in plain))
    switch = switches.trim_for(every, single.rs.lsb, node, step=round(1 / k))
    return replace(single, rs=replace(single.rs, switch=switch, node_v=node))


def _fitted(plain: list[Devices], typical: Devices, sz: ota.Integrator, core: Core, single: ota.Single,
            every: list[Devices], k: float, vcm: float) -> ota.Single:
    """ota_se with its Rs ladder fitted at both end codes, and switches sized for the new LSB."""
    node = single.rs.node_v
    fitted = _track_ends(plain, typical, sz, core, single, vcm)
    switch = switches.trim_for(every, fitted.rs.lsb, node, step=round(1 / k))
    return replace(fitted, rs=replace(fitted.rs, switch=switch, node_v=node))


def _sources(single: ota.Single, devices: Devices, core: Core, code: int, offset: float, vcm: float) -> float:
    state = bias.solve(core, devices, core.ladder.resistance(devices, code))
    side = ota.fed_single(single, devices, core.reference, state.current, code, vcm).side
    return max(ota.single_offset(single, devices, side, code, vcm, offset).sources)


def _single(typical: Devices, sz: ota.Integrator, ladder: Ladder, fingers: int, finger: float, code: int,
            gm: float, vcm: float) -> ota.Single | None:
    """ota_se at the pairs' density with the Rs that gives gm; None where no Rs does."""
    # loads and mirrors at the integrator's density, every count whole at the smallest k
    side = fingers * finger
    per = max(1, round(fingers / sz.pair_fingers / SCALE_STEP)) * SCALE_STEP
    load = replace(sz.pmirror, l=SINGLE_PMIRROR_L)
    stretch = round(SINGLE_PMIRROR_L / sz.pmirror.l)
    probe = ota.Single(sz.pair, fingers, sz.tail, fingers, ladder, load, stretch * per, sz.nmirror, per)

    def excess(rs: float) -> float:
        return ota.single_at(probe, typical, side, rs, vcm).gm - gm

    try:
        rs = brentq(excess, RS_RANGE[0], RS_RANGE[1], xtol=1.0, maxiter=200)
    except (ValueError, SizingError, table.TableError):
        return None
    ratio = rs / ladder.resistance(typical, code)
    # the bias ladder's width, so that heads and bodies share alike in both
    width = ladder.unit.w
    unit = Unit(RES, width, bias.length_for(typical, width, ratio * typical.resistance(width, ladder.unit.l)))
    if unit.l < LADDER_L_MIN_UM:
        return None
    return replace(probe, rs=ladder.scaled(unit))


def _rs_centred(cases: list[tuple[Devices, float, float]], single: ota.Single, guess: float, vcm: float) -> float:
    """The Rs whose rho over every case (devices, integrator gm, side current) is centred on 1."""
    def centre(rs: float) -> float:
        rhos = [ota.single_at(single, d, side, rs, vcm).gm / gm for d, gm, side in cases]
        return max(rhos) + min(rhos) - 2

    try:
        return brentq(centre, guess / RS_SPAN, guess * RS_SPAN, xtol=1.0, maxiter=200)
    except ValueError as error:
        raise SizingError(f"no Rs within x{RS_SPAN:g} of {guess / 1e3:.4g} kOhm centres rho on 1") from error


def _track_ends(plain: list[Devices], typical: Devices, sz: ota.Integrator, core: Core, single: ota.Single,
                vcm: float) -> ota.Single:
    """Rs segments fitted at both end codes, each end centred over every corner and temperature.

    Rs sets most of ota_se's gm, while the integrators' gm follows gm x R of the core, which
    moves with the inversion level of each corner, temperature and code. The ladder's
    ends are therefore set where the highest and lowest rho at that code lie equally far
    from 1, with the bias ladder's segments between them.
    """
    ends = {}
    for code in (0, CODES - 1):
        cases = []
        for d in plain:
            state = bias.solve(core, d, core.ladder.resistance(d, code))
            gm = ota.fed_integrator(sz, d, core.reference, state.current, vcm).gm
            side = ota.fed_single(single, d, core.reference, state.current, code, vcm).side
            cases.append((d, gm, side))
        ends[code] = _rs_centred(cases, single, single.rs.resistance(typical, code), vcm)

    lsb = (ends[0] - ends[CODES - 1]) / (CODES - 1)
    if lsb <= 0:
        raise SizingError(f"the centred Rs falls from {ends[CODES - 1] / 1e3:.4g} to {ends[0] / 1e3:.4g} kOhm "
                          "over the trim, so no ladder fits it")
    fixed = max(1, round(ends[CODES - 1] / lsb))
    lsb = (ends[0] + ends[CODES - 1]) / (2 * fixed + CODES - 1)
    width = single.rs.unit.w
    unit = Unit(RES, width, bias.length_for(typical, width, UNIT_LSB * lsb))
    return replace(single, rs=Ladder(unit, fixed))


def _linear(single: ota.Single, folder: Path, rules: Rules, core: Core) -> float:
    """The least gm at VCM +/- 100 mV over gm at VCM, at every corner and temperature and both end codes,
    each side fed from the bias core at that code."""
    worst = math.inf
    for corner, temp, code in itertools.product(rules.corners, rules.temps, (0, CODES - 1)):
        devices = Devices(folder, corner, temp)
        try:
            state = bias.solve(core, devices, core.ladder.resistance(devices, code))
            side = ota.fed_single(single, devices, core.reference, state.current, code, rules.vcm).side
            for offset in (-OFFSET_V, OFFSET_V):
                worst = min(worst, ota.linear(single, devices, side, code, rules.vcm, offset))
        except SizingError:
            return 0.0                      # no operating point, or the pair runs out of current
    return worst


def _rules_hold(rules: Rules, design: Design, prediction: Prediction, folder: Path) -> None:
    """gm/ID at 27 C, gm/gout, ota_se linear range and tail headroom; a miss tries the next choice."""
    for (corner, temp, _), f in prediction.at.items():
        if temp == SEARCH_TEMP_C and f.gm_id > rules.gm_id_max:
            raise _Inversion(f"gm/ID of the integrator pair is {f.gm_id:.2f} at {corner}, {temp:g} C")
        if f.integrator.gm_over_gout < 100 * GOUT_MARGIN:
            raise _Retry(f"gm/gout is {f.integrator.gm_over_gout:.0f} at {corner}, {temp:g} C")
        for vin, ratio in f.held.items():
            if ratio < LINEAR_MIN + LINEAR_MARGIN:
                raise _Retry(f"ota_se keeps {ratio:.3f} of its gm at IN = {vin:g} V, {corner}, {temp:g} C")
    for margin in headroom(design, folder, rules):
        if margin[1] < TAIL_MARGIN_V:
            raise _Retry(f"the ota_se tail is {margin[1] * 1e3:.0f} mV over VDSsat at {margin[0]}")


def headroom(design: Design, folder: Path, rules: Rules) -> list[tuple[str, float]]:
    """VDS over VDSsat of the tails at IN = 0.8 V, every ss corner, -40 C, top code; ota_do sits at VCM."""
    out = []
    for corner in rules.corners:
        if rules.processes[corner] != "ss":
            continue
        devices = Devices(folder, corner, HEADROOM_TEMP_C)
        state = bias.solve(design.core, devices, design.ladder.resistance(devices, CODES - 1))
        reference = design.core.reference
        side = ota.fed_single(design.single, devices, reference, state.current, CODES - 1, design.vcm).side
        solved = ota.single_offset(design.single, devices, side, CODES - 1, design.vcm, HEADROOM_IN_V - design.vcm)
        vds = min(solved.sources)
        out.append((f"ota_se at {corner}, {HEADROOM_TEMP_C:g} C",
                    ota.tail_margin(design.single.tail, design.single.tail_fingers, devices, side, vds)))
        held = ota.fed_integrator(design.integrator, devices, reference, state.current, design.vcm)
        tail = held.tail
        out.append((f"ota_do at {corner}, {HEADROOM_TEMP_C:g} C",
                    ota.tail_margin(design.integrator.tail, design.integrator.tail_fingers, devices, tail,
                                    held.tail_vds)))
    return out


# ---- Tracking attempts and tap loads -----------------------------------------

def best(attempts: dict[str, Sized], rules: Rules, folder: Path) -> str:
    """The attempt whose rho at the end codes departs least from 1; a tie keeps the first."""
    if not attempts:
        raise SizingError("no tracking attempt was sized")
    spread = {name: departure(rho_ends(s.design, folder, rules.corners, rules.temps))
              for name, s in attempts.items()}
    return min(spread, key=spread.get)


def _attempt(rules: Rules, folder: Path, tracking: str) -> Sized | str:
    try:
        return size(rules, folder, tracking)
    except SizingError as why:
        return str(why)


def size_attempts(rules: Rules, folder: Path) -> tuple[str, dict[str, Sized | str]]:
    """Every tracking attempt, each sized or with the reason none was; the best one's name first."""
    with ProcessPoolExecutor(max_workers=min(len(ATTEMPTS), len(os.sched_getaffinity(0)))) as pool:
        found = dict(zip(ATTEMPTS, pool.map(_attempt, [rules] * len(ATTEMPTS), [folder] * len(ATTEMPTS), ATTEMPTS)))
    sized = {n: s for n, s in found.items() if isinstance(s, Sized)}
    if not sized:
        raise SizingError("no tracking attempt sizes: " + "; ".join(f"{n}: {s}" for n, s in found.items()))
    return best(sized, rules, folder), found


def holds_with(blocks: list[Block], rules: Rules, loads: dict[str, float]) -> bool:
    """A stable loop, and lp_f3db inside its row at every corner, temperature and input, each corner
    trimmed with the load on."""
    low, high = rules.cutoff_hz
    for block in blocks:
        try:
            found = block.predict(rules.corners, rules.temps, loads)
            if any(not low <= f.lp_f3db_hz <= high for f in found.at.values()):
                return False
        except SizingError:
            return False                    # unstable with this load
    return True


def loads_hold(design: Design, rules: Rules, folder: Path) -> dict[str, bool]:
    """Whether the model holds lp_f3db with each tap alone at its stated largest load and
    with all three at once, as simulated and with the kit's tc. The model leaves out the
    OTAs' excess phase and the zeros, so the sign-off's rows decide."""
    blocks = [Block(design, folder), Block(design, folder, rules.levels)]
    cases = {tap: {tap: rules.loads_f[tap]} for tap in TAPS} | {"all": dict(rules.loads_f)}
    return {name: holds_with(blocks, rules, loads) for name, loads in cases.items()}


# ---- Rules from the target file and the limits ------------------------------

def _number(table: dict, key: str, where: str) -> float:
    if key not in table:
        raise SizingError(f"{where}: the key {key!r} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def spec_row(limits: Path, name: str, keys: tuple[str, ...]) -> dict[str, float]:
    """The bounds of one [[spec]] row of the limits file."""
    try:
        rows = [r for r in corner_file.load(limits).get("spec", []) if r.get("name") == name]
    except corner_file.CornerError as error:
        raise SizingError(str(error)) from error
    if len(rows) != 1:
        raise SizingError(f"{limits} holds {len(rows)} [[spec]] rows named {name}, not one")
    return {key: _number(rows[0], key, f"{limits} [[spec]] {name}") for key in keys}


def rules(spec: Path, limits: Path, extracted_file: Path = extracted.PATH) -> Rules:
    try:
        job = spec_file.read(spec)
        data = spec_file.load(spec)
    except SynthesisError as error:
        raise SizingError(str(error)) from error
    for section in ("bias_point", "budget", "trim", "loads"):
        if not isinstance(data.get(section), dict):
            raise SizingError(f"{spec}: the [{section}] section is missing")
    point, budget, trim, loads = data["bias_point"], data["budget"], data["trim"], data["loads"]
    if set(loads) != set(TAPS):
        raise SizingError(f"{spec} [loads]: taps {sorted(loads)}, not {sorted(TAPS)}")
    largest = {tap: _number(loads, tap, f"{spec} [loads]") * 1e-12 for tap in TAPS}
    if any(farads < 0 for farads in largest.values()):
        raise SizingError(f"{spec} [loads]: a load is negative")

    try:
        found = corner_file.read(limits)
        temps = corner_file.temperatures(limits)
    except corner_file.CornerError as error:
        raise SizingError(str(error)) from error
    typical = [c.name for c in found if c.process == "tt" and c.res == "typical" and c.cap == "typical"]
    if len(typical) != 1:
        raise SizingError(f"{limits} holds {len(typical)} typical corners (tt, res and cap typical); the "
                          "sizing needs exactly one")
    span = trim.get("range")
    if not (isinstance(span, list) and len(span) == 2 and 0 < span[0] < 1 < span[1]):
        raise SizingError(f"{spec} [trim]: range is {span!r}, not [low, high] around 1")
    vcm = _number(point, "vcm_v", f"{spec} [bias_point]")
    inputs = point.get("in_v")
    if not (isinstance(inputs, list) and inputs and vcm in inputs
            and all(isinstance(v, (int, float)) and not isinstance(v, bool) and 0 < v < 1.8 for v in inputs)):
        raise SizingError(f"{spec} [bias_point]: in_v is {inputs!r}, not a list of DC inputs that holds VCM")
    cutoff = spec_row(limits, "lp_f3db", ("min", "max"))
    centre = _number(trim, "centre_mhz", f"{spec} [trim]") if "centre_mhz" in trim else job.scale.f0_hz / 1e6
    if not cutoff["min"] < centre < cutoff["max"]:
        raise SizingError(f"{spec} [trim]: centre_mhz {centre:g} lies outside the lp_f3db row, "
                          f"{cutoff['min']:g} to {cutoff['max']:g} MHz")
    idd = spec_row(limits, "idd_enabled", ("max",))

    return Rules(
        f0_hz      = job.scale.f0_hz,
        centre_hz  = float(centre) * 1e6,
        c1_f       = job.scale.c_unit_f,
        vcm        = vcm,
        gm_id_max  = _number(budget, "gm_over_id_max", f"{spec} [budget]"),
        budget     = Budget(_number(budget, "total_ua_tt", f"{spec} [budget]"),
                            _number(budget, "total_ua_worst", f"{spec} [budget]")),
        bias_ua    = _number(budget, "bias_ua", f"{spec} [budget]"),
        trim_range = (float(span[0]), float(span[1])),
        lsb_max    = _number(trim, "lsb_max_pct", f"{spec} [trim]") / 100,
        typical    = typical[0],
        corners    = [c.name for c in found],
        temps      = temps,
        processes  = {c.name: c.process for c in found},
        levels     = {c.name: c.res for c in found},
        cap_levels = {c.name: c.cap for c in found},
        inputs     = tuple(float(v) for v in inputs),
        cutoff_hz  = (cutoff["min"] * 1e6, cutoff["max"] * 1e6),
        idd_max_ua = idd["max"],
        extracted  = extracted.read(extracted_file),
        loads_f    = largest,
    )


# ---- The sizes file ---------------------------------------------------------

def _unit(u: Unit) -> dict:
    return {"model": u.model, "w": u.w, "l": u.l}


def _flat(value):
    if isinstance(value, Unit):
        return _unit(value)
    return value


def tables(sized: Sized) -> dict[str, dict]:
    """Every size of the design as TOML tables."""
    d = sized.design
    core, ladder, single, integrator = d.core, d.ladder, d.single, d.integrator
    if ladder.bits or single.rs.bits:
        raise SizingError("a ladder with a unit of its own for each bit has no table in the sizes file")
    finger = sized.notes["finger_a"]
    out = {
        "design": {
            "f0_hz":          d.f0_hz,
            "centre_hz":      sized.notes["centre_hz"],
            "c1_f":           sized.notes["c1_f"],
            "gm_s":           sized.notes["gm_s"],
            "vcm_v":          d.vcm,
            "k":              d.k,
            "levers":         [1, 2],
            "way":            "a",
            "tail_finger_a":  finger,
            "nominal_code":   sized.notes["nominal_code"],
            "tracking":       sized.notes["tracking"],
            "gm_bare_s":      sized.notes["gm_bare_s"],
            "hp_estimate_f":  sized.notes["hp_guess_f"],
            "hp_shift":       sized.notes["hp_shift"],
            "inputs_v":       list(d.inputs),
            "codes":          {c: [sized.prediction.codes[(c, v)] for v in d.inputs]
                               for c in dict.fromkeys(c for c, _ in sized.prediction.codes)},
        },
        "integrator": {
            "pair":          _unit(integrator.pair),
            "pair_fingers":  integrator.pair_fingers,
            "tail":          _unit(integrator.tail),
            "tail_fingers":  integrator.tail_fingers,
            "pmirror":       _unit(integrator.pmirror),
            "nmirror":       _unit(integrator.nmirror),
            "second_ratio":  d.k,
        },
        "single": {
            "pair":          _unit(single.pair),
            "pair_fingers":  single.pair_fingers,
            "tail":          _unit(single.tail),
            "tail_fingers":  single.tail_fingers,
            "pmirror":       _unit(single.pmirror),
            "pfingers":      single.pfingers,
            "nmirror":       _unit(single.nmirror),
            "nfingers":      single.nfingers,
            "rs_unit":       _unit(single.rs.unit),
            "rs_fixed_lsb":  single.rs.fixed,
            "rs_segments":   {s.name: [s.series, s.parallel] for s in single.rs.segments()},
            "scale":         d.k,
        },
        "bias": {
            "core_unit":     _unit(core.nunit),
            "m1_fingers":    core.m1,
            "m2_fingers":    core.m1 * core.ratio,
            "pmos":          _unit(core.punit),
            "pmos_fingers":  core.pfingers,
            "line_pmos":     core.pfingers * core.line,
            "line_fingers":  core.reference * core.line,
            "lift_gate_v":   core.gate_v,
            "nominal_ohm":   sized.notes["nominal_ohm"],
        },
        "trim": {
            "unit":          _unit(ladder.unit),
            "unit_lsb":      UNIT_LSB,
            "fixed_lsb":     ladder.fixed,
            "segments":      {s.name: [s.series, s.parallel] for s in ladder.segments()},
            "gm_low":        sized.notes["trim_low"],
            "gm_high":       sized.notes["trim_high"],
            "largest_step":  sized.notes["trim_step"],
        },
        "switches": {
            "trim":          _unit(ladder.switch.unit),
            "trim_fingers":  ladder.switch.fingers,
            "trim_node_v":   ladder.node_v,
            "rs":            _unit(single.rs.switch.unit),
            "rs_fingers":    single.rs.switch.fingers,
            "rs_node_v":     single.rs.node_v,
        },
        "caps": {
            "side_um":       d.caps.side_um,
            "units":         dict(d.caps.units),
            "extracted_run": sized.notes["extracted_run"],
        },
        "zeros": {
            "over_f0":       ZERO_OVER_F0,
            "bit_gain":      ZERO_BIT_GAIN,
            "bits":          list(ZERO_BITS),
            "switch":        _unit(ZERO_SWITCH),
            "switch_fingers": ZERO_SWITCH_FINGERS,
            **{cap: {segment: _unit(u) | {"parallel": p} for segment, (u, p) in ladder.items()}
               for cap, ladder in sized.notes["zeros"].items()},
        },
        "loads": {tap: sized.notes["loads_f"][tap] for tap in TAPS},
        "vcm": {
            "unit":          _unit(d.vcm_divider.unit),
            "units":         d.vcm_divider.units,
        },
        "precharge": {
            "unit":          _unit(d.precharge.unit),
            "units":         d.precharge.units,
            "switch":        _unit(d.precharge_switch.unit),
            "switch_fingers": d.precharge_switch.fingers,
            "pullup":        _unit(PRECHARGE_PULLUP),
            "pullup_fingers": PULLUP_WIDTH * d.precharge_switch.fingers,
        },
        "startup": {k: _flat(v) for k, v in STARTUP.items()},
        "enable": {k: _flat(v) for k, v in ENABLE.items()},
    }
    return out
