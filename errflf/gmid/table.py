# -----------------------------------------------------------------------------
# table.py  Lookups in the gm/ID and passive tables
# -----------------------------------------------------------------------------
from __future__ import annotations

import bisect
import functools
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from errflf.gmid.sweep import INDEX, QUANTITIES

LOGARITHMIC = ("id", "gm", "gds")        # interpolated in their logarithm, in VGS too
CAPACITIVE  = ("cgg", "cdd", "cgs")
STACK       = LOGARITHMIC + tuple(q for q in QUANTITIES if q not in LOGARITHMIC)
ROW         = {q: n for n, q in enumerate(STACK)}
GRID_MATCH  = 1e-9                       # um or V


class TableError(RuntimeError):
    pass


# ---- Points and curves ------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """One bias point of one finger. Currents in A, conductances in S, capacitances in F, w in um.

    cdd is the drain node's capacitance with gate, source and body at AC ground, junction
    and overlap included. cgs is the gate-to-source capacitance with the source overlap.
    """
    vgs: float
    id:  float
    gm:  float
    gds: float
    cgg: float
    vth: float
    w:   float
    cdd: float
    cgs: float

    @property
    def gm_id(self) -> float:
        return self.gm / self.id

    @property
    def id_per_w(self) -> float:
        return self.id / self.w

    @property
    def gds_id(self) -> float:
        return self.gds / self.id

    @property
    def cgg_per_w(self) -> float:
        return self.cgg / self.w

    @property
    def ft(self) -> float:
        return self.gm / (2 * math.pi * self.cgg)


@dataclass(frozen=True)
class Curve:
    """Quantities of one finger against VGS at fixed L, W, VSB and VDS (magnitudes for a pfet).

    mixed holds the values row by row in STACK order, in their logarithm where interpolated
    so. Table.curve hands it over, and it is worked out from values when not given.
    """
    name:   str
    w:      float
    vgs:    np.ndarray
    values: dict[str, np.ndarray]
    mixed:  np.ndarray | None = field(default=None, repr=False, compare=False)

    def __post_init__(self) -> None:
        if self.mixed is None:
            rows = [np.log(self.values[q]) if q in LOGARITHMIC else self.values[q] for q in STACK]
            object.__setattr__(self, "mixed", np.array(rows))

    # A sizing looks up each curve about five times, so the checks are made once a curve.
    @functools.cached_property
    def _rising(self) -> bool:
        current = self.mixed[ROW["id"]]
        return not (current[1:] <= current[:-1]).any()

    @functools.cached_property
    def _log_gm_id(self) -> tuple[np.ndarray, int]:
        ratio = self.mixed[ROW["gm"]] - self.mixed[ROW["id"]]
        return ratio, int(np.argmax(ratio))

    def _at(self, k: int, t: float) -> Point:
        t   = float(t)
        out = {}
        for q, (a, b) in zip(STACK, self.mixed[:, k:k + 2].tolist()):
            out[q] = math.exp(a + t * (b - a)) if q in LOGARITHMIC else a + t * (b - a)
        return Point(vgs=self._vgs(k, t), w=self.w, **out)

    def _vgs(self, k: int, t: float) -> float:
        low, high = self.vgs[k:k + 2].tolist()
        return low + t * (high - low)

    def by_vgs(self, v: float) -> Point:
        if not self.vgs[0] <= v <= self.vgs[-1]:
            raise TableError(f"{self.name}: VGS {v:g} V lies outside the table, "
                             f"{self.vgs[0]:g} to {self.vgs[-1]:g} V")
        k = min(int(np.searchsorted(self.vgs, v, side="right")) - 1, len(self.vgs) - 2)
        return self._at(k, (v - self.vgs[k]) / (self.vgs[k + 1] - self.vgs[k]))

    def by_gm_id(self, x: float) -> Point:
        """The point of gm/ID x on the branch above the VGS of greatest gm/ID.

        A value that the branch reaches at more than one VGS, where the model's gm/ID
        rises again for a short stretch, is refused, since either answer would be a guess.
        """
        ratio, top = self._log_gm_id
        level = math.log(x) if x > 0 else -math.inf
        if not ratio[top:].min() <= level <= ratio[top]:
            raise TableError(f"{self.name}: gm/ID {x:g} lies outside the table's branch, "
                             f"{math.exp(ratio[top:].min()):.4g} to {math.exp(ratio[top]):.4g} /V")

        # log(gm/ID) is linear in each step, so each crossing has one closed-form answer
        answers: list[tuple[int, float, float]] = []
        for k in range(top, len(ratio) - 1):
            a, b = ratio[k], ratio[k + 1]
            if not min(a, b) <= level <= max(a, b):
                continue
            t = 0.0 if a == b else (level - a) / (b - a)
            v = self._vgs(k, t)
            if answers and v - answers[-1][2] <= GRID_MATCH:
                continue
            answers.append((k, t, v))
        if len(answers) > 1:
            found = ", ".join(f"{v:.3f}" for _, _, v in answers)
            raise TableError(f"{self.name}: gm/ID {x:g} is reached at more than one VGS ({found} V)")
        k, t, _ = answers[0]
        return self._at(k, t)

    def by_density(self, id_per_w: float) -> Point:
        """The point that carries id_per_w in A per um of finger width."""
        if not self._rising:
            raise TableError(f"{self.name}: ID does not rise with VGS throughout")
        current = self.mixed[ROW["id"]]
        level   = math.log(id_per_w * self.w) if id_per_w > 0 else -math.inf
        if not current[0] <= level <= current[-1]:
            raise TableError(f"{self.name}: ID/W {id_per_w:g} A/um lies outside the table, "
                             f"{self.values['id'][0] / self.w:.4g} to {self.values['id'][-1] / self.w:.4g} A/um")
        k = min(int(np.searchsorted(current, level, side="right")) - 1, len(current) - 2)
        return self._at(k, (level - current[k]) / (current[k + 1] - current[k]))


# ---- Transistor tables ------------------------------------------------------

def _index(folder: Path) -> dict:
    folder = Path(folder)
    build  = f"build them with `python3 -m errflf.gmid.sweep --out {folder}`"
    if not (folder / INDEX).is_file():
        raise TableError(f"{folder} holds no gm/ID tables ({INDEX} is missing); {build}")
    index = json.loads((folder / INDEX).read_text())
    index["build"] = build
    return index


def _temp_key(index: dict, folder: Path, corner: str, temp_c: float) -> str:
    if corner not in index["corners"]:
        raise TableError(f"{folder} holds no corner {corner!r}; its corners: {', '.join(index['corners'])}")
    if not any(abs(temp_c - t) < GRID_MATCH for t in index["temps"]):
        raise TableError(f"{folder} holds no table at {temp_c:g} C; its temperatures: "
                         f"{', '.join(f'{t:g}' for t in index['temps'])} C, and no interpolation between them")
    return f"{float(temp_c):g}"


def _file(folder: Path, index: dict, name: str | None, what: str) -> Path:
    path = Path(folder) / name if name else None
    if path is None or not path.is_file():
        raise TableError(f"{folder} lacks the {what} table {name or ''}; {index['build']}")
    return path


def _device(index: dict, device: str) -> str:
    for short, entry in index["devices"].items():
        if device in (short, entry["model"]):
            return short
    known = [n for short, entry in index["devices"].items() for n in (short, entry["model"])]
    raise TableError(f"no table of device {device!r}; known: {', '.join(known)}")


def _grid_index(values: tuple[float, ...], x: float, what: str, name: str) -> int:
    for n, v in enumerate(values):
        if abs(v - x) < GRID_MATCH:
            return n
    raise TableError(f"{name}: {what} {x:g} um is not tabulated; it is drawn at one of "
                     f"{', '.join(f'{v:g}' for v in values)} um")


def _bracket(values: tuple[float, ...], x: float, what: str, name: str) -> tuple[int, float]:
    if not values[0] - GRID_MATCH <= x <= values[-1] + GRID_MATCH:
        raise TableError(f"{name}: {what} {x:g} V lies outside the table, {values[0]:g} to {values[-1]:g} V")
    if len(values) == 1:
        return 0, 0.0
    k = min(max(bisect.bisect_right(values, x) - 1, 0), len(values) - 2)
    return k, min(max((x - values[k]) / (values[k + 1] - values[k]), 0.0), 1.0)


@dataclass(frozen=True)
class Table:
    """One device's quantities at one corner and temperature, shaped (L, W, VSB, VDS, VGS)."""
    name:    str
    l:       np.ndarray
    w:       np.ndarray
    vsb:     np.ndarray
    vds:     np.ndarray
    vgs:     np.ndarray
    values:  dict[str, np.ndarray]
    mixed:   np.ndarray                 # (L, W, VSB, VDS, STACK, VGS), in the logarithm where interpolated so

    @functools.cached_property
    def _axes(self) -> dict[str, tuple[float, ...]]:
        return {axis: tuple(getattr(self, axis).tolist()) for axis in ("l", "w", "vsb", "vds")}

    def curve(self, l: float, w: float, vsb: float, vds: float) -> Curve:
        """The curve at a tabulated L and W, interpolated between the VSB and VDS grid points.

        id, gm and gds are interpolated in their logarithm, so that a grid point returns its
        own value and weak inversion keeps its exponential shape. vth, cgg, cdd and cgs are
        linear.
        """
        axes = self._axes
        i = _grid_index(axes["l"], l, "L", self.name)
        j = _grid_index(axes["w"], w, "W", self.name)
        b, tb = _bracket(axes["vsb"], vsb, "VSB", self.name)
        d, td = _bracket(axes["vds"], vds, "VDS", self.name)

        # four grid corners mixed in one product
        count   = len(axes["vds"])
        b1, d1  = min(b + 1, len(axes["vsb"]) - 1), min(d + 1, count - 1)
        weights = np.array([(1 - tb) * (1 - td), (1 - tb) * td, tb * (1 - td), tb * td])
        plane   = self.mixed[i, j].reshape(len(axes["vsb"]) * count, -1)
        corners = plane.take((b * count + d, b * count + d1, b1 * count + d, b1 * count + d1), axis=0)
        mixed   = np.dot(weights, corners).reshape(len(STACK), -1)
        values  = dict(zip(STACK, mixed))
        values.update(zip(LOGARITHMIC, np.exp(mixed[:len(LOGARITHMIC)])))
        return Curve(name=f"{self.name} L={l:g} W={w:g} VSB={vsb:g} VDS={vds:g}", w=axes["w"][j],
                     vgs=self.vgs, values=values, mixed=mixed)


def load(folder: Path, device: str, corner: str, temp_c: float) -> Table:
    """The table of device ("nfet", "pfet" or the kit's model name) at a tabulated corner and temperature."""
    folder  = Path(folder)
    index   = _index(folder)
    short   = _device(index, device)
    key     = _temp_key(index, folder, corner, temp_c)
    process = index["corners"][corner]["process"]
    name    = index["files"]["fet"].get(short, {}).get(process, {}).get(key)
    path    = _file(folder, index, name, f"{short} {process} {key} C")

    with np.load(path) as data:
        arrays = {k: np.array(data[k]) for k in data.files}

    # quantities and shapes
    missing = [q for q in ("l", "w", "vsb", "vds", "vgs", *QUANTITIES) if q not in arrays]
    if missing:
        raise TableError(f"{path} holds no {', '.join(missing)}; rebuild the tables with `make tables` "
                         f"or `python3 -m errflf.gmid.sweep --out {folder}`")
    shape = tuple(len(arrays[axis]) for axis in ("l", "w", "vsb", "vds", "vgs"))
    wrong = [q for q in QUANTITIES if arrays[q].shape != shape]
    if wrong:
        found = ", ".join(f"{q} is {arrays[q].shape}" for q in wrong)
        raise TableError(f"{path}: the grid is {shape} but {found}; rebuild the tables with `make tables` "
                         f"or `python3 -m errflf.gmid.sweep --out {folder}`")
    if not all(np.isfinite(arrays[q]).all() and (arrays[q] > 0).all() for q in LOGARITHMIC):
        raise TableError(f"{path}: id, gm or gds holds a value that is not positive and finite")
    if not all(np.isfinite(arrays[q]).all() and (arrays[q] > 0).all() for q in CAPACITIVE):
        raise TableError(f"{path}: cgg, cdd or cgs holds a value that is not positive and finite")

    mixed  = np.stack([np.log(arrays[q]) if q in LOGARITHMIC else arrays[q] for q in STACK], axis=-2)
    values = {q: arrays[q] if q in LOGARITHMIC else mixed[..., n, :] for n, q in enumerate(STACK)}
    return Table(name=f"{short} {corner} {key} C", l=arrays["l"], w=arrays["w"], vsb=arrays["vsb"],
                 vds=arrays["vds"], vgs=arrays["vgs"], values=values, mixed=mixed)


# ---- Passive tables ---------------------------------------------------------

def _passive(folder: Path, corner: str, temp_c: float) -> dict[str, np.ndarray]:
    return _passive_file(str(folder), corner, float(temp_c))


@functools.lru_cache(maxsize=64)
def _passive_file(folder: str, corner: str, temp_c: float) -> dict[str, np.ndarray]:
    folder = Path(folder)
    index = _index(folder)
    key   = _temp_key(index, folder, corner, temp_c)
    name  = index["files"].get("passive", {}).get(corner, {}).get(key)
    path  = _file(folder, index, name, f"passive {corner} {key} C")
    with np.load(path) as data:
        return {k: np.array(data[k]) for k in data.files}


def resistance(folder: Path, corner: str, temp_c: float, w: float, l: float) -> float:
    """Ohms of a res_xhigh_po of tabulated width w by the law R = a + b*l, for l inside the tabulated span."""
    data = _passive(folder, corner, temp_c)
    j    = _grid_index(data["res_w"], w, "resistor w", f"res_xhigh_po {corner} {temp_c:g} C")
    low, high = data["res_l"][0], data["res_l"][-1]
    if not low <= l <= high:
        raise TableError(f"res_xhigh_po: l {l:g} um lies outside the tabulated span, {low:g} to {high:g} um")
    return float(data["res_a"][j] + data["res_b"][j] * l)


def capacitance(folder: Path, corner: str, temp_c: float, w: float, l: float) -> float:
    """Farads of a tabulated cap_mim_m3_1 unit of w by l um."""
    data = _passive(folder, corner, temp_c)
    hits = np.flatnonzero((np.abs(data["cap_w"] - w) < GRID_MATCH) & (np.abs(data["cap_l"] - l) < GRID_MATCH))
    if not len(hits):
        units = ", ".join(f"{a:g} x {b:g}" for a, b in zip(data["cap_w"], data["cap_l"]))
        raise TableError(f"cap_mim_m3_1: no tabulated unit of {w:g} x {l:g} um; units: {units} um")
    return float(data["cap"][hits[0]])
