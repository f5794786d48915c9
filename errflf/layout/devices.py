# -----------------------------------------------------------------------------
# devices.py  Generated device variants and their terminals
# -----------------------------------------------------------------------------
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from errflf.layout import magfile
from errflf.layout import run as magic_run
from errflf.layout.magic import PROCS, banner, params

# ---- Generator settings -----------------------------------------------------

# Put the gate contact on top only, so gates route up and diffusions down.
# Ask for no vias, as the generator covers only long contacts with metal1.
FINGER = {
    "nf":         1,
    "m":          1,
    "guard":      0,
    "topc":       1,
    "botc":       0,
    "full_metal": 0,
    "viasrc":     0,
    "viadrn":     0,
    "viagate":    0,
}

RESISTOR = {
    "m":          1,
    "nx":         1,
    "guard":      0,
    "full_metal": 0,
    "vias":       0,
}


# ---- Variants and terminals -------------------------------------------------

@dataclass(frozen=True)
class Variant:
    gencell: str
    w: float
    l: float

    @property
    def is_resistor(self) -> bool:
        return "__res_" in self.gencell

    @property
    def params(self) -> dict[str, float | int]:
        return {"w": self.w, "l": self.l, **(RESISTOR if self.is_resistor else FINGER)}

    @property
    def key(self) -> str:
        return f"{self.gencell}_w{self.w:g}_l{self.l:g}".replace(".", "p")


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def xc(self) -> float:
        return (self.x1 + self.x2) / 2


@dataclass(frozen=True)
class Geometry:
    """Terminals relative to the lower-left corner of the bounding box (um)."""
    cell: str
    width: float
    height: float
    left: Rect              # left diffusion contact, or a resistor's bottom contact
    right: Rect | None      # right diffusion contact, none for a resistor
    gate: Rect              # top poly contact, or a resistor's top contact
    channel: Rect           # channel, or the resistor body


def _resistor(cell: magfile.MagCell) -> Geometry:
    x0, y0, x1, y1 = cell.bbox
    body, ends = cell.rects.get("xpolyres"), cell.rects.get("xpolycontact")
    if body is None or ends is None or len(body) != 1 or len(ends) != 2:
        raise ValueError(f"{cell.name}: expected one resistor body and two end contacts")
    lo, hi = sorted(ends.tolist(), key=lambda r: r[1])

    def rel(r) -> Rect:
        return Rect(r[0] - x0, r[1] - y0, r[2] - x0, r[3] - y0)

    return Geometry(cell.name, round(x1 - x0, 4), round(y1 - y0, 4), rel(lo), None, rel(hi), rel(body[0]))


def _terminals(cell: magfile.MagCell) -> Geometry:
    if "xpolyres" in cell.rects:
        return _resistor(cell)
    x0, y0, x1, y1 = cell.bbox

    # channel
    chan_layers = [k for k in ("nmos", "pmos", "nmoslvt", "pmoslvt") if k in cell.rects]
    if len(chan_layers) != 1 or len(cell.rects[chan_layers[0]]) != 1:
        raise ValueError(f"{cell.name}: expected one channel, found {chan_layers}")
    c = cell.rects[chan_layers[0]][0]

    # contacts either side and above
    diffc = cell.rects.get("ndiffc", cell.rects.get("pdiffc"))
    polyc = cell.rects.get("polycont")
    if diffc is None or polyc is None:
        raise ValueError(f"{cell.name}: no diffusion or poly contacts")
    left = [r for r in diffc if r[2] <= c[0]]
    right = [r for r in diffc if r[0] >= c[2]]
    gate = [r for r in polyc if r[1] >= c[3]]
    if len(left) != 1 or len(right) != 1 or len(gate) != 1:
        raise ValueError(f"{cell.name}: terminals not found (left {len(left)}, right {len(right)}, gate {len(gate)})")

    def rel(r) -> Rect:
        return Rect(r[0] - x0, r[1] - y0, r[2] - x0, r[3] - y0)

    return Geometry(cell.name, round(x1 - x0, 4), round(y1 - y0, 4), rel(left[0]), rel(right[0]), rel(gate[0]),
                    Rect(c[0] - x0, c[1] - y0, c[2] - x0, c[3] - y0))


# ---- Generation -------------------------------------------------------------

def generate(variants: list[Variant], folder: Path) -> dict[Variant, Geometry]:
    """Generate each variant once in Magic and read its terminals back."""
    unique = list(dict.fromkeys(variants))
    lines = banner("devices.tcl", "Generated device variants")
    lines += ["drc off", "units microns", "snap internal", PROCS.strip()]
    for v in unique:
        lines.append(f'puts "VARIANT {v.key} [devcell {v.gencell} {params(v.params)}]"')
    lines += ["writeall force", "quit -noprompt"]
    script = folder / "devices.tcl"
    folder.mkdir(parents=True, exist_ok=True)
    script.write_text("\n".join(lines) + "\n")

    out = magic_run.run(script, folder)
    names = dict(re.findall(r"^VARIANT (\S+) (\S+)$", out, re.M))
    found = {}
    for v in unique:
        if v.key not in names:
            raise RuntimeError(f"magic generated no cell for {v.key}")
        found[v] = _terminals(magfile.read(folder / f"{names[v.key]}.mag"))
    return found
