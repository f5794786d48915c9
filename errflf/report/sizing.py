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
from errflf.sizing import caps, design as sizing, summing, switches
from errflf.synthesis import flf, spec as spec_file
from errflf.sizing.bias import CODES, Ladder
from errflf.sizing.design import Sized
from errflf.sizing.models import Devices, SizingError, Unit, body_tc
from errflf.sizing.predict import SEARCH_TEMP_C, TAPS, Block, Prediction, departure, rho_ends, startup

ATTENUATION_DB  = 25.0              # LP at 3 MHz, the stretch row
ATTENUATION_HZ  = 3e6
WINDOW_GOAL_MHZ = (0.9, 1.1)
RUN             = "Z4"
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
    ratios = {key: f.lp_f3db_hz / prediction.at[(key[0], SEARCH_TEMP_C, key[2])].lp_f3db_hz
              for key, f in prediction.at.items()}
    low = min(ratios, key=ratios.get)
    high = max(ratios, key=ratios.get)
    return Drift(ratios[low], ratios[high], low[:2], high[:2])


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
    typical = p.at[(rules.typical, SEARCH_TEMP_C, d.vcm)]
    worst, hot = p.worst(lambda f: f.total_ua), si.worst(lambda f: f.total_ua)
    out = [f"# flf3 sizing: predicted beside simulated", "",
           "## 1. Run", "",
           f"Every figure here comes from run {RUN}: `python3 -m errflf.gmid.sweep`, then `errflf size specs/flf3.toml` "
           f"and `errflf report specs/flf3.toml`, at commit {run}. The predictions come from the gm/ID tables and "
           f"from the extracted MiM array and OTA output wiring of sign-off run {sized.notes['extracted_run']}. The "
           "simulated figures are ngspice runs of the sized OTAs on the schematic, each at the corner, temperature "
           "and trim code of its row, its bias line fed with the bias current that the sizing predicts. The bias "
           "core is predicted here, and reports/cells.md gives the figures of the bias cell.", "",
           "ngspice 45 drops the .model temperature coefficient of a resistor whose value depends on node "
           "voltages. The body of res_xhigh_po is such a resistor, so every simulation here and in signoff sees "
           "it flat over temperature. The sizing therefore predicts twice, as simulated and with the kit's body "
           "tc put back (tc1 = -1.47e-3 - 5e-7 x the sheet resistance, -2.47e-3 at the typical level), and the "
           "current rule holds for both.", "",
           "## 2. Design", "",
           "The table below gives the choices that the sizing made.", ""]
    trim, rs = d.ladder.switch, d.single.rs.switch
    rowsd = [["gm of each integrator", f"{sized.notes['gm_s'] * 1e6:.3f} uS at C1 = {sized.notes['c1_f'] * 1e12:.4g} pF "
                                       "as extracted"],
             ["k, every current into the HP node", f"{d.k:g}"],
             ["tracking", f"way a, attempt {sized.notes['tracking']} (cut-off study, section 6)"],
             ["input pairs and bias core", f"{d.integrator.pair.model}, {d.integrator.pair.w:g}/{d.integrator.pair.l:g} um fingers"],
             ["ota_do pair", f"{d.integrator.pair_fingers} fingers a side, tail {d.integrator.tail_fingers} fingers of "
                             f"{d.integrator.tail.w:g}/{d.integrator.tail.l:g} um"],
             ["ota_se pair at k = 1", f"{d.single.pair_fingers} fingers a side, {d.single.tail_fingers} tail fingers a side"],
             ["loads and mirrors", f"PMOS {d.integrator.pmirror.w:g}/{d.integrator.pmirror.l:g} um, NMOS "
                                   f"{d.integrator.nmirror.w:g}/{d.integrator.nmirror.l:g} um"],
             ["bias core", f"M1 {d.core.m1} fingers, M2 {d.core.m1 * d.core.ratio}, line diode {d.core.reference * d.core.line} "
                           f"tail fingers at {d.core.line} times a branch's current, R nominal {sized.notes['nominal_ohm'] / 1e3:.2f} kOhm" +
                           (f", M1 lifted by a follower at {d.core.gate_v:g} V" if d.core.gate_v else "")],
             ["trim ladder", f"{d.ladder.fixed} + 31 LSB of {d.ladder.unit.w:g}/{d.ladder.unit.l:g} um units of 4 LSB"],
             ["trim switches", f"{trim.fingers} fingers of {trim.unit.w:g}/{trim.unit.l:g} um {trim.unit.model} each, "
                               f"sources up to {d.ladder.node_v:.2f} V"],
             ["Rs ladder of ota_se at k = 1", f"{d.single.rs.fixed} + 31 LSB of {d.single.rs.unit.w:g}/"
                                              f"{d.single.rs.unit.l:g} um units, the same TRIM bits"],
             ["Rs switches at k = 1", f"{rs.fingers} fingers of {rs.unit.w:g}/{rs.unit.l:g} um {rs.unit.model} each, "
                                      f"sources up to {d.single.rs.node_v:.2f} V"],
             ["caps", f"{d.caps.units['c0']} : {d.caps.units['c1']} : {d.caps.units['c2']} units of "
                      f"{d.caps.side_um:g} um, about {caps.area_um2(d.caps):.0f} um2 with the dummy ring"],
             ["LP output noise, 1 kHz to 10 MHz", f"{noise_v * 1e6:.0f} uVrms at 27 C, each OTA "
                                                  f"{caps.NOISE_FACTOR:g} x 4kT/gm at its input"],
             ["steady VCM", f"2 x {d.vcm_divider.units} units of {d.vcm_divider.unit.w:g}/{d.vcm_divider.unit.l:g} um"],
             ["precharge", f"2 x {d.precharge.units} units of {d.precharge.unit.w:g}/{d.precharge.unit.l:g} um, "
                           f"switches {d.precharge_switch.fingers} fingers of {d.precharge_switch.unit.w:g}/"
                           f"{d.precharge_switch.unit.l:g} um {d.precharge_switch.unit.model}"]]
    out += [_table(["Item", "Choice"], rowsd), ""]

    # trim switches
    out += ["## 3. Trim switches", "",
            "Each TRIM bit closes an NMOS across its segment, gate at VDD, body at VSS. Its on-resistance is read "
            "from the tables at the two smallest VDS and carried back to VDS = 0, at the highest source voltage the "
            f"segment reaches, and the sizing keeps it under {switches.TRIM_SHARE:.0%} of one LSB at every corner and "
            "temperature in both views. The table below gives the largest ratio of each ladder.", ""]
    srows = []
    for label, ladder in (("bias core", d.ladder), ("Rs of ota_se at k = 1", d.single.rs)):
        ratio, at = _worst_switch(ladder, rules, tables)
        srows.append([label, f"{ladder.switch.fingers} x {ladder.switch.unit.w:g}/{ladder.switch.unit.l:g} um",
                      f"{ratio:.2%}", at])
    out += [_table(["Ladder", "Switch", "Largest Ron over LSB", "At"], srows), ""]

    # HP node
    hp = typical.summing
    spread_hp = [f.summing.total for f in p.at.values()]
    out += ["## 4. The HP summing node", "",
            "The HP node carries no capacitor, and only k times gm loads it, so its own capacitance sets a pole "
            "that raises the cut-off. The sizing estimates it from the drain capacitance of the five output "
            "branches at their bias, OTA_3's input pair with half its gate-source part bootstrapped by the tail, "
            "the extracted output wiring of each landed cell and a planned metal2 trunk of "
            f"{summing.TRUNK_UM:g} um. The table below gives it at {rules.typical}, 27 C.", "",
            _table(["Part", "fF"], [["output devices", f"{hp.drains * 1e15:.1f}"], ["OTA_3 input", f"{hp.gate * 1e15:.1f}"],
                                     ["cell output wiring", f"{hp.wiring * 1e15:.1f}"], ["trunk", f"{hp.trunk * 1e15:.1f}"],
                                     ["total", f"{hp.total * 1e15:.1f}"]]), "",
            f"Over every corner and temperature it spans {min(spread_hp) * 1e15:.0f} to {max(spread_hp) * 1e15:.0f} fF. "
            f"At rho = 1 the first estimate of {sized.notes['hp_guess_f'] * 1e15:.0f} fF raises lp_f3db by "
            f"{sized.notes['hp_shift'] - 1:.1%}, so the integrators are sized for {sized.notes['gm_s'] * 1e6:.3f} uS "
            f"instead of {sized.notes['gm_bare_s'] * 1e6:.3f} uS and every corner trims what is left.", ""]

    # tap loads
    loads, held = sized.notes["loads_f"], sized.notes["loads_hold"]
    out += ["## 5. Largest load on each tap", "",
            "The target file states the largest capacitance on each tap, which the flf3 testbenches put on "
            "each tap alone and on all three at once. The table below gives each load and whether the model "
            f"keeps lp_f3db inside {rules.cutoff_hz[0] / 1e6:g} to {rules.cutoff_hz[1] / 1e6:g} MHz with that tap "
            "alone loaded at every corner, temperature and input, each corner trimmed at 27 C with the load on, "
            "as simulated and with the kit's tc. The model leaves out the OTAs' excess phase and the zeros, so "
            "the sign-off's rows decide.", "",
            _table(["Tap", "Node", "Largest load (pF)", "Model holds it alone"],
                   [[tap, node, f"{loads[tap] * 1e12:.3f}", "yes" if held[tap] else "no"]
                    for tap, node in TAPS.items()]), "",
            f"With all three at once the model {'holds' if held['all'] else 'does not hold'} the row.", ""]

    # current rule
    out += ["## 6. Supply current", "",
            f"The current rule holds the tt, 27 C total at {rules.budget.typical_ua:g} uA or less and refuses a "
            f"worst prediction above {rules.budget.worst_ua:g} uA. The table below gives the totals of OTAs, bias "
            "and steady VCM, each corner at its 27 C code for the input that draws the most.", ""]
    parts = list(typical.currents_ua)
    crow = []
    for label, f in ((f"{rules.typical}, 27 C", typical), (f"{_at((worst.corner, worst.temp_c))}, as simulated", worst),
                     (f"{_at((hot.corner, hot.temp_c))}, kit body tc", hot)):
        crow.append([label] + [f"{f.currents_ua[x]:.2f}" for x in parts] + [f"{f.total_ua:.2f}"])
    out += [_table(["Where", *[f"{x} (uA)" for x in parts], "total (uA)"], crow), ""]
    spans = sized.notes["spans"]
    (first, first_p, first_k), (last, last_p, last_k) = spans[0], spans[-1]
    key = (rules.typical, SEARCH_TEMP_C)
    out += [f"The trim span grew from x{first[0]:.3f} to x{first[1]:.3f} to x{last[0]:.3f} to x{last[1]:.3f} so that "
            "no corner takes an end code at 27 C. The wider span costs "
            f"{last_p[key] - first_p[key]:+.2f} uA at {rules.typical}, 27 C and "
            f"{max(last_k.values()) - max(first_k.values()):+.2f} uA on the worst total with the kit's tc."
            if len(spans) > 1 else
            f"The trim span x{first[0]:.3f} to x{first[1]:.3f} leaves every corner off the end codes at 27 C, so "
            "no widening costs current.", ""]
    leg = typical.core.current * 1e6
    levers = [["1, currents into the HP node times k", "taken", f"k = {d.k:g}"],
              ["2, tails from shared bias lines", "taken",
               f"{d.core.legs} branch currents of about {leg:.2f} uA at tt, 27 C with the line"],
              ["3, temperature-flat gm from pnp_05v5", "not taken", "serves way b only, which has no headroom (cut-off study)"],
              ["4, five-transistor integrators", "not taken", "the rule holds without it"]]
    out += ["The table below gives the levers of the current rule.", "",
            _table(["Lever", "Taken", "Effect"], levers), ""]
    for refusal in sized.notes.get("refused", []):
        out += [f"The sizing refused {refusal}.", ""]

    # agreement
    misses = [r for r in rows if not r.met]
    names = sorted({r.figure for r in rows})
    out += ["## 7. Predicted beside simulated", "",
            f"The goal is {compare.GOAL:.0%}. The table below gives, for each figure, the row furthest from its "
            "simulated value over every corner and temperature.", ""]
    trow = []
    for name in names:
        w = compare.worst([r for r in rows if r.figure == name])
        trow.append([name, _at((w.corner, w.temp_c)), f"{w.predicted:.4g}", f"{w.simulated:.4g}", f"{100 * w.error:+.1f} %"])
    out += [_table(["Figure", "Worst at", "Predicted", "Simulated", "Error"], trow), ""]
    if misses:
        out += ["The rows below miss the goal and stand in signoff/pending.", "",
                _table(["Key", "Predicted", "Simulated"], [[m.key, f"{m.predicted:.4g}", f"{m.simulated:.4g}"] for m in misses]), ""]
    else:
        out += [f"Every one of the {len(rows)} rows meets the goal.", ""]

    # rules
    out += ["## 8. Sizing rules at every corner", "",
            "The table below gives the figures that the sizing holds, predicted from the tables, each at its worst "
            "corner and temperature.", ""]
    g27 = p.worst(lambda f: f.gm_id if f.temp_c == SEARCH_TEMP_C else -1)
    gout = p.worst(lambda f: -f.integrator.gm_over_gout)
    held = p.worst(lambda f: -min(f.held.values()))
    margins = sizing.headroom(d, tables, rules)
    worst_margin = min(margins, key=lambda m: m[1])
    rrow = [["gm/ID of the ota_do pair at 27 C", f"{rules.gm_id_max:g} or less", f"{g27.gm_id:.2f}", _at((g27.corner, g27.temp_c))],
            ["gm/gout of ota_do", f"100 or more, {100 * sizing.GOUT_MARGIN:g} kept", f"{gout.integrator.gm_over_gout:.0f}",
             _at((gout.corner, gout.temp_c))],
            ["ota_se gm at each input over its gm at VCM", f"{sizing.LINEAR_MIN:g} or more",
             f"{min(held.held.values()):.3f}", _at((held.corner, held.temp_c))],
            ["tail VDS over VDSsat, IN = 0.8 V, top code", f"{sizing.TAIL_MARGIN_V * 1e3:g} mV or more",
             f"{worst_margin[1] * 1e3:.0f} mV", worst_margin[0]]]
    out += [_table(["Figure", "Rule", "Worst", "At"], rrow), ""]

    # start-up
    out += ["## 9. Enable time", "",
            "t_enable is predicted as the bias start, the precharge of every cap node from 0 V through the divider "
            f"and its switches, and the filter's settling to 1 % of IN = 0.8 V ({SETTLE_BAND:.0%} of its step from "
            "VCM). The bias start is the bias line's gate capacitance charged by the core current in three time "
            "constants, until the bias cell is simulated. The table below gives the three corners with the longest "
            "totals.", ""]
    srows = []
    for (corner, temp), f in p.by_input(d.vcm).items():
        devices = Devices(tables, corner, temp)
        ron = switches.on_resistance(devices, d.precharge_switch, d.vcm)
        s = startup(d, devices, f, SETTLE_BAND, ron)
        srows.append((s.total_s, (corner, temp), s, d.precharge.current(devices)))
    srows.sort(key=lambda x: -x[0])
    out += [_table(["At", "Bias (us)", "Precharge (us)", "Filter (us)", "Total (us)", "Precharge current (uA)"],
                   [[_at(key), f"{s.bias_s * 1e6:.2f}", f"{s.precharge_s * 1e6:.2f}", f"{s.filter_s * 1e6:.2f}",
                     f"{total * 1e6:.2f}", f"{i * 1e6:.1f}"] for total, key, s, i in srows[:3]]), ""]
    pre = [x[3] * 1e6 for x in srows]
    out += [f"The precharge divider draws {min(pre):.1f} to {max(pre):.1f} uA over every corner and temperature.", ""]

    out += ["## 10. Every row", "", "The table below gives every compared row.", "",
            _table(["Figure", "Corner", "Temperature", "Code", "Predicted", "Simulated", "Error"],
                   [[r.figure, r.corner, f"{r.temp_c:g} C", str(r.code), f"{r.predicted:.4g}", f"{r.simulated:.4g}",
                     f"{100 * r.error:+.1f} %"] for r in rows]), ""]
    return "\n".join(out)


def _worst_switch(ladder: Ladder, rules: sizing.Rules, tables: Path) -> tuple[float, str]:
    """The largest on-resistance over one LSB at any corner and temperature, either view."""
    found = []
    for corner in rules.corners:
        for temp in rules.temps:
            for body, view in ((None, ""), (body_tc(rules.levels[corner]), ", kit tc")):
                devices = Devices(tables, corner, temp, body)
                ratio = switches.on_resistance(devices, ladder.switch, ladder.node_v) / ladder.lsb(devices)
                found.append((ratio, f"{corner}, {temp:g} C{view}"))
    return max(found)


# ---- Cut-off study ----------------------------------------------------------

def study_report(sized: Sized, run: str, rules: sizing.Rules, tables: Path, trimmed: list[compare.Row],
                 untrimmed: list[compare.Row], attempts: dict[str, Sized | str], rho: dict[str, list[compare.Row]],
                 fault: Prediction, fault_kit: Prediction, halved: list[compare.Row],
                 shape_rows: dict[str, dict[str, float]]) -> str:
    d, p, si = sized.design, sized.prediction, sized.silicon
    gms = sizing.trim_gm(d.core, Devices(tables, rules.typical, SEARCH_TEMP_C))
    nominal = sized.notes["nominal_code"]
    steps = [gms[c + 1] / gms[c] - 1 for c in range(CODES - 1)]
    low_hz, high_hz = rules.cutoff_hz
    out = ["# flf3 cut-off study", "",
           "## 1. Run", "",
           f"Every figure here comes from run {RUN} of reports/sizing-flf3.md at commit {run}. \"Tables\" are the "
           "gm/ID predictions as the simulator sees the kit, \"kit tc\" the same with the kit's body tc of "
           "res_xhigh_po put back, and \"simulated\" the ngspice runs of the sized OTAs, whose gm and rho give "
           "the cut-off over the predicted capacitance of each cap node and of the HP node. The cap nodes carry the "
           f"extracted MiM array of sign-off run {sized.notes['extracted_run']}. The trim switches are drawn in every "
           "run. Each corner is trimmed at 27 C for each DC input of "
           f"{', '.join(f'{v:g}' for v in d.inputs)} V. The simulator cannot show the kit tc.", "",
           "## 2. Trim", "",
           f"TRIM[4:0] closes switches across segments of the bias core's res_xhigh_po ladder, R = LSB x "
           f"({d.ladder.fixed} + 31 - code) with each closed segment in parallel with its switch, so code 31 gives "
           f"the most gm. At tt, 27 C the gm of the core's M1 runs from x{gms[0] / gms[nominal]:.3f} (code 0) to "
           f"x{gms[-1] / gms[nominal]:.3f} (code 31) of its value at code {nominal}, and the largest step is "
           f"{max(steps):.2%}. The table below gives the code each corner takes at 27 C at each input.", ""]
    head = ["Corner"] + [f"IN = {v:g} V, tables" for v in d.inputs] + [f"IN = {v:g} V, kit tc" for v in d.inputs]
    out += [_table(head, [[c] + [str(p.codes[(c, v)]) for v in d.inputs] + [str(si.codes[(c, v)]) for v in d.inputs]
                          for c in rules.corners]), ""]

    # cut-off
    def spread(rows: list[compare.Row], attr: str) -> tuple[float, float]:
        values = [getattr(r, attr) for r in rows]
        return min(values), max(values)

    sim_u = {(r.corner, r.temp_c, r.vin): r for r in untrimmed}
    sim_t = {(r.corner, r.temp_c, r.vin): r for r in trimmed}
    worst_in = {}
    for (corner, temp, vin), f in p.at.items():
        key = (corner, temp)
        if key not in worst_in or f.lp_f3db_hz < p.at[(corner, temp, worst_in[key])].lp_f3db_hz:
            worst_in[key] = vin
    out += ["## 3. Cut-off over corners and temperatures", "",
            f"Untrimmed, every corner holds the code that tt takes at 27 C and VCM, "
            f"{p.codes[(rules.typical, d.vcm)]}. Trimmed, each corner holds its own 27 C code at every temperature. "
            "The table below gives lp_f3db in MHz at the input where the trimmed tables read it lowest.", ""]
    frows = []
    for (corner, temp), vin in worst_in.items():
        key = (corner, temp, vin)
        frows.append([_at((corner, temp)), f"{vin:g}", f"{sim_u[key].predicted:.3f}", f"{sim_u[key].simulated:.3f}",
                      f"{p.at[key].lp_f3db_hz / 1e6:.3f}", f"{sim_t[key].simulated:.3f}",
                      f"{si.at[key].lp_f3db_hz / 1e6:.3f}"])
    out += [_table(["At", "IN (V)", "Untrimmed, tables", "Untrimmed, simulated", "Trimmed, tables",
                    "Trimmed, simulated", "Trimmed, kit tc"], frows), ""]
    untrimmed_low, untrimmed_high = spread(untrimmed, "predicted")
    t_low, t_high = (g(f.lp_f3db_hz for f in p.at.values()) / 1e6 for g in (min, max))
    k_low, k_high = (g(f.lp_f3db_hz for f in si.at.values()) / 1e6 for g in (min, max))
    s_low, s_high = spread(trimmed, "simulated")
    out += ["The table below gives the spreads over every corner, temperature and input.", "",
            _table(["Case", "Least (MHz)", "Greatest (MHz)", "Ratio"],
                   [["untrimmed, tables", f"{untrimmed_low:.3f}", f"{untrimmed_high:.3f}", f"{untrimmed_high / untrimmed_low:.3f}"],
                    ["trimmed, tables", f"{t_low:.3f}", f"{t_high:.3f}", f"{t_high / t_low:.3f}"],
                    ["trimmed, simulated", f"{s_low:.3f}", f"{s_high:.3f}", f"{s_high / s_low:.3f}"],
                    ["trimmed, kit tc", f"{k_low:.3f}", f"{k_high:.3f}", f"{k_high / k_low:.3f}"]]), ""]

    # margins
    low, low_case = min((t_low, "tables"), (s_low, "simulated"), (k_low, "kit tc"))
    high, high_case = max((t_high, "tables"), (s_high, "simulated"), (k_high, "kit tc"))
    out += ["## 4. Margins to the limits", "",
            f"The least trimmed cut-off, {low:.3f} MHz ({low_case}), lies {low / (low_hz / 1e6) - 1:.1%} above "
            f"{low_hz / 1e6:g} MHz. The greatest, {high:.3f} MHz ({high_case}), lies {1 - high / (high_hz / 1e6):.1%} "
            f"below {high_hz / 1e6:g} MHz.", ""]

    # centre
    dt, dk = drift(p), drift(si)
    f25 = f25_hz() / 1e6
    out += ["## 5. The 27 C centre", "",
            f"25 dB at 3 MHz holds for a cut-off up to {f25:.3f} MHz. The trimmed cut-off moves over temperature "
            "by the ratios in the table below, each over its own corner's 27 C value at the same input.", "",
            _table(["Case", "Least", "At", "Greatest", "At", "Centre of equal shortfalls (MHz)"],
                   [["tables", f"{dt.low:.3f}", _at(dt.low_at), f"{dt.high:.3f}", _at(dt.high_at), f"{centre(dt) / 1e6:.3f}"],
                    ["kit tc", f"{dk.low:.3f}", _at(dk.low_at), f"{dk.high:.3f}", _at(dk.high_at), f"{centre(dk) / 1e6:.3f}"]]), ""]
    c = rules.f0_hz / 1e6
    out += [f"The centre of this run is {c:.3f} MHz. With the kit tc the drift alone would take it from "
            f"{c * dk.low:.3f} to {c * dk.high:.3f} MHz. The 0.9 to 1.1 MHz window ({dk.high / dk.low:.3f} : 1 needed "
            f"against {WINDOW_GOAL_MHZ[1] / WINDOW_GOAL_MHZ[0]:.3f} : 1) and the 25 dB bound cannot both hold with the "
            "kit tc, so the centre stays where the two shortfalls are equal.", ""]

    # tracking attempts
    out += ["## 6. Tracking rule, three attempts", "",
            "rho is ota_se's transconductance over k times ota_do's, 1 by design, and the rule holds it within 2 %. "
            "Three ways of holding it were each sized in full. In ends, the Rs ladder has its own unit and fixed "
            "part, set so that the least and greatest rho over every corner and temperature lie equally far from 1 "
            "at each end code. In lifted, the bias core's M1 and its ladder are lifted by a follower to the input "
            "pairs' source voltage, so that M1 runs at their VSB as well as their gm/ID, with the Rs ladder fitted "
            "as in ends. In ratio, M1 is lifted the same way and Rs keeps the bias ladder's own ratio, so that "
            "geometry alone sets rho. The table below gives rho at VCM at both end codes over every corner and "
            "temperature.", ""]
    arows = []
    for name in sizing.ATTEMPTS:
        found = attempts.get(name)
        if found is None or isinstance(found, str):
            arows.append([name, "-", "not sized", "", "", "", ""])
            continue
        ends = rho_ends(found.design, tables, rules.corners, rules.temps)
        for code in (0, CODES - 1):
            sub = [r for r in rho[name] if r.code == code]
            sl, sh = spread(sub, "simulated")
            arows.append([name, str(code), f"{ends[code][0].rho:.4f}", f"{ends[code][1].rho:.4f}", f"{sl:.4f}", f"{sh:.4f}",
                          f"{departure(ends):.2%}" if code == 0 else ""])
    out += [_table(["Attempt", "Code", "Least, tables", "Greatest, tables", "Least, simulated", "Greatest, simulated",
                    "Largest departure, tables"], arows), ""]
    for name, found in attempts.items():
        if isinstance(found, str):
            out += [f"Attempt {name} did not size: {found}.", ""]
    taken = sized.notes["tracking"]
    simulated = {name: max(abs(r.simulated - 1) for r in rows) for name, rows in rho.items()}
    met = simulated[taken] <= 0.02
    out += [f"The sizing takes the attempt whose tables depart least from 1, {taken}. Simulated, its rho departs "
            f"up to {simulated[taken]:.2%} from 1" + (", inside the rule." if met else
            ", so the rule stays unmet and errflf:R3-1 stays in signoff/pending with this figure.") +
            " gm x R of the beta multiplier is constant only where M1 runs in weak or in strong inversion. Near "
            "gm/ID 14 it moves with corner, temperature and code, and Rs, which sets most of ota_se's gm, does not "
            "follow it.", ""]
    wb = way_b(tables, next(c for c in rules.corners if rules.processes[c] == "ss"), min(d.inputs))
    out += [f"Way b needs an undegenerated pair near gm/ID {WAY_B_GM_ID:g}. The table below gives its VGS at "
            f"L = {WAY_B_L_UM:g} um, VSB = 0, ss, -40 C and the source voltage that leaves at IN = {min(d.inputs):g} V.", "",
            _table(["Device", "VGS (V)", "Sources (V)"], [[m, f"{v:.3f}", f"{s:.3f}"] for m, v, s in wb]), "",
            "Both put the sources at or below ground, so way b has no headroom at 1.8 V, and the sizing takes way a.", ""]

    # fault 2
    least = fault.worst(lambda f: f.lp_f3db_hz, highest=False)
    least_k = fault_kit.worst(lambda f: f.lp_f3db_hz, highest=False)
    sim_least = min(halved, key=lambda r: r.simulated)
    out += ["## 7. A halved tail mirror", "",
            "With every OTA's tail mirror ratio halved, drawn as the bias line's diode in twice as many fingers, "
            "each corner is trimmed at 27 C as the testbench would trim it, and "
            "lp_f3db is read at every temperature and input with the extracted array, the HP node and the trim "
            "switches in. The table below gives the least figure of each view.", "",
            _table(["View", "Least lp_f3db (MHz)", "At", "Code", "rho", "Margin to the limit"],
                   [["tables", f"{least.lp_f3db_hz / 1e6:.3f}", f"{_at((least.corner, least.temp_c))}, IN = {least.vin:g} V",
                     str(least.code), f"{least.rho:.3f}", f"{least.lp_f3db_hz / low_hz - 1:+.1%}"],
                    ["simulated", f"{sim_least.simulated:.3f}",
                     f"{_at((sim_least.corner, sim_least.temp_c))}, IN = {sim_least.vin:g} V", str(sim_least.code), "",
                     f"{sim_least.simulated / (low_hz / 1e6) - 1:+.1%}"],
                    ["kit tc", f"{least_k.lp_f3db_hz / 1e6:.3f}",
                     f"{_at((least_k.corner, least_k.temp_c))}, IN = {least_k.vin:g} V", str(least_k.code),
                     f"{least_k.rho:.3f}", f"{least_k.lp_f3db_hz / low_hz - 1:+.1%}"]]), "",
            _fault_verdict(min(least.lp_f3db_hz / 1e6, sim_least.simulated), low_hz / 1e6), ""]

    # tap shapes
    out += ["## 8. Tap shapes", "",
            "hp_shape is the HP tap's -3.01 dB frequency, relative to its gain at 20 MHz, over the LP one, and "
            "bp_shape the BP tap's peak over the LP -3.01 dB frequency. Both are stretch rows, and the exact "
            "Butterworth gives 1.000 and 0.891. The table below gives them from the graph with each cap node, the "
            "HP node's capacitance and rho at every corner, temperature and input, each corner trimmed at 27 C. "
            "No testbench reads them yet.", ""]
    shape_table = []
    for view, found in (("tables", p), ("kit tc", si)):
        for index, name in enumerate(("hp_shape", "bp_shape")):
            values = {key: f.shapes[index] for key, f in found.at.items()}
            low_key, high_key = min(values, key=values.get), max(values, key=values.get)
            bounds = shape_rows[name]
            shape_table.append([name, view, f"{bounds['min']:g} to {bounds['max']:g}",
                                f"{values[low_key]:.3f}", f"{_at(low_key[:2])}, IN = {low_key[2]:g} V",
                                f"{values[high_key]:.3f}", f"{_at(high_key[:2])}, IN = {high_key[2]:g} V"])
    typical = p.at[(rules.typical, SEARCH_TEMP_C, d.vcm)]
    pole_hz = d.k * typical.integrator.gm / (2 * math.pi * typical.hp_f)
    out += [_table(["Row", "View", "Limits", "Least", "At", "Greatest", "At"], shape_table), "",
            f"At tt, 27 C the HP node's {typical.hp_f * 1e15:.0f} fF and k times gm set a pole at "
            f"{pole_hz / 1e6:.2f} MHz. It lowers the HP tap's gain at 20 MHz, so the HP tap reaches -3.01 dB of that "
            "gain well below the LP cut-off. With the same capacitance, k = 1 would put the pole at "
            f"{pole_hz / d.k / 1e6:.1f} MHz, still below 20 MHz, at a current that the rule refuses.", ""]
    return "\n".join(out)


def _fault_verdict(lowest_mhz: float, limit_mhz: float) -> str:
    if lowest_mhz < limit_mhz:
        return (f"The least figure of the tables and the simulation, {lowest_mhz:.3f} MHz, lies under the "
                f"{limit_mhz:g} MHz limit, so lp_f3db is predicted to catch the fault.")
    return (f"The least figure of the tables and the simulation, {lowest_mhz:.3f} MHz, lies above the "
            f"{limit_mhz:g} MHz limit, so lp_f3db is not predicted to catch the fault. Halving every tail lowers "
            "the integrators' gm more than ota_se's, whose Rs sets most of its gm, so rho rises, and the trim at "
            "27 C takes back much of the fall in gm.")


# ---- Entry ------------------------------------------------------------------

def write(root: Path, spec_path: Path, taken: str, attempts: dict[str, Sized | str], rules: sizing.Rules,
          limits: Path, tables: Path, workers: int | None = None) -> list[Path]:
    run = commit(root)
    sized = attempts[taken]
    d = sized.design
    folder = root / "build" / "sizing" / "runs"
    rows = compare.agreement(sized, limits, tables, folder / taken, workers)
    trimmed = compare.cutoff(sized, limits, tables, folder / taken, workers)
    tt_code = sized.prediction.codes[(rules.typical, d.vcm)]
    untrimmed = compare.cutoff(sized, limits, tables, folder / taken / "untrimmed", workers,
                               codes={key: tt_code for key in sized.prediction.codes})
    rho = {name: compare.rho_ends(found, limits, tables, folder / name, workers)
           for name, found in attempts.items() if not isinstance(found, str)}

    halved = compare.scaled_tails(d, 0.5)
    fault = Block(halved, tables).predict(rules.corners, rules.temps)
    fault_kit = Block(halved, tables, rules.levels).predict(rules.corners, rules.temps)
    halved_rows = compare.cutoff(sized, limits, tables, folder / taken / "halved", workers, tail_scale=0.5,
                                 codes=fault.codes)

    reports = root / "reports"
    first = reports / REPORTS[0]
    first.write_text(sizing_report(sized, rows, run, rules, tables, lp_noise(spec_path, d.k)))
    second = reports / REPORTS[1]
    shape_rows = {name: sizing.spec_row(limits, name, ("min", "max")) for name in ("hp_shape", "bp_shape")}
    second.write_text(study_report(sized, run, rules, tables, trimmed, untrimmed, attempts, rho, fault, fault_kit,
                                   halved_rows, shape_rows))
    return [first, second]
