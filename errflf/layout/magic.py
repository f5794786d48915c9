# -----------------------------------------------------------------------------
# magic.py  Magic Tcl writer and its primitive procs
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

GRID_UM = 0.005

# layers and contacts errflf paints
LAYERS = frozenset({
    "nwell", "ndiff", "pdiff", "psubdiff", "nsubdiff", "poly",
    "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont",
    "locali", "viali", "metal1", "via1", "metal2", "via2", "metal3",
    "via3", "metal4", "via4", "metal5", "mimcap", "mimcapcontact",
})

# device generators errflf calls
GENCELLS = frozenset({
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__cap_mim_m3_1",
    "sky130_fd_pr__res_xhigh_po_0p35",
    "sky130_fd_pr__res_xhigh_po_1p41",
})

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
_PORT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?\Z")


# ---- Argument checks --------------------------------------------------------

class LayoutError(ValueError):
    """A primitive was called with an argument that Magic would misread."""


def um(value: float) -> str:
    """Coordinate text in microns, on the 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"coordinate {value!r} is not a number")
    if not math.isfinite(value):
        raise LayoutError(f"coordinate {value!r} is not finite")
    if abs(value) > 10_000:
        raise LayoutError(f"coordinate {value!r} um lies outside any errflf cell")
    steps = round(value / GRID_UM)
    if abs(steps * GRID_UM - value) > 1e-6:
        raise LayoutError(f"coordinate {value!r} um is off the {GRID_UM} um grid")
    return f"{steps * GRID_UM:.3f}"


def snap(value: float) -> float:
    """A value in microns rounded to the nearest grid point."""
    return round(round(value / GRID_UM) * GRID_UM, 3)


def name(text: str, pattern: re.Pattern[str] = _NAME) -> str:
    if not isinstance(text, str) or not pattern.match(text):
        raise LayoutError(f"name {text!r} is not a plain identifier")
    return text


def layer(text: str) -> str:
    if text not in LAYERS:
        raise LayoutError(f"layer {text!r} is not one errflf paints")
    return text


def box(x1: float, y1: float, x2: float, y2: float) -> str:
    if not (x2 > x1 and y2 > y1):
        raise LayoutError(f"box ({x1}, {y1}) to ({x2}, {y2}) is empty or inverted")
    return " ".join(um(v) for v in (x1, y1, x2, y2))


def params(values: dict[str, float | int]) -> str:
    parts = []
    for key, value in values.items():
        name(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise LayoutError(f"generator parameter {key} = {value!r} is not a finite non-negative number")
        parts.append(f"{key} {value:g}")
    return " ".join(parts)


# ---- Tcl procs --------------------------------------------------------------

PROCS = r"""
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}
proc devcell {gencell args} {
    # Generate each variant once and reuse its cell, as Magic names a
    # generated cell by a hash of its parameters.
    global errflf_cells
    set key "$gencell $args"
    if {![info exists errflf_cells($key)]} {
        set errflf_cells($key) [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    return $errflf_cells($key)
}
proc device {inst gencell x y args} {
    set c [devcell $gencell {*}$args]
    box values $x $y $x $y
    getcell $c
    identify $inst
    puts "DEVICE $inst $gencell $c"
}
proc pair {names pattern x0 y0 pitch cells} {
    # one device per letter, left to right
    set x $x0
    foreach inst $names letter [split $pattern ""] {
        set spec [dict get $cells $letter]
        device $inst [lindex $spec 0] $x $y0 {*}[lindex $spec 1]
        set x [expr {$x + $pitch}]
    }
}
proc ring_strips {layer x1 y1 x2 y2 w d} {
    # four sides, each inset by d
    set a [expr {$x1 + $d}]; set b [expr {$y1 + $d}]
    set c [expr {$x2 - $d}]; set e [expr {$y2 - $d}]
    set t [expr {$w - 2 * $d}]
    rect $layer $a $b $c [expr {$b + $t}]
    rect $layer $a [expr {$e - $t}] $c $e
    rect $layer $a $b [expr {$a + $t}] $e
    rect $layer [expr {$c - $t}] $b $c $e
}
proc guard_ring {kind x1 y1 x2 y2 w} {
    # Inset each layer so that tap encloses licon by 0.12, li encloses licon
    # by 0.08 and metal1 encloses mcon by 0.06, as the sky130 rules require.
    if {$kind == "p"} {set diff psubdiff; set tap psubdiffcont} else {set diff nsubdiff; set tap nsubdiffcont}
    ring_strips $diff $x1 $y1 $x2 $y2 $w 0
    ring_strips locali $x1 $y1 $x2 $y2 $w 0.04
    ring_strips metal1 $x1 $y1 $x2 $y2 $w 0.11
    ring_strips $tap $x1 $y1 $x2 $y2 $w 0.12
    ring_strips viali $x1 $y1 $x2 $y2 $w 0.17
}
proc mim_unit {inst x y side} {
    device $inst sky130_fd_pr__cap_mim_m3_1 $x $y w $side l $side
}
proc mim_array {names xs ys side} {
    # rows from the top
    foreach row $names y $ys {
        foreach inst $row x $xs {
            mim_unit $inst $x $y $side
        }
    }
}
proc wire {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
}
proc via {kind x1 y1 x2 y2} {
    rect $kind $x1 $y1 $x2 $y2
}
proc place {inst cell x y mirrored} {
    # lower-left of the cell's box at x y; upsidedown flips it within that box
    box values $x $y $x $y
    getcell $cell
    identify $inst
    if {$mirrored} {
        select cell $inst
        upsidedown
    }
    select clear
}
proc port_label {name layer x1 y1 x2 y2 index use} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port $name make $index
    if {$use != "signal"} {port $name use $use}
}
"""

PROC_NAMES = ("rect", "devcell", "device", "pair", "ring_strips", "guard_ring", "mim_unit", "mim_array", "wire",
              "via", "place", "port_label")


# ---- Script -----------------------------------------------------------------

def banner(file: str, description: str) -> list[str]:
    """Opening comment lines of a Tcl script that errflf writes."""
    rule = "# " + "-" * 77
    return [rule, f"# {file}  {description}", rule, "# Generated by errflf.layout (make cells writes it again)."]


@dataclass
class Script:
    """Magic Tcl script that builds one top cell."""

    cell: str
    lines: list[str] = field(default_factory=list)
    ports: list[str] = field(default_factory=list)

    def __post_init__(self) -> None:
        name(self.cell)

    def comment(self, text: str) -> None:
        self.lines.append("# " + text.replace("\n", " "))

    def rect(self, lay: str, x1: float, y1: float, x2: float, y2: float) -> None:
        self.lines.append(f"rect {layer(lay)} {box(x1, y1, x2, y2)}")

    def wire(self, lay: str, x1: float, y1: float, x2: float, y2: float) -> None:
        self.lines.append(f"wire {layer(lay)} {box(x1, y1, x2, y2)}")

    def via(self, kind: str, x1: float, y1: float, x2: float, y2: float) -> None:
        if kind not in ("viali", "via1", "via2", "via3", "via4", "polycont", "mimcapcontact"):
            raise LayoutError(f"{kind!r} is not a via")
        self.lines.append(f"via {kind} {box(x1, y1, x2, y2)}")

    def device(self, inst: str, gencell: str, x: float, y: float, values: dict[str, float | int]) -> None:
        if gencell not in GENCELLS:
            raise LayoutError(f"{gencell!r} is not a generator errflf uses")
        self.lines.append(f"device {name(inst)} {gencell} {um(x)} {um(y)} {params(values)}")

    def pair(self, names: list[str], pattern: str, x0: float, y0: float, pitch: float,
             cells: dict[str, tuple[str, dict[str, float | int]]]) -> None:
        if not pattern or set(pattern) - set(cells):
            raise LayoutError(f"pattern {pattern!r} uses letters without a device")
        if len(names) != len(pattern) or len(set(names)) != len(names):
            raise LayoutError(f"pattern {pattern!r} needs {len(pattern)} distinct instance names, got {names!r}")
        if pitch <= 0:
            raise LayoutError(f"pitch {pitch!r} must be positive")
        for g, _ in cells.values():
            if g not in GENCELLS:
                raise LayoutError(f"{g!r} is not a generator errflf uses")
        spec = " ".join(f"{name(k)} {{{g} {{{params(v)}}}}}" for k, (g, v) in cells.items())
        insts = " ".join(name(n) for n in names)
        self.lines.append(f"pair {{{insts}}} {name(pattern)} {um(x0)} {um(y0)} {um(pitch)} {{{spec}}}")

    def guard_ring(self, kind: str, x1: float, y1: float, x2: float, y2: float, width: float) -> None:
        if kind not in ("p", "n"):
            raise LayoutError(f"guard ring kind {kind!r} is neither p nor n")
        if width <= 0 or 2 * width >= min(x2 - x1, y2 - y1):
            raise LayoutError(f"guard ring width {width!r} does not fit its box")
        self.lines.append(f"guard_ring {kind} {box(x1, y1, x2, y2)} {um(width)}")

    def place(self, inst: str, cell: str, x: float, y: float, mirrored: bool = False) -> None:
        """An instance of one of errflf's own cells, its box's lower-left at (x, y)."""
        self.lines.append(f"place {name(inst)} {name(cell)} {um(x)} {um(y)} {int(bool(mirrored))}")

    def mim_unit(self, inst: str, x: float, y: float, side: float) -> None:
        self._side(side)
        self.lines.append(f"mim_unit {name(inst)} {um(x)} {um(y)} {um(side)}")

    def mim_array(self, names: list[list[str]], xs: list[float], ys: list[float], side: float) -> None:
        """Names row by row from the top, with one x per column and one y per row."""
        self._side(side)
        if len(names) != len(ys) or any(len(row) != len(xs) for row in names):
            raise LayoutError(f"a {len(ys)} x {len(xs)} grid needs as many names, row by row")
        rows = " ".join("{" + " ".join(name(n) for n in row) + "}" for row in names)
        self.lines.append(f"mim_array {{{rows}}} {{{' '.join(um(x) for x in xs)}}} "
                          f"{{{' '.join(um(y) for y in ys)}}} {um(side)}")

    @staticmethod
    def _side(side: float) -> None:
        if not 2.0 <= side <= 30.0:
            raise LayoutError(f"MiM side {side!r} um lies outside the generator's 2 to 30 um")

    def port(self, port: str, lay: str, x1: float, y1: float, x2: float, y2: float, use: str = "signal") -> None:
        if use not in ("signal", "power", "ground"):
            raise LayoutError(f"port use {use!r} is unknown")
        name(port, _PORT)
        if port in self.ports:
            raise LayoutError(f"port {port} is labelled twice")
        self.ports.append(port)
        self.lines.append(f"port_label {port} {layer(lay)} {box(x1, y1, x2, y2)} {len(self.ports)} {use}")

    def text(self) -> str:
        head = [
            *banner(f"{self.cell}.tcl", f"Magic layout of {self.cell}"),
            "drc off",
            "units microns",
            "snap internal",
            PROCS.strip(),
            f"load {self.cell} -force",
        ]
        tail = ["select top cell", "expand", "writeall force", "quit -noprompt"]
        return "\n".join(head + self.lines + tail) + "\n"

    def write(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())
        return path
