# -----------------------------------------------------------------------------
# cli.py  The errflf command line
# -----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from errflf.cells import CELLS
from errflf.layout import rules as layout_rules
from errflf.layout import run as magic_run
from errflf.layout.floorplan import FloorplanError
from errflf.netlist import benches
from errflf.netlist.render import write
from errflf.synthesis import flf, ideal, identity, spec
from errflf.synthesis.prototypes import SynthesisError


def cells(root: Path, names: list[str]) -> list[Path]:
    """Netlists, generated testbenches and layout scripts of the named cells."""
    folder   = root / "build" / "layout"
    netlists = [write(root / "cells", n, CELLS[n].spice()) for n in names]
    scripts  = [s for s in (CELLS[n].tcl(folder) for n in names if not CELLS[n].composed) if s]
    return netlists + benches.write_all(root) + scripts


def layout(root: Path, names: list[str]) -> list[Path]:
    folder = root / "build" / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    made = []
    for n in (n for n in names if CELLS[n].layout):
        # Magic's load reads an existing .mag and the script would draw over it
        (folder / f"{n}.mag").unlink(missing_ok=True)

        if CELLS[n].composed:
            (folder / f"{n}.tcl").unlink(missing_ok=True)
            try:
                CELLS[n].tcl(folder)
            except FloorplanError as error:
                raise SystemExit(f"errflf layout {n}: {error}") from error
        script = folder / f"{n}.tcl"
        if not script.is_file():
            raise SystemExit(f"errflf: {script} is missing; `errflf cells {n}` writes it")
        magic_run.run(script, folder)

        mag = folder / f"{n}.mag"
        if not mag.is_file():
            raise SystemExit(f"errflf: magic wrote no {mag}")
        made.append(mag)
    return made + magic_run.gds(folder, [m.stem for m in made])


def rules(root: Path, names: list[str]) -> int:
    """The guard-ring rule check on each built cell's GDS, with its declaration where one exists."""
    folder = root / "build" / "layout"
    failed = []
    for n in (n for n in names if CELLS[n].layout):
        declared = folder / f"{n}.rings.json"
        try:
            code, out = layout_rules.run(folder / f"{n}.gds", declared if declared.is_file() else None)
        except layout_rules.CheckError as error:
            print(f"errflf rules: {error}", file=sys.stderr)
            return layout_rules.EXIT_NO_CHECK
        print(out, end="")
        if code:
            failed.append(n)
    if failed:
        print(f"errflf rules: {', '.join(failed)} failed", file=sys.stderr)
    return layout_rules.EXIT_FAIL if failed else 0


def synth(root: Path, path: Path) -> list[Path]:
    """Element table of the spec's target, proved by sympy and by ngspice."""
    job = spec.read(path)
    realisation = job.realise()
    identity.prove(realisation)

    folder = root / "build" / "synth" / job.name
    found = ideal.check(realisation, job.scale, folder)
    worst_db = max(abs(a.db) for a in found.values())
    worst_deg = max(abs(a.deg) for a in found.values())

    graph = realisation.graph
    taps = ", ".join(f"{name} {node}" for name, node in graph.taps.items())
    print(f"{job.target.name}, {graph.structure} structure, {job.design or 'unit capacitors'}, "
          f"f0 {job.scale.f0_hz / 1e6:g} MHz, unit capacitor {job.scale.c_unit_f * 1e12:g} pF, taps {taps}")
    print()
    print(flf.markdown(flf.elements(graph, job.scale)))
    print()
    print(f"sympy: every node equals its target. ngspice: worst {worst_db:.2g} dB and {worst_deg:.2g} degrees "
          f"over {len(found)} nodes")
    return [folder / ideal.DECK]


def size(root: Path, spec_path: Path, tables: Path, limits: Path) -> list[Path]:
    """Every tracking attempt sized from the gm/ID tables, the best into the sizes file; the cells re-rendered."""
    import pickle

    from errflf.gmid.table import TableError
    from errflf.sizing import design, sizes
    from errflf.sizing.models import SizingError
    from errflf.sizing.predict import SEARCH_TEMP_C

    try:
        rules = design.rules(spec_path, limits)
        taken, attempts = design.size_attempts(rules, tables)
    except (SizingError, TableError) as error:
        raise SystemExit(f"errflf size: {error}") from error
    sized = attempts[taken]

    command = f"errflf size {spec_path}"
    written = sizes.write(design.tables(sized), command, root / "errflf" / "sizing" / "sizes.toml")
    folder = root / "build" / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    kept = folder / f"{spec_path.stem}.pickle"
    kept.write_bytes(pickle.dumps({"taken": taken, "attempts": attempts}))

    d = sized.design
    typical = sized.prediction.at[(rules.typical, SEARCH_TEMP_C, d.vcm)]
    worst = sized.prediction.worst(lambda f: f.total_ua)
    hot = sized.silicon.worst(lambda f: f.total_ua)
    for name, found in attempts.items():
        print(f"tracking {name}: {'taken' if name == taken else 'sized' if not isinstance(found, str) else found}")
    print(f"{spec_path.stem}: gm {sized.notes['gm_s'] * 1e6:.3f} uS on C1 {sized.notes['c1_f'] * 1e12:.4g} pF, "
          f"k = {d.k:g}, way a, tt 27 C code {typical.code}")
    print(f"supply current: {typical.total_ua:.2f} uA at {rules.typical}, 27 C; worst {worst.total_ua:.2f} uA at "
          f"{worst.corner}, {worst.temp_c:g} C as simulated, {hot.total_ua:.2f} uA at {hot.corner}, "
          f"{hot.temp_c:g} C with the kit's body tc")
    for refusal in sized.notes["refused"]:
        print(f"refused {refusal}")
    return [written, kept, *cells(root, list(CELLS))]


def report(root: Path, spec_path: Path, tables: Path, limits: Path) -> list[Path]:
    """Predicted beside simulated and the cut-off study, from the last `errflf size`."""
    import pickle

    from errflf.report import sizing as sizing_report
    from errflf.sizing import design

    kept = root / "build" / "sizing" / f"{spec_path.stem}.pickle"
    if not kept.is_file():
        raise SystemExit(f"errflf report: {kept} is missing; `errflf size {spec_path}` writes it")
    held = pickle.loads(kept.read_bytes())
    rules = design.rules(spec_path, limits)
    return sizing_report.write(root, spec_path, held["taken"], held["attempts"], rules, limits, tables)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="errflf")
    sub = parser.add_subparsers(dest="command", required=True)
    for verb in ("cells", "layout"):
        p = sub.add_parser(verb)
        p.add_argument("names", nargs="*", help="cells (default: all)")
    p = sub.add_parser("rules", help="the guard-ring rule check on the built cells")
    p.add_argument("names", nargs="*", help="cells (default: all)")
    for verb, about in (("synth", "the element table of a target response"),
                        ("design", "the main job on a target response")):
        p = sub.add_parser(verb, help=about)
        p.add_argument("spec", nargs="?", default="specs/flf3.toml")
    for verb, about in (("size", "sizes from the gm/ID tables into errflf/sizing/sizes.toml"),
                        ("report", "the sized OTAs simulated beside their predictions, and the cut-off study")):
        p = sub.add_parser(verb, help=about)
        p.add_argument("spec", nargs="?", default="specs/flf3.toml")
        p.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables")
        p.add_argument("--limits", default="signoff/flf3.limits.toml")
    args = parser.parse_args(argv)
    root = Path.cwd()

    if args.command in ("size", "report"):
        verb = size if args.command == "size" else report
        for path in verb(root, Path(args.spec), Path(args.tables), Path(args.limits)):
            print(path.relative_to(root))
        return 0

    if args.command in ("cells", "layout", "rules"):
        names = args.names or list(CELLS)
        unknown = [n for n in names if n not in CELLS]
        if unknown:
            parser.error(f"unknown cells {unknown}; known: {list(CELLS)}")
        if args.command == "rules":
            return rules(root, names)
        for path in (cells if args.command == "cells" else layout)(root, names):
            print(path.relative_to(root))
        return 0

    try:
        made = synth(root, Path(args.spec))
    except (SynthesisError, ideal.IdealError) as error:
        print(f"errflf {args.command}: {error}", file=sys.stderr)
        return 1
    if args.command == "design":
        # size renders the cells again
        made += size(root, Path(args.spec), Path("build/gmid"), Path("signoff/flf3.limits.toml"))
        made += layout(root, list(CELLS))
    for path in made:
        print(path.relative_to(root))
    return 0


if __name__ == "__main__":
    sys.exit(main())
