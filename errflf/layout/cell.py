# -----------------------------------------------------------------------------
# cell.py  Guarded finger rows of a cell from its devices
# -----------------------------------------------------------------------------
from __future__ import annotations

import json
from collections import Counter
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from errflf.layout import devices as devgen
from errflf.layout.magic import Script
from errflf.layout.pairs import interdigitate
from errflf.layout.rows import GROUP_GAP, RING_W, Finger, Plan, Row, build, pitch, serpentine
from errflf.netlist.device import Device


@dataclass(frozen=True)
class Band:
    """Guarded rows of groups left to right, folded into `fold` rows of near-equal width.
    A matched group is interdigitated between two dummies and never cut."""
    name:    str
    kind:    str                    # "n" for nfets and resistors, "p" for pfets in an n-well
    rail:    str
    groups:  tuple[str, ...]
    matched: tuple[str, ...] = ()
    fold:    int = 1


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


def fold(groups: list[list[Finger]], whole: list[bool], count: int, width: Callable[[Finger], float],
         uses: Counter[str]) -> list[list[list[Finger]]]:
    """The groups cut into `count` rows with the narrowest widest row. Among cuts of equal
    width, the fewest part two resistors whose shared end is joined in place, as each
    such cut costs the net two tracks and a spine."""
    flat = [(gi, f) for gi, group in enumerate(groups) for f in group]
    n = len(flat)
    if not 1 <= count <= n:
        raise ValueError(f"{n} fingers cannot fold into {count} rows")

    # where a cut may fall and what it costs
    allowed, cost = [True] * (n + 1), [0] * (n + 1)
    for i in range(1, n):
        (ga, a), (gb, b) = flat[i - 1], flat[i]
        if ga != gb:
            continue
        allowed[i] = not whole[ga]
        if a.right is None and b.right is None:
            cost[i] = int(any(uses[m] == 2 for m in (a.left, a.gate) if m in (b.left, b.gate)))

    def span(i: int, j: int) -> float:
        breaks = sum(1 for k in range(i + 1, j) if flat[k][0] != flat[k - 1][0])
        return round(sum(width(f) for _, f in flat[i:j]) + breaks * GROUP_GAP, 2)

    # best (widest row, cost) of c rows over the first j fingers, and the last cut
    best: dict[tuple[int, int], tuple[tuple[float, int], int]] = {(0, 0): ((0.0, 0), 0)}
    for c in range(1, count + 1):
        for j in range(c, n + 1):
            if not allowed[j]:
                continue
            options = [((max(best[(c - 1, i)][0][0], span(i, j)), best[(c - 1, i)][0][1] + cost[i]), i)
                       for i in range(c - 1, j) if (c - 1, i) in best]
            if options:
                best[(c, j)] = min(options)
    if (count, n) not in best:
        raise ValueError(f"matched groups leave no way to fold {n} fingers into {count} rows")
    cuts, j = [n], n
    for c in range(count, 0, -1):
        j = best[(c, j)][1]
        cuts.append(j)
    cuts.reverse()

    parts = []
    for i, j in zip(cuts, cuts[1:]):
        part: list[list[Finger]] = []
        for k in range(i, j):
            if k == i or flat[k][0] != flat[k - 1][0]:
                part.append([])
            part[-1].append(flat[k][1])
        parts.append(part)
    return parts


def rows(devs: list[Device], bands: tuple[Band, ...],
         width: Callable[[Finger], float] = lambda f: 1.0) -> list[Row]:
    """Each band's groups, a group split where its devices differ in size, folded by the
    fingers' widths (one each unless given)."""
    banded, placed = [], set()
    for band in bands:
        groups, whole = [], []
        for group in band.groups:
            members = [d for d in devs if d.group == group]
            sizes = list(dict.fromkeys(d.unit for d in members))
            for k, size in enumerate(sizes):
                part = [d for d in members if d.unit == size]
                tag = group if len(sizes) == 1 else f"{group}{k}"
                groups.append(fingers(tag, part, group in band.matched, band.rail))
                whole.append(group in band.matched)
            placed |= {d.name for d in members}
        if groups:
            banded.append((band, groups, whole))
    left = [d.name for d in devs if d.name not in placed]
    if left:
        raise ValueError(f"devices {left[:5]} belong to no band")

    uses = Counter(n for _, groups, _ in banded for g in groups for f in g for n in (f.left, f.gate, f.right) if n)
    out = []
    for band, groups, whole in banded:
        parts = fold(groups, whole, band.fold, width, uses)
        for k, part in enumerate(parts):
            out.append(Row(band.name if len(parts) == 1 else f"{band.name}{k}", band.kind, part, band.rail))
    return out


# ---- Cell -------------------------------------------------------------------

def layout(cell: str, devs: list[Device], ports: list[str], bands: tuple[Band, ...], folder: Path) -> Path:
    geo = devgen.generate([variant(d) for d in devs], folder)
    placed = rows(devs, bands, lambda f: pitch(geo[f.variant]))
    s = Script(cell)
    s.comment(", then ".join(f"{r.name} row" for r in placed))
    plan = build(s, placed, geo, ports)

    s.comment("ports at the top of their spines")
    for p in ports:
        x, _, y2 = plan.spines[p]
        use = {"vdd": "power", "vss": "ground"}.get(p, "signal")
        s.port(p, "metal3", round(x - 0.2, 3), round(y2 - 0.8, 3), round(x + 0.2, 3), y2, use)
    declare(cell, plan, folder, any(d.g for d in devs))
    return s.write(folder / f"{cell}.tcl")


def declare(cell: str, plan: Plan, folder: Path, mos: bool = True) -> Path:
    """The guard rings drawn, for the rule check: tap kind, box in um, rail, and for a cell
    of resistors alone that it draws no MOS gate."""
    rings = [{"kind": "p" if kind == "n" else "n", "rail": rail, "box": list(box), "width": RING_W}
             for kind, box, rail in plan.rings]
    data = {"cell": cell, "rings": rings} | ({} if mos else {"mos": False})
    path = folder / f"{cell}.rings.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path
