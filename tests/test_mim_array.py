# -----------------------------------------------------------------------------
# test_mim_array.py  mim_cc placement, routes, metal3 plane and cap bench
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from errflf.layout import mim_array as ma
from errflf.layout.magic import LayoutError, Script
from errflf.sizing.caps import SIZES

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"

# Read the unit from a .mag that Magic drew, so the geometry tests need no Magic.
UNIT = ma.read_unit(FIXTURES / "mim_unit_19p2.mag")


# ---- Placement --------------------------------------------------------------

def test_centroids_coincide_within_half_a_pitch():
    grid = ma.placement()
    assert ma.check_centroids(grid) <= 0.5
    centre = (np.array(grid.shape) - 1) / 2
    for c in ma.centroids(grid).values():
        assert np.allclose(c, centre)


def test_counts_are_8_4_2():
    grid = ma.placement()
    counts = {n: int((grid == n).sum()) for n in ma.NETS}
    assert counts == {"c0": 8, "c1": 4, "c2": 2}
    assert counts["c0"] == 2 * counts["c1"] == 4 * counts["c2"]


def test_dummy_ring_is_complete():
    grid = ma.placement()
    assert ma.ring_complete(grid)
    broken = grid.copy()
    broken[0, 3] = "c2"
    assert not ma.ring_complete(broken)


def test_off_centre_placement_is_detected():
    grid = ma.placement()
    grid[1, 3], grid[1, 5] = grid[1, 5], grid[1, 3]      # C2 swaps with a C0
    with pytest.raises(ValueError, match="pitches apart"):
        ma.check_centroids(grid)


@pytest.mark.parametrize("units", [{"c0": 8, "c1": 0, "c2": 2}, {"c0": -8, "c1": 4, "c2": 2}])
def test_zero_or_negative_unit_counts_are_refused(units):
    with pytest.raises(ValueError, match="must be a positive integer"):
        ma.placement(units)


# ---- Tcl writer -------------------------------------------------------------

@pytest.mark.parametrize("side", [float("nan"), 50.0])
def test_garbled_tcl_parameter_is_refused(side):
    s = Script("mim_cc")
    with pytest.raises(LayoutError):
        s.mim_unit("unit", 0.0, 0.0, side)
    with pytest.raises(LayoutError):
        s.mim_unit("unit", float("nan"), 0.0, SIZES.side_um)
    assert s.lines == []


# ---- Unit -------------------------------------------------------------------

def test_unit_reads_back_as_magic_drew_it():
    assert (UNIT.origin, UNIT.m3, UNIT.plate, UNIT.strip) == (
        (9.805, 9.8),                        # origin
        (-9.805, -9.8, 11.255, 9.8),         # m3
        (-9.41, -9.405, 9.4, 9.405),         # plate
        (10.755, -9.74, 11.235, 9.74))       # strip


# ---- Routes and metal3 plane ------------------------------------------------

def _frame() -> ma.Frame:
    rows, cols = ma.placement().shape
    return ma.Frame(UNIT, SIZES, rows, cols)


def _wires(f: ma.Frame) -> dict[str, np.ndarray]:
    clip = (0.0, 0.0, f.width, f.height)
    return {n: np.array([r for p in ps for r in ma.segments(p, SIZES.track_um, clip)])
            for n, ps in ma.routes(f).items()}


def test_nets_keep_apart_and_land_on_their_own_plates():
    f = _frame()
    wires = _wires(f)
    grid = ma.placement()
    for a in ma.NETS:
        for b in ma.NETS:
            if a < b:
                ra, rb = wires[a][:, None, :], wires[b][None, :, :]
                gap_x = np.maximum(ra[..., 0] - rb[..., 2], rb[..., 0] - ra[..., 2])
                gap_y = np.maximum(ra[..., 1] - rb[..., 3], rb[..., 1] - ra[..., 3])
                assert np.maximum(gap_x, gap_y).min() >= 0.3, f"{a} and {b} closer than met4.2"

    # landings on own plates
    x1, y1, x2, y2 = UNIT.plate
    for net, rs in wires.items():
        for i, j in np.argwhere(grid != ""):
            px, py = f.x(j), f.y(i)
            hit = (rs[:, 0] < px + x2) & (rs[:, 2] > px + x1) & (rs[:, 1] < py + y2) & (rs[:, 3] > py + y1)
            assert not hit.any() or grid[i, j] == net, f"{net} lands on a {grid[i, j]} unit at row {i}, column {j}"
        own = sum(ma._landings(f, p) > 0 for p in ma.routes(f)[net])
        assert own >= 1


def test_metal3_plane_reaches_every_bottom_plate():
    f = _frame()
    filled, _, _ = ma.fill_cells(f, {n: list(map(tuple, r)) for n, r in _wires(f).items()})
    assert ma.connected(filled)[::2, ::2].all()
    assert not ma.corner_only(filled).any()
    assert not filled.all()                  # tracks run off the plane

    lone = filled.copy()
    lone[1:, :] = False                      # top row only
    lone[0, 1::2] = False                    # without the gaps
    assert not ma.connected(lone)[::2, ::2].all()


# ---- Cap bench --------------------------------------------------------------

def _ngspice_values(deck: str, folder: Path) -> dict[str, float]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the bench's arithmetic cannot be checked")
    path = folder / "deck.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out[-2000:]
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}


def test_cap_bench_arithmetic_on_ideal_capacitors(tmp_path):
    bench = (ROOT / "benches" / "cap.sp").read_text().splitlines()
    standin = (CASES / "standin_mim_cc.spice").read_text()
    deck = "\n".join([bench[0], ".param vdd=1.8", standin, *bench[1:]]) + "\n"
    v = _ngspice_values(deck, tmp_path)

    # Allow 1 %, since a slip of 2 or 2 pi in C = |Im I| / (2 pi f) misses by far more.
    assert math.isclose(v["c0_pf"], 6.0, rel_tol=0.01)
    assert math.isclose(v["c1_pf"], 3.0, rel_tol=0.01)
    assert math.isclose(v["c2_pf"], 1.5, rel_tol=0.01)
    assert math.isclose(v["c0_over_c2"], 4.0, rel_tol=0.01)
    assert math.isclose(v["c1_over_c2"], 2.0, rel_tol=0.01)
