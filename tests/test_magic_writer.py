# -----------------------------------------------------------------------------
# test_magic_writer.py  Magic Tcl writer refuses what Magic would misread
# -----------------------------------------------------------------------------
from __future__ import annotations

import math

import pytest

from errflf.layout.magic import PROC_NAMES, LayoutError, Script, um

NFET = "sky130_fd_pr__nfet_01v8"


def test_coordinates_snap_to_the_grid() -> None:
    assert um(1.005) == "1.005"
    assert um(-0.3) == "-0.300"


@pytest.mark.parametrize("bad", [math.nan, math.inf, "1.0", None, True, 1.0012, 20000.0])
def test_garbled_coordinate_refused(bad) -> None:
    with pytest.raises(LayoutError):
        um(bad)


def test_garbled_primitives_refused() -> None:
    s = Script("ota_se")
    with pytest.raises(LayoutError):
        s.rect("metal9", 0, 0, 1, 1)                       # no such layer
    with pytest.raises(LayoutError):
        s.rect("metal1", 1, 0, 0, 1)                       # inverted box
    with pytest.raises(LayoutError):
        s.device("xm 1", NFET, 0, 0, {"w": 1, "l": 1})     # a space in a name
    with pytest.raises(LayoutError):
        s.device("xm1", "nokit_nfet", 0, 0, {"w": 1})      # not a generator errflf uses
    with pytest.raises(LayoutError):
        s.device("xm1", NFET, 0, 0, {"w": math.nan})       # NaN parameter
    with pytest.raises(LayoutError):
        s.device("xm1", NFET, 0, 0, {"w": -1})             # negative parameter
    with pytest.raises(LayoutError):
        s.guard_ring("x", 0, 0, 10, 10, 0.6)               # neither p nor n
    with pytest.raises(LayoutError):
        s.guard_ring("p", 0, 0, 1, 1, 0.6)                 # ring wider than its box
    with pytest.raises(LayoutError):
        s.mim_unit("c1", 0, 0, 50.0)                       # beyond the generator's 30 um
    with pytest.raises(LayoutError):
        s.pair(["d0", "a1", "x2", "d3"], "DAXD", 0, 0, 2.0,
               {"A": (NFET, {"w": 1}), "D": (NFET, {"w": 1})})           # letter without a device
    with pytest.raises(LayoutError):
        s.pair(["d0", "a1"], "DAD", 0, 0, 2.0,
               {"A": (NFET, {"w": 1}), "D": (NFET, {"w": 1})})           # a name short
    with pytest.raises(LayoutError):
        s.pair(["d0", "a1", "d2"], "DAD", 0, 0, 2.0,
               {"A": ("nokit_nfet", {"w": 1}), "D": (NFET, {"w": 1})})   # not a generator errflf uses
    with pytest.raises(LayoutError):
        s.mim_array([["c0", "c1"], ["c2"]], [0.0, 22.75], [0.0, 22.0], 19.2)   # a ragged grid
    s.port("in", "metal3", 0, 0, 1, 1)
    with pytest.raises(LayoutError):
        s.port("in", "metal3", 2, 0, 3, 1)                 # labelled twice
    with pytest.raises(LayoutError):
        Script("bad name")


def test_script_defines_every_proc_before_use() -> None:
    s = Script("t")
    s.device("xm1", NFET, 0, 0, {"w": 1, "l": 1})
    text = s.text()
    for proc in PROC_NAMES:
        assert f"proc {proc} " in text
    assert text.index("proc device") < text.index("\ndevice xm1")
