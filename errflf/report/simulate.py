# -----------------------------------------------------------------------------
# simulate.py  Schematic runs of the sized OTAs at every corner
# -----------------------------------------------------------------------------
from __future__ import annotations

import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from errflf.sim import corners, ngspice
from errflf.sizing import ota
from errflf.sizing.bias import Ladder
from errflf.sizing.models import Unit
from errflf.sizing.predict import Design

VDD     = 1.8
OFFSET  = 0.1                       # V, IN - VCM of the linear range


# ---- Netlists ---------------------------------------------------------------

def _fet(name: str, d: str, g: str, s: str, b: str, unit: Unit, w: float | None = None) -> str:
    return f"X{name} {d} {g} {s} {b} {unit.model} w={w if w is not None else unit.w:g} l={unit.l:g}"


def _fingers(name: str, count: int, d: str, g: str, s: str, b: str, unit: Unit, w: float | None = None) -> list[str]:
    return [_fet(f"{name}_{i}", d, g, s, b, unit, w) for i in range(count)]


def ladder(name: str, ladder: Ladder, code: int, a: str, b: str, series: int = 1, scale: float = 1.0) -> list[str]:
    """Every segment from a to b, each unit as `series` units in a row, and across each bit
    segment its switch, `scale` times its fingers, gate at vdd where the code sets the bit."""
    lines, node = [], a
    segments = ladder.segments()
    for k, segment in enumerate(segments):
        following = b if k == len(segments) - 1 else f"{name}_n{k}"
        unit = ladder.unit_of(segment)
        for p in range(segment.parallel):
            chain = segment.series * series
            for u in range(chain):
                start = node if u == 0 else f"{name}_n{k}_{p}_{u}"
                end = following if u == chain - 1 else f"{name}_n{k}_{p}_{u + 1}"
                lines.append(f"XR{name}_{k}_{p}_{u} {start} {end} vss {unit.model} w={unit.w:g} l={unit.l:g}")
        if segment.bit is not None:
            if ladder.switch is None:
                raise ValueError(f"ladder {name} has no switches to draw")
            gate = "vdd" if code >> segment.bit & 1 else "vss"
            fingers = round(ladder.switch.fingers * scale)
            lines += _fingers(f"S{name}_{segment.bit}", fingers, node, gate, following, "vss", ladder.switch.unit)
        node = following
    return lines


def integrator_netlist(design: Design) -> list[str]:
    """ota_do of flf3 with its second output at k, its tail mirrored from the bias line's diode."""
    sz, k = design.integrator, design.k
    tails = sz.tail_fingers
    lines  = _fingers("Mref", design.core.reference, "nbias", "nbias", "vss", "vss", sz.tail)
    lines += _fingers("Mt", tails, "tail", "nbias", "vss", "vss", sz.tail)
    lines += _fingers("M1", sz.pair_fingers, "d1", "in", "tail", "vss", sz.pair)
    lines += _fingers("M2", sz.pair_fingers, "d2", "vcm", "tail", "vss", sz.pair)
    # every load and mirror in fingers of w times k, so that the second outputs take one
    # finger and their ratio rests on equal fingers, not on the kit's width bins
    main, p, n = round(1 / k), sz.pmirror.w * k, sz.nmirror.w * k
    for name, d, g, count in (("P1", "d1", "d1", main), ("P2", "d2", "d2", main), ("Po", "outp", "d1", main),
                              ("Pm", "nm", "d2", main), ("Po2", "outn", "d2", 1), ("Pm2", "nm2", "d1", 1)):
        lines += _fingers(name, count, d, g, "vdd", "vdd", sz.pmirror, p)
    for name, d, g, count in (("Nm", "nm", "nm", main), ("No", "outp", "nm", main),
                              ("Nm2", "nm2", "nm2", 1), ("No2", "outn", "nm2", 1)):
        lines += _fingers(name, count, d, g, "vss", "vss", sz.nmirror, n)
    return lines


def single_netlist(design: Design, code: int) -> list[str]:
    """ota_se of flf3 at k: fingers times k, Rs as the ladder at `code` with 1/k units in a row."""
    sz = ota.scaled(design.single, design.k)
    tails = sz.tail_fingers
    lines  = _fingers("Mref", design.core.reference, "nbias", "nbias", "vss", "vss", sz.tail)
    lines += _fingers("Mt1", tails, "s1", "nbias", "vss", "vss", sz.tail)
    lines += _fingers("Mt2", tails, "s2", "nbias", "vss", "vss", sz.tail)
    lines += _fingers("M1", sz.pair_fingers, "d1", "in", "s1", "vss", sz.pair)
    lines += _fingers("M2", sz.pair_fingers, "d2", "vcm", "s2", "vss", sz.pair)
    lines += ladder("s", sz.rs, code, "s1", "s2", round(1 / design.k), design.k)
    for name, d, g in (("P1", "d1", "d1"), ("P2", "d2", "d2"), ("Po", "out", "d1"), ("Pm", "nm", "d2")):
        lines += _fingers(name, sz.pfingers, d, g, "vdd", "vdd", sz.pmirror)
    for name, d, g in (("Nm", "nm", "nm"), ("No", "out", "nm")):
        lines += _fingers(name, sz.nfingers, d, g, "vss", "vss", sz.nmirror)
    return lines


# ---- Testbench --------------------------------------------------------------

def deck(corner: corners.Corner, temp_c: float, body: list[str], line_a: float, outputs: list[str],
         offsets: bool) -> str:
    """Supply current, gm into each output held at VCM and, for ota_se, gm at VCM +/- 100 mV."""
    head = [f"* sized OTA at {corner.name}, {temp_c:g} C", corners.header(corner, temp_c).rstrip(),
            f"Vdd  vdd  0 {VDD}", "Vss  vss  0 0", f"Vb   vb   0 {VDD}", f"Ib   vb   nbias {line_a:.6e}",
            f"Vcm  vcm  0 {VDD / 2}", f"Vin  inx  0 {VDD / 2} ac 0", "Voff in   inx 0"]
    head += [f"V{o} {o} 0 {VDD / 2} ac 0" for o in outputs]
    # Start the operating point at gmin stepping, since a plain first iteration can meet a
    # singular matrix inside the long Rs ladders and ngspice's recovery prints it as one.
    control = [".option noopiter", ".control", "set num_threads=1", "op", "let idd_ua = -i(vdd) * 1e6", "print idd_ua",
               "alter vin acmag = 1", "ac lin 1 1k 1k"]
    for o in outputs:
        control += [f"let gm_{o}_us = real(i(v{o})) * 1e6", f"print gm_{o}_us"]
    if offsets:
        o = outputs[0]
        for label, dc in (("up", OFFSET), ("down", -OFFSET)):
            control += [f"alter voff dc = {dc}", "ac lin 1 1k 1k", f"let gm_{label}_us = real(i(v{o})) * 1e6",
                        f"print gm_{label}_us"]
    control += [".endc", ".end"]
    return "\n".join(head + body + control) + "\n"


@dataclass(frozen=True)
class Job:
    cell:     str                   # integrator or single
    corner:   corners.Corner
    temp_c:   float
    code:     int
    line_a:   float                 # into the bias line's diode
    deck:     str
    folder:   Path


def _run(job: Job) -> tuple[Job, dict[str, float]]:
    wanted = ["idd_ua"] + (["gm_outp_us", "gm_outn_us"] if job.cell == "integrator"
                           else ["gm_out_us", "gm_up_us", "gm_down_us"])
    return job, ngspice.run(job.deck, job.folder, wanted)


def job(design: Design, cell: str, corner: corners.Corner, temp_c: float, code: int, line_a: float,
        folder: Path) -> Job:
    if cell == "integrator":
        body, outputs, offsets = integrator_netlist(design), ["outp", "outn"], False
    else:
        body, outputs, offsets = single_netlist(design, code), ["out"], True
    name = f"{cell}_{corner.name}_{temp_c:g}C_code{code}"
    return Job(cell, corner, temp_c, code, line_a, deck(corner, temp_c, body, line_a, outputs, offsets),
               folder / name)


def run_all(jobs: list[Job], workers: int | None = None) -> list[tuple[Job, dict[str, float]]]:
    """Every job in its own folder, one ngspice thread each."""
    with ProcessPoolExecutor(max_workers=workers or len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(_run, jobs))
