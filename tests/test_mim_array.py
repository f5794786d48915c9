"""mim_cc: common-centroid placement, its routes and metal3 plane, the Tcl writer's
guard, and the cap bench's arithmetic against ideal capacitors."""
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

ROOT = Path(__file__).resolve().parents[1]

# The generated unit at w = l = 19.2 um as Magic draws it (read back from its .mag),
# so the geometry tests need no Magic.
UNIT = ma.Unit("unit", (9.805, 9.8), (-9.805, -9.8, 11.255, 9.8),
               (-9.41, -9.405, 9.4, 9.405), (10.755, -9.74, 11.235, 9.74))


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
    grid[1, 3], grid[1, 5] = grid[1, 5], grid[1, 3]      # the upper C2 trades places with a C0
    with pytest.raises(ValueError, match="pitches apart"):
        ma.check_centroids(grid)


@pytest.mark.parametrize("units", [{"c0": 8, "c1": 0, "c2": 2}, {"c0": -8, "c1": 4, "c2": 2}])
def test_zero_or_negative_unit_counts_are_refused(units):
    with pytest.raises(ValueError, match="must be a positive integer"):
        ma.placement(units)


@pytest.mark.parametrize("side", [float("nan"), 50.0])
def test_garbled_tcl_parameter_is_refused(side):
    s = Script("mim_cc")
    with pytest.raises(LayoutError):
        s.mim_unit("unit", 0.0, 0.0, side)
    with pytest.raises(LayoutError):
        s.mim_unit("unit", float("nan"), 0.0, SIZES.side_um)
    assert s.lines == []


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
    # every wire that reaches into a top plate reaches one of its own net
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
    assert not filled.all()                  # the tracks do run off the plane
    lone = filled.copy()
    lone[1:, :] = False                      # keep the top row of units and gaps only
    lone[0, 1::2] = False
    assert not ma.connected(lone)[::2, ::2].all()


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
    """benches/cap.sp on a stand-in mim_cc of ideal 6p, 3p and 1.5p to vss: by hand,
    C = |Im I| / (2 pi f) gives 6 pF and 6 / 1.5 = 4; a factor 2 or 2 pi in the bench's
    arithmetic misses by far more than 1 %."""
    bench = (ROOT / "benches" / "cap.sp").read_text().splitlines()
    standin = [".param vdd=1.8",
               ".subckt mim_cc c0 c1 c2 vss",
               "C0 c0 vss 6p", "C1 c1 vss 3p", "C2 c2 vss 1.5p",
               ".ends mim_cc"]
    deck = "\n".join([bench[0], *standin, *bench[1:]]) + "\n"
    v = _ngspice_values(deck, tmp_path)
    assert math.isclose(v["c0_pf"], 6.0, rel_tol=0.01)
    assert math.isclose(v["c1_pf"], 3.0, rel_tol=0.01)
    assert math.isclose(v["c2_pf"], 1.5, rel_tol=0.01)
    assert math.isclose(v["c0_over_c2"], 4.0, rel_tol=0.01)
    assert math.isclose(v["c1_over_c2"], 2.0, rel_tol=0.01)
