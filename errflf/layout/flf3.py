# -----------------------------------------------------------------------------
# flf3.py  Magic layout of the flf3 block from its subcells
# -----------------------------------------------------------------------------
from __future__ import annotations

import json
from pathlib import Path

from errflf.layout import floorplan as fl
from errflf.layout import magfile
from errflf.layout.floorplan import Floorplan, Instance, Plan, Placed, Port, Subcell
from errflf.layout.magic import Script, snap

ROOT   = Path(__file__).resolve().parents[2]
CELL   = "flf3"
ARRAY  = "Xcaps"

# signal order, the integrators last in the lower row and first in the upper
LOWER  = ("XOTA_in", "XOTA_0", "XOTA_1")
UPPER  = ("XOTA_2", "XOTA_3", "Xbias", "Xvcm", "Xprecharge", "Xzeros")

SIDE_PINS   = ("in", "lp", "bp", "hp")
BOTTOM_PINS = ("en_bias", "en_filt", "trim4", "trim3", "trim2", "trim1", "trim0")

VIA1 = 0.26
VIA2 = 0.28
VIA3 = 0.32
VIA4 = 1.18


# ---- Netlist ----------------------------------------------------------------

def _subckts(text: str) -> dict[str, list[str]]:
    out = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            out[words[1]] = words[2:]
    return out


def netlist(root: Path = ROOT) -> tuple[list[str], dict[str, tuple[str, dict[str, str]]]]:
    """flf3's ports and each instance's cell and port-to-net map, from cells/flf3.spice."""
    text = (root / "cells" / "flf3.spice").read_text()
    ports = _subckts(text).get(CELL)
    if ports is None:
        raise ValueError("cells/flf3.spice holds no .subckt flf3")
    out = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        cell = words[-1]
        pins = _subckts((root / "cells" / f"{cell}.spice").read_text()).get(cell)
        if pins is None or len(pins) != len(words) - 2:
            raise ValueError(f"{words[0]}: {cell} takes {pins} but the line gives {words[1:-1]}")
        out[words[0]] = (cell, dict(zip(pins, words[1:-1])))
    return ports, out


# ---- Subcells ---------------------------------------------------------------

def subcell(name: str, folder: Path, edge_ports: bool = True) -> Subcell:
    """A built cell's box and ports; a row cell's ports must sit on its top edge."""
    mag = folder / f"{name}.mag"
    if not mag.is_file():
        raise fl.FloorplanError(f"{mag} is missing; `errflf layout` builds the subcells first")
    box = magfile.outline(mag)
    ports = []
    for label in magfile.labels(mag):
        if label.port is None:
            continue
        x1, y1, x2, y2 = label.box
        if edge_ports and abs(y2 - box[3]) > 0.01:
            raise fl.FloorplanError(f"{name}: port {label.name} ends at y {y2}, not on the top edge {box[3]}")
        ports.append(Port(label.name, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
    return Subcell(name, box, tuple(ports))


def plan(folder: Path, root: Path = ROOT) -> tuple[Plan, dict[str, Subcell], list[str]]:
    ports, insts = netlist(root)
    cells = {c: subcell(c, folder, c != "mim_cc") for c, _ in insts.values()}
    nets = {name: pins for name, (_, pins) in insts.items()}
    used = [n for n in dict.fromkeys(net for name, (c, pins) in insts.items() if name != ARRAY
                                     for net in pins.values()) if n not in fl.SUPPLIES]
    for name in (*LOWER, *UPPER, ARRAY):
        if name not in insts:
            raise fl.FloorplanError(f"the plan places {name}, which cells/flf3.spice lacks")
    unplaced = set(insts) - {*LOWER, *UPPER, ARRAY}
    if unplaced:
        raise fl.FloorplanError(f"instances {sorted(unplaced)} have no place in the plan")
    p = Plan(lower=tuple(Instance(n, insts[n][0]) for n in LOWER),
             upper=tuple(Instance(n, insts[n][0]) for n in UPPER),
             array=Instance(ARRAY, insts[ARRAY][0]), nets=nets, channel=tuple(used),
             pin_column=BOTTOM_PINS, side_pins=SIDE_PINS)
    return p, cells, ports


# ---- Drawing primitives -----------------------------------------------------

def _square(s: Script, kind: str, x: float, y: float, side: float) -> None:
    h = side / 2
    s.via(kind, snap(x - h), snap(y - h), snap(x + h), snap(y + h))


def _via2(s: Script, x: float, y: float) -> None:
    _square(s, "via2", x, y, VIA2)
    p = VIA2 / 2 + 0.06
    s.wire("metal2", snap(x - p), snap(y - p), snap(x + p), snap(y + p))
    s.wire("metal3", snap(x - p), snap(y - p), snap(x + p), snap(y + p))


def _vwire(s: Script, layer: str, x: float, y1: float, y2: float, w: float) -> None:
    lo, hi = sorted((y1, y2))
    s.wire(layer, snap(x - w / 2), snap(lo), snap(x + w / 2), snap(hi))


def _hwire(s: Script, layer: str, y: float, x1: float, x2: float, w: float) -> None:
    lo, hi = sorted((x1, x2))
    s.wire(layer, snap(lo), snap(y - w / 2), snap(hi), snap(y + w / 2))


def _stack(s: Script, x: float, y: float) -> None:
    """metal1 up to metal4 at one point, the metal3 pad large enough for its minimum area."""
    _square(s, "via1", x, y, VIA1)
    _via2(s, x, y)
    s.wire("metal3", snap(x - 0.3), snap(y - 0.3), snap(x + 0.3), snap(y + 0.3))
    _square(s, "via3", x, y, VIA3)


# ---- Block ------------------------------------------------------------------

def draw(fp: Floorplan, p: Plan, ports: list[str]) -> Script:
    s = Script(CELL)
    ends: dict[str, list[float]] = {n: [] for n in fp.tracks}
    x1, y1, x2, y2 = fp.box
    ch1, ch2 = fp.channel

    s.comment("subcells")
    for placed in fp.placed.values():
        s.place(placed.instance.name, placed.cell.name, placed.x, placed.y, placed.mirrored)

    s.comment("port drops into the channel")
    for placed in fp.placed.values():
        if placed.instance.name == p.array.name:
            continue
        out = -1.0 if placed.mirrored else 1.0
        for port in placed.cell.ports:
            net = p.nets[placed.instance.name][port.name]
            x = placed.port_x(port)
            edge = placed.edge
            if net in fl.SUPPLIES:
                end = fp.straps[net]
                _vwire(s, "metal3", x, snap(edge - out * 0.4), snap(end + out * VIA3 / 2), fl.STUB_W)
                _square(s, "via3", x, end, VIA3)
                if net == "vdd":
                    _square(s, "via4", x, end, VIA4)
                continue
            via_y = snap(edge + out * 0.4)
            _vwire(s, "metal3", x, snap(edge - out * 0.4), snap(via_y + out * 0.2), fl.STUB_W)
            _via2(s, x, via_y)
            track = fp.tracks[net]
            _vwire(s, "metal2", x, via_y, snap(track + out * 0.16), fl.DROP_W)
            _square(s, "via1", x, track, VIA1)
            ends[net].append(x)

    s.comment("pins on the bottom edge")
    for net, x in fp.pin_x.items():
        track = fp.tracks[net]
        _vwire(s, "metal2", x, snap(y1 + 1.0), snap(track + 0.16), fl.DROP_W)
        _square(s, "via1", x, track, VIA1)
        ends[net].append(x)

    s.comment("array ports")
    array = fp.placed[p.array.name]
    nets = p.nets[p.array.name]
    above = 0
    for port in array.cell.ports:
        net = nets[port.name]
        if net in fl.SUPPLIES:
            continue
        x = array.port_x(port)
        top = array.port_y(port) > array.y + array.cell.height / 2
        if top:
            above += 1
            y = snap(array.box[3] + 0.9 + 1.1 * above)
            edge = array.box[3]
        else:
            y = snap(array.y - 2.0)
            edge = array.y
        _vwire(s, "metal4", x, snap(edge - (0.5 if top else -0.5)), snap(y + (0.25 if top else -0.25)), 0.5)
        _stack(s, x, y)
        cx = fp.array_x[net]
        _hwire(s, "metal1", y, snap(cx - 0.16), snap(x + 0.16), 0.32)
        _square(s, "via1", cx, y, VIA1)
        track = fp.tracks[net]
        _vwire(s, "metal2", cx, snap(y + (0.16 if y > track else -0.16)), snap(track + (-0.16 if y > track else 0.16)),
               fl.DROP_W)
        _square(s, "via1", cx, fp.tracks[net], VIA1)
        ends[net].append(cx)

    s.comment("channel tracks")
    for net, y in fp.tracks.items():
        xs = ends[net]
        if net in p.side_pins:
            xs = xs + [x1]
        if not xs:
            raise fl.FloorplanError(f"net {net} has a track and nothing on it")
        left = x1 if net in p.side_pins else snap(min(xs) - 0.3)
        _hwire(s, "metal1", y, left, snap(max(xs) + 0.3), fl.TRACK_W)

    s.comment("supply ring, straps beside the array and along the channel")
    w = fl.SUPPLY_W
    for layer in ("metal4", "metal5"):
        s.rect(layer, x1, y1, x2, snap(y1 + w))
        s.rect(layer, x1, snap(y2 - w), x2, y2)
        s.rect(layer, x1, y1, snap(x1 + w), y2)
        s.rect(layer, snap(x2 - w), y1, x2, y2)
        s.rect(layer, fp.column[0], y1, fp.column[1], y2)
    _hwire(s, "metal4", fp.straps["vss"], x1, fp.column[1], fl.VSS_STRAP_W)
    _hwire(s, "metal5", fp.straps["vdd"], x1, fp.column[1], fl.VDD_STRAP_W)

    s.comment("array to the VSS strap")
    for port in array.cell.ports:
        if nets[port.name] == "vss":
            y = array.port_y(port)
            s.wire("metal3", fp.column[0] + 0.3, snap(y - 1.0), snap(array.x + 0.5), snap(y + 1.0))
            _square(s, "via3", snap((fp.column[0] + fp.column[1]) / 2), y, VIA3)

    s.comment("ports")
    for net in ports:
        if net == "vdd":
            s.port("vdd", "metal5", x1, y1, snap(x1 + w), snap(y1 + w), "power")
        elif net == "vss":
            s.port("vss", "metal4", snap(x2 - w), y1, x2, snap(y1 + w), "ground")
        elif net in fp.pin_x:
            x = fp.pin_x[net]
            s.port(net, "metal2", snap(x - 0.16), y1, snap(x + 0.16), snap(y1 + 1.0))
        elif net in p.side_pins:
            y = fp.tracks[net]
            s.port(net, "metal1", x1, snap(y - 0.16), snap(x1 + 1.0), snap(y + 0.16))
        else:
            raise fl.FloorplanError(f"port {net} has no pin in the plan")
    return s


# ---- Ring declarations ------------------------------------------------------

def rings(fp: Floorplan, folder: Path) -> list[dict]:
    """Every subcell's declared rings in the block's coordinates."""
    out = []
    for placed in fp.placed.values():
        path = folder / f"{placed.cell.name}.rings.json"
        if not path.is_file():
            if placed.instance.name == ARRAY:
                continue
            raise fl.FloorplanError(f"{path} is missing; the cell's writer declares its rings there")
        for ring in json.loads(path.read_text())["rings"]:
            rx1, ry1, rx2, ry2 = ring["box"]
            bx1, by1, _, by2 = placed.cell.box
            x1, x2 = placed.x + rx1 - bx1, placed.x + rx2 - bx1
            if placed.mirrored:
                y1, y2 = placed.y + by2 - ry2, placed.y + by2 - ry1
            else:
                y1, y2 = placed.y + ry1 - by1, placed.y + ry2 - by1
            out.append({**ring, "box": [snap(x1), snap(y1), snap(x2), snap(y2)]})
    return out


# ---- Layout -----------------------------------------------------------------

def floorplan(folder: Path, root: Path = ROOT) -> tuple[Floorplan, Plan, list[str]]:
    p, cells, ports = plan(folder, root)
    return fl.place(cells, p), p, ports


def flf3(folder: Path) -> Path:
    """Plan the block from its built subcells, refuse a box over the limit, then write
    the Tcl and the ring declarations."""
    fp, p, ports = floorplan(folder)
    print(fp.text())
    fl.check(fp)
    path = folder / f"{CELL}.rings.json"
    path.write_text(json.dumps({"cell": CELL, "rings": rings(fp, folder)}, indent=1) + "\n")
    return draw(fp, p, ports).write(folder / f"{CELL}.tcl")
