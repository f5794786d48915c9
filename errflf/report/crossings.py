# -----------------------------------------------------------------------------
# crossings.py  flf3 and its cells at the crossings
# -----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from errflf.netlist.benches import bench
from errflf.report import command
from errflf.report.flf3 import ReportError, margin
from errflf.sim import corners, ngspice
from errflf.sim.deck import compose

ROOT     = Path(__file__).resolve().parents[2]
LIMITS   = ROOT / "signoff" / "flf3.limits.toml"
CELLS    = ROOT / "signoff" / "cells.toml"
BLOCK    = ROOT / "build" / "signoff" / "flf3" / "netlists" / "flf3.spice"
CELL_DIR = ROOT / "build" / "signoff" / "cells" / "netlists"
FOLDER   = ROOT / "build" / "crossings"
REPORT   = ROOT / "reports" / "flf3-crossings.md"

# process, temperature and supply of each crossing, every passive typical
CROSSINGS = (("ss", -40.0, 1.8), ("ff", 85.0, 1.8), ("ff", 85.0, 1.62), ("ss", -40.0, 1.62))
BLOCK_BENCHES = {"flf3_ac": "ac", "flf3_supply": "supply", "flf3_startup": "startup"}
CELL_BENCHES  = ("op_se", "op_do", "op_bias", "op_vcm", "op_precharge")


@dataclass(frozen=True)
class Row:
    bench:   str
    name:    str
    figure:  str
    low:     float | None
    high:    float | None
    stretch: bool


def rows() -> list[Row]:
    """The block's corner rows and the cells' rows of the op testbenches, with their bounds."""
    out = []
    for path, benches in ((LIMITS, {v: k for k, v in BLOCK_BENCHES.items()}), (CELLS, {b: b for b in CELL_BENCHES})):
        for r in tomllib.loads(path.read_text()).get("spec", []):
            name, _, figure = r["figure"].partition(".")
            if name in benches and not r.get("samples"):
                out.append(Row(benches[name], r["name"], figure, r.get("min"), r.get("max"), bool(r.get("stretch"))))
    return out


def key(process: str, temp_c: float, vdd: float, row: str) -> str:
    """The pending key of a row missed at a crossing, as errflf:crossing-ss-m40c-1v62-se_gm_up."""
    sign = "m" if temp_c < 0 else ""
    return f"errflf:crossing-{process}-{sign}{abs(temp_c):g}c-{vdd:.2f}".replace(".", "v") + f"-{row}"


def corner(process: str, vdd: float) -> corners.Corner:
    return corners.Corner(f"{process}_{vdd:g}v", process, "typical", "typical", vdd)


def deck(name: str, netlist: str, where: corners.Corner, temp_c: float, code: int | None = None) -> str:
    text = bench(name)
    if code is not None:
        text, count = re.subn(r"^\.param code = \d+$", f".param code = {code}", text, flags=re.M)
        if count > 1:
            raise ReportError(f"{name} has {count} .param code lines")
    return compose(text, netlist, where, temp_c)


def _run(job: tuple[str, str, str, float, float, int | None, list[str]]) -> dict[str, float]:
    """A testbench's figures, none where it fails to simulate or has no code to hold."""
    name, netlist, process, temp_c, vdd, code, wanted = job
    where = corner(process, vdd)
    folder = FOLDER / f"{process}_{temp_c:g}C_{vdd:g}V" / name
    if code is None and name in CELL_BENCHES:
        return {}
    try:
        return ngspice.run(deck(name, netlist, where, temp_c, code), folder, wanted)
    except ngspice.SimError:
        return {}


def found_code(benches: dict[str, dict[str, float]]) -> int | None:
    """The trim code that the first of flf3's testbenches to print one found."""
    codes = [b["trim_code"] for name, b in benches.items() if name in BLOCK_BENCHES and "trim_code" in b]
    return int(codes[0]) if codes else None


def run_all(workers: int) -> dict[tuple[str, float, float], dict[str, dict[str, float]]]:
    for path in (BLOCK, CELL_DIR):
        if not path.exists():
            raise ReportError(f"{path} is missing; the flf3 and cells sign-offs extract it")
    block = BLOCK.read_text()
    cells = "\n".join(p.read_text() for p in sorted(CELL_DIR.glob("*.spice")))
    wanted = {}
    for row in rows():
        wanted.setdefault(row.bench, ["trim_code"] if row.bench in BLOCK_BENCHES else []).append(row.figure)
    out = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [(b, block, p, t, v, None, wanted[b]) for p, t, v in CROSSINGS for b in BLOCK_BENCHES]
        for job, found in zip(jobs, pool.map(_run, jobs)):
            out.setdefault(job[2:5], {})[job[0]] = found
        jobs = [(b, cells, p, t, v, found_code(out[(p, t, v)]), wanted[b])
                for p, t, v in CROSSINGS for b in CELL_BENCHES]
        for job, found in zip(jobs, pool.map(_run, jobs)):
            out[job[2:5]][job[0]] = found
    return out


def read_all() -> dict[tuple[str, float, float], dict[str, dict[str, float]]]:
    """The figures of runs already made, from each run's printed output."""
    out = {}
    for process, temp_c, vdd in CROSSINGS:
        for name in (*BLOCK_BENCHES, *CELL_BENCHES):
            log = FOLDER / f"{process}_{temp_c:g}C_{vdd:g}V" / name / "run.out"
            if not log.is_file():
                raise ReportError(f"{log} is missing")
            text = log.read_text()
            failed = ngspice.ERROR.search(text)
            out.setdefault((process, temp_c, vdd), {})[name] = {} if failed else ngspice.figures(text)
    return out


def text(found: dict[tuple[str, float, float], dict[str, dict[str, float]]], commit: str, block_run: str,
         cell_run: str) -> str:
    out = ["# flf3 at the crossings", "",
           "## 1. Runs", "",
           "The crossings are corners beyond the locked ones, each run once outside CI. Processes ss and ff "
           "run with typical resistors and capacitors at -40 and 85 C, at the specification's 1.8 V and at "
           "1.62 V beyond it. ss_rlow_clow and ff_rhigh_chigh, where the passives cross the transistors, are "
           f"locked corners and run at every temperature in the sign-off, run {block_run}.", "",
           f"`python3 -m errflf.report.crossings` at commit {commit} ran them on the netlist that run {block_run} "
           f"extracted from flf3, and on the cells' netlists that run {cell_run} extracted. The ac, supply and "
           "startup testbenches of flf3 find their own trim code at 27 C. The op testbenches of ota_se, ota_do, "
           "bias, vcm and precharge hold the code that flf3 found at the same crossing. A figure is judged by "
           "its row of the specification or of signoff/cells.toml. A testbench that fails to simulate leaves "
           "no figure, and each of its rows counts as missed there.", ""]
    misses = []
    for k, (process, temp, vdd) in enumerate(CROSSINGS, start=2):
        got = found[(process, temp, vdd)]
        code = found_code(got)
        heading = f"flf3 found code {code}." if code is not None else "No testbench of flf3 found a code."
        out += [f"## {k}. {process}, {temp:g} C, {vdd:g} V", "",
                f"{heading} The table below gives every figure.", "",
                "| Testbench | Row | Value | Bound | Status |", "|---|---|---|---|---|"]
        for row in rows():
            value = got.get(row.bench, {}).get(row.figure)
            bound = " to ".join(f"{b:g}" for b in (row.low, row.high) if b is not None)
            bound = bound if row.low is not None and row.high is not None else \
                (f"{row.low:g} or more" if row.low is not None else f"{row.high:g} or less")
            if value is None:
                status, shown, gap = "missed, the run failed", "none", -math.inf
            else:
                gap = margin(value, row.low, row.high)
                status, shown = "met" if gap >= 0 else "missed", f"{value:.4g}"
            status += ", stretch" if row.stretch else ""
            if gap < 0 and not row.stretch:
                misses.append((process, temp, vdd, row, value))
            out.append(f"| {row.bench} | {row.name} | {shown} | {bound} | {status} |")
        out.append("")
    out += [f"## {len(CROSSINGS) + 2}. Misses", ""]
    if misses:
        out += ["The table below gives every binding or cell row missed at a crossing. Each stands in "
                "signoff/pending under its key.", "",
                "| Crossing | Row | Value | Key |", "|---|---|---|---|"]
        out += [f"| {p}, {t:g} C, {v:g} V | {r.name} | {'none' if x is None else f'{x:.4g}'} | "
                f"{key(p, t, v, r.name)} |" for p, t, v, r, x in misses]
    else:
        out.append("No binding or cell row is missed at a crossing.")
    out.append("")
    return "\n".join(out)


def _arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--commit", required=True)
    parser.add_argument("--block-run", required=True)
    parser.add_argument("--cell-run", required=True)
    command.add_workers(parser)
    parser.add_argument("--written", action="store_true", help="read the runs in build/crossings again")


def _write(args: argparse.Namespace) -> str:
    found = read_all() if args.written else run_all(args.workers)
    REPORT.write_text(text(found, args.commit, args.block_run, args.cell_run))
    return str(REPORT.relative_to(ROOT))


def main(argv: list[str] | None = None) -> int:
    return command.main("errflf.report.crossings", _arguments, _write,
                        (ReportError, ngspice.SimError, corners.CornerError), argv)


if __name__ == "__main__":
    sys.exit(main())
