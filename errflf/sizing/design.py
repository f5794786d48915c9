# -----------------------------------------------------------------------------
# design.py  Sizing of flf3 from the gm/ID tables
# -----------------------------------------------------------------------------
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from scipy.optimize import brentq

from errflf.gmid import table
from errflf.sim import corners as corner_file
from errflf.synthesis import spec as spec_file
from errflf.synthesis.prototypes import SynthesisError
from errflf.sizing import bias, caps, ota, switches
from errflf.sizing.bias import CODES, UNIT_LSB, Core, Ladder
from errflf.sizing.models import Devices, SizingError, Unit
from errflf.sizing.predict import SEARCH_TEMP_C, Budget, Design, Prediction, check_current, predict

NFET, PFET = ota.NFET, ota.PFET
RES        = bias.RES

# ---- Choices ----------------------------------------------------------------

# Input pairs and the bias core are low-Vt: at ss, -40 C an nfet_01v8 pair near gm/ID 15
# leaves its sources about 0.1 V lower, too low for a tail in saturation.
PAIR_MODEL       = "sky130_fd_pr__nfet_01v8_lvt"
PAIR_UNITS       = tuple((w, l) for l in (2.0, 1.0, 4.0) for w in (1.0, 2.0, 4.0))   # (w, l) um
PAIR_FINGERS_MAX = 8            # per side
MIRROR_W_UM      = {"pmos": 4.0, "nmos": 2.0}
MIRROR_L_UM      = (0.5, 1.0, 2.0, 4.0)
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
PRECHARGE_UNIT_L = 4.0
PRECHARGE_UA     = 30.0
BIAS_START_TAUS  = 3.0          # line charged by the core current, settled in three of its times
RS_RANGE         = (1e3, 1e6)   # Ohm
TRIM_TRIES       = 10
SWITCH_SHARE     = 0.1          # precharge switch on-resistance over the divider's


@dataclass(frozen=True)
class Rules:
    f0_hz:         float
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
    nmirror = Unit(NFET, MIRROR_W_UM["nmos"], mirror_l)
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

def ladder_for(rules: Rules, typical: Devices, core: Core, nominal: float, narrower: int = 0) -> Ladder:
    """The narrowest ladder whose end codes give gm inside the trim range, an LSB of four units.

    gm of the core falls slower than 1/R away from weak inversion, so the R span is found
    from the core's own gm at both ends of the range.
    """
    low, high = rules.trim_range
    reference = _core_gm(core, typical, nominal)

    def resistance_at(ratio: float) -> float:
        try:
            return brentq(lambda r: _core_gm(core, typical, r) / reference - ratio,
                          nominal / 3, nominal * 3, xtol=1e-3, maxiter=200)
        except ValueError as error:
            raise SizingError(f"no core resistor within x3 of {nominal / 1e3:.4g} kOhm gives x{ratio:g} of its gm; "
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

def size(rules: Rules, folder: Path) -> Sized:
    typical = Devices(folder, rules.typical, SEARCH_TEMP_C)
    try:
        array = caps.size(rules.c1_f)
    except ValueError as error:
        raise SizingError(str(error)) from error
    c1 = array.units["c1"] * typical.capacitance(array.side_um, array.side_um)
    gm = 2 * math.pi * rules.f0_hz * c1

    # a trimmed corner whose pair runs above the gm/ID budget lowers the design point
    last = ""
    for margin in GM_ID_MARGINS:
        for (tail_w, tail_l), mirror_l in itertools.product(TAIL_UNITS, MIRROR_L_UM):
            try:
                return _size(rules, folder, typical, array, c1, gm, Unit(NFET, tail_w, tail_l), mirror_l, margin)
            except _Inversion as why:
                last = str(why)
                break
            except _Retry as why:
                last = str(why)
    raise SizingError(f"no choice meets every rule; the last try: {last}")


class _Retry(SizingError):
    pass


class _Inversion(_Retry):
    pass


def _size(rules: Rules, folder: Path, typical: Devices, array: caps.CapSizes, c1: float, gm: float,
          tail: Unit, mirror_l: float, margin: float) -> Sized:
    notes: dict[str, object] = {"gm_s": gm, "c1_f": c1, "tail": tail, "mirror_l": mirror_l}

    # integrator at the design point
    sz = integrator(rules, typical, gm, tail, mirror_l, margin)
    tail_current = _tail_for_gm(sz, typical, gm, rules.vcm)
    finger = tail_current / sz.tail_fingers
    notes["finger_a"] = finger

    # bias core, M1 at the pairs' density
    m1 = max(1, round(rules.bias_ua * 1e-6 / 3 / finger))
    probe = Core(sz.pair, m1, CORE_RATIO, sz.pmirror, 1, Ladder(Unit(RES, RES_W_UM, 10.0), 1), m1)
    current = m1 * finger
    nominal = bias.resistance_for(probe, typical, current)
    # the end codes against the nominal code, whose R lies within half an LSB of the nominal
    for narrower in range(TRIM_TRIES):
        ladder = ladder_for(rules, typical, probe, nominal, narrower)
        core = replace(probe, ladder=ladder)
        code = nominal_code(ladder, typical, nominal)
        gms = trim_gm(core, typical)
        if rules.trim_range[0] <= gms[0] / gms[code] and gms[-1] / gms[code] <= rules.trim_range[1]:
            break
    else:
        raise SizingError(f"no ladder keeps gm within x{rules.trim_range[0]} to x{rules.trim_range[1]} at its end codes")
    steps = [gms[c + 1] / gms[c] - 1 for c in range(CODES - 1)]
    notes.update(nominal_ohm=nominal, nominal_code=code, trim_low=gms[0] / gms[code],
                 trim_high=gms[-1] / gms[code], trim_step=max(steps))
    if max(steps) > rules.lsb_max:
        raise SizingError(f"the largest trim step is {max(steps):.2%}, over {rules.lsb_max:.0%}")
    if min(steps) <= 0:
        raise SizingError("gm does not rise with every trim code")

    # ota_se, way a
    single, kept = None, []
    for fingers in SINGLE_FINGERS:
        trial = _single(typical, sz, ladder, fingers, finger, code, gm, rules.vcm)
        if trial is None:
            continue
        ratio = _linear(trial, folder, rules, finger, code)
        kept.append((fingers, ratio))
        if ratio >= LINEAR_MIN + LINEAR_MARGIN:
            single = trial
            break
    notes["linear_tries"] = kept
    if single is None:
        raise _Retry(f"no ota_se of up to {SINGLE_FINGERS[-1]} fingers a side keeps {LINEAR_MIN} of its gm "
                     f"at {OFFSET_V} V: {kept}")
    single = _tracking(typical, sz, core, single, code, rules.vcm)

    vcm_divider = switches.divider_for(typical, Unit(RES, RES_W_UM, VCM_UNIT_L_UM), VCM_UA * 1e-6)
    precharge = switches.divider_for(typical, Unit(RES, RES_W_UM, PRECHARGE_UNIT_L), PRECHARGE_UA * 1e-6)
    every = [Devices(folder, c, t) for c in rules.corners for t in rules.temps]
    precharge_switch = switches.size_for(every, SWITCH_SHARE * precharge.thevenin(typical), rules.vcm)
    line = typical.at(tail, core.reference, current, 0.6).point.cgg * (core.reference + sz.tail_fingers * 3
                                                                       + 2 * 2 * single.tail_fingers)
    t_bias = BIAS_START_TAUS * line * typical.diode(tail, core.reference, current).vgs / current

    # lever 1: the largest k that meets the current rule
    refusals = []
    for k in SCALES:
        try:
            ota.scaled(single, k)
        except SizingError as why:
            refusals.append(str(why))
            continue
        design = Design(rules.f0_hz, rules.vcm, k, sz, single, core, array, vcm_divider, precharge,
                        precharge_switch, t_bias)
        prediction = predict(design, folder, rules.corners, rules.temps)
        silicon = predict(design, folder, rules.corners, rules.temps, rules.levels)
        notes[f"total_k{k:g}"] = {key: f.total_ua for key, f in prediction.at.items()}
        notes[f"silicon_total_k{k:g}"] = {key: f.total_ua for key, f in silicon.at.items()}
        try:
            check_current(notes[f"total_k{k:g}"], rules.budget, (rules.typical, SEARCH_TEMP_C))
            check_current(notes[f"silicon_total_k{k:g}"], rules.budget, (rules.typical, SEARCH_TEMP_C),
                          "with the kit's body tc")
        except SizingError as why:
            refusals.append(f"k = {k:g}: {why}")
            continue
        _rules_hold(rules, design, prediction, folder)
        notes["refused"] = refusals
        return Sized(design, prediction, silicon, notes)
    raise _Retry("; ".join(refusals))


def _single(typical: Devices, sz: ota.Integrator, ladder: Ladder, fingers: int, finger: float, code: int,
            gm: float, vcm: float) -> ota.Single | None:
    """ota_se at the pairs' density with the Rs that gives gm; None where no Rs does."""
    # loads and mirrors at the integrator's density, every count whole at the smallest k
    side = fingers * finger
    per = max(1, round(fingers / sz.pair_fingers / SCALE_STEP)) * SCALE_STEP
    probe = ota.Single(sz.pair, fingers, sz.tail, fingers, ladder, sz.pmirror, per, sz.nmirror, per)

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
    return replace(probe, rs=ladder.scaled(unit))


def _tracking(typical: Devices, sz: ota.Integrator, core: Core, single: ota.Single, code: int,
              vcm: float) -> ota.Single:
    """Rs segments whose ends follow the integrators' gm, not 1/R.

    Away from weak inversion the core holds gm x R only roughly, so the integrators' gm
    changes less over the trim than 1/R does. The Rs ladder keeps the bias ladder's
    switched segments but takes its own unit and fixed part, fitted to the nominal code and
    to the slope between the end codes.
    """
    def rs_for(at: int) -> float:
        state = bias.solve(core, typical, core.ladder.resistance(typical, at))
        gm = ota.fed_integrator(sz, typical, core.reference, state.current, vcm).gm
        side = ota.fed_single(single, typical, core.reference, state.current, at, vcm).side
        return brentq(lambda rs: ota.single_at(single, typical, side, rs, vcm).gm - gm,
                      RS_RANGE[0], RS_RANGE[1], xtol=1.0, maxiter=200)

    top, bottom, middle = rs_for(CODES - 1), rs_for(0), rs_for(code)
    lsb = (bottom - top) / (CODES - 1)
    fixed = max(1, round(middle / lsb - (CODES - 1 - code)))
    lsb = middle / (fixed + CODES - 1 - code)
    width = single.rs.unit.w
    unit = Unit(RES, width, bias.length_for(typical, width, UNIT_LSB * lsb))
    return replace(single, rs=Ladder(unit, fixed))


def _linear(single: ota.Single, folder: Path, rules: Rules, finger: float, code: int) -> float:
    """The least gm at VCM +/- 100 mV over gm at VCM, at the typical corner and every temperature."""
    worst = math.inf
    for temp in rules.temps:
        devices = Devices(folder, rules.typical, temp)
        side = finger * single.tail_fingers
        for offset in (-OFFSET_V, OFFSET_V):
            try:
                held = ota.linear(single, devices, side, code, rules.vcm, offset)
            except SizingError:
                return 0.0                  # no operating point, or the pair runs out of current
            worst = min(worst, held)
    return worst


def _rules_hold(rules: Rules, design: Design, prediction: Prediction, folder: Path) -> None:
    """gm/ID at 27 C, gm/gout, ota_se linear range and tail headroom; a miss tries the next choice."""
    for (corner, temp), f in prediction.at.items():
        if temp == SEARCH_TEMP_C and f.gm_id > rules.gm_id_max:
            raise _Inversion(f"gm/ID of the integrator pair is {f.gm_id:.2f} at {corner}, {temp:g} C")
        if f.integrator.gm_over_gout < 100 * GOUT_MARGIN:
            raise _Retry(f"gm/gout is {f.integrator.gm_over_gout:.0f} at {corner}, {temp:g} C")
        devices = Devices(folder, corner, temp)
        for offset in (-OFFSET_V, OFFSET_V):
            ratio = ota.linear(design.single, devices, f.single.side, f.code, design.vcm, offset)
            if ratio < LINEAR_MIN + LINEAR_MARGIN:
                raise _Retry(f"ota_se keeps {ratio:.3f} of its gm at {offset:+g} V, {corner}, {temp:g} C")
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


# ---- Rules from the target file and the limits ------------------------------

def _number(table: dict, key: str, where: str) -> float:
    if key not in table:
        raise SizingError(f"{where}: the key {key!r} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} is {value!r}, not a number")
    return float(value)


def rules(spec: Path, limits: Path) -> Rules:
    try:
        job = spec_file.read(spec)
        data = spec_file.load(spec)
    except SynthesisError as error:
        raise SizingError(str(error)) from error
    for section in ("bias_point", "budget", "trim"):
        if not isinstance(data.get(section), dict):
            raise SizingError(f"{spec}: the [{section}] section is missing")
    point, budget, trim = data["bias_point"], data["budget"], data["trim"]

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

    return Rules(
        f0_hz      = job.scale.f0_hz,
        c1_f       = job.scale.c_unit_f,
        vcm        = _number(point, "vcm_v", f"{spec} [bias_point]"),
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
    )


# ---- The sizes file ---------------------------------------------------------

def _unit(u: Unit) -> dict:
    return {"model": u.model, "w": u.w, "l": u.l}


def _flat(value):
    if isinstance(value, Unit):
        return _unit(value)
    return value


def tables(sized: Sized) -> dict[str, dict]:
    """Every size of the design as TOML tables, the landed cells last."""
    d = sized.design
    core, ladder, single, integrator = d.core, d.ladder, d.single, d.integrator
    finger = sized.notes["finger_a"]
    out = {
        "design": {
            "f0_hz":          d.f0_hz,
            "c1_f":           sized.notes["c1_f"],
            "gm_s":           sized.notes["gm_s"],
            "vcm_v":          d.vcm,
            "k":              d.k,
            "levers":         [1, 2],
            "way":            "a",
            "tail_finger_a":  finger,
            "nominal_code":   sized.notes["nominal_code"],
            "codes":          dict(sized.prediction.codes),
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
            "scale":         d.k,
        },
        "bias": {
            "core_unit":     _unit(core.nunit),
            "m1_fingers":    core.m1,
            "m2_fingers":    core.m1 * core.ratio,
            "pmos":          _unit(core.punit),
            "pmos_fingers":  core.pfingers,
            "line_fingers":  core.reference,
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
        "caps": {
            "side_um":       d.caps.side_um,
            "units":         dict(d.caps.units),
        },
        "vcm": {
            "unit":          _unit(d.vcm_divider.unit),
            "units":         d.vcm_divider.units,
        },
        "precharge": {
            "unit":          _unit(d.precharge.unit),
            "units":         d.precharge.units,
            "switch":        _unit(d.precharge_switch.unit),
            "switch_fingers": d.precharge_switch.fingers,
        },
        "cells": {k: _flat(v) for k, v in ota.LANDED.items()},
    }
    return out
