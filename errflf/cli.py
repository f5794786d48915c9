# -----------------------------------------------------------------------------
# cli.py  The errflf command line
# -----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from errflf.cells import CELLS
from errflf.layout import run as magic_run
from errflf.netlist import benches
from errflf.netlist.render import write


def cells(root: Path, names: list[str]) -> list[Path]:
    """Netlists, generated testbenches and layout scripts of the named cells."""
    folder   = root / "build" / "layout"
    netlists = [write(root / "cells", n, CELLS[n].spice()) for n in names]
    scripts  = [CELLS[n].tcl(folder) for n in names]
    return netlists + benches.write_all(root) + scripts


def layout(root: Path, names: list[str]) -> list[Path]:
    folder = root / "build" / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    made = []
    for n in names:
        # Magic's load reads an existing .mag and the script would draw over it
        (folder / f"{n}.mag").unlink(missing_ok=True)

        script = folder / f"{n}.tcl"
        if not script.is_file():
            raise SystemExit(f"errflf: {script} is missing; `errflf cells {n}` writes it")
        magic_run.run(script, folder)

        mag = folder / f"{n}.mag"
        if not mag.is_file():
            raise SystemExit(f"errflf: magic wrote no {mag}")
        made.append(mag)
    return made


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="errflf")
    sub = parser.add_subparsers(dest="command", required=True)
    for verb in ("cells", "layout"):
        p = sub.add_parser(verb)
        p.add_argument("names", nargs="*", help="cells (default: all)")
    d = sub.add_parser("design", help="the main job on a target response")
    d.add_argument("spec", nargs="?", default="specs/flf3.toml")
    args = parser.parse_args(argv)
    root = Path.cwd()

    if args.command in ("cells", "layout"):
        names = args.names or list(CELLS)
        unknown = [n for n in names if n not in CELLS]
        if unknown:
            parser.error(f"unknown cells {unknown}; known: {list(CELLS)}")
        for path in (cells if args.command == "cells" else layout)(root, names):
            print(path.relative_to(root))
        return 0

    # design: the central cells until synthesis and sizing exist
    spec = Path(args.spec)
    if not spec.is_file():
        parser.error(f"{spec} does not exist")
    print(f"errflf design {spec}: synthesis and sizing of the filter are not built yet "
          "(signoff/pending); building the central cells")
    for path in cells(root, list(CELLS)) + layout(root, list(CELLS)):
        print(path.relative_to(root))
    return 0


if __name__ == "__main__":
    sys.exit(main())
