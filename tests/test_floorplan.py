# -----------------------------------------------------------------------------
# test_floorplan.py  flf3 floorplan box, refusal and port reading
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from errflf.layout import flf3
from errflf.layout import floorplan as fl
from errflf.layout.floorplan import FloorplanError, Instance, Plan, Port, Subcell

ROOT = Path(__file__).resolve().parents[1]


def cells(array_width: float = 60.0) -> dict[str, Subcell]:
    row = (Port("a", 90.0, 40.0), Port("vdd", 95.0, 40.0), Port("vss", 96.0, 40.0))
    return {
        "wide":  Subcell("wide", (0.0, 0.0, 100.0, 40.0), row),
        "short": Subcell("short", (0.0, 0.0, 50.0, 30.0), (Port("a", 45.0, 30.0), Port("b", 47.0, 30.0))),
        "caps":  Subcell("caps", (0.0, 0.0, array_width, 50.0),
                         (Port("c0", 10.0, 0.5), Port("c1", 20.0, 49.5), Port("vss", 0.5, 25.0))),
    }


def plan(channel: tuple[str, ...] = ("a", "b", "pin")) -> Plan:
    nets = {"A1": {"a": "a", "vdd": "vdd", "vss": "vss"},
            "A2": {"a": "a", "vdd": "vdd", "vss": "vss"},
            "B":  {"a": "a", "b": "b"},
            "M":  {"c0": "a", "c1": "b", "vss": "vss"}}
    return Plan(lower=(Instance("A1", "wide"), Instance("A2", "wide")), upper=(Instance("B", "short"),),
                array=Instance("M", "caps"), nets=nets, channel=channel, pin_column=("pin",),
                side_pins=())


# ---- Box --------------------------------------------------------------------

def test_box_is_the_hand_sum_of_the_subcells():
    fp = fl.place(cells(), plan())

    # ring 2.0 and clearance 1.5, pin column 0.8 + 0.8, gap 2.0, two cells 100 with a gap
    # 2.0, gap 2.0, array column 0.8 + 2 x 0.8 + 1.2, strap 2.0, clearance 1.5, array 60,
    # clearance 1.5 and ring 2.0
    width = 3.5 + 1.6 + 2.0 + 202.0 + 2.0 + 3.6 + 2.0 + 1.5 + 60.0 + 3.5
    # lower row 40, channel 2 x 1.4 + 1.5 + 2.0 + 2.0 for the straps, upper row 30
    height = 3.5 + 40.0 + 8.3 + 30.0 + 3.5
    assert fp.width == pytest.approx(width, abs=0.01)
    assert fp.height == pytest.approx(height, abs=0.01)
    assert fp.area == pytest.approx(width * height, rel=1e-6)


def test_array_taller_than_the_rows_sets_the_height():
    tall = cells()
    tall["caps"] = Subcell("caps", (0.0, 0.0, 60.0, 120.0), tall["caps"].ports)
    fp = fl.place(tall, plan())
    assert fp.height == pytest.approx(3.5 + 2 * fl.MARGIN + 120.0 + 3.5, abs=0.01)


# ---- Refusal ----------------------------------------------------------------

def _over(fraction: float) -> fl.Floorplan:
    """A plan whose box is `fraction` of the limit, by the array's width."""
    base = fl.place(cells(), plan())
    extra = fl.LIMIT_UM2 * fraction / base.height - base.width
    return fl.place(cells(60.0 + round(extra / 0.005) * 0.005), plan())


def test_a_plan_one_percent_over_is_refused_and_named():
    fp = _over(1.01)
    assert fp.area / fl.LIMIT_UM2 == pytest.approx(1.01, abs=1e-3)
    with pytest.raises(FloorplanError, match=rf"{fp.width:.2f} x {fp.height:.2f} um = 70,700 um2 exceeds"):
        fl.check(fp)


def test_a_plan_one_percent_under_passes():
    fp = _over(0.99)
    assert fl.check(fp) is fp


def test_a_cell_without_a_size_is_refused():
    c = cells()
    del c["short"]
    with pytest.raises(FloorplanError, match="short has no size"):
        fl.place(c, plan())


# ---- Drops ------------------------------------------------------------------

def _facing(channel: tuple[str, ...]) -> tuple[float, float]:
    """x of the lower cell's drop of a and of the upper cell's drop of b, which face it."""
    c = cells()
    c["short"] = Subcell("short", c["short"].box, (Port("b", 90.0, 30.0),))
    p = plan(channel)
    p.nets["B"] = {"b": "b"}
    fp = fl.place(c, p)
    return fp.placed["A1"].port_x(c["wide"].ports[0]), fp.placed["B"].port_x(c["short"].ports[0])


def test_upper_cell_moves_off_a_lower_drop_that_it_would_cross():
    lower, upper = _facing(("b", "a", "pin"))
    assert upper - lower >= fl.DROP_W + fl.SPACE


def test_upper_cell_stays_over_a_lower_drop_that_ends_below_its_own():
    lower, upper = _facing(("a", "b", "pin"))
    assert upper == lower


def test_mirrored_port_lands_on_the_channel_edge():
    fp = fl.place(cells(), plan())
    b = fp.placed["B"]
    assert b.mirrored and b.edge == fp.channel[1]
    assert b.port_y(Port("a", 45.0, 30.0)) == pytest.approx(fp.channel[1], abs=1e-6)


# ---- Subcells from Magic files ----------------------------------------------

MAG = """magic
tech sky130A
magscale 1 2
<< metal3 >>
rect 0 0 2000 1000
<< labels >>
rlabel metal3 100 {y1} 180 1000 0 out
port 1 nsew
<< end >>
"""


def test_subcell_reads_box_and_top_edge_port(tmp_path):
    (tmp_path / "cell.mag").write_text(MAG.format(y1=840))
    c = flf3.subcell("cell", tmp_path)
    assert c.box == (0.0, 0.0, 10.0, 5.0)
    assert c.ports == (Port("out", 0.7, 4.6),)


def test_subcell_refuses_a_port_below_the_top_edge(tmp_path):
    (tmp_path / "cell.mag").write_text(MAG.format(y1=840).replace("180 1000", "180 900"))
    with pytest.raises(FloorplanError, match="not on the top edge"):
        flf3.subcell("cell", tmp_path)


def test_subcell_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FloorplanError, match="missing"):
        flf3.subcell("cell", tmp_path)
    (tmp_path / "cell.mag").write_text(MAG.format(y1="x40"))
    with pytest.raises(ValueError, match="garbled"):
        flf3.subcell("cell", tmp_path)


def test_plan_places_every_instance_of_the_netlist():
    _, insts = flf3.netlist(ROOT)
    assert set(insts) == {*flf3.LOWER, *flf3.UPPER, flf3.ARRAY}
