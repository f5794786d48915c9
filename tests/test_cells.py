# -----------------------------------------------------------------------------
# test_cells.py  Netlists and layouts of the central cells agree
# -----------------------------------------------------------------------------
from __future__ import annotations

import copy
import re
from collections import Counter

import pytest

from errflf.layout import bias as bias_layout
from errflf.layout import ota as ota_layout
from errflf.layout import precharge as precharge_layout
from errflf.layout import vcm as vcm_layout
from errflf.layout.cell import fold, rows
from errflf.layout.devices import Geometry, Rect, Variant
from errflf.layout.magic import Script
from errflf.layout.rows import NET_GAP, SPINE_P, TOP_CLEAR, Finger, Row, build, serpentine, straps
from errflf.netlist import bias, ota, precharge, vcm
from errflf.netlist.device import ladder, unit
from errflf.sizing import sizes

CELLS = {
    "ota_se":    (lambda data: ota.devices("ota_se", data), ota_layout.BANDS_SE),
    "ota_do":    (lambda data: ota.devices("ota_do", data), ota_layout.BANDS_DO),
    "bias":      (bias.devices, bias_layout.BANDS),
    "vcm":       (vcm.devices, vcm_layout.BANDS),
    "precharge": (precharge.devices, precharge_layout.BANDS),
}


# ---- Netlists and layouts ---------------------------------------------------

@pytest.mark.parametrize("cell", list(CELLS))
def test_layout_holds_every_device_of_the_netlist(cell: str) -> None:
    devices, bands = CELLS[cell]
    devs = devices(sizes.read())
    fingers = [f for r in rows(devs, bands) for f in r.fingers()]
    real = [f for f in fingers if "_dummy" not in f.inst]
    by_name = {d.name: d for d in devs}
    assert sorted(f.inst.split("_", 1)[1] for f in real) == sorted(by_name)
    for f in real:
        d = by_name[f.inst.split("_", 1)[1]]
        assert (f.variant.w, f.variant.l, f.variant.gencell) == (d.unit.w, d.unit.l, d.unit.model)
        if d.g:
            assert {f.left, f.right} == {d.s, d.d} and f.gate == d.g
        else:
            assert {f.left, f.gate} == {d.s, d.d}


@pytest.mark.parametrize("cell", list(CELLS))
def test_matched_groups_stay_whole_in_one_row_between_dummies(cell: str) -> None:
    devices, bands = CELLS[cell]
    placed = rows(devices(sizes.read()), bands)
    for band in bands:
        for group in band.matched:
            found = [g for r in placed for g in r.groups if g[0].inst.split("_")[0] == group]
            assert len(found) == 1, f"{group} is cut across {len(found)} rows"
            assert "_dummy" in found[0][0].inst and "_dummy" in found[0][-1].inst


def test_ota_se_ladder_is_k_times_longer() -> None:
    data = sizes.read()
    k = float(data["single"]["scale"])
    units = sum(series * parallel for series, parallel in data["single"]["rs_segments"].values())
    drawn = [d for d in ota.devices("ota_se", data) if d.group == "ladder"]
    assert len(drawn) == units * round(1 / k)


def test_line_fingers_reach_netlist_and_layout() -> None:
    data = copy.deepcopy(sizes.read())
    count = lambda devs: sum(1 for d in devs if d.name.startswith("Ml_"))
    before = count(bias.devices(data))
    data["bias"]["line_fingers"] *= 2
    assert count(bias.devices(data)) == 2 * before
    placed = [f for r in rows(bias.devices(data), bias_layout.BANDS) for f in r.fingers() if "_Ml_" in f.inst]
    assert len(placed) == 2 * before


@pytest.mark.parametrize("cell, ports", [
    ("ota_do",    "in vcm outp outn nbias en vdd vss"),
    ("ota_se",    "in vcm out nbias en trim0 trim1 trim2 trim3 trim4 vdd vss"),
])
def test_ota_ports_and_one_device_per_line(cell: str, ports: str) -> None:
    text = ota.ota_do() if cell == "ota_do" else ota.ota_se()
    assert re.search(rf"^\.subckt {cell} {ports}$", text, re.M)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == len(ota.devices(cell))


def test_ladder_nodes_stay_apart_from_its_ends() -> None:
    """A segment node named like an end would short the ladder."""
    size = unit({"model": "sky130_fd_pr__res_xhigh_po", "w": 1.41, "l": 4.0})
    switch = unit({"model": "sky130_fd_pr__nfet_01v8", "w": 4.0, "l": 0.15})
    devs = ladder("s", {"bit0": [1, 1], "bit1": [1, 1], "fixed": [1, 1]}, size, switch, 1, "s1", "s2")
    resistors = [(d.d, d.s) for d in devs if not d.g]
    assert resistors == [("s1", "s_n0"), ("s_n0", "s_n1"), ("s_n1", "s2")]


def test_refuses_a_lifted_core() -> None:
    data = copy.deepcopy(sizes.read())
    data["bias"]["lift_gate_v"] = 0.9
    with pytest.raises(ValueError):
        bias.devices(data)


def test_refuses_a_resistor_width_with_no_model() -> None:
    with pytest.raises(ValueError):
        unit({"model": "sky130_fd_pr__res_xhigh_po", "w": 1.0, "l": 4.0})
    with pytest.raises(ValueError):
        unit({"model": "sky130_fd_pr__nfet_01v8", "w": 1.0})


# ---- Router -----------------------------------------------------------------

def _fake_geometry() -> Geometry:
    return Geometry("fake", 2.0, 2.0,
                    Rect(0.06, 0.2,  0.23, 1.8),     # left contact
                    Rect(1.77, 0.2,  1.94, 1.8),     # right contact
                    Rect(0.5,  2.1,  1.5,  2.27),    # gate contact
                    Rect(0.3,  0.13, 1.7,  1.87))    # channel


def test_router_keeps_nets_on_one_track_apart_and_gives_each_its_spine() -> None:
    v = Variant("sky130_fd_pr__nfet_01v8", 1.0, 1.0)
    row = Row("n", "n", [[Finger("a", v, "vss", "g1", "x"), Finger("b", v, "x", "g2", "y")]], "vss")
    prow = Row("p", "p", [[Finger("c", Variant("sky130_fd_pr__pfet_01v8", 1.0, 1.0), "vdd", "y", "x")]], "vdd")
    geo = {f.variant: _fake_geometry() for r in (row, prow) for f in r.fingers()}
    s = Script("t")
    plan = build(s, [row, prow], geo, ports=["g1", "g2", "vdd", "vss"])
    for a in plan.tracks:
        for b in plan.tracks:
            if a.net != b.net and a.y == b.y:
                assert a.x2 + NET_GAP <= b.x1 or b.x2 + NET_GAP <= a.x1, f"{a.net} and {b.net} meet at y = {a.y}"
    xs = [x for x, _, _ in plan.spines.values()]
    assert len(set(xs)) == len(xs)
    assert min(abs(p - q) for p in xs for q in xs if p != q) >= SPINE_P - 1e-9
    assert {"g1", "g2", "vdd", "vss", "x", "y"} <= set(plan.spines)   # x and y span both rows


def test_router_runs_ports_to_the_top_edge_and_keeps_other_spines_below() -> None:
    v = Variant("sky130_fd_pr__nfet_01v8", 1.0, 1.0)
    row = Row("n", "n", [[Finger("a", v, "vss", "g1", "x"), Finger("b", v, "x", "g2", "y")]], "vss")
    prow = Row("p", "p", [[Finger("c", Variant("sky130_fd_pr__pfet_01v8", 1.0, 1.0), "vdd", "y", "x")]], "vdd")
    geo = {f.variant: _fake_geometry() for r in (row, prow) for f in r.fingers()}
    ports = ["g1", "g2", "vdd", "vss"]
    plan = build(Script("t"), [row, prow], geo, ports=ports)
    top = plan.bbox[3]
    assert all(plan.spines[p][2] == top for p in ports)
    assert all(y2 <= top - TOP_CLEAR for net, (_, _, y2) in plan.spines.items() if net not in ports)
    assert top >= max(box[3] for _, box, _ in plan.rings)


def test_fold_balances_rows_and_keeps_matched_groups_whole() -> None:
    v = Variant("sky130_fd_pr__nfet_01v8", 1.0, 1.0)
    matched = [Finger(f"m{i}", v, "vss", "g", "d") for i in range(6)]
    loose = [Finger(f"s{i}", v, "vss", "e", f"n{i}") for i in range(6)]
    uses = Counter(n for f in matched + loose for n in (f.left, f.gate, f.right))
    parts = fold([matched, loose], [True, False], 2, lambda f: 1.0, uses)
    assert [[f.inst for g in part for f in g] for part in parts][0] == [f"m{i}" for i in range(6)]
    assert [len(g) for g in parts[1]] == [6]
    with pytest.raises(ValueError):
        fold([matched], [True], 2, lambda f: 1.0, uses)


def test_fold_cuts_a_string_where_its_net_has_a_track_anyway() -> None:
    chain = serpentine([Finger(f"r{i}", R, f"n{i}", f"n{i + 1}", None) for i in range(7)])
    switch = Finger("s", Variant("sky130_fd_pr__nfet_01v8", 4.0, 0.15), "n3", "t", "n7")
    uses = Counter(n for f in chain + [switch] for n in (f.left, f.gate, f.right) if n)
    parts = fold([chain], [False], 2, lambda f: 1.0, uses)
    assert [len(part[0]) for part in parts] == [3, 4]             # at n3, not at the strapped n4


def test_router_refuses_a_port_without_terminal() -> None:
    v = Variant("sky130_fd_pr__nfet_01v8", 1.0, 1.0)
    row = Row("n", "n", [[Finger("a", v, "vss", "g1", "x")]], "vss")
    with pytest.raises(ValueError):
        build(Script("t"), [row], {v: _fake_geometry()}, ports=["out"])


# ---- Resistor strings -------------------------------------------------------

R = Variant("sky130_fd_pr__res_xhigh_po_1p41", 1.41, 4.0)


def _fake_resistor() -> Geometry:
    return Geometry("fake_r", 2.0, 5.0,
                    Rect(0.3, 0.2, 1.7, 0.7),        # bottom contact
                    None,
                    Rect(0.3, 4.3, 1.7, 4.8),        # top contact
                    Rect(0.3, 0.7, 1.7, 4.3))        # body


def test_serpentine_turns_every_second_resistor() -> None:
    chain = [Finger("r0", R, "a", "n1", None), Finger("r1", R, "n1", "n2", None), Finger("r2", R, "n2", "b", None)]
    turned = serpentine(chain)
    assert [(f.left, f.gate) for f in turned] == [("a", "n1"), ("n2", "n1"), ("n2", "b")]


def test_straps_join_inner_nets_and_leave_shared_ones_on_tracks() -> None:
    chain = serpentine([Finger("r0", R, "a", "n1", None), Finger("r1", R, "n1", "n2", None),
                        Finger("r2", R, "n2", "b", None)])
    switch = Finger("s", Variant("sky130_fd_pr__nfet_01v8", 4.0, 0.15), "n2", "t", "b")
    joined = straps([Row("r", "n", [chain, [switch]], "vss")], ports=["a", "b"])
    assert joined == {("r0", "g"), ("r1", "g")}                  # n2 also reaches the switch

    s = Script("t")
    geo = {R: _fake_resistor(), switch.variant: _fake_geometry()}
    plan = build(s, [Row("r", "n", [chain, [switch]], "vss")], geo, ports=["a", "b", "t", "vss"])
    assert "n1" not in {t.net for t in plan.tracks}
    assert "n2" in {t.net for t in plan.tracks}
