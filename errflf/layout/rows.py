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
NWELL     = 0.3     # n-well beyond the n+ ring
TRACK_H   = 0.32    # metal2 track height
TRACK_P   = 0.46    # metal2 track pitch
STUB_W    = 0.26    # metal1 stub width, as wide as via1
VIA1      = 0.26
VIA2      = 0.28
MCON      = 0.17
SPINE_W   = 0.4     # metal3 spine width
SPINE_P   = 0.7     # metal3 spine pitch
SPINE_END = 0.2     # spine beyond the centre of its outermost via2
TOP_CLEAR = 1.0     # top edge to any metal3 but a port's spine
DEV_GAP   = 0.3     # between fingers of a group
GROUP_GAP = 0.8     # between groups
EDGE_X    = 0.5     # ring inner edge to the first finger, 0.48 from a resistor
EDGE_Y    = 0.3     # ring inner edge to the centre of the first track
LAND      = 0.3     # device edge to the centre of its mcon landing
LAND_GAP  = 0.3     # nearest track to the landings, centre to centre
NET_GAP   = 0.3     # between two nets on one track
ROW_GAP   = 0.3     # between the outer edges of two rings of one kind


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
    """The track and the spine enclose the via, so it needs no pads."""
    h = VIA2 / 2
    s.via("via2", snap(x - h), snap(y - h), snap(x + h), snap(y + h))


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

@dataclass
class _Placed:
    """A row placed across, before its height is known."""
    row:       Row
    x2:        float                                        # ring's right edge
    height:    float                                        # tallest finger
    groups:    list[tuple[list[str], Variant, float, float]] = field(default_factory=list)   # names, cell, x, pitch
    terminals: list[tuple[str, str, float, float]] = field(default_factory=list)   # net, side, x, contact y
    rises:     list[tuple[str, str, float, float]] = field(default_factory=list)   # the same, joined in place

    def nets(self, side: str) -> list[str]:
        return list(OrderedDict.fromkeys(n for n, k, _, _ in self.terminals if k == side))

    def span(self, net: str, side: str) -> tuple[float, float]:
        xs = [x for n, k, x, _ in self.terminals if n == net and k == side]
        return min(xs), max(xs)


def pitch(g: Geometry) -> float:
    return snap(g.width + DEV_GAP)


def _across(row: Row, geo: dict[Variant, Geometry], joined: set[tuple[str, str]], x0: float) -> _Placed:
    """Fingers left to right, each terminal with its side and its contact's height."""
    x = snap(x0 + RING_W + EDGE_X)
    x_end = x
    out = _Placed(row, 0.0, max(geo[f.variant].height for f in row.fingers()))
    for gi, group in enumerate(row.groups):
        if gi:
            x = snap(x_end + GROUP_GAP)

        # one cell at one pitch per group
        variants = {f.variant for f in group}
        if len(variants) != 1:
            raise ValueError(f"group of {[f.inst for f in group]} mixes device sizes")
        v = variants.pop()
        g = geo[v]
        step = pitch(g)
        out.groups.append(([f.inst for f in group], v, x, step))
        for f in group:
            # source and drain down, gate up
            for net, c in ((f.left, g.left), (f.right, g.right)):
                if net is None or c is None:
                    if (net is None) != (c is None):
                        raise ValueError(f"{f.inst}: nets and terminals of its cell disagree")
                    continue
                into = out.rises if (f.inst, "sd") in joined else out.terminals
                into.append((net, "sd", snap(x + c.xc), c.y1))
            into = out.rises if (f.inst, "g") in joined else out.terminals
            into.append((f.gate, "g", snap(x + g.gate.xc), g.gate.y2))
            x_end = snap(x + g.width)
            x = snap(x + step)
    out.x2 = snap(x_end + EDGE_X + RING_W)
    return out


def _median(spans: list[tuple[float, float]]) -> float:
    """The x nearest to all spans together, the median of their ends."""
    ends = sorted(v for span in spans for v in span)
    return (ends[(len(ends) - 1) // 2] + ends[len(ends) // 2]) / 2


def _spine_places(want: dict[str, float], lo: float, hi: float) -> dict[str, float]:
    """Each spine on the free slot of the pitch grid nearest to where it is wanted."""
    slots = [snap(lo + i * SPINE_P) for i in range(int((hi - lo) / SPINE_P + 1e-9) + 1)]
    if len(want) > len(slots):
        raise ValueError(f"{len(want)} spines do not fit in {hi - lo:.2f} um")
    free = set(range(len(slots)))
    out = {}
    for net in sorted(want, key=lambda n: want[n]):
        k = min(free, key=lambda i: (abs(slots[i] - want[net]), i))
        free.remove(k)
        out[net] = slots[k]
    return out


def _pack(spans: dict[str, tuple[float, float]]) -> dict[str, int]:
    """Track of each net, nets whose spans lie apart sharing one (the left-edge rule)."""
    ends: list[float] = []
    out = {}
    for net in sorted(spans, key=lambda n: (spans[n][0], n)):
        x1, x2 = spans[net]
        k = next((i for i, e in enumerate(ends) if e + NET_GAP <= x1), len(ends))
        if k == len(ends):
            ends.append(x2)
        else:
            ends[k] = x2
        out[net] = k
    return out


def build(s: Script, rows: list[Row], geo: dict[Variant, Geometry], ports: list[str],
          x0: float = 0.0, y0: float = 0.0) -> Plan:
    """Draw the rows bottom to top from (x0, y0), with spines over them."""
    plan = Plan()
    joined = straps(rows, ports)
    placed = [_across(row, geo, joined, x0) for row in rows]
    right = max(p.x2 for p in placed)

    # spines for nets of several tracks and for ports
    spans: dict[str, list[tuple[float, float]]] = OrderedDict()
    for p in placed:
        spans.setdefault(p.row.ring_net, []).append((snap(x0 + RING_W), snap(p.x2 - RING_W)))
        for side in ("sd", "g"):
            for net in p.nets(side):
                spans.setdefault(net, []).append(p.span(net, side))
    missing = [n for n in ports if n not in spans]
    if missing:
        raise ValueError(f"ports {missing} have no terminal in any row")
    spined = [n for n in spans if len(spans[n]) > 1 or n in ports]
    places = _spine_places({n: _median(spans[n]) for n in spined}, snap(x0 + SPINE_W), snap(right - SPINE_W))

    # rows bottom to top, each channel packed
    y = y0
    track_of: dict[str, list[Track]] = OrderedDict()
    for k, p in enumerate(placed):
        row = p.row
        if k:
            y = snap(y + ROW_GAP + (NWELL if row.kind != rows[k - 1].kind else 0))
        channel: dict[str, dict[str, tuple[float, float]]] = {}
        for side in ("sd", "g"):
            channel[side] = {}
            for net in p.nets(side):
                a, b = p.span(net, side)
                if net in places:
                    a, b = min(a, places[net]), max(b, places[net])
                channel[side][net] = (snap(a - 0.3), snap(b + 0.3))
        sd_k, g_k = _pack(channel["sd"]), _pack(channel["g"])
        n_sd, n_g = max(sd_k.values(), default=-1) + 1, max(g_k.values(), default=-1) + 1

        # heights
        ring_y1 = y
        sd_y = [snap(ring_y1 + RING_W + EDGE_Y + i * TRACK_P) for i in range(n_sd)]
        land_sd = snap(sd_y[-1] + LAND_GAP) if sd_y else snap(ring_y1 + RING_W + EDGE_Y)
        dev_y = snap(land_sd + LAND)
        land_g = snap(dev_y + p.height + LAND)
        g_y = [snap(land_g + LAND_GAP + i * TRACK_P) for i in range(n_g)]
        ring_y2 = snap((g_y[-1] if g_y else land_g) + EDGE_Y + RING_W)

        # fingers and their terminals
        by_name = {f.inst: f for f in row.fingers()}
        for names, v, x, step in p.groups:
            s.pair(names, "F" * len(names), x, dev_y, step, {"F": (v.gencell, v.params)})
            plan.placed += [(by_name[inst], snap(x + i * step), dev_y) for i, inst in enumerate(names)]
        land = {"sd": land_sd, "g": land_g}
        for net, side, xc, cy in p.terminals:
            yt = sd_y[sd_k[net]] if side == "sd" else g_y[g_k[net]]
            _terminal(s, xc, dev_y + cy, land[side], yt)
        joins: dict[tuple[str, str], list[float]] = OrderedDict()
        for net, side, xc, cy in p.rises:
            _rise(s, xc, dev_y + cy, land[side])
            joins.setdefault((side, net), []).append(xc)
        for (side, _), xs in joins.items():
            _strap(s, min(xs), max(xs), land[side])

        # guard ring, n-well and the tie to the rail's spine
        s.guard_ring("p" if row.kind == "n" else "n", x0, ring_y1, p.x2, ring_y2, RING_W)
        if row.kind == "p":
            s.rect("nwell", snap(x0 - NWELL), snap(ring_y1 - NWELL), snap(p.x2 + NWELL), snap(ring_y2 + NWELL))
        plan.rings.append((row.kind, (x0, ring_y1, p.x2, ring_y2), row.ring_net))
        xt = places.get(row.ring_net, snap(p.x2 - RING_W))
        xt = snap(min(max(xt, x0 + RING_W), p.x2 - RING_W))
        tie = Track(row.ring_net, snap(ring_y1 + RING_W / 2), snap(xt - 0.3), snap(xt + 0.3))
        _via1(s, xt, tie.y)
        track_of.setdefault(row.ring_net, []).append(tie)

        # tracks
        for side, ys, index in (("sd", sd_y, sd_k), ("g", g_y, g_k)):
            for net, (a, b) in channel[side].items():
                track_of.setdefault(net, []).append(Track(net, ys[index[net]], a, b))
        y = ring_y2

    # Run every port's spine to the top edge, and keep other spines a clearance below it
    # so that the level above can drop vias onto the ports there.
    ring_top = max(r[1][3] + (NWELL if r[0] == "p" else 0) for r in plan.rings)
    inner = [max(t.y for t in track_of[n]) + SPINE_END for n in spined if n not in ports]
    top = snap(max([ring_top] + [v + TOP_CLEAR for v in inner]))
    for net in spined:
        xs = places[net]
        for t in track_of[net]:
            t.x1, t.x2 = snap(min(t.x1, xs - 0.3)), snap(max(t.x2, xs + 0.3))
            _via2(s, xs, t.y)
        ys = [t.y for t in track_of[net]]
        y1 = snap(min(ys) - SPINE_END)
        y2 = top if net in ports else snap(max(ys) + SPINE_END)
        s.wire("metal3", snap(xs - SPINE_W / 2), y1, snap(xs + SPINE_W / 2), y2)
        plan.spines[net] = (xs, y1, y2)

    # metal2 tracks
    for tracks in track_of.values():
        for t in tracks:
            s.wire("metal2", t.x1, snap(t.y - TRACK_H / 2), t.x2, snap(t.y + TRACK_H / 2))
            plan.tracks.append(t)

    grown = [tuple(v + (NWELL if kind == "p" else 0) * d for v, d in zip(box, (-1, -1, 1, 1)))
             for kind, box, _ in plan.rings]
    plan.bbox = (snap(min(b[0] for b in grown)), snap(min(b[1] for b in grown)), snap(max(b[2] for b in grown)), top)
    return plan
