# -----------------------------------------------------------------------------
# flf3.py  Schematic figures of flf3 beside the sizing's
# -----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import pickle
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from errflf.report import command
from errflf.sim import ngspice

ROOT    = Path(__file__).resolve().parents[2]
LIMITS  = ROOT / "signoff" / "flf3.limits.toml"
REPORT  = ROOT / "reports" / "flf3-schematic.md"
PICKLE  = ROOT / "build" / "sizing" / "flf3.pickle"
TABLES  = ROOT / "build" / "gmid"
FOLDER  = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?\d+)$|^(?P<mc>\w+?)_sample_(?P<sample>\d+)$"
                     r"|^(?P<bare>[a-z]+(?:_[a-z]+)*)$")
TEMP    = re.compile(r"^\.temp\s+(-?[\d.]+)\s*$", re.M)
SAYS    = re.compile(r"^flf3 testbench: ", re.M)      # a testbench's own word on a wrong state
RUN_FILES = (("run.log", "run.sp"), ("command.log", "header.spice"))
INPUTS  = {"0v8": 0.8, "0v9": 0.9, "1v0": 1.0}
GOAL    = 0.15

# each row's figure printed once for each input, where the testbench prints them
PER_INPUT = {"lp_f3db_mhz": "lp_f3db_mhz_{}", "lp_dc_gain_db": "lp_dc_gain_db_{}", "t_settle_us": "t_settle_us_{}",
             "thd_db": "thd_db_{}", "lp_noise_uvrms": "lp_noise_uvrms_{}"}


class ReportError(RuntimeError):
    """A run folder or log that the report cannot read."""


# ---- Reading the runs ---------------------------------------------------------

def figures(text: str) -> dict[str, float]:
    """Every `name = number` line of a log, the last of each name; a line that is no number fails."""
    try:
        return ngspice.figures(text)
    except ngspice.SimError as error:
        raise ReportError(str(error)) from error


@dataclass(frozen=True)
class Run:
    bench:   str
    corner:  str
    temp_c:  float | None           # None for a mismatch sample, which runs at its corner's 27 C
    sample:  int | None
    values:  dict[str, float]

    @property
    def where(self) -> str:
        if self.sample is not None:
            return f"{self.corner}, sample {self.sample}"
        return f"{self.corner}, {self.temp_c:g} C"


def runs(folder: Path, bench: str) -> list[Run]:
    """Every run of one testbench under a sign-off folder; a missing or empty log fails."""
    base = folder / "spec" / bench
    if not base.is_dir():
        raise ReportError(f"{base} holds no runs of {bench}")
    out = []
    for sub in sorted(p for p in base.iterdir() if p.is_dir()):
        m = FOLDER.match(sub.name)
        if not m:
            raise ReportError(f"{sub} is no corner or sample folder")
        # a deck's run leaves run.log and run.sp, a command's command.log and header.spice
        log, deck = next(((sub / log, sub / deck) for log, deck in RUN_FILES if (sub / log).is_file()),
                         (sub / RUN_FILES[0][0], sub / RUN_FILES[0][1]))
        if not log.is_file():
            raise ReportError(f"{log} is missing")
        text = log.read_text()
        values = figures(text)
        # A testbench that found its block in a wrong state says so and prints nothing, and
        # its rows then read as not measured. Any other log without a figure fails.
        if not values and not SAYS.search(text):
            raise ReportError(f"{log} prints no figure")
        if m["bare"]:
            temp = TEMP.search(deck.read_text()) if deck.is_file() else None
            if not temp:
                raise ReportError(f"{sub} names no temperature and its {deck.name} gives no .temp")
            out.append(Run(bench, m["bare"], float(temp[1]), None, values))
        elif m["corner"]:
            out.append(Run(bench, m["corner"], float(m["temp"]), None, values))
        else:
            out.append(Run(bench, m["mc"], None, int(m["sample"]), values))
    if not out:
        raise ReportError(f"{base} holds no runs")
    return out


# ---- Worst figure and margin --------------------------------------------------

def margin(value: float, low: float | None, high: float | None) -> float:
    """Distance to the nearer bound, negative outside; a row with no bound fails."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    if not sides:
        raise ReportError("a row has neither min nor max")
    return min(sides)


def worst(found: list[tuple[float, object]], low: float | None, high: float | None) -> tuple[float, object]:
    """The value with the least margin and what it was read at; the first one wins a tie."""
    if not found:
        raise ReportError("no value to pick the worst from")
    return min(found, key=lambda pair: margin(pair[0], low, high))


def worst_input(run: Run, figure: str, value: float) -> float | None:
    """The DC input at which a run printed its worst-of-three figure, None where it prints one."""
    pattern = PER_INPUT.get(figure)
    if not pattern:
        return None
    for tag, vin in INPUTS.items():
        if run.values.get(pattern.format(tag)) == value:
            return vin
    raise ReportError(f"{run.where}: {figure} = {value} is none of the inputs' values")


# ---- Predictions --------------------------------------------------------------

def predictions(corners: list[str], temps: list[float]) -> dict[tuple[str, float], dict[str, float]]:
    """The sizing's lp_f3db, idd and t_enable at each corner and temperature, found as the testbenches
    find them: the code at 27 C and VCM with the taps loaded, held at every input and temperature.

    The startup testbench raises EN_FILT a fixed time after EN_BIAS, so t_enable is that time
    and the predicted settling of the filter after it."""
    from errflf.netlist.benches import FILT_WAIT
    from errflf.report.sizing import SETTLE_BAND
    from errflf.sizing import sizes, switches
    from errflf.sizing.models import Devices
    from errflf.sizing.predict import Block, startup

    if not PICKLE.is_file():
        raise ReportError(f"{PICKLE} is missing; `errflf size specs/flf3.toml` writes it")
    held = pickle.loads(PICKLE.read_bytes())
    design = held["attempts"][held["taken"]].design
    loads = {tap: float(farads) for tap, farads in sizes.read()["loads"].items()}
    block = Block(design, TABLES)
    out = {}
    for corner in corners:
        code = block.search(corner, design.vcm, loads).code
        for temp in temps:
            at = {vin: block.at(corner, temp, code, vin, loads) for vin in design.inputs}
            devices = Devices(TABLES, corner, temp)
            ron = switches.on_resistance(devices, design.precharge_switch, design.vcm)
            slowest = min(design.inputs)
            out[(corner, temp)] = {
                "code": code,
                "lp_f3db_mhz": min(f.lp_f3db_hz for f in at.values()) / 1e6,
                "idd_on_ua": at[design.vcm].total_ua,
                "t_settle_us": (FILT_WAIT + startup(design, devices, at[slowest], SETTLE_BAND, ron).filter_s) * 1e6}
    return out


# ---- Report -------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:    str
    figure:  str
    low:     float | None
    high:    float | None
    unit:    str
    stretch: bool
    samples: int


def rows(path: Path = LIMITS, benches: tuple[str, ...] = ("ac", "supply", "startup")) -> list[Row]:
    out = []
    for r in tomllib.loads(path.read_text())["spec"]:
        bench, _, figure = r["figure"].partition(".")
        if bench in benches:
            out.append(Row(r["name"], r["figure"], r.get("min"), r.get("max"), r.get("unit", ""),
                           bool(r.get("stretch")), int(r.get("samples", 0))))
    return out


def _bound(row: Row) -> str:
    parts = ([f"{row.low:g} or more"] if row.low is not None else []) + \
            ([f"{row.high:g} or less"] if row.high is not None else [])
    return " and ".join(parts) + (f" {row.unit}" if row.unit else "")


def text(folder: Path, label: str, commit: str) -> str:
    by_bench = {b: runs(folder, b) for b in ("ac", "supply", "startup")}
    corner_runs = {b: [r for r in rs if r.sample is None] for b, rs in by_bench.items()}
    corners = list(dict.fromkeys(r.corner for r in corner_runs["ac"]))
    temps = sorted({r.temp_c for r in corner_runs["ac"]})
    predicted = predictions(corners, temps)

    out = ["# flf3 on the schematic", "", "## 1. Run", "",
           f"Every figure here comes from run {label}, `signoff run signoff/flf3.toml` at commit {commit}, on "
           "the schematic netlists of flf3 and its cells, since the block has no layout yet. Each testbench "
           "finds its trim code at 27 C and IN = VCM with the taps loaded, holds it at the run's temperature, "
           "and prints the worst of IN = 0.8, 0.9 and 1.0 V. A prediction is the sizing's figure of the "
           "sizes file, found the same way, and the goal is 15 %.", ""]

    # trim codes
    out += ["## 2. Trim codes", "", "The table below gives the code that each corner takes at 27 C.", "",
            "| Corner | Simulated | Predicted |", "|---|---|---|"]
    for corner in corners:
        got = next(r for r in corner_runs["ac"] if r.corner == corner and r.temp_c == 27)
        out.append(f"| {corner} | {got.values['trim_code']:.0f} | {predicted[(corner, 27.0)]['code']} |")
    samples = [r.values["trim_code"] for r in by_bench["ac"] if r.sample is not None]
    if samples:
        out += ["", f"Over the {len(samples)} mismatch samples at tt the code runs from {min(samples):.0f} to "
                    f"{max(samples):.0f}."]
    out.append("")

    # rows
    out += ["## 3. Rows", "", "The table below gives each row's worst figure over the corners and "
            "temperatures, or over the mismatch samples for a row that names them, with the margin to its "
            "nearer bound.", "",
            "| Row | Limit | Worst | At | Input (V) | Margin | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows():
        bench, _, figure = row.figure.partition(".")
        pool = [r for r in by_bench[bench] if (r.sample is not None) == bool(row.samples)]
        found = [(r.values[figure], r) for r in pool if figure in r.values]
        if len(found) < len(pool) or not found:
            missing = [r.where for r in pool if figure not in r.values]
            out.append(f"| {row.name} | {_bound(row)} | no value at {', '.join(missing) or 'any run'} | | | | "
                       "not measured |")
            continue
        value, run = worst(found, row.low, row.high)
        vin = worst_input(run, figure, value)
        gap = margin(value, row.low, row.high)
        status = ("met" if gap >= 0 else "missed") + (", stretch" if row.stretch else "")
        out.append(f"| {row.name} | {_bound(row)} | {value:.4g} | {run.where} | "
                   f"{'' if vin is None else f'{vin:g}'} | {gap:+.4g} | {status} |")
    out.append("")

    # predicted beside simulated
    out += (["## 4. Predicted beside simulated", ""] + beside(corner_runs, corners, temps, predicted)
            + [""])
    return "\n".join(out)


def beside(corner_runs: dict[str, list[Run]], corners: list[str], temps: list[float],
           predicted: dict[tuple[str, float], dict[str, float]]) -> list[str]:
    """The sizing's three figures beside the runs' at each corner and temperature, and the misses."""
    out = ["The table below gives the three figures that the sizing predicts at each corner and temperature. "
           "lp_f3db and t_enable are the worst of the three inputs, and idd is read at VCM. The predicted "
           "t_enable is the 2 us after which the testbench raises EN_FILT and the filter's predicted settling "
           "to 1 % of IN = 0.8 V.", "",
           "| At | lp_f3db (MHz) | Predicted | idd (uA) | Predicted | t_enable (us) | Predicted |",
           "|---|---|---|---|---|---|---|"]
    misses = []
    for corner in corners:
        for temp in temps:
            got = {f: next(r for r in corner_runs[b] if r.corner == corner and r.temp_c == temp).values[f]
                   for b, f in (("ac", "lp_f3db_mhz"), ("supply", "idd_on_ua"), ("startup", "t_settle_us"))}
            want = predicted[(corner, temp)]
            cells = []
            for f in ("lp_f3db_mhz", "idd_on_ua", "t_settle_us"):
                error = got[f] / want[f] - 1
                cells += [f"{got[f]:.4g}", f"{want[f]:.4g} ({100 * error:+.1f} %)"]
                if abs(error) > GOAL:
                    misses.append((f, corner, temp, error))
            out.append(f"| {corner}, {temp:g} C | " + " | ".join(cells) + " |")
    out.append("")
    if misses:
        out += ["The predictions that miss the 15 % goal are given in the table below. Each corner's misses "
                "of a figure stand in signoff/pending as one row errflf:sizing:FIGURE:CORNER.", "",
                "| Figure | At | Error |", "|---|---|---|"]
        out += [f"| {f} | {c}, {t:g} C | {100 * e:+.1f} % |" for f, c, t, e in misses]
    else:
        out.append("Every prediction lies within the 15 % goal.")
    return out


def _write(args: argparse.Namespace) -> str:
    REPORT.write_text(text(args.folder, args.run, args.commit))
    return str(REPORT.relative_to(ROOT))


def main(argv: list[str] | None = None) -> int:
    return command.main("errflf.report.flf3", command.add_run, _write, (ReportError,), argv)


if __name__ == "__main__":
    sys.exit(main())
