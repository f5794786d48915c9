# -----------------------------------------------------------------------------
# rules.py  Guard-ring rule check on a cell's GDS
# -----------------------------------------------------------------------------
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

ROOT = Path(__file__).resolve().parents[2]

# ---- Layers of the sky130 GDS -----------------------------------------------

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li1":   (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via1":  (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "met4":  (71, 20),
    "via4":  (71, 44),
    "met5":  (72, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "capm":  (89, 44),
}

LABELS = {
    "li1":  (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

# lower conductor, cut, upper conductor
STACK = (
    ("tap",  "licon", "li1"),
    ("li1",  "mcon",  "met1"),
    ("met1", "via1",  "met2"),
    ("met2", "via2",  "met3"),
    ("met3", "via3m3", "met4"),
    ("met4", "via4",  "met5"),
)

# ---- Limits -----------------------------------------------------------------

# cut size plus least spacing
PITCH_UM = {
    "licon": 0.34,
    "mcon":  0.36,
}
TOLERANCE_UM  = 0.01       # declared box and width against the drawing
EXIT_FAIL     = 1
EXIT_NO_CHECK = 2

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class CheckError(RuntimeError):
    """The check cannot run on its inputs."""


# ---- Declaration ------------------------------------------------------------

@dataclass(frozen=True)
class Declared:
    kind:  str
    rail:  str
    box:   tuple[float, float, float, float]
    width: float


def _number(value: object, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where}: {value!r} is not a finite number")
    return float(value)


def read_declaration(path: Path) -> tuple[str, list[Declared], bool]:
    """Cell name, rings and whether the cell draws MOS gates, from a CELL.rings.json, refused
    unless every field parses. A declaration without mos declares a cell with gates."""
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"{path} is not JSON: {error}") from error

    if not isinstance(data, dict) or set(data) not in ({"cell", "rings"}, {"cell", "rings", "mos"}):
        raise CheckError(f"{path}: expected an object of cell and rings, and mos where it is given")
    mos = data.get("mos", True)
    if not isinstance(mos, bool):
        raise CheckError(f"{path}: mos {mos!r} is neither true nor false")
    cell = data["cell"]
    if not isinstance(cell, str) or not _NAME.match(cell):
        raise CheckError(f"{path}: cell {cell!r} is not a plain name")
    if not isinstance(data["rings"], list):
        raise CheckError(f"{path}: rings is not a list")

    rings = []
    for number, ring in enumerate(data["rings"]):
        where = f"{path}: ring {number}"
        if not isinstance(ring, dict) or set(ring) != {"kind", "rail", "box", "width"}:
            raise CheckError(f"{where}: expected kind, rail, box and width")
        if ring["kind"] not in ("p", "n"):
            raise CheckError(f"{where}: kind {ring['kind']!r} is neither p nor n")
        if not isinstance(ring["rail"], str) or not _NAME.match(ring["rail"]):
            raise CheckError(f"{where}: rail {ring['rail']!r} is not a plain name")
        if not isinstance(ring["box"], list) or len(ring["box"]) != 4:
            raise CheckError(f"{where}: box is not four numbers")
        x1, y1, x2, y2 = (_number(v, where) for v in ring["box"])
        width = _number(ring["width"], where)
        if not (x2 > x1 and y2 > y1) or width <= 0 or 2 * width >= min(x2 - x1, y2 - y1):
            raise CheckError(f"{where}: box {ring['box']} and width {width} make no ring")
        rings.append(Declared(ring["kind"], ring["rail"], (x1, y1, x2, y2), width))
    return cell, rings, mos


# ---- Drawing ----------------------------------------------------------------

@dataclass
class Drawing:
    """Flat regions and labels of one cell, in database units."""
    cell:    str
    dbu:     float
    regions: dict[str, db.Region]
    labels:  dict[str, db.Texts]
    layout:  db.Layout                  # the regions and labels read it lazily

    def um(self, value: float) -> float:
        return value * self.dbu

    def box_um(self, box: db.Box) -> tuple[float, float, float, float]:
        return tuple(round(v * self.dbu, 6) for v in (box.left, box.bottom, box.right, box.top))


def read_gds(path: Path, cell: str | None) -> Drawing:
    """The named cell, or the only top cell, flattened through every instance."""
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable GDS: {error}") from error

    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} holds {len(tops)} top cells and no declaration names one")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path} holds no cell {cell}")
    if top.bbox().empty():
        raise CheckError(f"{path}: cell {top.name} is empty")

    def shapes(spec: tuple[int, int]) -> db.RecursiveShapeIterator:
        return top.begin_shapes_rec(layout.layer(*spec))

    regions = {name: db.Region(shapes(spec)).merged() for name, spec in LAYERS.items()}

    # A via3 on a MiM top plate joins the plate to metal4, not the bottom plate's metal3.
    regions["via3m3"] = regions["via3"] - regions["capm"]
    labels  = {name: db.Texts(shapes(spec)) for name, spec in LABELS.items()}
    return Drawing(top.name, layout.dbu, regions, labels, layout)


# ---- Contact gap ------------------------------------------------------------

def largest_gap(cuts: list[db.Box], outer: db.Box, width: int) -> float:
    """Longest stretch of a frame's centreline between neighbouring cuts, in dbu.

    The centreline is the loop midway between the frame's outer and inner edges. Each
    cut covers the centreline along its own length on its side. A cut whose centre lies
    in a corner square covers the centreline across the whole square, as Magic fills
    each corner square apart from its sides and leaves up to 0.43 um between the
    corner's cut and the first cut of a side. The gap is the longest uncovered stretch
    round the loop. find_rings fails a gap wider than the pitch of its cut, the cut's
    size plus its least spacing in PITCH_UM, so cuts at the least spacing pass and one
    missing cut, which leaves a pitch plus a spacing, fails.
    """
    half = width / 2
    x1, y1 = outer.left + half, outer.bottom + half
    x2, y2 = outer.right - half, outer.top - half
    across, up = x2 - x1, y2 - y1
    loop = 2 * (across + up)
    corner = {(0, 0): 0.0, (1, 0): across, (1, 1): across + up, (0, 1): 2 * across + up}

    spans = []
    for cut in cuts:
        cx, cy = cut.center().x, cut.center().y
        side_x = 0 if cx < outer.left + width else 1 if cx > outer.right - width else None
        side_y = 0 if cy < outer.bottom + width else 1 if cy > outer.top - width else None
        if side_x is not None and side_y is not None:
            s = corner[(side_x, side_y)]
            spans.append((s - half, s + half))
        elif side_y == 0:
            spans.append((cut.left - x1, cut.right - x1))
        elif side_x == 1:
            spans.append((across + cut.bottom - y1, across + cut.top - y1))
        elif side_y == 1:
            spans.append((across + up + x2 - cut.right, across + up + x2 - cut.left))
        elif side_x == 0:
            spans.append((2 * across + up + y2 - cut.top, 2 * across + up + y2 - cut.bottom))
    if not spans:
        return loop

    spans.sort()
    gaps = []
    reach = spans[0][1]
    for start, end in spans[1:]:
        gaps.append(start - reach)
        reach = max(reach, end)
    gaps.append(spans[0][0] + loop - reach)
    return max(0.0, *gaps)


# ---- Rings found ------------------------------------------------------------

@dataclass
class Ring:
    kind:     str                      # p, n, or ? for a tap under no single implant
    outer:    db.Box
    region:   db.Region
    hole:     db.Region | None         # inside of a closed rectangular frame
    width:    int | None
    contacts: dict[str, int] = field(default_factory=dict)
    gaps:     dict[str, float] = field(default_factory=dict)
    rails:    list[str] = field(default_factory=list)
    gates:    int = 0
    faults:   list[str] = field(default_factory=list)
    declared: Declared | None = None


def _frame(polygon: db.Polygon) -> tuple[db.Region | None, int | None]:
    """Inside and width of a rectangular frame of one width, or None for another shape."""
    if polygon.holes() != 1:
        return None, None
    outer = db.Polygon(list(polygon.each_point_hull()))
    inner = db.Polygon(list(polygon.each_point_hole(0)))
    if not (outer.is_box() and inner.is_box()):
        return None, None
    o, i = outer.bbox(), inner.bbox()
    widths = {i.left - o.left, o.right - i.right, i.bottom - o.bottom, o.top - i.top}
    if len(widths) != 1:
        return None, None
    return db.Region(inner), widths.pop()


def find_rings(d: Drawing) -> list[Ring]:
    r = d.regions
    rings = []
    nets: list[tuple[db.Region, set[str]]] = []
    for polygon in r["tap"].each():
        region = db.Region(polygon)
        if (region - r["psdm"]).is_empty():
            kind = "p"
        elif (region - r["nsdm"]).is_empty():
            kind = "n"
        else:
            kind = "?"
        hole, width = _frame(polygon)
        ring = Ring(kind, polygon.bbox(), region, hole, width)

        # shape, implant and well
        if polygon.holes() != 1:
            ring.faults.append("not one closed loop")
        elif hole is None:
            ring.faults.append("not a rectangular frame of one width")
        if kind == "?":
            ring.faults.append("tap under neither psdm nor nsdm alone")
        elif kind == "p" and not region.interacting(r["nwell"]).is_empty():
            ring.faults.append("p+ ring over an n-well")
        elif kind == "n" and region.inside(r["nwell"]).is_empty():
            ring.faults.append("n+ ring outside an n-well")

        # contacts
        licon = r["licon"].inside(region).inside(r["li1"])
        mcon  = r["mcon"].inside(region).inside(r["li1"]).inside(r["met1"])
        for name, cuts in (("licon", licon), ("mcon", mcon)):
            ring.contacts[name] = cuts.count()
            if hole is not None:
                gap = d.um(largest_gap([c.bbox() for c in cuts.each()], ring.outer, width))
                ring.gaps[name] = gap
                if gap > PITCH_UM[name] + 1e-9:
                    ring.faults.append(f"{name} gap {gap:.3f} over its {PITCH_UM[name]:.2f} pitch")

        # rail, from the net of an earlier ring where they share metal1
        metal1 = r["met1"].interacting(mcon)
        if metal1.is_empty():
            ring.faults.append("no metal1 contacted to the ring")
        else:
            known = next((names for net, names in nets if not net.interacting(metal1).is_empty()), None)
            if known is None:
                net, known = joined(d, "met1", metal1)
                nets.append((net, known))
            ring.rails = sorted(known)
        rings.append(ring)
    return rings


def joined(d: Drawing, layer: str, start: db.Region) -> tuple[db.Region, set[str]]:
    """The metal1 of the net that `start` belongs to, and the labels on that net."""
    r = d.regions
    net = {name: db.Region() for name in {low for low, _, _ in STACK} | {up for _, _, up in STACK}}
    net[layer] = r[layer].interacting(start)
    grown = True
    while grown:
        grown = False
        for low, cut, up in STACK:
            cuts = r[cut].overlapping(net[low]) + r[cut].overlapping(net[up])
            for side in (low, up):
                joined = r[side].overlapping(cuts) + net[side]
                joined.merge()
                if joined.count() != net[side].count():
                    net[side] = joined
                    grown = True
    found = set()
    for name, texts in d.labels.items():
        found |= {t.string for t in texts.interacting(net[name]).each()}
    return net["met1"], found


# ---- Gates ------------------------------------------------------------------

@dataclass
class Gate:
    kind:  str                  # nmos, pmos, or ? for a gate across an n-well edge
    box:   db.Box
    rings: int = 0


def find_gates(d: Drawing, rings: list[Ring]) -> list[Gate]:
    """Every poly over diff, with the rings of the right kind that enclose it."""
    r = d.regions
    gates = []
    for polygon in (r["poly"] & r["diff"]).each():
        region = db.Region(polygon)
        wells = r["nwell"].interacting(region)
        if wells.is_empty():
            kind = "nmos"
        elif region.inside(r["nwell"]).count() == 1:
            kind = "pmos"
        else:
            kind = "?"
        gate = Gate(kind, polygon.bbox())
        for ring in rings:
            if ring.hole is None or region.inside(ring.hole).is_empty():
                continue
            if kind == "nmos" and ring.kind == "p":
                fits = True
            elif kind == "pmos" and ring.kind == "n":
                fits = not ring.region.inside(wells).is_empty()
            else:
                fits = False
            if fits:
                gate.rings += 1
                ring.gates += 1
        gates.append(gate)
    return gates


# ---- Declared against found -------------------------------------------------

def _near(a: tuple[float, ...], b: tuple[float, ...]) -> bool:
    return all(abs(x - y) <= TOLERANCE_UM + 1e-9 for x, y in zip(a, b))


def compare(d: Drawing, rings: list[Ring], declared: list[Declared]) -> list[Declared]:
    """Pair each declared ring with the ring drawn at its box, and return those not drawn."""
    missing = []
    free = list(rings)
    for want in declared:
        match = next((g for g in free if _near(d.box_um(g.outer), want.box)), None)
        if match is None:
            missing.append(want)
            continue
        free.remove(match)
        match.declared = want
        if match.kind != want.kind:
            match.faults.append(f"declared {want.kind}")
        if match.width is not None and abs(d.um(match.width) - want.width) > TOLERANCE_UM + 1e-9:
            match.faults.append(f"declared width {want.width:g}")
        if want.rail not in match.rails:
            match.faults.append(f"not tied to {want.rail}")
        others = [n for n in match.rails if n != want.rail]
        if others:
            match.faults.append(f"shorted to {'+'.join(others)}")
    for ring in free:
        ring.faults.append("not declared")
    return missing


# ---- Report -----------------------------------------------------------------

def count(number: int, noun: str) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _box_text(box: tuple[float, float, float, float]) -> str:
    return "(" + ", ".join(f"{v:.3f}" for v in box) + ")"


def ring_line(cell: str, d: Drawing, ring: Ring) -> str:
    rail = "+".join(ring.rails) or "none"
    contacts = "  ".join(
        f"{name} {ring.contacts[name]:>4} gap {ring.gaps[name]:.3f}" if name in ring.gaps
        else f"{name} {ring.contacts[name]:>4} gap -"
        for name in PITCH_UM)
    verdict = "FAIL " + ", ".join(ring.faults) if ring.faults else "pass"
    return (f"{cell:<10} {ring.kind}  {_box_text(d.box_um(ring.outer)):<40} {rail:<4}  gates {ring.gates:>3}  "
            f"{contacts}  {verdict}")


def check(gds: Path, rings_path: Path | None) -> tuple[list[str], bool]:
    """Report lines and whether every ring and gate passes; CheckError if it cannot run."""
    if db is None:
        raise CheckError(f"the klayout module is missing under {sys.executable}")
    cell, declared, mos = read_declaration(rings_path) if rings_path is not None else (None, [], True)
    d = read_gds(gds, cell)
    cell = d.cell

    rings = find_rings(d)
    gates = find_gates(d, rings)
    if declared and not gates and mos:
        raise CheckError(f"{gds}: the declaration lists {count(len(declared), 'ring')} and the GDS holds no MOS gate")
    missing = compare(d, rings, declared)

    lines = [ring_line(cell, d, ring) for ring in sorted(rings, key=lambda g: (g.outer.bottom, g.outer.left))]
    for want in missing:
        lines.append(f"{cell:<10} {want.kind}  {_box_text(want.box):<40} {want.rail:<4}  "
                     f"FAIL declared, not drawn")
    bad_gates = [g for g in gates if not g.rings]
    for gate in bad_gates:
        where = {"nmos": "outside every p+ ring", "pmos": "outside every n+ ring in its n-well",
                 "?": "across an n-well edge"}[gate.kind]
        lines.append(f"{cell:<10} gate {gate.kind:<4} {_box_text(d.box_um(gate.box))}  FAIL {where}")
    if rings_path is None and gates:
        lines.append(f"{cell:<10} FAIL {count(len(gates), 'MOS gate')} and no declaration of rings")
    if not mos and gates:
        lines.append(f"{cell:<10} FAIL {count(len(gates), 'MOS gate')} in a cell declared without them")

    faults = sum(1 for g in rings if g.faults) + len(missing) + len(bad_gates) + (rings_path is None and bool(gates)) \
        + (not mos and bool(gates))
    verdict = f"FAIL, {count(faults, 'fault')}" if faults else "pass"
    lines.append(f"{cell}: {count(len(rings), 'ring')}, {count(len(gates), 'gate')}, {verdict}")
    return lines, not faults


# ---- Runs -------------------------------------------------------------------

def run(gds: Path, rings_path: Path | None, limit_s: int = 600) -> tuple[int, str]:
    """Exit code and output of the check under $PYTHON_EXE, the Python with klayout."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise CheckError("PYTHON_EXE is not set: the rule check runs under a Python with the klayout module")
    if shutil.which(exe) is None:
        raise CheckError(f"PYTHON_EXE {exe} is not an executable")
    args = [exe, "-m", "errflf.layout.rules", str(gds)] + ([str(rings_path)] if rings_path is not None else [])
    path = os.pathsep.join(p for p in (str(ROOT), os.environ.get("PYTHONPATH", "")) if p)
    try:
        done = subprocess.run(args, cwd=ROOT, env={**os.environ, "PYTHONPATH": path}, capture_output=True, text=True,
                              timeout=limit_s, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise CheckError(f"the check on {gds} ran past {limit_s} s") from error
    return done.returncode, done.stdout + done.stderr


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2) or any(a.startswith("-") for a in args):
        print("usage: python -m errflf.layout.rules CELL.gds [CELL.rings.json]", file=sys.stderr)
        return EXIT_NO_CHECK
    gds = Path(args[0])
    try:
        lines, passed = check(gds, Path(args[1]) if len(args) == 2 else None)
    except CheckError as error:
        print(f"{gds.stem}: cannot check, {error}")
        return EXIT_NO_CHECK
    print("\n".join(lines))
    return 0 if passed else EXIT_FAIL


if __name__ == "__main__":
    sys.exit(main())
