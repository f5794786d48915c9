# -----------------------------------------------------------------------------
# compare.py  Predicted figures of the sizing beside simulated ones
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

from errflf.report import simulate
from errflf.sim import corners
from errflf.sizing import ota
from errflf.sizing.bias import CODES
from errflf.sizing.design import Sized
from errflf.sizing.models import Devices, SizingError, lp_cutoff
from errflf.sizing.predict import Design, Figures, figures

GOAL = 0.15                         # predicted within 15 % of simulated


@dataclass(frozen=True)
class Row:
    figure:    str
    corner:    str
    temp_c:    float
    code:      int
    predicted: float
    simulated: float
    vin:       float | None = None  # DC input, where the figure depends on it

    @property
    def error(self) -> float:
        """Predicted over simulated, less one."""
        if self.simulated == 0:
            raise ValueError(f"{self.figure} at {self.corner}, {self.temp_c:g} C simulated as 0")
        return self.predicted / self.simulated - 1

    @property
    def met(self) -> bool:
        return abs(self.error) <= GOAL

    @property
    def key(self) -> str:
        at = "" if self.vin is None else f":{self.vin:g}V"
        return f"errflf:sizing:{self.figure}:{self.corner}:{self.temp_c:g}C{at}"


def worst(rows: list[Row]) -> Row:
    """The row furthest from its simulated figure; the first of equals."""
    if not rows:
        raise ValueError("no rows to compare")
    return max(rows, key=lambda r: abs(r.error))


# ---- Runs -------------------------------------------------------------------

def _offsets(design: Design, devices: Devices, found: Figures) -> tuple[float, float]:
    return tuple(ota.linear(design.single, devices, found.single.side, found.code, design.vcm, offset)
                 for offset in (simulate.OFFSET, -simulate.OFFSET))


def agreement(sized: Sized, limits: Path, tables: Path, folder: Path, workers: int | None = None) -> list[Row]:
    """gm, supply current and linear range of both OTAs at every corner and temperature, 27 C codes."""
    design, k = sized.design, sized.design.k
    jobs, predicted = [], {}
    for (name, temp), found in sized.prediction.by_input(design.vcm).items():
        corner = corners.corner(limits, name)
        for cell in ("integrator", "single"):
            jobs.append(simulate.job(design, cell, corner, temp, found.code, found.core.current, folder))
        devices = Devices(tables, name, temp)
        up, down = _offsets(design, devices, found)
        predicted[(name, temp)] = {
            ("integrator", "gm_us"):       found.integrator.gm * 1e6,
            ("integrator", "gm_second_us"): -k * found.integrator.gm * 1e6,
            ("integrator", "idd_ua"):      found.integrator.idd(k) * 1e6,
            ("single", "gm_us"):           k * found.single.gm * 1e6,
            ("single", "idd_ua"):          found.single.idd(k) * 1e6,
            ("single", "gm_up_rel"):       up,
            ("single", "gm_down_rel"):     down,
        }

    rows = []
    for job, got in simulate.run_all(jobs, workers):
        key, want = (job.corner.name, job.temp_c), predicted[(job.corner.name, job.temp_c)]
        if job.cell == "integrator":
            simulated = {"gm_us": got["gm_outp_us"], "gm_second_us": got["gm_outn_us"], "idd_ua": got["idd_ua"]}
            prefix = "ota_do"
        else:
            simulated = {"gm_us": got["gm_out_us"], "idd_ua": got["idd_ua"],
                         "gm_up_rel": got["gm_up_us"] / got["gm_out_us"],
                         "gm_down_rel": got["gm_down_us"] / got["gm_out_us"]}
            prefix = "ota_se"
        for figure, value in simulated.items():
            rows.append(Row(f"{prefix}_{figure}", key[0], key[1], job.code, want[(job.cell, figure)], value))
    return rows


def _pair(design: Design, limits: Path, tables: Path, folder: Path, code: int, name: str,
          temp: float) -> tuple[Figures, list[simulate.Job]]:
    devices = Devices(tables, name, temp)
    found = figures(design, devices, code)
    corner = corners.corner(limits, name)
    return found, [simulate.job(design, cell, corner, temp, code, found.core.current, folder)
                   for cell in ("integrator", "single")]


def rho_ends(sized: Sized, limits: Path, tables: Path, folder: Path, workers: int | None = None) -> list[Row]:
    """rho, ota_se over k times ota_do, at both end codes at every corner and temperature."""
    design, jobs, predicted = sized.design, [], {}
    for (name, temp) in sized.prediction.by_input(design.vcm):
        for code in (0, CODES - 1):
            found, made = _pair(design, limits, tables, folder, code, name, temp)
            predicted[(name, temp, code)] = found.rho
            jobs += made
    simulated: dict[tuple[str, float, int], dict[str, float]] = {}
    for job, got in simulate.run_all(jobs, workers):
        simulated.setdefault((job.corner.name, job.temp_c, job.code), {}).update(got)
    rows = []
    for (name, temp, code), rho in predicted.items():
        got = simulated[(name, temp, code)]
        rows.append(Row("rho", name, temp, code, rho, got["gm_out_us"] / (design.k * got["gm_outp_us"])))
    return rows


def held_ratio(design: Design, got: dict[str, float], vin: float) -> float:
    """Simulated gm of ota_se at the DC input `vin` over its gm at VCM."""
    offset = round(vin - design.vcm, 6)
    if offset == 0:
        return 1.0
    if offset == round(-simulate.OFFSET, 6):
        return got["gm_down_us"] / got["gm_out_us"]
    if offset == round(simulate.OFFSET, 6):
        return got["gm_up_us"] / got["gm_out_us"]
    raise ValueError(f"IN = {vin:g} V is not simulated; the runs hold VCM and VCM +/- {simulate.OFFSET:g} V")


def cutoff(sized: Sized, limits: Path, tables: Path, folder: Path, workers: int | None = None,
           tail_scale: float = 1.0, codes: dict[tuple[str, float], int] | None = None) -> list[Row]:
    """lp_f3db predicted, and from the simulated gm and rho on the predicted node capacitances,
    at every input with the code of that corner and input, or with `codes` ((corner, input) -> code)."""
    design = scaled_tails(sized.design, tail_scale)
    jobs, predicted, found_at = {}, {}, {}
    for (name, temp, vin), held in sized.prediction.at.items():
        code = held.code if codes is None else codes[(name, vin)]
        if (name, temp, code) not in found_at:
            found, made = _pair(design, limits, tables, folder, code, name, temp)
            found_at[(name, temp, code)] = found
            jobs.update({job.folder: job for job in made})
        found = replace(found_at[(name, temp, code)], vin=vin, loads=held.loads)
        predicted[(name, temp, vin)] = (code, found)
    simulated: dict[tuple[str, float, int], dict[str, float]] = {}
    for job, got in simulate.run_all(list(jobs.values()), workers):
        simulated.setdefault((job.corner.name, job.temp_c, job.code), {}).update(got)
    rows = []
    for (name, temp, vin), (code, found) in predicted.items():
        got = simulated[(name, temp, code)]
        gm = got["gm_outp_us"] * 1e-6
        rho = got["gm_out_us"] * held_ratio(design, got, vin) / (design.k * got["gm_outp_us"])
        nodes = found.nodes
        f3db = lp_cutoff(gm, rho, design.k, nodes["c0"] + found.load("lp"), nodes["c1"] + found.load("bp"),
                         nodes["c2"], found.hp_f)
        rows.append(Row("lp_f3db_mhz", name, temp, code, found.lp_f3db_hz / 1e6, f3db / 1e6, vin))
    return rows


def scaled_tails(design: Design, scale: float) -> Design:
    """Every tail mirror's ratio times `scale`, drawn as the bias line's diode in 1/scale as many fingers."""
    if scale == 1.0:
        return design
    reference = design.core.reference / scale
    if abs(reference - round(reference)) > 1e-9:
        raise SizingError(f"a tail ratio of x{scale:g} needs {reference:g} line fingers, not a whole number")
    return replace(design, core=replace(design.core, reference=round(reference)))
