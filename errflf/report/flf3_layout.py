# -----------------------------------------------------------------------------
# flf3_layout.py  Layout datasheet of flf3 from a sign-off run
# -----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from errflf.layout import flf3 as block
from errflf.layout import floorplan as fl
from errflf.report import command

ROOT    = Path(__file__).resolve().parents[2]
LAYOUT  = ROOT / "build" / "layout"
REPORT  = ROOT / "reports" / "flf3-layout.md"
PICTURE = ROOT / "reports" / "flf3-layout.png"
AREA_ROW_UM2 = 80_000.0
ITEMS   = ("drc", "lvs", "pex")
FAULT   = "ring_gap"
VERDICT = re.compile(r"^flf3: (\d+) rings, (\d+) gates, pass$")


class ReportError(RuntimeError):
    pass


# ---- Inputs -----------------------------------------------------------------

def signoff(folder: Path) -> tuple[dict[str, tuple[str, str]], dict[str, float]]:
    """Each layout item's verdict and text for flf3, and the run's figures."""
    path = folder / "report.json"
    if not path.is_file():
        raise ReportError(f"{path} is missing; run `signoff run signoff/flf3.toml` first")
    try:
        report = json.loads(path.read_text())
        checks, figures = report["checks"], report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: unreadable report ({error})") from error
    items = {}
    for name in ITEMS:
        if name not in checks:
            raise ReportError(f"{path}: the run has no {name} check")
        found = [i for i in checks[name].get("items", []) if i.get("name") == block.CELL]
        if not found:
            raise ReportError(f"{path}: {name} has no item for {block.CELL}")
        items[name] = (found[0]["status"], found[0]["text"])

    # the planted ring gap
    faults = checks.get("faults", {}).get("items", [])
    found = [i for i in faults if i.get("name") == FAULT]
    if not found:
        raise ReportError(f"{path}: the run has no fault item {FAULT}")
    items[FAULT] = (found[0]["status"], found[0]["text"])
    return items, figures


def rule_lines(folder: Path = LAYOUT) -> list[str]:
    """The guard-ring check's lines on flf3's GDS."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise ReportError("PYTHON_EXE is not set; the rule check needs klayout")
    done = subprocess.run([python, "-m", "errflf.layout.rules", str(folder / "flf3.gds"), str(folder / "flf3.rings.json")],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    lines = [line for line in done.stdout.splitlines() if line.strip()]
    if done.returncode != 0 or not lines:
        raise ReportError(f"the rule check failed on flf3 (exit {done.returncode}): {(done.stdout + done.stderr)[-800:]}")
    return lines


def picture(folder: Path = LAYOUT, png: Path = PICTURE) -> Path:
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise ReportError("PYTHON_EXE is not set; the picture needs klayout")
    done = subprocess.run([python, "-m", "errflf.layout.picture", str(folder / "flf3.gds"), str(png), "--width", "1600"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or not png.is_file():
        raise ReportError(f"the picture failed (exit {done.returncode}): {done.stderr[-800:]}")
    return png


# ---- Datasheet --------------------------------------------------------------

def text(fp: fl.Floorplan, items: dict[str, tuple[str, str]], figures: dict[str, float], rings: list[str],
         run: str, commit: str) -> str:
    area = figures.get(f"{block.CELL}.area_um2")
    if area is None:
        raise ReportError(f"the run gives no {block.CELL}.area_um2")
    wiring = figures.get(f"{block.CELL}.wiring_fF")
    cells: dict[str, tuple[float, float, int]] = {}
    for p in fp.placed.values():
        w, h, n = cells.get(p.cell.name, (p.cell.width, p.cell.height, 0))
        cells[p.cell.name] = (w, h, n + 1)
    summed = sum(w * h * n for w, h, n in cells.values())
    verdict = VERDICT.match(rings[-1]) if rings else None
    if verdict is None:
        raise ReportError(f"the rule check's last line is not a passing verdict: {rings[-1:] or 'no lines'}")

    out = [
        "# flf3 layout",
        "",
        f"This datasheet describes the layout of flf3 that `make layout` draws. Every figure below comes from run "
        f"{run}, `signoff run signoff/flf3.toml` at commit {commit}, and from the floorplan and rule check of the "
        "same build. `python3 -m errflf.report.flf3_layout build/signoff/flf3 "
        f"--run {run} --commit {commit}` writes this file and its picture from that run.",
        "",
        "## 1. Design",
        "",
        "The top cell places its own subcells, three ota_do, two ota_se, bias, vcm, precharge, the series "
        "resistors zeros and the MiM array mim_cc, each with its own guard rings. The lower row faces one "
        "routing channel with its top edge, and the "
        "upper row is mirrored to face it with its bottom edge. Every port of a subcell lies on that edge. Signals "
        "run as metal1 tracks along the channel and drop to the ports on metal2. The array stands at the right with "
        "its plates routed inside it, and its three ports reach the channel around its top and bottom edges. "
        "A supply ring of metal4 (VSS) under metal5 (VDD) encloses the block, with a strap of each along the channel "
        "and beside the array. IN, LP, BP and HP are pinned on the left edge, EN_BIAS, EN_FILT and TRIM[4:0] on the "
        "bottom edge, VDD and VSS on the ring.",
        "",
        f"![flf3 layout]({PICTURE.name})",
        "",
        "## 2. Floorplan",
        "",
        "The floorplanner computes the box from the built subcells' sizes before Magic runs, and refuses a box over "
        f"{fl.LIMIT_UM2:,.0f} um2. The table below gives each instance's place, x and y being the lower-left corner "
        "of its box in um.",
        "",
        "| Instance | Cell | x | y | Mirrored |",
        "|---|---|---:|---:|---|",
    ]
    for p in fp.placed.values():
        out.append(f"| {p.instance.name} | {p.cell.name} | {p.x:.2f} | {p.y:.2f} | {'yes' if p.mirrored else 'no'} |")
    out += [
        "",
        "## 3. Subcells",
        "",
        "The table below gives each subcell's box as built, and how many the block holds.",
        "",
        "| Cell | Width (um) | Height (um) | Area (um2) | Count |",
        "|---|---:|---:|---:|---:|",
    ]
    for name, (w, h, n) in cells.items():
        out.append(f"| {name} | {w:.2f} | {h:.2f} | {w * h:,.0f} | {n} |")
    out += [
        "",
        f"The subcells' boxes sum to {summed:,.0f} um2, {summed / fp.area:.0%} of the block's box.",
        "",
        "## 4. Area",
        "",
        "The table below sets the block's area against the plan and against the specification's area row.",
        "",
        "| Figure | Value (um2) | Bound (um2) | Margin |",
        "|---|---:|---:|---:|",
        f"| box of the floorplan, {fp.width:.2f} x {fp.height:.2f} um | {fp.area:,.0f} | {fl.LIMIT_UM2:,.0f} | "
        f"{1 - fp.area / fl.LIMIT_UM2:.1%} |",
        f"| {block.CELL}.area_um2 of the run | {area:,.0f} | {AREA_ROW_UM2:,.0f} | {1 - area / AREA_ROW_UM2:.1%} |",
        "",
        "## 5. Sign-off items",
        "",
        f"The table below gives the layout items of run {run}.",
        "",
        "| Item | Verdict | Detail |",
        "|---|---|---|",
    ]
    for name in ITEMS:
        status, detail = items[name]
        out.append(f"| {name} | {status} | {detail} |")
    if wiring is not None:
        out += ["", f"The extracted wiring capacitance of the block is {wiring:,.0f} fF."]
    out += [
        "",
        "## 6. Guard rings",
        "",
        "The guard-ring rule check ran on the GDS of the same build, as the document Guard-ring rule check "
        f"describes in section 1. It found {verdict.group(1)} rings enclosing {verdict.group(2)} MOS gates, every "
        "ring one closed and contacted loop tied to its rail and declared by its cell's writer, and it passed.",
        "",
        f"The fault {FAULT} of signoff/flf3.toml opens a 1 um gap in the top side of the first guard ring of "
        "ota_do, so that each of the three ota_do of flf3 has an open ring, and rebuilds the layout. "
        f"In run {run} the fault was {'caught' if items[FAULT][0] == 'pass' else 'not caught'}, "
        f"{items[FAULT][1]}.",
        "",
    ]
    return "\n".join(out)


def _write(args: argparse.Namespace) -> str:
    items, figures = signoff(args.folder)
    fp, _, _ = block.floorplan(LAYOUT)
    rings = rule_lines()
    picture()
    REPORT.write_text(text(fp, items, figures, rings, args.run, args.commit))
    return str(REPORT.relative_to(ROOT))


def main(argv: list[str] | None = None) -> int:
    return command.main("errflf.report.flf3_layout", command.add_run, _write, (ReportError, fl.FloorplanError), argv)


if __name__ == "__main__":
    sys.exit(main())
