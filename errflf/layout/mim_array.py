# -----------------------------------------------------------------------------
# mim_array.py  Common-centroid MiM array of mim_cc
# -----------------------------------------------------------------------------
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from errflf.layout import magfile
from errflf.layout import run as magic_run
from errflf.layout.magic import Script, snap
from errflf.sizing.caps import MIM, NETS, SIZES, CapSizes, check

# core of 8 : 4 : 2 units, "d" an inner dummy
CORE = np.array([
    ["c0", "c1", "c2", "c0", "c0"],
    ["c0", "c1", "d",  "c1", "c0"],
    ["c0", "c0", "c2", "c1", "c0"],
])


# ---- Placement --------------------------------------------------------------

def placement(units: dict[str, int] | None = None, ring: int = 1) -> np.ndarray:
    """Net name per position, row 0 on top, dummies 'd'."""
    sizes = check(CapSizes(units=dict(units or SIZES.units), ring=ring))
    counts = {n: int((CORE == n).sum()) for n in NETS}
    if sizes.units != counts:
        raise ValueError(f"no routed placement for units {sizes.units}; the drawn core holds {counts}")
    return np.pad(CORE, ring, constant_values="d")


def centroids(grid: np.ndarray) -> dict[str, np.ndarray]:
    """Centroid (row, column) of each net, in pitches."""
    out = {}
    for net in NETS:
        rc = np.argwhere(grid == net)
        if len(rc) == 0:
            raise ValueError(f"{net} has no unit in the placement")
        out[net] = rc.mean(axis=0)
    return out


def check_centroids(grid: np.ndarray, limit: float = 0.5) -> float:
    """Largest distance between two nets' centroids in pitches, refused beyond `limit`."""
    c = np.array(list(centroids(grid).values()))
    spread = float(np.abs(c[:, None, :] - c[None, :, :]).max())
    if spread > limit:
        raise ValueError(f"centroids {centroids(grid)} lie {spread:.2f} pitches apart (limit {limit})")
    return spread


def ring_complete(grid: np.ndarray, ring: int = 1) -> bool:
    inner = np.zeros(grid.shape, dtype=bool)
    inner[ring:-ring, ring:-ring] = True
    return bool((grid[~inner] == "d").all())


# ---- Unit read back ---------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    """Generated unit relative to its centre, boxes as (x1, y1, x2, y2) in um."""
    cell: str
    origin: tuple[float, float]                # centre minus the lower-left corner
    m3: tuple[float, float, float, float]      # bottom plate metal3
    plate: tuple[float, float, float, float]   # top plate metal4 over the contact
    strip: tuple[float, float, float, float]   # metal4 over the via3 column


def read_unit(mag: Path) -> Unit:
    cell = magfile.read(mag)
    r = cell.rects

    def bbox(a: np.ndarray) -> tuple[float, float, float, float]:
        return (float(a[:, 0].min()), float(a[:, 1].min()), float(a[:, 2].max()), float(a[:, 3].max()))

    cap = bbox(np.vstack([r["mimcap"], r["mimcapcontact"]]))
    m4 = r["metal4"]
    inside = m4[:, 2] <= cap[2]
    plate = bbox(np.vstack([r["mimcapcontact"], m4[inside]]))
    strip = bbox(np.vstack([r["via3"], m4[~inside]]))
    m3 = bbox(np.vstack([r["metal3"], r["via3"]]))
    x0, y0 = cell.bbox[0], cell.bbox[1]
    return Unit(cell.name, (-x0, -y0), m3, plate, strip)


def generate_unit(folder: Path, side: float) -> Unit:
    """Generate the unit once in Magic and read it back."""
    s = Script("mim_cc_probe")
    s.mim_unit("unit", 0.0, 0.0, side)
    out = magic_run.run(s.write(folder / "mim_cc_probe.tcl"), folder)
    found = re.findall(rf"^DEVICE unit {MIM} (\S+)$", out, re.M)
    if len(found) != 1:
        raise magic_run.MagicError(f"the MiM generator named no cell: {out[-500:]}")
    return read_unit(folder / f"{found[0]}.mag")


# ---- Frame and routes -------------------------------------------------------

@dataclass(frozen=True)
class Frame:
    """Unit centres and routing tracks in um, origin at the lower-left corner."""
    unit: Unit
    sizes: CapSizes
    rows: int
    cols: int

    def x(self, j: int) -> float:
        return snap(-self.unit.m3[0] + j * self.sizes.pitch_x_um)

    def y(self, i: int) -> float:
        return snap(-self.unit.m3[1] + (self.rows - 1 - i) * self.sizes.pitch_y_um)

    @property
    def width(self) -> float:
        return snap(self.x(self.cols - 1) + self.unit.m3[2])

    @property
    def height(self) -> float:
        return snap(self.y(0) + self.unit.m3[3])

    def xv(self, j: int) -> float:
        """Track of the vertical channel left of column j."""
        return snap((self.x(j - 1) + self.unit.strip[2] + self.x(j) + self.unit.plate[0]) / 2)

    def yh(self, i: int, k: int = 0) -> float:
        """Track k (0 centre, +1 upper, -1 lower) of the channel above row i."""
        step = (self.sizes.track_um + self.sizes.track_gap_um) / 2
        return snap((self.y(i - 1) + self.y(i)) / 2 + k * step)

    # landings 1 um inside a top plate's edge
    def left(self, i: int, j: int, dy: float = 0.0) -> tuple[float, float]:
        return (snap(self.x(j) + self.unit.plate[0] + 1.0), snap(self.y(i) + dy))

    def top(self, i: int, j: int, dx: float = 0.0) -> tuple[float, float]:
        return (snap(self.x(j) + dx), snap(self.y(i) + self.unit.plate[3] - 1.0))

    def bottom(self, i: int, j: int, dx: float = 0.0) -> tuple[float, float]:
        return (snap(self.x(j) + dx), snap(self.y(i) + self.unit.plate[1] + 1.0))


Polyline = list[tuple[float, float]]


def routes(f: Frame) -> dict[str, list[Polyline]]:
    """Metal4 polylines per net for CORE in a ring of one, row i from the top."""
    if f.rows != CORE.shape[0] + 2 or f.cols != CORE.shape[1] + 2:
        raise ValueError("the routes are drawn for CORE inside a ring of one")
    near = 8.0                       # landings near a plate's corner keep stubs short
    top, bottom = f.height, 0.0
    return {
        "c2": [
            [f.left(1, 3, near), (f.xv(3), f.y(1) + near), (f.xv(3), top)],
            [f.bottom(1, 3, near), (f.x(3) + near, f.yh(2)), (f.xv(4), f.yh(2)),
             (f.xv(4), f.yh(3)), (f.x(3) + near, f.yh(3)), f.top(3, 3, near)],
        ],
        "c1": [
            [f.left(1, 2, near), (f.xv(2), f.y(1) + near), (f.xv(2), top)],
            [f.bottom(1, 2), f.top(2, 2)],
            [f.bottom(2, 2, near), (f.x(2) + near, f.yh(3)), (f.xv(3), f.yh(3)),
             (f.xv(3), f.yh(4, +1)), (f.x(4) - near, f.yh(4, +1)), f.bottom(3, 4, -near)],
            [f.bottom(2, 4), f.top(3, 4)],
        ],
        "c0": [
            [f.left(1, 1, near), (f.xv(1), f.y(1) + near), (f.xv(1), bottom)],
            [f.left(2, 1), (f.xv(1), f.y(2))],
            [f.left(3, 1), (f.xv(1), f.y(3))],
            [(f.xv(1), f.yh(4, -1)), (f.xv(5), f.yh(4, -1))],
            [f.bottom(3, 2, -near), (f.x(2) - near, f.yh(4, -1))],
            [f.top(1, 4, near), (f.x(4) + near, f.yh(1)), (f.xv(5), f.yh(1)), (f.xv(5), f.yh(4, -1))],
            [f.left(1, 5), (f.xv(5), f.y(1))],
            [f.left(2, 5), (f.xv(5), f.y(2))],
            [f.left(3, 5), (f.xv(5), f.y(3))],
        ],
    }


def segments(path: Polyline, w: float, clip: tuple[float, float, float, float]) -> list[tuple[float, float, float, float]]:
    """Rectangles of a Manhattan polyline of width w, clipped to the cell."""
    p = np.array([(snap(x), snap(y)) for x, y in path])
    a, b = p[:-1], p[1:]
    if not ((a[:, 0] == b[:, 0]) | (a[:, 1] == b[:, 1])).all():
        raise ValueError(f"route {path} is not Manhattan")
    h = w / 2
    r = np.column_stack([np.minimum(a[:, 0], b[:, 0]) - h, np.minimum(a[:, 1], b[:, 1]) - h,
                         np.maximum(a[:, 0], b[:, 0]) + h, np.maximum(a[:, 1], b[:, 1]) + h])
    r = np.column_stack([np.maximum(r[:, 0], clip[0]), np.maximum(r[:, 1], clip[1]),
                         np.minimum(r[:, 2], clip[2]), np.minimum(r[:, 3], clip[3])])
    return [tuple(snap(v) for v in row) for row in r]


def _landings(f: Frame, path: Polyline) -> int:
    """How many ends of a route lie on a top plate."""
    x1, y1, x2, y2 = f.unit.plate
    ends = np.array([path[0], path[-1]])
    xs = np.array([f.x(j) for j in range(f.cols)])
    ys = np.array([f.y(i) for i in range(f.rows)])
    inx = (ends[:, 0:1] > xs + x1) & (ends[:, 0:1] < xs + x2)
    iny = (ends[:, 1:2] > ys + y1) & (ends[:, 1:2] < ys + y2)
    return int((inx.any(axis=1) & iny.any(axis=1)).sum())


# ---- Metal3 plane -----------------------------------------------------------

def _spans(lo: np.ndarray, hi: np.ndarray, order: int) -> np.ndarray:
    """Intervals of units and of the gaps between them along one axis, in array order."""
    out = []
    for k in range(len(lo)):
        if k:
            gap = (hi[k - 1], lo[k]) if order > 0 else (hi[k], lo[k - 1])
            out.append(gap)
        out.append((lo[k], hi[k]))
    return np.array(out)


def fill_cells(f: Frame, wires: dict[str, list[tuple[float, float, float, float]]]
               ) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Metal3 on the super-grid of units and gaps, with its x and y spans."""
    m3x1, m3y1, m3x2, m3y2 = f.unit.m3
    xc = np.array([f.x(j) for j in range(f.cols)])
    yc = np.array([f.y(i) for i in range(f.rows)])            # row 0 on top
    xs = _spans(xc + m3x1, xc + m3x2, +1)
    ys = _spans(yc + m3y1, yc + m3y2, -1)

    def cover(r: np.ndarray) -> np.ndarray:
        ox = (r[:, None, 0] < xs[None, :, 1]) & (r[:, None, 2] > xs[None, :, 0])
        oy = (r[:, None, 1] < ys[None, :, 1]) & (r[:, None, 3] > ys[None, :, 0])
        return (oy[:, :, None] & ox[:, None, :]).any(axis=0)

    # gaps under signal wires open
    by_net = {net: cover(np.array(rs, dtype=float)) for net, rs in wires.items()}
    covered = np.logical_or.reduce(list(by_net.values()))
    unit = np.zeros(covered.shape, dtype=bool)
    unit[::2, ::2] = True
    filled = unit | ~covered
    filled &= ~corner_only(filled)

    # Refill gaps until every bottom plate reaches vss, those under c0 alone
    # first, as c0's wiring weighs least per unit.
    others = np.logical_or.reduce([c for n, c in by_net.items() if n != "c0"])
    order = [tuple(c) for c in np.argwhere(covered & ~others)] + [tuple(c) for c in np.argwhere(covered & others)]
    reached = connected(filled)[::2, ::2].sum()
    while reached < unit.sum():
        for cell in order:
            if filled[cell]:
                continue
            filled[cell] = True
            now = connected(filled)[::2, ::2].sum()
            if now > reached and not corner_only(filled).any():
                reached = now
                break
            filled[cell] = False
        else:
            raise ValueError("no metal3 gap joins every bottom plate to vss")
    return filled, xs, ys


def corner_only(filled: np.ndarray) -> np.ndarray:
    """Filled crossings of two gaps that touch a unit's corner alone."""
    # Such a point contact reads as a width and spacing error in Magic and
    # KLayout, and as unrelated metal3 next to the MiM cap (capm.11).
    up, down, left, right = (np.zeros(filled.shape, dtype=bool) for _ in range(4))
    up[1:, :], down[:-1, :] = filled[:-1, :], filled[1:, :]
    left[:, 1:], right[:, :-1] = filled[:, :-1], filled[:, 1:]
    crossing = np.zeros(filled.shape, dtype=bool)
    crossing[1::2, 1::2] = True
    # bare corner, a gap open on each axis
    return filled & crossing & (~up | ~down) & (~left | ~right)


def connected(filled: np.ndarray) -> np.ndarray:
    """Cells reached from the top-left unit through filled neighbours (4-connected)."""
    seen = np.zeros(filled.shape, dtype=bool)
    seen[0, 0] = filled[0, 0]
    while True:
        grow = seen.copy()
        grow[1:, :] |= seen[:-1, :]
        grow[:-1, :] |= seen[1:, :]
        grow[:, 1:] |= seen[:, :-1]
        grow[:, :-1] |= seen[:, 1:]
        grow &= filled
        if (grow == seen).all():
            return seen
        seen = grow


# ---- Script -----------------------------------------------------------------

def script(unit: Unit, sizes: CapSizes = SIZES) -> Script:
    grid = placement(sizes.units, sizes.ring)
    rows, cols = grid.shape
    f = Frame(unit, sizes, rows, cols)
    W, H = f.width, f.height
    s = Script("mim_cc")

    s.comment(f"{rows} x {cols} units of {MIM}, C0 : C1 : C2 = "
              + " : ".join(str(sizes.units[n]) for n in NETS))
    ox, oy = unit.origin
    names = [[f"{grid[i, j]}_r{i}c{j}".replace("d_", "dummy_") for j in range(cols)] for i in range(rows)]
    s.mim_array(names, [snap(f.x(j) - ox) for j in range(cols)], [snap(f.y(i) - oy) for i in range(rows)],
                sizes.side_um)

    s.comment("bottom plates, metal3 plane on vss")
    clip = (0.0, 0.0, W, H)
    wires = {net: [r for p in paths for r in segments(p, sizes.track_um, clip)] for net, paths in routes(f).items()}
    filled, xs, ys = fill_cells(f, wires)
    for a, b in np.argwhere(filled):
        if a % 2 == 0 and b % 2 == 0:
            continue                                   # a unit has its own metal3

        # Reach 0.05 um into the units beside a gap, so that no corner juts
        # out. A crossing of two gaps only abuts the gaps round it.
        gx, gy = 0.05 * (a % 2 == 0), 0.05 * (b % 2 == 0)
        s.rect("metal3", snap(max(xs[b, 0] - gx, 0.0)), snap(ys[a, 0] - gy), snap(min(xs[b, 1] + gx, W)), snap(ys[a, 1] + gy))

    s.comment("dummy top plates to their own via3 column")
    px1, py1, px2, py2 = unit.plate
    sx1 = unit.strip[0]
    for i, j in np.argwhere(grid == "d"):
        s.rect("metal4", snap(f.x(j) + px2 - 0.5), snap(f.y(i) + py1 + 0.5),
               snap(f.x(j) + sx1 + 0.3), snap(f.y(i) + py2 - 0.5))

    for net, rs in wires.items():
        s.comment(f"{net} routes on metal4")
        for r in rs:
            s.wire("metal4", *r)

    s.comment("ports")
    h = sizes.track_um / 2
    s.port("c0", "metal4", f.xv(1) - h, 0.0, f.xv(1) + h, 1.0)
    s.port("c1", "metal4", f.xv(2) - h, snap(H - 1.0), f.xv(2) + h, H)
    s.port("c2", "metal4", f.xv(3) - h, snap(H - 1.0), f.xv(3) + h, H)
    gap_lo, gap_hi = snap(f.y(3) + unit.m3[3]), snap(f.y(2) + unit.m3[1])
    s.port("vss", "metal3", 0.0, gap_lo, 1.0, gap_hi, "ground")
    return s


def mim_cc(folder: Path) -> Path:
    unit = generate_unit(folder, SIZES.side_um)
    return script(unit).write(folder / "mim_cc.tcl")
