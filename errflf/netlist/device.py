# -----------------------------------------------------------------------------
# device.py  Device records shared by cell netlists and layouts
# -----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

from errflf.netlist.render import columns, render
from errflf.sizing.models import Unit

BITS       = 5
TRIM       = [f"trim{b}" for b in range(BITS)]
RES        = "sky130_fd_pr__res_xhigh_po"
RES_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


@dataclass(frozen=True)
class Device:
    name:   str
    d:      str
    g:      str         # empty for a resistor, whose ends are d and s
    s:      str
    b:      str
    unit:   Unit
    group:  str         # one interdigitated group in the layout
    letter: str         # the device's letter in its group's pattern


def unit(table: dict) -> Unit:
    """A {model, w, l} table of the sizes file as a Unit. A res_xhigh_po takes the kit's
    fixed-width name, as Magic extracts it."""
    try:
        size = Unit(str(table["model"]), float(table["w"]), float(table["l"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{table!r} is not a device size of model, w and l") from error
    if size.model == RES:
        if size.w not in RES_WIDTHS:
            raise ValueError(f"a res_xhigh_po of w = {size.w:g} um has no fixed-width model in the kit")
        return Unit(f"{RES}_{RES_WIDTHS[size.w]}", size.w, size.l)
    return size


def fingers(name: str, count: int, d: str, g: str, s: str, b: str, size: Unit, group: str,
            letter: str) -> list[Device]:
    if count < 1:
        raise ValueError(f"{name} needs at least one finger, not {count}")
    return [Device(f"{name}_{i}", d, g, s, b, size, group, letter) for i in range(count)]


def words(d: Device) -> list[str]:
    """A device's instance line as words; a resistor takes its width from its model name."""
    if d.g:
        return [f"X{d.name}", d.d, d.g, d.s, d.b, d.unit.model, f"w={d.unit.w:g}", f"l={d.unit.l:g}"]
    return [f"X{d.name}", d.d, d.s, d.b, "", d.unit.model, f"l={d.unit.l:g}"]


# ---- Trim ladder ------------------------------------------------------------

def ladder(name: str, segments: dict[str, list[int]], size: Unit, switch: Unit, switch_fingers: int,
           top: str, foot: str, series: int = 1) -> list[Device]:
    """Every segment from top to foot, each unit drawn as `series` units in a row, and
    across each bit segment its switch, gate at trim<bit>.

    Each string runs up and down the row, so that neighbouring units share an end."""
    out: list[Device] = []
    node = top
    names = list(segments)
    for k, segment in enumerate(names):
        chain_count, strings = segments[segment]
        following = foot if k == len(names) - 1 else f"{name}_n{k}"
        chain = chain_count * series
        for p in range(strings):
            for u in range(chain):
                start = node if u == 0 else f"{name}_n{k}_{p}_{u}"
                end = following if u == chain - 1 else f"{name}_n{k}_{p}_{u + 1}"
                out.append(Device(f"R{name}{k}_{p}_{u}", start, "", end, "vss", size, "ladder", "R"))
        if segment.startswith("bit"):
            bit = int(segment[3:])
            out += fingers(f"S{name}{bit}", switch_fingers, node, TRIM[bit], following, "vss", switch,
                           "trim", "S")
        node = following
    return out


# ---- Netlist ----------------------------------------------------------------

def netlist(cell: str, about: str, devs: list[Device], ports: list[str], titles: dict[str, str]) -> str:
    """The cell's subcircuit, one device a line, under a title for each group."""
    lines = columns([words(d) for d in devs])
    return render("cell.spice.j2", f"{cell}.spice", about, cell=cell, ports=ports,
                  rows=[(titles[d.group], line) for d, line in zip(devs, lines)])
