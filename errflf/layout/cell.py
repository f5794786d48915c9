# -----------------------------------------------------------------------------
# cell.py  Guarded finger rows of a cell from its devices
# -----------------------------------------------------------------------------
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from errflf.layout import devices as devgen
from errflf.layout.magic import Script
from errflf.layout.pairs import interdigitate
from errflf.layout.rows import RING_W, Finger, Plan, Row, build, serpentine
from errflf.netlist.device import Device


@dataclass(frozen=True)
class Band:
    """One guarded row, its groups left to right; a matched group is interdigitated
    between two dummies."""
    name:    str
    kind:    str                    # "n" for nfets and resistors, "p" for pfets in an n-well
    rail:    str
    groups:  tuple[str, ...]
    matched: tuple[str, ...] = ()


# ---- Fingers ----------------------------------------------------------------

def variant(d: Device) -> devgen.Variant:
    return devgen.Variant(d.unit.model, d.unit.w, d.unit.l)


def pattern(devs: list[Device], matched: bool) -> str:
    if not matched:
        return "".join(d.letter for d in devs)
    counts: dict[str, int] = {}
    for d in devs:
        counts[d.letter] = counts.get(d.letter, 0) + 1
    return interdigitate(counts)


def fingers(tag: str, devs: list[Device], matched: bool, rail: str) -> list[Finger]:
    """Fingers in pattern order, every terminal of a dummy on the rail."""
    queue: dict[str, list[Device]] = {}
    for d in devs:
        queue.setdefault(d.letter, []).append(d)
    out = []
    for i, letter in enumerate(pattern(devs, matched)):
        if letter == "D":
            out.append(Finger(f"{tag}_dummy{i}", variant(devs[0]), rail, rail, rail))
            continue
        d = queue[letter].pop(0)
        if d.g:
            out.append(Finger(f"{tag}_{d.name}", variant(d), d.s, d.g, d.d))
        else:
            out.append(Finger(f"{tag}_{d.name}", variant(d), d.d, d.s, None))
    return serpentine(out)


def rows(devs: list[Device], bands: tuple[Band, ...]) -> list[Row]:
    """Each band's groups, a group split where its devices differ in size."""
    out, placed = [], set()
    for band in bands:
        groups = []
        for group in band.groups:
            members = [d for d in devs if d.group == group]
            sizes = list(dict.fromkeys(d.unit for d in members))
            for k, size in enumerate(sizes):
                part = [d for d in members if d.unit == size]
                tag = group if len(sizes) == 1 else f"{group}{k}"
                groups.append(fingers(tag, part, group in band.matched, band.rail))
            placed |= {d.name for d in members}
        if groups:
            out.append(Row(band.name, band.kind, groups, band.rail))
    left = [d.name for d in devs if d.name not in placed]
    if left:
        raise ValueError(f"devices {left[:5]} belong to no band")
    return out


# ---- Cell -------------------------------------------------------------------

def layout(cell: str, devs: list[Device], ports: list[str], bands: tuple[Band, ...], folder: Path) -> Path:
    placed = rows(devs, bands)
    geo = devgen.generate([f.variant for r in placed for f in r.fingers()], folder)
    s = Script(cell)
    s.comment(", then ".join(f"{r.name} row" for r in placed))
    plan = build(s, placed, geo, ports)

    s.comment("ports at the top of their spines")
    for p in ports:
        x, _, y2 = plan.spines[p]
        use = {"vdd": "power", "vss": "ground"}.get(p, "signal")
        s.port(p, "metal3", round(x - 0.2, 3), round(y2 - 0.8, 3), round(x + 0.2, 3), y2, use)
    declare(cell, plan, folder)
    return s.write(folder / f"{cell}.tcl")


def declare(cell: str, plan: Plan, folder: Path) -> Path:
    """The guard rings drawn, for the rule check: tap kind, box in um, rail."""
    rings = [{"kind": "p" if kind == "n" else "n", "rail": rail, "box": list(box), "width": RING_W}
             for kind, box, rail in plan.rings]
    path = folder / f"{cell}.rings.json"
    path.write_text(json.dumps({"cell": cell, "rings": rings}, indent=1) + "\n")
    return path
