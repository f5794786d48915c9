# -----------------------------------------------------------------------------
# budget.py  CI time of each step and testbench
# -----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

from errflf.report import command

ROOT    = Path(__file__).resolve().parents[2]
REPORT  = ROOT / "reports" / "ci-budget.md"
CONFIGS = ("cells", "flf3")
PYTEST  = re.compile(r"^=+ .*?\b\d+ passed.*? in ([0-9.]+)s\b", re.M)
SEARCH  = "searches"

# the first file that signoff writes for a run, and the last
SPANS   = (("run.sp", "run.log"), ("header.spice", "command.log"), ("run.sp", "run.out"))


class BudgetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    name:    str
    seconds: tuple[float, ...]

    @property
    def total(self) -> float:
        return sum(self.seconds)

    @property
    def mean(self) -> float:
        return self.total / len(self.seconds)


@dataclass(frozen=True)
class Run:
    name:   str
    commit: str
    cores:  int
    clone:  Path
    log:    Path
    wall:   float
    spans:  tuple[str, Path] | None = None

    @property
    def bench_clone(self) -> Path:
        """The clone whose sign-off folders give this run's testbenches."""
        return self.spans[1] if self.spans else self.clone


# ---- Reading ----------------------------------------------------------------

def span(folder: Path) -> float:
    """The seconds of one run, from the deck or header that signoff writes first to the log
    written last."""
    for start, end in SPANS:
        if (folder / start).is_file() and (folder / end).is_file():
            seconds = (folder / end).stat().st_mtime - (folder / start).stat().st_mtime
            if seconds < 0:
                raise BudgetError(f"{folder / end} is older than {folder / start}")
            return seconds
    raise BudgetError(f"{folder} holds no deck and log of a run")


def benches(spec: Path) -> list[Bench]:
    """Every testbench of a sign-off's spec folder with the seconds of each of its runs. The
    trim searches that errflf.sim.signoff_bench keeps there count as one more."""
    if not spec.is_dir():
        raise BudgetError(f"{spec} is no sign-off spec folder")
    found = []
    for folder in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = sorted(p for p in folder.iterdir() if p.is_dir())
        if not runs:
            raise BudgetError(f"{folder} holds no runs")
        found.append(Bench(folder.name, tuple(span(run) for run in runs)))
    if not found:
        raise BudgetError(f"{spec} holds no testbenches")
    return found


def config_seconds(folder: Path) -> float:
    """The seconds of one configuration's sign-off, from its first file to its report."""
    report = folder / "report.json"
    if not report.is_file():
        raise BudgetError(f"{folder} holds no report.json, so its sign-off did not end")
    first = min(p.stat().st_mtime for p in folder.rglob("*") if p.is_file())
    return report.stat().st_mtime - first


def pytest_seconds(log: Path) -> float:
    found = PYTEST.findall(log.read_text()) if log.is_file() else []
    if len(found) != 1:
        raise BudgetError(f"{log} holds {len(found)} pytest summaries, not one")
    return float(found[0])


def steps(run: Run) -> dict[str, float]:
    """The seconds of each long step of one .ci/run, and of the whole. Steps that run side by
    side overlap, so they need not add up to the whole, but none may outlast it."""
    found = {"pytest": pytest_seconds(run.log)}
    found |= {f"signoff run of {c}": config_seconds(run.clone / "build" / "signoff" / c) for c in CONFIGS}
    for step, seconds in found.items():
        if seconds > run.wall:
            raise BudgetError(f"run {run.name}'s step {step} takes {seconds:.0f} s, longer than its whole {run.wall:.0f} s")
    return found | {"whole": run.wall}


# ---- Report -----------------------------------------------------------------

def _row(cells: list[str]) -> str:
    return "| " + " | ".join(cells) + " |"


def wall_table(runs: list[Run]) -> str:
    found = [steps(r) for r in runs]
    lines = [_row(["Step"] + [f"{r.name}, {r.cores} cores" for r in runs]), _row(["---"] + ["---:"] * len(runs))]
    for step in found[0]:
        lines.append(_row([step] + [f"{f[step] / 60:.1f}" for f in found]))
    return "\n".join(lines)


def bench_table(config: str, before: Run, after: Run) -> str:
    found = [{b.name: b for b in benches(r.bench_clone / "build" / "signoff" / config / "spec")} for r in (before, after)]
    names = list(dict.fromkeys([*found[0], *found[1]]))
    lines = [_row(["Testbench"] + [f"{r.name} {what}" for r in (before, after) for what in ("runs", "core-s", "s a run")]),
             _row(["---"] + ["---:"] * 6)]
    for name in names:
        cells = [name]
        for side in found:
            b = side.get(name)
            cells += [str(len(b.seconds)), f"{b.total:.0f}", f"{b.mean:.1f}"] if b else ["0", "0", ""]
        lines.append(_row(cells))
    totals = [sum(b.total for name, b in side.items() if name != SEARCH) for side in found]
    lines.append(_row(["all", "", f"{totals[0]:.0f}", "", "", f"{totals[1]:.0f}", ""]))
    return "\n".join(lines)


def text(runs: list[Run], conditions: str = "") -> str:
    before, after = runs[:2]
    named = " ".join(f"Run {r.name} is `.ci/run` on a clean clone of commit {r.commit} with an empty HOME, "
                     f"pinned to {r.cores} cores by taskset."
                     for r in runs)
    named += "".join(f" The testbenches of run {r.name} come from run {r.spans[0]}, its two sign-offs run one after "
                     f"the other alone on {r.cores} cores, since inside its `.ci/run` pytest and both sign-offs share "
                     f"the cores and a simulation's span there is longer than its core time."
                     for r in runs if r.spans)
    return f"""# CI time budget

Generated by `python3 -m errflf.report.budget` from the run folders of the clones.

## 1. Runs

{named} A step's time is read from the files that it wrote, and the whole from the clock
around `.ci/run`. The specification ends CI within 60 minutes, on two cores.{" " + conditions if conditions else ""}

## 2. Steps of .ci/run

The table below gives the minutes of the long steps and of the whole. Where pytest and the
sign-offs run side by side their minutes overlap, and the whole also holds the set-up, the
layout, the tables and the rule check.

{wall_table(runs)}

## 3. Testbenches of the cells' sign-off

The table below gives each testbench's runs of runs {before.name} and {after.name}, their core-seconds in all and
the mean of a run. Each run holds one core from its deck to its log.

{bench_table("cells", before, after)}

## 4. Testbenches of flf3's sign-off

The table below gives the same for flf3. In run {after.name} each testbench holds the trim code of its
chip's search, which runs once for each corner and sample. The first testbench of a chip runs the
search, so its seconds hold the search's, and any other run of the same chip that starts meanwhile
waits for it. The row of the searches shows their share of the rows above, and the sum leaves it out.

{bench_table("flf3", before, after)}
"""


def _run(values: list[str], spans: dict[str, tuple[str, Path]]) -> Run:
    name, commit, cores, clone, log, wall = values
    return Run(name, commit, int(cores), Path(clone), Path(log), float(wall), spans.get(name))


def write(args: argparse.Namespace) -> str:
    spans = {run: (name, Path(clone)) for run, name, clone in args.spans}
    unknown = sorted(set(spans) - {v[0] for v in args.run})
    if unknown:
        raise BudgetError(f"--spans names no --run: {', '.join(unknown)}")
    runs = [_run(v, spans) for v in args.run]
    if len(runs) < 2 or any(r.cores != 2 for r in runs[:2]):
        raise BudgetError("give the two-core runs before and after first, then any others")
    args.out.write_text(text(runs, args.conditions))
    return f"wrote {args.out}"


def _arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--run", nargs=6, action="append", required=True,
                        metavar=("NAME", "COMMIT", "CORES", "CLONE", "LOG", "WALL_S"),
                        help="a run of .ci/run: its name, commit, cores, clone, output and seconds")
    parser.add_argument("--spans", nargs=3, action="append", default=[], metavar=("RUN", "NAME", "CLONE"),
                        help="read the testbenches of RUN from run NAME in CLONE, its sign-offs run alone")
    parser.add_argument("--conditions", default="", help="what else ran on the machine, as sentences")
    parser.add_argument("--out", type=Path, default=REPORT)


def main(argv: list[str] | None = None) -> int:
    return command.main("errflf.report.budget", _arguments, write, (BudgetError, OSError, ValueError), argv)


if __name__ == "__main__":
    raise SystemExit(main())
