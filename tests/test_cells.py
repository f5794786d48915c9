# -----------------------------------------------------------------------------
# test_ota_cells.py  Netlist and layout of ota_se and ota_do agree
# -----------------------------------------------------------------------------
from __future__ import annotations

import dataclasses
import re

import pytest

from errflf.layout import ota as layout
from errflf.layout.devices import Geometry, Rect, Variant
from errflf.layout.magic import Script
from errflf.layout.rows import Finger, Row, build
from errflf.netlist import ota as netlist
from errflf.sizing.ota import GM_DESIGN_S, SIZES, OtaSizes


# ---- Sizes and netlist ------------------------------------------------------

def test_design_gm_is_two_pi_f0_c1() -> None:
    assert GM_DESIGN_S == pytest.approx(17.9e-6, rel=2e-3)


@pytest.mark.parametrize("dual", [False, True])
def test_layout_holds_every_device_of_the_netlist(dual: bool) -> None:
    devs = netlist.devices(dual)
    fingers = [f for r in layout.rows(dual) for f in r.fingers()]
    real = [f for f in fingers if "dummy" not in f.inst]
    assert sorted(f.inst.split("_", 1)[1] for f in real) == sorted(d.name for d in devs)
    by_name = {d.name: d for d in devs}
    for f in real:
        d = by_name[f.inst.split("_", 1)[1]]
        assert (f.variant.w, f.variant.l, f.variant.gencell) == (d.unit.w, d.unit.l, d.unit.model)
        if d.g:
            assert {f.left, f.right} == {d.s, d.d} and f.gate == d.g
        else:
            assert {f.left, f.gate} == {d.s, d.d}


@pytest.mark.parametrize("dual", [False, True])
def test_tail_ratio_reaches_netlist_and_layout(dual: bool) -> None:
    half = dataclasses.replace(SIZES, tail_ratio=1)
    count = lambda devs: sum(1 for d in devs if d.name.startswith("Mt"))
    assert count(netlist.devices(dual, half)) * 2 == count(netlist.devices(dual, SIZES))
    tails = lambda rs: sum(1 for r in rs for f in r.fingers() if "_Mt" in f.inst)
    assert tails(layout.rows(dual, half)) * 2 == tails(layout.rows(dual, SIZES))


def test_netlist_ports_and_one_device_per_line() -> None:
    text = netlist.ota_do()
    assert re.search(r"^\.subckt ota_do in vcm outp outn ibias en vdd vss$", text, re.M)
    lines = [l for l in text.splitlines() if l.startswith("X")]
    assert len(lines) == len(netlist.devices(True))


def test_sizes_refuse_zero_fingers() -> None:
    with pytest.raises(ValueError):
        OtaSizes(tail_ratio=0)


# ---- Router -----------------------------------------------------------------

def _fake_geometry() -> Geometry:
    return Geometry("fake", 2.0, 2.0,
                    Rect(0.06, 0.2,  0.23, 1.8),     # left contact
                    Rect(1.77, 0.2,  1.94, 1.8),     # right contact
                    Rect(0.5,  2.1,  1.5,  2.27),    # gate contact
                    Rect(0.3,  0.13, 1.7,  1.87))    # channel


def test_router_gives_each_net_its_own_track_and_spine() -> None:
    v = Variant("sky130_fd_pr__nfet_01v8", 1.0, 1.0)
    row = Row("n", "n", [[Finger("a", v, "vss", "g1", "x"), Finger("b", v, "x", "g2", "y")]], "vss")
    prow = Row("p", "p", [[Finger("c", Variant("sky130_fd_pr__pfet_01v8", 1.0, 1.0), "vdd", "y", "x")]], "vdd")
    geo = {f.variant: _fake_geometry() for r in (row, prow) for f in r.fingers()}
    s = Script("t")
    plan = build(s, [row, prow], geo, ports=["g1", "g2", "vdd", "vss"])
    seen: dict[float, str] = {}
    for t in plan.tracks:
        assert seen.setdefault(t.y, t.net) == t.net, f"two nets on the track at y = {t.y}"
    xs = [x for x, _, _ in plan.spines.values()]
    assert len(set(xs)) == len(xs)
    assert {"g1", "g2", "vdd", "vss", "x", "y"} <= set(plan.spines)   # x and y span both rows


def test_router_refuses_a_port_without_terminal() -> None:
    v = Variant("sky130_fd_pr__nfet_01v8", 1.0, 1.0)
    row = Row("n", "n", [[Finger("a", v, "vss", "g1", "x")]], "vss")
    with pytest.raises(ValueError):
        build(Script("t"), [row], {v: _fake_geometry()}, ports=["out"])
