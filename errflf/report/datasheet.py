# -----------------------------------------------------------------------------
# datasheet.py  The flf3 datasheet from its extracted runs
# -----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from errflf.netlist import benches
from errflf.report import command, flf3, kit_tc
from errflf.report.flf3 import ReportError, Run
from errflf.sizing import sizes

ROOT      = Path(__file__).resolve().parents[2]
REPORT    = ROOT / "reports" / "flf3.md"
SCHEMATIC = ROOT / "reports" / "flf3-schematic.md"
BENCH_OF  = {"ac": "flf3_ac", "supply": "flf3_supply", "startup": "flf3_startup", "thd": "flf3_thd",
             "noise": "flf3_noise", "step": "flf3_step", "unloaded": "flf3_unloaded", "lp_alone": "flf3_lp_alone",
             "bp_alone": "flf3_bp_alone", "hp_alone": "flf3_hp_alone", "step_unloaded": "flf3_step_unloaded",
             "step_lp_alone": "flf3_step_lp_alone", "step_bp_alone": "flf3_step_bp_alone",
             "step_hp_alone": "flf3_step_hp_alone", "ac_kit_tc": "flf3_ac", "supply_kit_tc": "flf3_supply",
             "startup_kit_tc": "flf3_startup", "unloaded_kit_tc": "flf3_unloaded",
             "lp_alone_kit_tc": "flf3_lp_alone", "bp_alone_kit_tc": "flf3_bp_alone",
             "hp_alone_kit_tc": "flf3_hp_alone", "step_kit_tc": "flf3_step",
             "step_unloaded_kit_tc": "flf3_step_unloaded", "step_lp_alone_kit_tc": "flf3_step_lp_alone",
             "step_bp_alone_kit_tc": "flf3_step_bp_alone", "step_hp_alone_kit_tc": "flf3_step_hp_alone"}
KIT_BENCHES = ("ac", "supply", "startup")
SIZING    = ROOT / "reports" / "sizing-flf3.md"
GOAL      = 0.15
PEAKING   = ("The LP response of the built block does not peak at tt, 27 C, with the testbench loads or with "
             "every tap unloaded (run V3).")

PORTS = [
    ("VDD, VSS",   "1.8 V supply and ground"),
    ("IN",         f"signal input, 0.9 V +/- 0.1 V at DC, from a source of {benches.SOURCE_R / 1e3:g} kOhm or less, "
                   "for which t_enable holds with the flat resistor body and with the kit's tc"),
    ("LP, BP, HP", "low-pass, band-pass and high-pass taps, each loaded with anything from none up to LP "
                   "{lp}, BP {bp} and HP {hp}, alone or together. t_recover holds with every load set, and with "
                   "the kit's tc also at the codes on either side of the found one. With the kit's tc lp_f3db misses "
                   "at the rhigh_chigh corners at -40 C with every load set, and holds 1.3 MHz at 85 C at every "
                   "process and passive corner with the trim at its centre"),
    ("EN_BIAS",    "enables bias, vcm and the five OTAs, and with EN_FILT low opens the precharge"),
    ("EN_FILT",    "ends the precharge and lets the filter run. Must be low when EN_BIAS rises. A start with "
                   "EN_FILT high does not settle."),
    ("TRIM[4:0]",  "trim code, found at 27 C and held"),
]


# ---- Schematic figures --------------------------------------------------------

def schematic(text: str) -> dict[str, tuple[float, str]]:
    """Each row's worst figure and where, from section 3 of the schematic report."""
    section = re.search(r"^## 3\. Rows\n(.*?)(?=^## )", text, re.M | re.S)
    if not section:
        raise ReportError("the schematic report has no section 3, Rows")
    out = {}
    for line in section[1].splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 7 or cells[0] in ("Row", "") or set(cells[0]) <= {"-"}:
            continue
        try:
            out[cells[0]] = (float(cells[2]), cells[3])
        except ValueError as error:
            raise ReportError(f"the schematic report's row {cells[0]} gives no number: {cells[2]!r}") from error
    if not out:
        raise ReportError("the schematic report's section 3 holds no row")
    return out


# ---- Noise prediction -----------------------------------------------------------

def predicted_noise(text: str) -> float:
    """The sizing report's LP output noise in uVrms, from its design table."""
    found = re.search(r"^\| LP output noise, 1 kHz to 10 MHz \| ([\d.]+) uVrms", text, re.M)
    if not found:
        raise ReportError("the sizing report gives no LP output noise")
    return float(found[1])


def noise_lines(runs: list[Run], predicted: float) -> list[str]:
    """Each corner's worst noise beside the one prediction, and its error."""
    out = ["| At | lp_noise (uVrms) | Predicted | Error |", "|---|---|---|---|"]
    for run in runs:
        value = run.values["lp_noise_uvrms"]
        error = value / predicted - 1
        out.append(f"| {run.where} | {value:.4g} | {predicted:.4g} | {100 * error:+.1f} %"
                   f"{'' if abs(error) <= GOAL else ', missed'} |")
    return out


# ---- Kit-tc figures -----------------------------------------------------------

def kit_runs(folder: Path) -> dict[str, list[Run]]:
    """The kit-tc runs of each testbench, read as the sign-off's are."""
    out = {}
    for bench in KIT_BENCHES:
        name = BENCH_OF[bench]
        base = folder / name
        if not base.is_dir():
            raise ReportError(f"{base} holds no kit-tc runs")
        found = []
        for sub in sorted(p for p in base.iterdir() if p.is_dir()):
            m = flf3.FOLDER.match(sub.name)
            log = sub / "run.out"
            if not m or not m["corner"] or not log.is_file():
                raise ReportError(f"{sub} is no corner folder with a run.out")
            found.append(Run(bench, m["corner"], float(m["temp"]), None, flf3.figures(log.read_text())))
        if not found:
            raise ReportError(f"{base} holds no runs")
        out[bench] = found
    return out


# ---- Samples ------------------------------------------------------------------

def spread(values: list[float]) -> tuple[float, float]:
    """Mean and sample standard deviation; fewer than two values fail."""
    if len(values) < 2 or any(not math.isfinite(v) for v in values):
        raise ReportError(f"a spread needs two or more finite values, not {values}")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


# ---- Rows ---------------------------------------------------------------------

def worst_row(row: flf3.Row, pool: list[Run]) -> tuple[float, Run] | None:
    """A row's worst figure over runs that all printed it, None where one did not."""
    figure = row.figure.partition(".")[2]
    found = [(r.values[figure], r) for r in pool if figure in r.values]
    if not found or len(found) < len(pool):
        return None
    return flf3.worst(found, row.low, row.high)


def row_lines(by_bench: dict[str, list[Run]], kit: dict[str, list[Run]] | None,
              sch: dict[str, tuple[float, str]], stretch: bool) -> list[str]:
    out = ["| Row | Limit | Worst | At | Input (V) | Margin | Schematic | Kit tc | Status |",
           "|---|---|---|---|---|---|---|---|---|"]
    every = flf3.rows(benches=tuple(BENCH_OF)) + flf3.rows(benches.CONFIG, benches=tuple(BENCH_OF))
    for row in every:
        if row.stretch != stretch:
            continue
        bench = row.figure.partition(".")[0]
        pool = [r for r in by_bench[bench] if (r.sample is not None) == bool(row.samples)]
        got = worst_row(row, pool)
        before = f"{sch[row.name][0]:.4g} ({sch[row.name][1]})" if row.name in sch else ""
        tc = worst_row(row, kit[bench]) if kit and bench in kit and not row.samples else None
        tc_text = f"{tc[0]:.4g} ({tc[1].where})" if tc else ""
        if got is None:
            missing = ", ".join(r.where for r in pool if row.figure.partition(".")[2] not in r.values)
            out.append(f"| {row.name} | {flf3._bound(row)} | no value at {missing or 'any run'} | | | | "
                       f"{before} | {tc_text} | not measured |")
            continue
        value, run = got
        vin = flf3.worst_input(run, row.figure.partition(".")[2], value)
        gap = flf3.margin(value, row.low, row.high)
        out.append(f"| {row.name} | {flf3._bound(row)} | {value:.4g} | {run.where} | "
                   f"{'' if vin is None else f'{vin:g}'} | {gap:+.4g} | {before} | {tc_text} | "
                   f"{'met' if gap >= 0 else 'missed'} |")
    return out


def text(folder: Path, label: str, commit: str, kit_folder: Path | None, kit_label: str,
         plot_label: str, command: str = "signoff run signoff/flf3.toml") -> str:
    by_bench = {b: flf3.runs(folder, b) for b in BENCH_OF}
    kit = kit_runs(kit_folder) if kit_folder else None
    sch = schematic(SCHEMATIC.read_text()) if SCHEMATIC.is_file() else {}
    samples = [r.values["lp_f3db_mhz"] for r in by_bench["ac"] if r.sample is not None and "lp_f3db_mhz" in r.values]
    codes = [r.values["trim_code"] for r in by_bench["ac"] if r.sample is not None]

    out = ["# flf3", "", "## 1. Design", "",
           "flf3 is the third-order Butterworth low-pass filter of the sensor channel, with LP, BP and HP taps, "
           "built as a multi-output follow-the-leader-feedback structure of two single-ended OTAs, three "
           "dual-output OTAs and three grounded MiM capacitors. A constant-gm bias with a 5-bit trim sets every "
           "OTA's transconductance, and a precharge window starts LP at IN and the inner nodes at half the "
           "supply. Its design is described in doc/flf3.rst and its layout in reports/flf3-layout.md.", "",
           PEAKING, "",
           "## 2. Ports", "", "The ports are given in the table below, in subcircuit order.", "",
           "| Port | Function |", "|---|---|"]
    loads = sizes.read()["loads"]
    farads = {tap: f"{float(loads[tap]) * 1e12:.4g} pF" if float(loads[tap]) >= 1e-12
              else f"{float(loads[tap]) * 1e15:.3g} fF" for tap in ("lp", "bp", "hp")}
    out += [f"| {p} | {f.format(**farads)} |" for p, f in PORTS]
    out += ["", "## 3. Runs", "",
            f"Every extracted figure comes from run {label}, `{command}` at commit {commit}, "
            "on the netlist that Magic extracts from the layout. Each testbench finds its trim code at 27 C and "
            "IN = VCM with its own tap loads, holds it at the run's temperature, "
            "and prints the worst of "
            "IN = 0.8, 0.9 and 1.0 V. The schematic figures come from run S2 (reports/flf3-schematic.md), made "
            "before the enable and precharge changes of design review B-10 and B-11 and the zeros of B-19."]
    if kit:
        out += ["", f"The kit-tc figures come from run {kit_label}, `python3 -m errflf.report.kit_tc` on the "
                "same extracted netlist, where every res_xhigh_po body follows the kit's tc, which ngspice drops. "
                "The body scale is 1 during the trim search at 27 C and the kit's factor at the run's "
                "temperature over its factor at 27 C after it, at -40 and 85 C."]
    out += ["", "## 4. Binding rows", "",
            "The table below gives each binding row's worst figure over the corners and temperatures, or over "
            "the 40 mismatch samples for a row that names them, with the margin to its nearer bound and the "
            "schematic and kit-tc figures beside it. The rows from t_recover on are the project's own rows of "
            "signoff/flf3.toml, and those named kit_tc run in the sign-off itself on a copy of the netlist whose "
            "res_xhigh_po bodies follow the kit's tc.", ""]
    out += row_lines(by_bench, kit, sch, stretch=False)
    out += ["", "## 5. Stretch rows", "", "The table below gives the stretch rows, which the ac, thd and noise testbenches measure "
            "in the same way. They gate nothing.", ""]
    out += row_lines(by_bench, kit, sch, stretch=True)

    corner_runs = {b: [r for r in rs if r.sample is None] for b, rs in by_bench.items()}
    corners = list(dict.fromkeys(r.corner for r in corner_runs["ac"]))
    temps = sorted({r.temp_c for r in corner_runs["ac"]})
    out += ["", "## 6. Predicted beside simulated", ""]
    out += flf3.beside(corner_runs, corners, temps, flf3.predictions(corners, temps))
    out += ["", "## 7. Output noise", "",
            "The table below gives the LP output noise from 1 kHz to 10 MHz at each corner and temperature, the "
            "most of the three inputs, beside the sizing's prediction of run Z4 (reports/sizing-flf3.md), which "
            "takes each OTA as three times 4kT/gm at its input at 27 C and no flicker noise. The density plot "
            "of section 9 shows where the rest comes from.", ""]
    out += noise_lines(corner_runs["noise"], predicted_noise(SIZING.read_text()))
    out += [""]
    if len(samples) >= 2:
        mean, sigma = spread(samples)
        out += ["## 8. Mismatch", "",
                f"Over the {len(samples)} samples that gave a cut-off, lp_f3db has a mean of {mean:.4f} MHz and "
                f"a standard deviation of {sigma * 1e3:.1f} kHz, and the trim code runs from {min(codes):.0f} to "
                f"{max(codes):.0f}. The histogram below shows the worst of the three inputs of each sample.", "",
                "![lp_f3db over the mismatch samples](flf3-histogram.png)", ""]
    out += ["## 9. Plots", "",
            f"The plots below come from run {plot_label}, `python3 -m errflf.report.plots`, which reruns the ac, "
            "startup, noise and thd testbenches of the same extracted netlist at tt, ss_rhigh_chigh and "
            "ff_rlow_clow at 27 C with each corner's found code, and writes their responses. The Bode plots and "
            "the noise density are at IN = 0.9 V, and the spectrum is that of LP at tt and IN = 1.0 V over the "
            f"thd testbench's record of {_periods(benches.THD_PERIODS)} of {benches.THD_HZ / 1e3:g} kHz.", "",
            "![Bode plots of LP, BP and HP](flf3-bode.png)", "",
            "![LP, BP, HP and EN_FILT after EN_BIAS rises](flf3-step.png)", "",
            "![LP spectrum with a 100 mVpp sine at 100 kHz](flf3-spectrum.png)", "",
            "![LP output noise density](flf3-noise.png)", ""]
    return "\n".join(out)


def _periods(count: int) -> str:
    return {1: "one period", 2: "two periods"}.get(count, f"{count} periods")


def _arguments(parser: argparse.ArgumentParser) -> None:
    command.add_run(parser)
    parser.add_argument("--kit-folder", type=Path, default=kit_tc.FOLDER)
    parser.add_argument("--kit-run", required=True)
    parser.add_argument("--plot-run", required=True)
    parser.add_argument("--command", default="signoff run signoff/flf3.toml", help="the sign-off run's command")


def _write(args: argparse.Namespace) -> str:
    REPORT.write_text(text(args.folder, args.run, args.commit, args.kit_folder, args.kit_run, args.plot_run,
                           args.command))
    return str(REPORT.relative_to(ROOT))


def main(argv: list[str] | None = None) -> int:
    return command.main("errflf.report.datasheet", _arguments, _write, (ReportError,), argv)


if __name__ == "__main__":
    sys.exit(main())
