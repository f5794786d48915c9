# -----------------------------------------------------------------------------
# rows.py  Finger rows routed on metal2 tracks and metal3 spines
# -----------------------------------------------------------------------------
from __future__ import annotations

from collections import Counter, OrderedDict
from dataclasses import dataclass, field

from errflf.layout.devices import Geometry, Variant
from errflf.layout.magic import Script, snap

# ---- Dimensions (um) --------------------------------------------------------

RING_W    = 0.6     # guard ring width
TRACK_H   = 0.32    # metal2 track height
TRACK_P   = 0.7     # metal2 track pitch
STUB_W    = 0.26    # metal1 stub width, as wide as via1
VIA1      = 0.26
VIA2      = 0.28
MCON      = 0.17
SPINE_W   = 0.4     # metal3 spine width
SPINE_P   = 1.0     # metal3 spine pitch
DEV_GAP   = 0.6     # between fingers of a group
GROUP_GAP = 1.6     # between groups
EDGE      = 1.0     # ring inner edge to the first finger or track
LAND      = 0.45    # device edge to the centre of its mcon landing
ROW_GAP   = 2.0     # between the outer edges of two rings


# ---- Fingers and rows -------------------------------------------------------

@dataclass(frozen=True)
class Finger:
    """A resistor has its bottom end in left, its top end in gate and no right."""
    inst: str
    variant: Variant
    left: str
    gate: str
    right: str | None


@dataclass
class Row:
    name: str
    kind: str                        # "n" for nfets, "p" for pfets in an n-well
    groups: list[list[Finger]]
    ring_net: str

    def fingers(self) -> list[Finger]:
        return [f for g in self.groups for f in g]


@dataclass
class Track:
    net: str
    y: float
    x1: float
    x2: float


@dataclass
class Plan:
    """What was drawn, for the caller's ports."""
    tracks: list[Track] = field(default_factory=list)
    spines: dict[str, tuple[float, float, float]] = field(default_factory=dict)   # net to x, y1, y2
    rings: list[tuple[str, tuple[float, float, float, float], str]] = field(default_factory=list)   # kind, box, rail
    placed: list[tuple[Finger, float, float]] = field(default_factory=list)
    bbox: tuple[float, float, float, float] = (0.0, 0.0, 0.0, 0.0)


# ---- Vias and terminal stubs ------------------------------------------------

def _via1(s: Script, x: float, y: float) -> None:
    h = VIA1 / 2
    s.via("via1", snap(x - h), snap(y - h), snap(x + h), snap(y + h))


def _via2(s: Script, x: float, y: float) -> None:
    h = VIA2 / 2
    s.via("via2", snap(x - h), snap(y - h), snap(x + h), snap(y + h))

    # metal2 and metal3 pads
    p = h + 0.06
    s.wire("metal2", snap(x - p), snap(y - p), snap(x + p), snap(y + p))
    s.wire("metal3", snap(x - p), snap(y - p), snap(x + p), snap(y + p))


def _landing(s: Script, x: float, y: float) -> None:
    h = MCON / 2
    s.via("viali", snap(x - h), snap(y - h), snap(x + h), snap(y + h))


def _rise(s: Script, x: float, contact_y: float, land_y: float) -> None:
    h = MCON / 2
    lo, hi = sorted((contact_y, land_y))
    s.wire("locali", snap(x - h), snap(lo - h), snap(x + h), snap(hi + h))


def _terminal(s: Script, x: float, contact_y: float, land_y: float, track_y: float) -> None:
    """Local interconnect from the contact to an mcon landing, then metal1 to the track."""
    _rise(s, x, contact_y, land_y)
    _landing(s, x, land_y)
    h = MCON / 2

    # metal1 stub, 0.06 past the mcon and 0.03 past the via1
    up = land_y > track_y
    m_top = land_y + h + 0.06 if up else track_y + VIA1 / 2 + 0.03
    m_bot = track_y - VIA1 / 2 - 0.03 if up else land_y - h - 0.06
    w = STUB_W / 2
    s.wire("metal1", snap(x - w), snap(m_bot), snap(x + w), snap(m_top))
    _via1(s, x, track_y)


def _strap(s: Script, xa: float, xb: float, land_y: float) -> None:
    """Local interconnect joining two landings at one height, with no mcon."""
    h = MCON / 2
    s.wire("locali", snap(xa - h), snap(land_y - h), snap(xb + h), snap(land_y + h))


def serpentine(fingers: list[Finger]) -> list[Finger]:
    """Resistor fingers turned so that each shares its common net with the one before on
    the same end, so that a string runs up and down the row."""
    out: list[Finger] = []
    for f in fingers:
        if f.right is None and out and out[-1].right is None:
            before = out[-1]
            if f.gate == before.left or f.left == before.gate:
                f = Finger(f.inst, f.variant, f.gate, f.left, None)
        out.append(f)
    return out


def straps(rows: list[Row], ports: list[str]) -> set[tuple[str, str]]:
    """(instance, side) of each resistor end whose net is only that end and the same end of
    its neighbour in the group; such a net is joined in place and takes no track."""
    count = Counter(n for row in rows for f in row.fingers() for n in (f.left, f.gate, f.right) if n)
    out: set[tuple[str, str]] = set()
    for row in rows:
        for group in row.groups:
            for a, b in zip(group, group[1:]):
                if a.right is not None or b.right is not None:
                    continue
                for side, na, nb in (("sd", a.left, b.left), ("g", a.gate, b.gate)):
                    if na == nb and count[na] == 2 and na not in ports:
                        out |= {(a.inst, side), (b.inst, side)}
    return out


# ---- Placement and routing --------------------------------------------------

def build(s: Script, rows: list[Row], geo: dict[Variant, Geometry], ports: list[str],
          x0: float = 0.0, y0: float = 0.0) -> Plan:
    """Draw the rows bottom to top from (x0, y0), then the spines."""
    plan = Plan()
    track_of: dict[str, list[Track]] = OrderedDict()
    joined = straps(rows, ports)
    y = y0
    right_edges = []
    for row in rows:
        # channels and row height
        fingers = row.fingers()
        sd_nets = list(OrderedDict.fromkeys(n for f in fingers for n in (f.left, f.right)
                                            if n is not None and (f.inst, "sd") not in joined))
        g_nets = list(OrderedDict.fromkeys(f.gate for f in fingers if (f.inst, "g") not in joined))
        ring_y1 = y
        sd_y = [snap(ring_y1 + RING_W + EDGE + i * TRACK_P) for i in range(len(sd_nets))]
        land_sd = snap((sd_y[-1] if sd_y else ring_y1 + RING_W + EDGE - TRACK_P) + TRACK_P)
        dev_y = snap(land_sd + LAND)
        height = max(geo[f.variant].height for f in fingers)
        land_g = snap(dev_y + height + LAND)
        g_y = [snap(land_g + TRACK_P + i * TRACK_P) for i in range(len(g_nets))]
        ring_y2 = snap((g_y[-1] if g_y else land_g) + EDGE + RING_W)

        # fingers, left to right
        x = snap(x0 + RING_W + EDGE)
        ends: dict[str, list[float]] = {}
        strap_x: dict[tuple[str, str], list[float]] = {}
        for gi, group in enumerate(row.groups):
            if gi:
                x = snap(x + GROUP_GAP - DEV_GAP)
            # one cell at one pitch per group
            variants = {f.variant for f in group}
            if len(variants) != 1:
                raise ValueError(f"group of {[f.inst for f in group]} mixes device sizes")
            v = variants.pop()
            g = geo[v]
            pitch = snap(g.width + DEV_GAP)
            s.pair([f.inst for f in group], "F" * len(group), x, dev_y, pitch, {"F": (v.gencell, v.params)})
            for f in group:
                plan.placed.append((f, x, dev_y))

                # source and drain down, gate up
                for net, c in ((f.left, g.left), (f.right, g.right)):
                    if net is None or c is None:
                        if (net is None) != (c is None):
                            raise ValueError(f"{f.inst}: nets and terminals of its cell disagree")
                        continue
                    xc = snap(x + c.xc)
                    if (f.inst, "sd") in joined:
                        _rise(s, xc, dev_y + c.y1, land_sd)
                        strap_x.setdefault(("sd", net), []).append(xc)
                        continue
                    _terminal(s, xc, dev_y + c.y1, land_sd, sd_y[sd_nets.index(net)])
                    ends.setdefault(f"sd:{net}", []).append(xc)
                xc = snap(x + g.gate.xc)
                if (f.inst, "g") in joined:
                    _rise(s, xc, dev_y + g.gate.y2, land_g)
                    strap_x.setdefault(("g", f.gate), []).append(xc)
                else:
                    _terminal(s, xc, dev_y + g.gate.y2, land_g, g_y[g_nets.index(f.gate)])
                    ends.setdefault(f"g:{f.gate}", []).append(xc)
                x = snap(x + pitch)
        for (side, _), xs in strap_x.items():
            _strap(s, min(xs), max(xs), land_sd if side == "sd" else land_g)
        ring_x2 = snap(x - DEV_GAP + EDGE + RING_W)
        right_edges.append(ring_x2)

        # guard ring, n-well and ring tie
        s.guard_ring("p" if row.kind == "n" else "n", x0, ring_y1, ring_x2, ring_y2, RING_W)
        if row.kind == "p":
            s.rect("nwell", snap(x0 - 0.3), snap(ring_y1 - 0.3), snap(ring_x2 + 0.3), snap(ring_y2 + 0.3))
        plan.rings.append((row.kind, (x0, ring_y1, ring_x2, ring_y2), row.ring_net))
        tie = Track(row.ring_net, snap(ring_y1 + RING_W / 2), snap(ring_x2 - RING_W / 2 - VIA1 / 2 - 0.03), ring_x2)
        _via1(s, snap(ring_x2 - RING_W / 2), tie.y)
        track_of.setdefault(row.ring_net, []).append(tie)

        # track span of each net
        for key, ys, nets in (("sd", sd_y, sd_nets), ("g", g_y, g_nets)):
            for net, yt in zip(nets, ys):
                xs = ends[f"{key}:{net}"]
                t = Track(net, yt, snap(min(xs) - 0.3), snap(max(xs) + 0.3))
                track_of.setdefault(net, []).append(t)

        # next row, clear of the n-well
        y = snap(ring_y2 + ROW_GAP + (0.3 if row.kind == "p" else 0))

    # spines for shared nets and ports
    spine_x = snap(max(right_edges) + 1.0 + SPINE_W / 2)
    spined = [n for n in track_of if len(track_of[n]) > 1 or n in ports]
    missing = [p for p in ports if p not in track_of]
    if missing:
        raise ValueError(f"ports {missing} have no terminal in any row")
    for k, net in enumerate(spined):
        xs = snap(spine_x + k * SPINE_P)
        for t in track_of[net]:
            t.x2 = snap(xs + 0.3)
            _via2(s, xs, t.y)
        ys = [t.y for t in track_of[net]]
        y1, y2 = snap(min(ys) - 0.5), snap(max(ys) + 0.5)
        s.wire("metal3", snap(xs - SPINE_W / 2), y1, snap(xs + SPINE_W / 2), y2)
        plan.spines[net] = (xs, y1, y2)

    # metal2 tracks, now that their ends are known
    for tracks in track_of.values():
        for t in tracks:
            s.wire("metal2", t.x1, snap(t.y - TRACK_H / 2), t.x2, snap(t.y + TRACK_H / 2))
            plan.tracks.append(t)

    top = max(r[1][3] for r in plan.rings) + 0.3
    right = max([x for x, _, _ in plan.spines.values()] + right_edges) + 0.5
    plan.bbox = (x0 - 0.3, y0 - 0.3, right, top)
    return plan
