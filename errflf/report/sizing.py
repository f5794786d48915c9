# -----------------------------------------------------------------------------
# sizing.py  The sizing report and the cut-off study
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
import subprocess
from fractions import Fraction
from dataclasses import dataclass, replace
from pathlib import Path

from errflf.report import compare
from errflf.sizing import caps, design as sizing, switches
from errflf.synthesis import flf, spec as spec_file
from errflf.sizing.bias import CODES
from errflf.sizing.design import Sized
from errflf.sizing.models import Devices, SizingError, Unit
from errflf.sizing.predict import Prediction, figures, startup

ATTENUATION_DB  = 25.0              # LP at 3 MHz, the stretch row
ATTENUATION_HZ  = 3e6
WINDOW_GOAL_MHZ = (0.9, 1.1)
LIMITS_MHZ      = (0.7, 1.3)
WAY_B_GM_ID     = 5.0
WAY_B_L_UM      = 0.5
REPORTS         = ("sizing-flf3.md", "cutoff-study.md")
SETTLE_BAND     = 0.08              # 1 % of IN = 0.8 V is 8 % of its 100 mV step from VCM


# ---- Run record -------------------------------------------------------------

def commit(root: Path) -> str:
    """The commit the run stands on; a tree with changes says so."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise SizingError(f"git rev-parse failed: {head.stderr.strip()}")
    # the two reports that this run writes are left out
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            *(f":!reports/{name}" for name in REPORTS)], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


# ---- Study figures ----------------------------------------------------------

def f25_hz() -> float:
    """Largest -3.01 dB frequency of a third-order Butterworth with 25 dB at 3 MHz."""
    return ATTENUATION_HZ / (10 ** (ATTENUATION_DB / 10) - 1) ** (1 / 6)


@dataclass(frozen=True)
class Drift:
    low:  float                     # least lp_f3db over its 27 C value, every corner
    high: float
    low_at:  tuple[str, float]
    high_at: tuple[str, float]


def drift(prediction: Prediction) -> Drift:
    ratios = {key: f.lp_f3db_hz / prediction.at[(key[0], 27.0)].lp_f3db_hz for key, f in prediction.at.items()}
    low = min(ratios, key=ratios.get)
    high = max(ratios, key=ratios.get)
    return Drift(ratios[low], ratios[high], low, high)


def centre(d: Drift) -> float:
    """The 27 C centre whose shortfalls to the 25 dB bound and to 0.9 MHz are equal."""
    return math.sqrt(f25_hz() * WINDOW_GOAL_MHZ[0] * 1e6 / (d.high * d.low))


def way_b(tables: Path, corner: str, vin: float) -> list[tuple[str, float, float]]:
    """VGS of an undegenerated pair at gm/ID 5 at -40 C, and where it puts the sources at IN = vin."""
    out = []
    for model in ("sky130_fd_pr__nfet_01v8", sizing.PAIR_MODEL):
        devices = Devices(tables, corner, -40.0)
        point = devices.curve(Unit(model, 2.0, WAY_B_L_UM), 0.0, 0.9).by_gm_id(WAY_B_GM_ID)
        out.append((model, point.vgs, vin - point.vgs))
    return out


# ---- Tables -----------------------------------------------------------------

def _table(head: list[str], rows: list[list[str]]) -> str:
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(lines)


def _at(key: tuple[str, float]) -> str:
    return f"{key[0]}, {key[1]:g} C"


# ---- Sizing report ----------------------------------------------------------

def lp_noise(spec_path: Path, k: float) -> float:
    """Output noise at the LP tap of the spec's graph with its HP-node currents at k, in volts rms."""
    job = spec_file.read(spec_path)
    graph = flf.multi_output(job.target, job.design, job.taps, Fraction(k).limit_denominator(64)).graph
    return caps.output_noise(graph, job.scale, graph.taps["lp"])


def sizing_report(sized: Sized, rows: list[compare.Row], run: str, rules: sizing.Rules, tables: Path,
                  noise_v: float) -> str:
    d, p, si = sized.design, sized.prediction, sized.silicon
    typical = p.at[(rules.typical, 27.0)]
    worst, hot = p.worst(lambda f: f.total_ua), si.worst(lambda f: f.total_ua)
    out = [f"# flf3 sizing: predicted beside simulated", "",
           "## 1. Run", "",
           f"Every figure here comes from run Z1: `python3 -m errflf.gmid.sweep`, then `errflf size specs/flf3.toml` "
           f"and `errflf report specs/flf3.toml`, at commit {run}. The predictions come from the gm/ID tables. The "
           "simulated figures are ngspice runs of the sized OTAs on the schematic, each at the corner, temperature "
           "and trim code of its row, its bias line fed with the bias current that the sizing predicts. The bias "
           "core itself is predicted only until its cell exists.", "",
           "ngspice 45 drops the .model temperature coefficient of a resistor whose value depends on node "
           "voltages. The body of res_xhigh_po is such a resistor, so every simulation here and in signoff sees "
           "it flat over temperature. The sizing therefore predicts twice, as simulated and with the kit's body "
           "tc put back (tc1 = -1.47e-3 - 5e-7 x the sheet resistance, -2.47e-3 at the typical level), and the "
           "current rule holds for both.", "",
           "## 2. Design", "",
           "The table below gives the choices that the sizing made.", ""]
    rowsd = [["gm of each integrator", f"{sized.notes['gm_s'] * 1e6:.3f} uS at C1 = {sized.notes['c1_f'] * 1e12:.4g} pF"],
             ["k, every current into the HP node", f"{d.k:g}"],
             ["tracking rule", "way a, Rs in a ladder of its own on the same TRIM bits"],
             ["input pairs and bias core", f"{d.integrator.pair.model}, {d.integrator.pair.w:g}/{d.integrator.pair.l:g} um fingers"],
             ["ota_do pair", f"{d.integrator.pair_fingers} fingers a side, tail {d.integrator.tail_fingers} fingers of "
                             f"{d.integrator.tail.w:g}/{d.integrator.tail.l:g} um"],
             ["ota_se pair at k = 1", f"{d.single.pair_fingers} fingers a side, {d.single.tail_fingers} tail fingers a side"],
             ["loads and mirrors", f"PMOS {d.integrator.pmirror.w:g}/{d.integrator.pmirror.l:g} um, NMOS "
                                   f"{d.integrator.nmirror.w:g}/{d.integrator.nmirror.l:g} um"],
             ["bias core", f"M1 {d.core.m1} fingers, M2 {d.core.m1 * d.core.ratio}, line diode {d.core.reference} "
                           f"tail fingers, R nominal {sized.notes['nominal_ohm'] / 1e3:.2f} kOhm"],
             ["trim ladder", f"{d.ladder.fixed} + 31 LSB of {d.ladder.unit.w:g}/{d.ladder.unit.l:g} um units of 4 LSB"],
             ["Rs ladder of ota_se at k = 1", f"{d.single.rs.fixed} + 31 LSB of {d.single.rs.unit.w:g}/"
                                              f"{d.single.rs.unit.l:g} um units, the same TRIM bits"],
             ["caps", f"{d.caps.units['c0']} : {d.caps.units['c1']} : {d.caps.units['c2']} units of "
                      f"{d.caps.side_um:g} um, about {caps.area_um2(d.caps):.0f} um2 with the dummy ring"],
             ["LP output noise, 1 kHz to 10 MHz", f"{noise_v * 1e6:.0f} uVrms at 27 C, each OTA "
                                                  f"{caps.NOISE_FACTOR:g} x 4kT/gm at its input"],
             ["steady VCM", f"2 x {d.vcm_divider.units} units of {d.vcm_divider.unit.w:g}/{d.vcm_divider.unit.l:g} um"],
             ["precharge", f"2 x {d.precharge.units} units of {d.precharge.unit.w:g}/{d.precharge.unit.l:g} um, "
                           f"switches {d.precharge_switch.fingers} fingers of {d.precharge_switch.unit.w:g}/"
                           f"{d.precharge_switch.unit.l:g} um {d.precharge_switch.unit.model}"]]
    out += [_table(["Item", "Choice"], rowsd), ""]

    # current rule
    out += ["## 3. Supply current", "",
            f"The current rule holds the tt, 27 C total at {rules.budget.typical_ua:g} uA or less and refuses a "
            f"worst prediction above {rules.budget.worst_ua:g} uA. The table below gives the totals of OTAs, bias "
            "and steady VCM.", ""]
    parts = list(typical.currents_ua)
    crow = []
    for label, f in ((f"{rules.typical}, 27 C", typical), (f"{_at((worst.corner, worst.temp_c))}, as simulated", worst),
                     (f"{_at((hot.corner, hot.temp_c))}, kit body tc", hot)):
        crow.append([label] + [f"{f.currents_ua[x]:.2f}" for x in parts] + [f"{f.total_ua:.2f}"])
    out += [_table(["Where", *[f"{x} (uA)" for x in parts], "total (uA)"], crow), ""]
    k1 = sized.notes.get("total_k1")
    levers = []
    if k1:
        k1_tt, k1_hot = k1[(rules.typical, 27.0)], max(k1.values())
        levers.append(["1, currents into the HP node times k", "taken",
                       f"{k1_tt - typical.total_ua:.1f} uA at tt, 27 C, {k1_hot - worst.total_ua:.1f} uA worst as simulated"])
    leg = typical.core.current * 1e6
    levers += [["2, tails from shared bias lines", "taken",
                f"five diode legs of about {leg:.2f} uA, {5 * leg:.1f} uA at tt, 27 C"],
               ["3, temperature-flat gm from pnp_05v5", "not taken", "serves way b only, which has no headroom (cut-off study)"],
               ["4, five-transistor integrators", "not taken", "the rule holds without it"]]
    out += ["The table below gives the levers of the current rule.", "",
            _table(["Lever", "Taken", "Saves"], levers), ""]
    for refusal in sized.notes.get("refused", []):
        out += [f"The sizing refused {refusal}.", ""]

    # agreement
    misses = [r for r in rows if not r.met]
    figures = sorted({r.figure for r in rows})
    out += ["## 4. Predicted beside simulated", "",
            f"The goal is {compare.GOAL:.0%}. The table below gives, for each figure, the row furthest from its "
            "simulated value over every corner and temperature.", ""]
    trow = []
    for name in figures:
        w = compare.worst([r for r in rows if r.figure == name])
        trow.append([name, _at((w.corner, w.temp_c)), f"{w.predicted:.4g}", f"{w.simulated:.4g}", f"{100 * w.error:+.1f} %"])
    out += [_table(["Figure", "Worst at", "Predicted", "Simulated", "Error"], trow), ""]
    if misses:
        out += ["The rows below miss the goal and stand in signoff/pending.", "",
                _table(["Key", "Predicted", "Simulated"], [[m.key, f"{m.predicted:.4g}", f"{m.simulated:.4g}"] for m in misses]), ""]
    else:
        out += [f"Every one of the {len(rows)} rows meets the goal.", ""]

    # rules
    out += ["## 5. Sizing rules at every corner", "",
            "The table below gives the figures that the sizing holds, predicted from the tables, each at its worst "
            "corner and temperature.", ""]
    g27 = p.worst(lambda f: f.gm_id if f.temp_c == 27.0 else -1)
    gout = p.worst(lambda f: -f.integrator.gm_over_gout)
    margins = sizing.headroom(d, tables, rules)
    worst_margin = min(margins, key=lambda m: m[1])
    rrow = [["gm/ID of the ota_do pair at 27 C", f"{rules.gm_id_max:g} or less", f"{g27.gm_id:.2f}", _at((g27.corner, g27.temp_c))],
            ["gm/gout of ota_do", f"100 or more, {100 * sizing.GOUT_MARGIN:g} kept", f"{gout.integrator.gm_over_gout:.0f}",
             _at((gout.corner, gout.temp_c))],
            ["tail VDS over VDSsat, IN = 0.8 V, top code", f"{sizing.TAIL_MARGIN_V * 1e3:g} mV or more",
             f"{worst_margin[1] * 1e3:.0f} mV", worst_margin[0]]]
    out += [_table(["Figure", "Rule", "Worst", "At"], rrow), ""]

    # start-up
    out += ["## 6. Enable time", "",
            "t_enable is predicted as the bias start, the precharge of every cap node from 0 V through the divider "
            f"and its switches, and the filter's settling to 1 % of IN = 0.8 V ({SETTLE_BAND:.0%} of its step from "
            "VCM). The bias start is the bias line's gate capacitance charged by the core current in three time "
            "constants, until the bias cell is simulated. The table below gives the three corners with the longest "
            "totals.", ""]
    srows = []
    for key, f in p.at.items():
        devices = Devices(tables, key[0], key[1])
        ron = switches.on_resistance(devices, d.precharge_switch, d.vcm)
        s = startup(d, devices, f, SETTLE_BAND, ron)
        srows.append((s.total_s, key, s, d.precharge.current(devices)))
    srows.sort(key=lambda x: -x[0])
    out += [_table(["At", "Bias (us)", "Precharge (us)", "Filter (us)", "Total (us)", "Precharge current (uA)"],
                   [[_at(key), f"{s.bias_s * 1e6:.2f}", f"{s.precharge_s * 1e6:.2f}", f"{s.filter_s * 1e6:.2f}",
                     f"{total * 1e6:.2f}", f"{i * 1e6:.1f}"] for total, key, s, i in srows[:3]]), ""]
    pre = [x[3] * 1e6 for x in srows]
    out += [f"The precharge divider draws {min(pre):.1f} to {max(pre):.1f} uA over every corner and temperature.", ""]

    out += ["## 7. Every row", "", "The table below gives every compared row.", "",
            _table(["Figure", "Corner", "Temperature", "Code", "Predicted", "Simulated", "Error"],
                   [[r.figure, r.corner, f"{r.temp_c:g} C", str(r.code), f"{r.predicted:.4g}", f"{r.simulated:.4g}",
                     f"{100 * r.error:+.1f} %"] for r in rows]), ""]
    return "\n".join(out)


# ---- Cut-off study ----------------------------------------------------------

def study_report(sized: Sized, run: str, rules: sizing.Rules, tables: Path, trimmed: list[compare.Row],
                 untrimmed: list[compare.Row], rho: list[compare.Row], halved: list[compare.Row]) -> str:
    d, p, si = sized.design, sized.prediction, sized.silicon
    gms = sizing.trim_gm(d.core, Devices(tables, rules.typical, 27.0))
    nominal = sized.notes["nominal_code"]
    steps = [gms[c + 1] / gms[c] - 1 for c in range(CODES - 1)]
    out = ["# flf3 cut-off study", "",
           "## 1. Run", "",
           f"Every figure here comes from run Z1 of reports/sizing-flf3.md at commit {run}. \"Tables\" are the "
           "gm/ID predictions as the simulator sees the kit, \"kit tc\" the same with the kit's body tc of "
           "res_xhigh_po put back, and \"simulated\" the ngspice runs of the sized OTAs, whose gm and rho give "
           "the cut-off over the MiM capacitance of the tables. The simulator cannot show the kit tc.", "",
           "## 2. Trim", "",
           f"TRIM[4:0] shorts segments of the bias core's res_xhigh_po ladder, R = LSB x ({d.ladder.fixed} + 31 - "
           f"code), so code 31 gives the most gm. At tt, 27 C the gm of the core's M1 runs from x{gms[0] / gms[nominal]:.3f} "
           f"(code 0) to x{gms[-1] / gms[nominal]:.3f} (code 31) of its value at code {nominal}, and the largest step "
           f"is {max(steps):.2%}. The ladder's ends are set from the core's own gm, which falls slower than 1/R "
           "away from weak inversion. The table below gives the code each corner takes at 27 C.", ""]
    out += [_table(["Corner", "Code, tables", "Code, kit tc"], [[c, str(p.codes[c]), str(si.codes[c])] for c in rules.corners]), ""]

    # f0 spread
    def spread(rows: list[compare.Row], attr: str) -> tuple[float, float]:
        values = [getattr(r, attr) for r in rows]
        return min(values), max(values)

    untrimmed_low, untrimmed_high = spread(untrimmed, "predicted")
    out += ["## 3. Cut-off over corners and temperatures", "",
            f"Untrimmed, every corner holds the tt code {p.codes[rules.typical]}. Trimmed, each corner holds its "
            "own 27 C code at every temperature. The table below gives lp_f3db in MHz.", ""]
    frows = []
    sim_u = {(r.corner, r.temp_c): r for r in untrimmed}
    sim_t = {(r.corner, r.temp_c): r for r in trimmed}
    for key in p.at:
        frows.append([_at(key), f"{sim_u[key].predicted:.3f}", f"{sim_u[key].simulated:.3f}",
                      f"{p.at[key].lp_f3db_hz / 1e6:.3f}", f"{sim_t[key].simulated:.3f}", f"{si.at[key].lp_f3db_hz / 1e6:.3f}"])
    out += [_table(["At", "Untrimmed, tables", "Untrimmed, simulated", "Trimmed, tables", "Trimmed, simulated",
                    "Trimmed, kit tc"], frows), ""]
    t_low = min(f.lp_f3db_hz for f in p.at.values()) / 1e6
    t_high = max(f.lp_f3db_hz for f in p.at.values()) / 1e6
    k_low = min(f.lp_f3db_hz for f in si.at.values()) / 1e6
    k_high = max(f.lp_f3db_hz for f in si.at.values()) / 1e6
    s_low, s_high = spread(trimmed, "simulated")
    out += ["The table below gives the spreads.", "",
            _table(["Case", "Least (MHz)", "Greatest (MHz)", "Ratio"],
                   [["untrimmed, tables", f"{untrimmed_low:.3f}", f"{untrimmed_high:.3f}", f"{untrimmed_high / untrimmed_low:.3f}"],
                    ["trimmed, tables", f"{t_low:.3f}", f"{t_high:.3f}", f"{t_high / t_low:.3f}"],
                    ["trimmed, simulated", f"{s_low:.3f}", f"{s_high:.3f}", f"{s_high / s_low:.3f}"],
                    ["trimmed, kit tc", f"{k_low:.3f}", f"{k_high:.3f}", f"{k_high / k_low:.3f}"]]), ""]

    # margins
    lows = [(t_low, "tables"), (s_low, "simulated"), (k_low, "kit tc")]
    highs = [(t_high, "tables"), (s_high, "simulated"), (k_high, "kit tc")]
    low, low_case = min(lows)
    high, high_case = max(highs)
    out += ["## 4. Margins to the limits", "",
            f"The least trimmed cut-off, {low:.3f} MHz ({low_case}), lies {low / LIMITS_MHZ[0] - 1:.1%} above "
            f"{LIMITS_MHZ[0]} MHz. The greatest, {high:.3f} MHz ({high_case}), lies {1 - high / LIMITS_MHZ[1]:.1%} "
            f"below {LIMITS_MHZ[1]} MHz.", ""]

    # centre
    dt, dk = drift(p), drift(si)
    f25 = f25_hz() / 1e6
    out += ["## 5. The 27 C centre", "",
            f"25 dB at 3 MHz holds for a cut-off up to {f25:.3f} MHz. The trimmed cut-off moves over temperature "
            "by the ratios in the table below, each over its own corner's 27 C value.", "",
            _table(["Case", "Least", "At", "Greatest", "At", "Centre of equal shortfalls (MHz)"],
                   [["tables", f"{dt.low:.3f}", _at(dt.low_at), f"{dt.high:.3f}", _at(dt.high_at), f"{centre(dt) / 1e6:.3f}"],
                    ["kit tc", f"{dk.low:.3f}", _at(dk.low_at), f"{dk.high:.3f}", _at(dk.high_at), f"{centre(dk) / 1e6:.3f}"]]), ""]
    c = rules.f0_hz / 1e6
    out += [f"The centre of this run is {c:.3f} MHz. With the kit tc the cut-off then spans {c * dk.low:.3f} to "
            f"{c * dk.high:.3f} MHz. The 0.9 to 1.1 MHz window ({dk.high / dk.low:.3f} : 1 needed against "
            f"{WINDOW_GOAL_MHZ[1] / WINDOW_GOAL_MHZ[0]:.3f} : 1) and the 25 dB bound cannot both hold, so the centre "
            "is chosen where the shortfall to 0.9 MHz at the cold end equals the shortfall to the 25 dB bound at the "
            f"hot end, {centre(dk) / 1e6:.3f} MHz. As simulated the drift is {dt.high / dt.low:.3f} : 1 and any "
            "centre from 0.9 to 1.1 MHz meets both.", ""]

    # rho
    out += ["## 6. Tracking rule, ways a and b", "",
            "rho is ota_se's transconductance over k times ota_do's, 1 by design. The table below gives its least and "
            "greatest value at both end codes over every corner and temperature for way a.", ""]
    rrows = []
    for code in (0, CODES - 1):
        sub = [r for r in rho if r.code == code]
        pl, ph = spread(sub, "predicted")
        sl, sh = spread(sub, "simulated")
        rrows.append([str(code), f"{pl:.4f}", f"{ph:.4f}", f"{sl:.4f}", f"{sh:.4f}"])
    out += [_table(["Code", "Least, tables", "Greatest, tables", "Least, simulated", "Greatest, simulated"], rrows), ""]
    worst_rho = compare.worst([replace(r, predicted=r.simulated, simulated=1.0) for r in rho])
    out += [f"The largest simulated departure from 1 is {worst_rho.predicted - 1:+.2%} at "
            f"{_at((worst_rho.corner, worst_rho.temp_c))}, code {worst_rho.code}, against the 2 % of the tracking rule. "
            "The beta multiplier holds gm x R only where its M1 runs in weak or in strong inversion. Near gm/ID 14 "
            "the integrators' gm rises slower than 1/R over the trim, so an Rs in the bias ladder's own ratio would "
            "move rho between the end codes. The Rs ladder therefore keeps the switched segments "
            "but has its own unit and fixed part, fitted at tt, 27 C to the nominal code and to the slope between "
            "the end codes. What remains moves with corner and temperature, because the input pairs sit about "
            "0.25 V above M1 and their gm/ID departs from its own.", ""]
    wb = way_b(tables, next(c for c in rules.corners if rules.processes[c] == "ss"), 0.8)
    out += [f"Way b needs an undegenerated pair near gm/ID {WAY_B_GM_ID:g}. The table below gives its VGS at "
            f"L = {WAY_B_L_UM:g} um, VSB = 0, ss, -40 C and the source voltage that leaves at IN = 0.8 V.", "",
            _table(["Device", "VGS (V)", "Sources at IN = 0.8 V (V)"], [[m, f"{v:.3f}", f"{s:.3f}"] for m, v, s in wb]), "",
            "Both put the sources at or below ground, so way b has no headroom at 1.8 V, and the sizing takes way a.", ""]

    # halved tail
    hl = min(halved, key=lambda r: r.simulated)
    out += ["## 7. A halved tail mirror", "",
            "With every OTA's tail mirror halved and ss_rhigh_chigh held at code 31, the top of the trim, the "
            "table below gives lp_f3db in MHz.", "",
            _table(["At", "Tables", "Simulated", "rho, tables"],
                   [[_at((r.corner, r.temp_c)), f"{r.predicted:.3f}", f"{r.simulated:.3f}",
                     f"{_halved_rho(sized, tables, r):.3f}"] for r in halved]), "",
            _halved_verdict(halved), ""]
    return "\n".join(out)


def _halved_rho(sized: Sized, tables: Path, row: compare.Row) -> float:
    halved = compare.scaled_tails(sized.design, 0.5)
    return figures(halved, Devices(tables, row.corner, row.temp_c), row.code).rho


def _halved_verdict(halved: list[compare.Row]) -> str:
    lowest = min(halved, key=lambda r: r.simulated)
    if lowest.simulated < LIMITS_MHZ[0]:
        return (f"At {lowest.temp_c:g} C it simulates {lowest.simulated:.3f} MHz, under the {LIMITS_MHZ[0]} MHz "
                "limit, so lp_f3db catches the fault with the trim at full range.")
    return (f"The lowest is {lowest.simulated:.3f} MHz simulated, at {lowest.temp_c:g} C, above the "
            f"{LIMITS_MHZ[0]} MHz limit, so lp_f3db does not catch the fault. Halving every tail lowers the "
            "integrators' gm more than ota_se's, whose Rs sets most of its gm, so rho rises and the cut-off of "
            "rho / (s^3 + 2 s^2 + 2 s + rho) rises with it.")


# ---- Entry ------------------------------------------------------------------

def write(root: Path, spec_path: Path, sized: Sized, rules: sizing.Rules, limits: Path, tables: Path,
          workers: int | None = None) -> list[Path]:
    run = commit(root)
    folder = root / "build" / "sizing" / "runs"
    rows = compare.agreement(sized, limits, tables, folder, workers)
    trimmed = compare.cutoff(sized, limits, tables, folder, workers)
    untrimmed = compare.cutoff(sized, limits, tables, folder / "untrimmed", workers,
                               codes={c: sized.prediction.codes[rules.typical] for c in rules.corners})
    rho = compare.rho_ends(sized, limits, tables, folder, workers)
    worst_corner = "ss_rhigh_chigh"
    halved_all = compare.cutoff(sized, limits, tables, folder / "halved", workers, tail_scale=0.5,
                                codes={c: CODES - 1 for c in rules.corners})
    halved = [r for r in halved_all if r.corner == worst_corner]

    reports = root / "reports"
    first = reports / REPORTS[0]
    first.write_text(sizing_report(sized, rows, run, rules, tables, lp_noise(spec_path, sized.design.k)))
    second = reports / REPORTS[1]
    second.write_text(study_report(sized, run, rules, tables, trimmed, untrimmed, rho, halved))
    return [first, second]
