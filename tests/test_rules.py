# -----------------------------------------------------------------------------
# test_rules.py  Guard-ring rule check on drawn cases and built cells
# -----------------------------------------------------------------------------
from __future__ import annotations

import functools
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from errflf.cells import CELLS
from errflf.layout import rules

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "rules"
BUILT  = ROOT / "build" / "layout"
GRID   = 0.005

# ---- Drawing ----------------------------------------------------------------

RING_W  = 0.6
CUT     = 0.17
PITCH   = {"licon": 0.34, "mcon": 0.36}
IMPLANT = 0.125     # psdm or nsdm beyond its tap or diff
NWELL   = 0.3       # n-well beyond the n+ ring
BOX     = (0.0, 0.0, 6.0, 5.0)
SLOT    = (2.7, 3.3)                 # open ring, x span cut from the top side

GDS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "label": (70, 5),
}

# Write each GDS under $PYTHON_EXE, which has klayout, from a JSON list of cells.
BUILDER = r"""
import json, sys
import klayout.db as db

for path, cells in json.load(sys.stdin).items():
    layout = db.Layout()
    layout.dbu = 0.001
    made = {name: layout.create_cell(name) for name in cells}
    for name, body in cells.items():
        cell = made[name]
        for (layer, datatype), x1, y1, x2, y2 in body["boxes"]:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
        for (layer, datatype), text, x, y in body["texts"]:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
        for child, x, y, mirrored in body["instances"]:
            turn = db.DTrans.M0 if mirrored else db.DTrans.R0
            cell.insert(db.DCellInstArray(made[child].cell_index(), db.DTrans(turn, x, y)))
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(path, options)
"""


def snap(value: float) -> float:
    return round(round(value / GRID) * GRID, 3)


def frame(box: tuple[float, ...], width: float, inset: float) -> list[tuple[float, ...]]:
    """Four strips of a ring, each inset from both edges, as the guard_ring proc draws them."""
    x1, y1, x2, y2 = box
    a, b, c, e = x1 + inset, y1 + inset, x2 - inset, y2 - inset
    t = width - 2 * inset
    return [(a, b, c, b + t), (a, e - t, c, e), (a, b, a + t, e), (c - t, b, c, e)]


def grow(box: tuple[float, ...], by: float) -> tuple[float, ...]:
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def side_starts(length: float, pitch: float, gap: float | None = None, lead: float | None = None) -> list[float]:
    """Cut offsets along one side, centred, or from `lead` on, with one clear gap widened
    to `gap` in the middle."""
    extra = 0.0 if gap is None else gap - (pitch - CUT)
    count = int((length - CUT - extra - (lead or 0.0)) / pitch + 1e-9) + 1
    start = lead if lead is not None else snap((length - CUT - extra - (count - 1) * pitch) / 2)
    return [snap(start + i * pitch + (extra if i >= count // 2 else 0.0)) for i in range(count)]


def ring_cuts(box: tuple[float, ...], pitch: float, gap: float | None = None, skip: str | None = None,
              lead: float | None = None) -> list[tuple[float, ...]]:
    """One cut in each corner square and each side filled at `pitch`. The bottom side may
    have its middle gap widened to `gap`, the bottom side's middle cut or the lower left
    corner's cut may be skipped, and the left side's cuts may start `lead` past its corner."""
    x1, y1, x2, y2 = box
    lo, hi = (RING_W - CUT) / 2, (RING_W + CUT) / 2
    cuts = [(x + lo, y + lo, x + hi, y + hi) for x in (x1, x2 - RING_W) for y in (y1, y2 - RING_W)]
    if skip == "corner":
        del cuts[0]

    bottom = side_starts(x2 - x1 - 2 * RING_W, pitch, gap)
    if skip == "side":
        del bottom[len(bottom) // 2]
    for s in bottom:
        cuts.append((x1 + RING_W + s, y1 + lo, x1 + RING_W + s + CUT, y1 + hi))
    for s in side_starts(x2 - x1 - 2 * RING_W, pitch):
        cuts.append((x1 + RING_W + s, y2 - hi, x1 + RING_W + s + CUT, y2 - lo))
    for s in side_starts(y2 - y1 - 2 * RING_W, pitch, lead=lead):
        cuts.append((x1 + lo, y1 + RING_W + s, x1 + hi, y1 + RING_W + s + CUT))
    for s in side_starts(y2 - y1 - 2 * RING_W, pitch):
        cuts.append((x2 - hi, y1 + RING_W + s, x2 - lo, y1 + RING_W + s + CUT))
    return [tuple(snap(v) for v in c) for c in cuts]


def outside_slot(strips: list[tuple[float, ...]]) -> list[tuple[float, ...]]:
    """The strips with SLOT cut from the top side, and any cut in the slot dropped."""
    a, b = SLOT
    kept = []
    for x1, y1, x2, y2 in strips:
        if y1 < BOX[3] - RING_W - 1e-9:
            kept.append((x1, y1, x2, y2))
        elif x2 <= a or x1 >= b:
            kept.append((x1, y1, x2, y2))
        elif x2 - x1 > b - a:
            kept += [(x1, y1, a, y2), (b, y1, x2, y2)]
    return kept


def ring(kind: str, box: tuple[float, ...] = BOX, licon: dict | None = None, mcon: dict | None = None,
         slot: bool = False, well: bool = True) -> list[tuple]:
    """Tap, implant, li1, metal1 and contacts of a guard ring, each contact array drawn by
    ring_cuts with the arguments in `licon` or `mcon`."""
    cut = outside_slot if slot else list
    implant = frame(grow(box, IMPLANT), RING_W + 2 * IMPLANT, 0.0)
    shapes = [("tap", *s) for s in cut(frame(box, RING_W, 0.0))]
    shapes += [("psdm" if kind == "p" else "nsdm", *s) for s in cut(implant)]
    shapes += [("li1", *s) for s in cut(frame(box, RING_W, 0.04))]
    shapes += [("met1", *s) for s in cut(frame(box, RING_W, 0.11))]
    shapes += [("licon", *s) for s in cut(ring_cuts(box, PITCH["licon"], **(licon or {})))]
    shapes += [("mcon", *s) for s in cut(ring_cuts(box, PITCH["mcon"], **(mcon or {})))]
    if kind == "n" and well:
        shapes.append(("nwell", *grow(box, NWELL)))
    return shapes


def tie(box: tuple[float, ...] = BOX, via1: bool = True) -> list[tuple]:
    """via1 in the ring's lower right corner onto a metal2 track to a metal3 spine."""
    x2, y1 = box[2], box[1]
    spine = x2 + 1.5
    shapes = [("met2", x2 - 0.5, y1 + 0.14, spine + 0.3, y1 + 0.46),
              ("via2", spine - 0.1, y1 + 0.2, spine + 0.1, y1 + 0.4),
              ("met3", spine - 0.2, y1 - 0.1, spine + 0.2, box[3])]
    if via1:
        shapes.append(("via1", x2 - 0.375, y1 + 0.225, x2 - 0.225, y1 + 0.375))
    return shapes


def mos(kind: str, x: float = 2.0, y: float = 1.6) -> list[tuple]:
    """One transistor of 2 um by 0.3 um whose diff has its lower left corner at (x, y)."""
    diff = (x, y, x + 2.0, y + 1.8)
    shapes = [("diff", *diff), ("poly", x + 0.85, y - 0.3, x + 1.15, y + 2.1),
              ("nsdm" if kind == "nmos" else "psdm", *grow(diff, IMPLANT))]
    if kind == "pmos":
        shapes.append(("nwell", *grow(diff, 0.3)))
    return shapes


def cell(shapes: list[tuple], labels: tuple[tuple[str, float, float], ...] = (),
         instances: tuple[tuple[str, float, float, bool], ...] = ()) -> dict:
    return {"boxes": [[GDS[s[0]], *(snap(v) for v in s[1:])] for s in shapes],
            "texts": [[GDS["label"], text, x, y] for text, x, y in labels],
            "instances": [list(i) for i in instances]}


def label(rail: str, box: tuple[float, ...] = BOX) -> tuple[tuple[str, float, float], ...]:
    return ((rail, box[2] + 1.5, box[3] - 0.4),)


def declared(name: str, *rings_: tuple[str, str, tuple[float, ...]]) -> dict:
    return {"cell": name, "rings": [{"kind": k, "rail": r, "box": list(b), "width": RING_W} for k, r, b in rings_]}


# ---- Cases ------------------------------------------------------------------

NMOS   = ring("p") + tie() + mos("nmos")
PMOS   = ring("n") + tie() + mos("pmos")
MIRROR = (BOX[0], 12.0 - BOX[3], BOX[2], 12.0 - BOX[1])

# name, cells of the GDS with the top cell first, declaration, exit code, fragments of one output line
CASES_DRAWN = {
    "closed":        ({"closed": cell(NMOS, label("vss"))},
                      declared("closed", ("p", "vss", BOX)), 0,
                      ("licon   54 gap 0.170", "mcon   52 gap 0.190", "pass")),
    "gap_over":      ({"gap_over": cell(ring("p", licon={"gap": 0.345}) + tie() + mos("nmos"), label("vss"))},
                      declared("gap_over", ("p", "vss", BOX)), 1,
                      ("licon   54 gap 0.345", "FAIL licon gap 0.345 over its 0.34 pitch")),
    "gap_under":     ({"gap_under": cell(ring("p", licon={"gap": 0.335}) + tie() + mos("nmos"), label("vss"))},
                      declared("gap_under", ("p", "vss", BOX)), 0, ("licon   54 gap 0.335", "pass")),
    "contact_gone":  ({"contact_gone": cell(ring("p", mcon={"skip": "side"}) + tie() + mos("nmos"), label("vss"))},
                      declared("contact_gone", ("p", "vss", BOX)), 1,
                      ("mcon   51 gap 0.550", "FAIL mcon gap 0.550 over its 0.36 pitch")),
    "corner_gone":   ({"corner_gone": cell(ring("p", licon={"skip": "corner"}) + tie() + mos("nmos"), label("vss"))},
                      declared("corner_gone", ("p", "vss", BOX)), 1,
                      ("licon   53 gap 0.820", "FAIL licon gap 0.820 over its 0.34 pitch")),
    "corner_lead":   ({"corner_lead": cell(ring("p", licon={"lead": 0.215}) + tie() + mos("nmos"), label("vss"))},
                      declared("corner_lead", ("p", "vss", BOX)), 0, ("gap 0.215", "pass")),
    "gate_outside":  ({"gate_outside": cell(NMOS + mos("nmos", x=-4.0), label("vss"))},
                      declared("gate_outside", ("p", "vss", BOX)), 1,
                      ("gate nmos (-3.150, 1.600, -2.850, 3.400)", "FAIL outside every p+ ring")),
    "ring_gone":     ({"ring_gone": cell(tie(via1=False) + mos("nmos"), label("vss"))},
                      declared("ring_gone"), 1,
                      ("gate nmos (2.850, 1.600, 3.150, 3.400)", "FAIL outside every p+ ring")),
    "untied":        ({"untied": cell(ring("p") + tie(via1=False) + mos("nmos"), label("vss"))},
                      declared("untied", ("p", "vss", BOX)), 1, (" none ", "FAIL not tied to vss")),
    "open":          ({"open": cell(ring("p", slot=True) + tie() + mos("nmos"), label("vss"))},
                      declared("open", ("p", "vss", BOX)), 1,
                      ("(0.000, 0.000, 6.000, 5.000)", "FAIL not one closed loop")),
    "undrawn":       ({"undrawn": cell(NMOS, label("vss"))},
                      declared("undrawn", ("p", "vss", BOX), ("p", "vss", (10.0, 0.0, 16.0, 5.0))), 1,
                      ("(10.000, 0.000, 16.000, 5.000)", "FAIL declared, not drawn")),
    "wrong_rail":    ({"wrong_rail": cell(NMOS, label("vss"))},
                      declared("wrong_rail", ("p", "vdd", BOX)), 1, ("FAIL not tied to vdd, shorted to vss",)),
    "shorted":       ({"shorted": cell(NMOS, label("vss") + (("out", BOX[2] + 1.5, 2.0),))},
                      declared("shorted", ("p", "vss", BOX)), 1, (" out+vss ", "FAIL shorted to out")),
    "pmos":          ({"pmos": cell(PMOS, label("vdd"))},
                      declared("pmos", ("n", "vdd", BOX)), 0, ("pmos       n ", " vdd ", "gates   1", "pass")),
    "pmos_well":     ({"pmos_well": cell(ring("n", well=False) + tie() + mos("pmos"), label("vdd"))},
                      declared("pmos_well", ("n", "vdd", BOX)), 1,
                      ("gates   0", "FAIL n+ ring outside an n-well")),
    "mirrored":      ({"mirrored": cell([], instances=(("closed", 0.0, 0.0, False), ("closed", 0.0, 12.0, True))),
                       "closed": cell(NMOS, label("vss"))},
                      declared("mirrored", ("p", "vss", BOX), ("p", "vss", MIRROR)), 0,
                      ("mirrored: 2 rings, 2 gates, pass",)),
    "mirror_missed": ({"mirror_missed": cell([], instances=(("closed", 0.0, 0.0, False),
                                                              ("closed", 0.0, 12.0, True))),
                       "closed": cell(NMOS, label("vss"))},
                      declared("mirror_missed", ("p", "vss", BOX), ("p", "vss", (0.0, 12.0, 6.0, 17.0))), 1,
                      ("(0.000, 7.000, 6.000, 12.000)", "gates   1", "FAIL not declared")),
    "no_mos":        ({"no_mos": cell([("met3", 0.0, 0.0, 4.0, 4.0)], label("vss", (0.0, 0.0, 4.0, 4.0)))},
                      None, 0, ("no_mos: 0 rings, 0 gates, pass",)),
    "undeclared":    ({"undeclared": cell(NMOS, label("vss"))},
                      None, 1, ("FAIL 1 MOS gate and no declaration of rings",)),
    "no_gates":      ({"no_gates": cell(ring("p") + tie(), label("vss"))},
                      declared("no_gates", ("p", "vss", BOX)), 2,
                      ("cannot check", "the declaration lists 1 ring and the GDS holds no MOS gate")),
    "resistors":     ({"resistors": cell(ring("p") + tie(), label("vss"))},
                      declared("resistors", ("p", "vss", BOX)) | {"mos": False}, 0,
                      ("resistors: 1 ring, 0 gates, pass",)),
    "resistors_open": ({"resistors_open": cell(ring("p", slot=True) + tie(), label("vss"))},
                       declared("resistors_open", ("p", "vss", BOX)) | {"mos": False}, 1,
                       ("FAIL not one closed loop",)),
    "mos_undeclared": ({"mos_undeclared": cell(NMOS, label("vss"))},
                       declared("mos_undeclared", ("p", "vss", BOX)) | {"mos": False}, 1,
                       ("FAIL 1 MOS gate in a cell declared without them",)),
}


def write_cases(folder: Path) -> list[Path]:
    """Every case's GDS, written by klayout under $PYTHON_EXE, and its declaration."""
    folder.mkdir(parents=True, exist_ok=True)
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise RuntimeError("PYTHON_EXE is not set: the cases are written with its klayout module")
    spec = {str(folder / f"{name}.gds"): cells for name, (cells, *_) in CASES_DRAWN.items()}
    subprocess.run([exe, "-c", BUILDER], input=json.dumps(spec), text=True, check=True, timeout=120)
    made = list(map(Path, spec))
    for name, (_, declaration, *_) in CASES_DRAWN.items():
        if declaration is not None:
            path = folder / f"{name}.rings.json"
            path.write_text(json.dumps(declaration, indent=1) + "\n")
            made.append(path)
    return made


@functools.lru_cache(maxsize=1)
def drawn() -> Path:
    """The cases' GDS, written once a session outside the tree, since no GDS is committed."""
    folder = Path(tempfile.mkdtemp(prefix="rules_cases_"))
    write_cases(folder)
    return folder


def case(name: str) -> tuple[Path, Path | None]:
    declaration = CASES / f"{name}.rings.json"
    return drawn() / f"{name}.gds", declaration if declaration.is_file() else None


# ---- Drawn cases ------------------------------------------------------------

def test_declarations_are_current(tmp_path):
    made = [p for p in write_cases(tmp_path) if p.name.endswith(".rings.json")]
    stale = [p.name for p in made if not (CASES / p.name).is_file()
             or (CASES / p.name).read_bytes() != p.read_bytes()]
    extra = sorted({p.name for p in CASES.glob("*.rings.json")} - {p.name for p in made})
    assert (stale, extra) == ([], []), "PYTHONPATH=. python3 tests/test_rules.py writes tests/cases/rules again"


@pytest.mark.parametrize("name", list(CASES_DRAWN))
def test_drawn_case(name):
    _, declaration, code, fragments = CASES_DRAWN[name]
    gds, rings_path = case(name)
    assert (rings_path is None) == (declaration is None)
    found, out = rules.run(gds, rings_path)
    assert found == code, out
    assert any(all(f in line for f in fragments) for line in out.splitlines()), out
    verdict = out.splitlines()[-1]
    assert verdict.endswith(", pass") if code == 0 else ("FAIL" in verdict or "cannot check" in verdict), out


def test_one_line_per_ring_and_a_verdict():
    _, out = rules.run(*case("mirrored"))
    lines = out.splitlines()
    assert len(lines) == 3
    assert all(line.startswith("mirrored ") and line.endswith("  pass") for line in lines[:2])
    assert lines[0].split()[1:7] == ["p", "(0.000,", "0.000,", "6.000,", "5.000)", "vss"]


def test_ring_gone_from_drawing_and_declaration_leaves_its_gate_outside():
    _, out = rules.run(*case("ring_gone"))
    assert out.splitlines()[-1] == "ring_gone: 0 rings, 1 gate, FAIL, 1 fault"


# ---- Inputs that cannot be checked ------------------------------------------

def test_missing_gds_fails(tmp_path):
    code, out = rules.run(tmp_path / "closed.gds", CASES / "closed.rings.json")
    assert code == rules.EXIT_NO_CHECK and "cannot check" in out and "is missing" in out


@pytest.mark.parametrize("cut", [0, 7, 300])
def test_garbled_gds_fails(tmp_path, cut):
    path = tmp_path / "closed.gds"
    path.write_bytes((drawn() / "closed.gds").read_bytes()[:cut] + (b"\x00\x07garbled" if cut else b""))
    code, out = rules.run(path, CASES / "closed.rings.json")
    assert code == rules.EXIT_NO_CHECK and "is not a readable GDS" in out, out


def test_missing_declaration_fails(tmp_path):
    code, out = rules.run(drawn() / "closed.gds", tmp_path / "closed.rings.json")
    assert code == rules.EXIT_NO_CHECK and "is missing" in out


@pytest.mark.parametrize("text, why", [
    ('{"cell": "closed", "rings": [{"kind": "p"', "is not JSON"),
    ('{"cell": "closed", "rings": [{"kind": "p", "rail": "vss", "box": [0, 0, 6], "width": 0.6}]}',
     "box is not four numbers"),
    ('{"cell": "closed", "rings": [{"kind": "x", "rail": "vss", "box": [0, 0, 6, 5], "width": 0.6}]}',
     "is neither p nor n"),
    ('{"cell": "closed", "rings": [{"kind": "p", "rail": "vss", "box": [0, 0, 6, 5], "width": NaN}]}',
     "is not a finite number"),
    ('{"cell": "closed", "rings": [], "pitch": 1}', "expected an object of cell and rings"),
    ('{"cell": "other", "rings": []}', "holds no cell other"),
    ('{"cell": "closed", "rings": [], "mos": "no"}', "mos 'no' is neither true nor false"),
])
def test_garbled_declaration_fails(tmp_path, text, why):
    path = tmp_path / "closed.rings.json"
    path.write_text(text)
    code, out = rules.run(drawn() / "closed.gds", path)
    assert code == rules.EXIT_NO_CHECK and why in out, out


def test_missing_python_exe_fails(monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(rules.CheckError, match="PYTHON_EXE is not set"):
        rules.run(*case("closed"))
    monkeypatch.setenv("PYTHON_EXE", "/nonexistent/python3")
    with pytest.raises(rules.CheckError, match="is not an executable"):
        rules.run(*case("closed"))


def test_missing_klayout_fails(tmp_path, monkeypatch):
    # Start Python without its site folders, where klayout lies.
    python = tmp_path / "python3"
    python.write_text(f'#!/bin/sh\nexec "{sys.executable}" -S "$@"\n')
    python.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(python))
    code, out = rules.run(*case("closed"))
    assert code == rules.EXIT_NO_CHECK and "the klayout module is missing" in out, out


def test_check_past_its_time_limit_fails(tmp_path, monkeypatch):
    python = tmp_path / "python3"
    python.write_text("#!/bin/sh\nsleep 5\n")
    python.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(python))
    with pytest.raises(rules.CheckError, match="ran past 1 s"):
        rules.run(*case("closed"), limit_s=1)


# ---- Built cells ------------------------------------------------------------

@pytest.mark.parametrize("name", [n for n, c in CELLS.items() if c.layout])
def test_built_cell_passes(name):
    gds = BUILT / f"{name}.gds"
    if not gds.is_file():
        pytest.skip(f"{gds} is not built; make layout builds it")
    declaration = BUILT / f"{name}.rings.json"
    code, out = rules.run(gds, declaration if declaration.is_file() else None)
    assert code == 0, out
    assert out.splitlines()[-1].endswith(", pass")


if __name__ == "__main__":
    for path in write_cases(CASES):
        if path.name.endswith(".rings.json"):
            print(path.relative_to(ROOT))
