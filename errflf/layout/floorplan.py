# -----------------------------------------------------------------------------
# floorplan.py  Placement and bounding box of flf3
# -----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

from errflf.layout.magic import snap

LIMIT_UM2 = 70_000.0

# ---- Dimensions (um) --------------------------------------------------------

SUPPLY_W     = 2.0     # ring width, metal4 VSS under metal5 VDD
RING_CLEAR   = 1.5     # ring inner edge to any contents
CELL_GAP     = 2.0     # between two cells of a row
TRACK_P      = 0.7     # channel metal1 pitch
TRACK_W      = 0.32
CHANNEL_EDGE = 1.4     # channel edge to the nearest track, room for the port vias
COLUMN_P     = 0.8     # metal2 verticals of the pin and array columns
COLUMN_EDGE  = 0.8
STRAP_GAP    = 1.2     # array column verticals to its supply straps
VSS_STRAP_W  = 1.5     # metal4
VDD_STRAP_W  = 2.0     # metal5
ARRAY_CLEAR  = 1.5     # supply straps to the array
MARGIN       = 4.5     # above and below the array, its port vias 1.34 um off the MiM
SHIFT_STEP   = 0.1     # trial shift of an upper cell off a lower one's drops
DROP_W       = 0.32    # metal2 drop
STUB_W       = 0.4     # metal3 supply stub
PAD          = 0.4     # metal2 or metal3 pad of a via2 at a port
SPACE        = 0.3     # kept between two drops or stubs of different nets

SUPPLIES = ("vdd", "vss")


class FloorplanError(ValueError):
    pass


# ---- Plan -------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str


@dataclass(frozen=True)
class Port:
    """A subcell port's label centre in the cell's own coordinates."""
    name: str
    x:    float
    y:    float = 0.0


@dataclass(frozen=True)
class Subcell:
    name:  str
    box:   tuple[float, float, float, float]
    ports: tuple[Port, ...] = ()

    @property
    def width(self) -> float:
        return self.box[2] - self.box[0]

    @property
    def height(self) -> float:
        return self.box[3] - self.box[1]


@dataclass(frozen=True)
class Plan:
    """The lower row faces the channel with its top edge, the upper row is mirrored to
    face it with its bottom edge; the array stands at the right."""
    lower:       tuple[Instance, ...]
    upper:       tuple[Instance, ...]
    array:       Instance
    nets:        dict[str, dict[str, str]]          # instance to its port-to-net map
    channel:     tuple[str, ...]                    # nets with a channel track, bottom up
    pin_column:  tuple[str, ...]                    # nets pinned on the bottom edge
    side_pins:   tuple[str, ...]                    # nets pinned on the left edge


@dataclass
class Placed:
    instance: Instance
    cell:     Subcell
    x:        float                                 # lower-left of the cell's box
    y:        float
    mirrored: bool

    def port_x(self, port: Port) -> float:
        return snap(self.x + port.x - self.cell.box[0])

    def port_y(self, port: Port) -> float:
        if self.mirrored:
            return snap(self.y + self.cell.box[3] - port.y)
        return snap(self.y + port.y - self.cell.box[1])

    @property
    def edge(self) -> float:
        """The y of the edge that holds the ports."""
        return self.y if self.mirrored else snap(self.y + self.cell.height)

    @property
    def box(self) -> tuple[float, float, float, float]:
        return (self.x, self.y, snap(self.x + self.cell.width), snap(self.y + self.cell.height))


@dataclass
class Floorplan:
    placed:   dict[str, Placed]
    box:      tuple[float, float, float, float]
    channel:  tuple[float, float]
    tracks:   dict[str, float]                      # net to track y
    pin_x:    dict[str, float]                      # bottom-edge pin net to its vertical's x
    array_x:  dict[str, float]                      # array net to its vertical's x
    straps:   dict[str, float]                      # supply to its channel strap's centre y
    column:   tuple[float, float]                   # x span of the supply straps beside the array

    @property
    def width(self) -> float:
        return self.box[2] - self.box[0]

    @property
    def height(self) -> float:
        return self.box[3] - self.box[1]

    @property
    def area(self) -> float:
        return self.width * self.height

    def text(self) -> str:
        lines = [f"flf3 floorplan {self.width:.2f} x {self.height:.2f} um = {self.area:,.0f} um2 "
                 f"(limit {LIMIT_UM2:,.0f} um2)"]
        for p in self.placed.values():
            x1, y1, x2, y2 = p.box
            flip = " mirrored" if p.mirrored else ""
            lines.append(f"  {p.instance.name:<11} {p.cell.name:<10} {x2 - x1:7.2f} x {y2 - y1:6.2f} "
                         f"at ({x1:7.2f}, {y1:7.2f}){flip}")
        lines.append(f"  channel     y {self.channel[0]:.2f} to {self.channel[1]:.2f}, {len(self.tracks)} tracks")
        return "\n".join(lines)


# ---- Channel objects --------------------------------------------------------

def drops(p: Placed, nets: dict[str, str], tracks: dict[str, float],
          straps: dict[str, float]) -> list[tuple[str, str, float, float, float]]:
    """(layer, net, x, y1, y2) of each vertical that a port of `p` runs into the channel."""
    out = []
    for port in p.cell.ports:
        net = nets[port.name]
        x = p.port_x(port)
        end = straps[net] if net in SUPPLIES else tracks[net]
        lo, hi = sorted((p.edge, end))
        if net in SUPPLIES:
            out.append(("metal3", net, x, snap(lo - 0.2), snap(hi + 0.2)))
        else:
            out.append(("metal2", net, x, snap(lo - 0.2), snap(hi + 0.2)))
            out.append(("metal3", net, x, snap(lo - 0.2), snap(lo + PAD + 0.4) if not p.mirrored
                        else snap(hi + 0.2)))
    return out


def clash(a: list[tuple[str, str, float, float, float]], b: list[tuple[str, str, float, float, float]]) -> bool:
    for la, na, xa, a1, a2 in a:
        for lb, nb, xb, b1, b2 in b:
            if la != lb or na == nb:
                continue
            wide = max(DROP_W, STUB_W, PAD)
            if abs(xa - xb) < wide + SPACE and a1 < b2 + SPACE and b1 < a2 + SPACE:
                return True
    return False


# ---- Placement --------------------------------------------------------------

def place(cells: dict[str, Subcell], plan: Plan) -> Floorplan:
    """Box and placement from the subcells' real sizes, refused above LIMIT_UM2."""
    for inst in (*plan.lower, *plan.upper, plan.array):
        if inst.cell not in cells:
            raise FloorplanError(f"{inst.name}: cell {inst.cell} has no size")
    missing = [n for n in (*plan.pin_column, *plan.side_pins) if n not in plan.channel]
    if missing:
        raise FloorplanError(f"pinned nets {missing} have no channel track")

    inner = SUPPLY_W + RING_CLEAR
    x_rows = snap(inner + COLUMN_EDGE + len(plan.pin_column) * COLUMN_P + CELL_GAP)
    y_rows = snap(inner)

    # lower row
    placed: dict[str, Placed] = {}
    x = x_rows
    for inst in plan.lower:
        c = cells[inst.cell]
        placed[inst.name] = Placed(inst, c, x, y_rows, False)
        x = snap(x + c.width + CELL_GAP)
    h_lower = max(cells[i.cell].height for i in plan.lower)

    # channel and its tracks
    ch1 = snap(y_rows + h_lower)
    ch2 = snap(ch1 + 2 * CHANNEL_EDGE + (len(plan.channel) - 1) * TRACK_P)
    ch2 = max(ch2, snap(ch1 + 2 * CHANNEL_EDGE + VSS_STRAP_W + VDD_STRAP_W + 2.0))
    tracks = {n: snap(ch1 + CHANNEL_EDGE + i * TRACK_P) for i, n in enumerate(plan.channel)}
    straps = {"vss": snap(ch1 + CHANNEL_EDGE + VSS_STRAP_W / 2),
              "vdd": snap(ch2 - CHANNEL_EDGE - VDD_STRAP_W / 2)}

    # upper row, each cell shifted right until its drops clear the lower row's
    below = [d for p in placed.values() for d in drops(p, plan.nets[p.instance.name], tracks, straps)]
    x = x_rows
    for inst in plan.upper:
        c = cells[inst.cell]
        for step in range(400):
            p = Placed(inst, c, snap(x + step * SHIFT_STEP), ch2, True)
            if not clash(drops(p, plan.nets[inst.name], tracks, straps), below):
                break
        else:
            raise FloorplanError(f"{inst.name}: no shift within 40 um clears the lower row's drops")
        placed[inst.name] = p
        x = snap(p.x + c.width + CELL_GAP)
    h_upper = max(cells[i.cell].height for i in plan.upper)
    rows_right = max(p.box[2] for p in placed.values())
    rows_top = snap(ch2 + h_upper)

    # array column, then the array
    array_nets = [plan.nets[plan.array.name][port.name] for port in cells[plan.array.cell].ports
                  if plan.nets[plan.array.name][port.name] not in SUPPLIES]
    col = snap(rows_right + CELL_GAP)
    array_x = {n: snap(col + COLUMN_EDGE + i * COLUMN_P) for i, n in enumerate(array_nets)}
    vss1 = snap(col + COLUMN_EDGE + len(array_nets) * COLUMN_P + STRAP_GAP)
    column = (vss1, snap(vss1 + VDD_STRAP_W))
    array = cells[plan.array.cell]
    ax = snap(column[1] + ARRAY_CLEAR)
    core_top = max(rows_top, snap(y_rows + 2 * MARGIN + array.height))
    ay = snap(y_rows + (core_top - y_rows - array.height) / 2)
    placed[plan.array.name] = Placed(plan.array, array, ax, ay, False)

    # ring
    right = snap(ax + array.width + inner)
    top = snap(core_top + inner)
    pin_x = {n: snap(inner + COLUMN_EDGE + i * COLUMN_P) for i, n in enumerate(plan.pin_column)}
    return Floorplan(placed, (0.0, 0.0, right, top), (ch1, ch2), tracks, pin_x, array_x, straps, column)


def check(fp: Floorplan, limit: float = LIMIT_UM2) -> Floorplan:
    if fp.area > limit:
        raise FloorplanError(f"flf3 box {fp.width:.2f} x {fp.height:.2f} um = {fp.area:,.0f} um2 "
                             f"exceeds the {limit:,.0f} um2 plan")
    return fp
