# -----------------------------------------------------------------------------
# sweep.py  gm/ID and passive tables from ngspice sweeps
# -----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from errflf.sim import ngspice
from errflf.sim.corners import Corner, CornerError, combined, header, read, temperatures

# ---- Files ------------------------------------------------------------------

LIMITS      = Path("signoff/flf3.limits.toml")
OUT         = Path("build/gmid")
INDEX       = "index.json"

# ---- Transistor grid --------------------------------------------------------

DEVICES     = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
               "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt"}
FET_PINS    = "d g s b"
# um; the low-Vt device is binned from 0.35 um
LENGTHS     = {"nfet": (0.15, 0.5, 1.0, 2.0, 4.0, 8.0), "pfet": (0.15, 0.5, 1.0, 2.0, 4.0, 8.0),
               "nfet_lvt": (0.35, 0.5, 1.0, 2.0, 4.0)}
WIDTHS      = (1.0, 2.0, 4.0)                               # um, one finger
VSB         = (0.0, 0.2, 0.4, 0.6, 0.9)                          # V
VDS         = (0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.2, 1.8)     # V
VGS_STEP    = 0.01                                          # V
VGS_STOP    = 1.8                                           # V
# um; drain and source extent of one finger as Magic extracts the layout generator's cells
DIFFUSION   = 0.29
QUANTITIES  = {"id": "A", "gm": "S", "gds": "S", "vth": "V", "cgg": "F", "cdd": "F", "cgs": "F"}
SAVED       = ("id", "gm", "gds", "vth", "cgg", "cdd", "capbd", "cgdo", "cgs", "cgso")

# ---- Passive grid -----------------------------------------------------------

RESISTOR    = "sky130_fd_pr__res_xhigh_po"
RES_PINS    = "r0 r1 sub"
RES_WIDTHS  = (0.35, 0.69, 1.41)                            # um
RES_LENGTHS = (1.0, 2.0, 4.0, 9.0, 16.0, 32.0)              # um
RES_VOLTS   = 0.1                                           # V
RES_LAW     = 1e-3                                          # worst relative residual of R = a + b*l

CAPACITOR   = "sky130_fd_pr__cap_mim_m3_1"
CAP_PINS    = "c0 c1"
CAP_UNITS   = ((19.2, 19.2), (10.0, 10.0))                  # w, l in um
CAP_HZ      = 1e6

# ---- Test slice -------------------------------------------------------------

SLICE       = {"corner": "tt", "temp": 27.0, "l": (0.5, 2.0), "w": (2.0,), "vsb": (0.0, 0.2),
               "vds": (0.2, 0.9)}


class SweepError(RuntimeError):
    pass


def vgs_grid() -> np.ndarray:
    return np.round(np.arange(round(VGS_STOP / VGS_STEP) + 1) * VGS_STEP, 10)


def fet_file(device: str, process: str, temp: float) -> str:
    return f"{device}_{process}_{temp:g}C.npz"


def passive_file(corner: str, temp: float) -> str:
    return f"passive_{corner}_{temp:g}C.npz"


def dump(index: dict) -> str:
    """JSON with each list of numbers on one line."""
    def flat(found: re.Match) -> str:
        return "[" + ", ".join(x.strip() for x in found[1].split(",")) + "]"

    return re.sub(r"\[\s+([-\d.e, \n]+?)\s+\]", flat, json.dumps(index, indent=1)) + "\n"


def command(limits: Path, out: Path, corners: list[str] | None, temps: list[float] | None) -> str:
    words = ["python3", "-m", "errflf.gmid.sweep", "--limits", str(limits), "--out", str(out)]
    for name in corners or []:
        words += ["--corner", name]
    for temp in temps or []:
        words += ["--temp", f"{temp:g}"]
    return shlex.join(words)


# ---- Transistor runs --------------------------------------------------------

@dataclass(frozen=True)
class FetJob:
    device: str
    corner: Corner
    temp:   float
    length: float
    folder: Path


def _instance(k: int, i: int, j: int) -> str:
    return f"xw{k}d{i}b{j}"


def _vectors(device: str) -> list[str]:
    model = DEVICES[device]
    return [f"@m.{_instance(k, i, j)}.m{model}[{q}]"
            for k in range(len(WIDTHS)) for i in range(len(VDS)) for j in range(len(VSB)) for q in SAVED]


def diffusion(w: float) -> str:
    """Drain and source area and perimeter of one finger of width w."""
    area, perimeter = DIFFUSION * w, 2 * (w + DIFFUSION)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def fet_deck(job: FetJob) -> str:
    """Every width, VDS and VSB of one length, with all gates on one swept source.

    The nfet source sits at 0 V and the pfet source at VDD. Each source below is written
    from its higher node for an nfet and from its lower node for a pfet, so that its
    value is the magnitude of VGS, VDS or VSB.
    """
    def nodes(high: str, low: str) -> str:
        return f"{high} {low}" if job.device.startswith("nfet") else f"{low} {high}"

    supply = 0.0 if job.device.startswith("nfet") else job.corner.vdd
    lines  = [f"* {job.device} sweep at {job.corner.process}, {job.temp:g} C, L = {job.length:g} um",
              header(job.corner, job.temp).rstrip("\n"),
              ".option seed=1",
              "",
              f"Vs   s 0 {supply:g}",
              f"Vgs  {nodes('g', 's')} 0"]
    lines += [f"Vds{i} {nodes(f'd{i}', 's')} {v:g}" for i, v in enumerate(VDS)]
    lines += [f"Vsb{j} {nodes('s', f'b{j}')} {v:g}" for j, v in enumerate(VSB)]
    lines += [""]
    lines += [f"{_instance(k, i, j)} d{i} g s b{j} {DEVICES[job.device]} w={w:g} l={job.length:g} {diffusion(w)}"
              for k, w in enumerate(WIDTHS) for i in range(len(VDS)) for j in range(len(VSB))]

    # Give each instance its own save. ngspice refuses a save of more than 1000 vectors
    # with a note and runs on with none kept.
    vectors = _vectors(job.device)
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12"]
    lines += ["save " + " ".join(vectors[n:n + len(SAVED)]) for n in range(0, len(vectors), len(SAVED))]
    lines += [f"dc vgs 0 {VGS_STOP:g} {VGS_STEP:g}",
              f"wrdata sweep.txt {' '.join(vectors)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def fet_run(job: FetJob) -> tuple[FetJob, dict[str, np.ndarray]]:
    """One length's quantities, each shaped (width, VSB, VDS, VGS), as magnitudes."""
    shutil.rmtree(job.folder, ignore_errors=True)
    ngspice.execute(fet_deck(job), job.folder)

    vgs  = vgs_grid()
    data = ngspice.columns(job.folder / "sweep.txt", _vectors(job.device), len(vgs))
    if np.abs(data[:, 0] - vgs).max() > 1e-9:
        raise SweepError(f"{job.folder}: the VGS steps differ from the grid")

    # columns run width, VDS, VSB, saved value
    shaped = data[:, 1:].reshape(len(vgs), len(WIDTHS), len(VDS), len(VSB), len(SAVED))
    shaped = shaped.transpose(4, 1, 3, 2, 0)
    saved  = {q: shaped[n] for n, q in enumerate(SAVED)}

    # Turn the intrinsic cgs before adding the overlap. BSIM4 gives it as the matrix element
    # dQg/dVs, which is negative.
    tables = {q: saved[q] for q in ("id", "gm", "gds", "vth", "cgg")}
    tables["cdd"] = saved["cdd"] + saved["capbd"] + saved["cgdo"]
    tables["cgs"] = saved["cgso"] - saved["cgs"]
    if job.device == "pfet":
        tables = {q: np.abs(v) for q, v in tables.items()}
    return job, {q: tables[q] for q in QUANTITIES}


# ---- Passive runs -----------------------------------------------------------

@dataclass(frozen=True)
class PassiveJob:
    corner: Corner
    temp:   float
    folder: Path


def passive_deck(job: PassiveJob) -> str:
    """Each resistor on its own 0.1 V source, then each MiM unit on its own AC source."""
    resistors = [(w, l) for w in RES_WIDTHS for l in RES_LENGTHS]
    lines = [f"* passives at {job.corner.name}, {job.temp:g} C",
             header(job.corner, job.temp).rstrip("\n"),
             ".option seed=1",
             ""]
    for n, (w, l) in enumerate(resistors):
        lines += [f"Vr{n} r{n} 0 {RES_VOLTS:g}",
                  f"XR{n} r{n} 0 0 {RESISTOR} w={w:g} l={l:g}"]
    for n, (w, l) in enumerate(CAP_UNITS):
        lines += [f"Vc{n} c{n} 0 dc 0 ac 1",
                  f"XC{n} c{n} 0 {CAPACITOR} w={w:g} l={l:g}"]

    lines += ["", ".control", "set num_threads=1", "option numdgt=12", "op"]
    for n in range(len(resistors)):
        lines += [f"let r{n} = {RES_VOLTS:g} / -i(vr{n})", f"print r{n}"]
    lines += [f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}"]
    for n in range(len(CAP_UNITS)):
        lines += [f"let c{n} = -imag(i(vc{n})) / (2 * pi * {CAP_HZ:g})", f"print c{n}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def passive_run(job: PassiveJob) -> tuple[PassiveJob, dict[str, np.ndarray]]:
    """Resistances (width, length), their law a + b*l per width, and the unit capacitances."""
    shutil.rmtree(job.folder, ignore_errors=True)
    count  = len(RES_WIDTHS) * len(RES_LENGTHS)
    wanted = [f"r{n}" for n in range(count)] + [f"c{n}" for n in range(len(CAP_UNITS))]
    found  = ngspice.run(passive_deck(job), job.folder, wanted)

    res = np.array([found[f"r{n}"] for n in range(count)]).reshape(len(RES_WIDTHS), len(RES_LENGTHS))
    cap = np.array([found[f"c{n}"] for n in range(len(CAP_UNITS))])
    if (res <= 0).any() or (cap <= 0).any():
        raise SweepError(f"{job.folder}: a resistance or capacitance is not positive")

    # law R = a + b*l per width
    lengths = np.array(RES_LENGTHS)
    slope, offset = np.polyfit(lengths, res.T, 1)
    worst = np.abs(offset[:, None] + slope[:, None] * lengths - res).max() / res.min()
    if worst > RES_LAW:
        raise SweepError(f"{job.folder}: R departs from a + b*l by {worst:.2g} of R, more than {RES_LAW:g}")
    return job, {"res_w": np.array(RES_WIDTHS), "res_l": lengths, "res": res, "res_a": offset,
                 "res_b": slope, "cap_w": np.array([u[0] for u in CAP_UNITS]),
                 "cap_l": np.array([u[1] for u in CAP_UNITS]), "cap": cap}


# ---- Pool -------------------------------------------------------------------

@dataclass(frozen=True)
class Summary:
    runs:    int
    workers: int
    seconds: float
    out:     Path


def _pool(jobs: list, workers: int) -> list:
    """Each job's result; the first failure stops the pool and is raised."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(fet_run if isinstance(job, FetJob) else passive_run, job) for job in jobs]
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        for future in futures:
            if future in done and future.exception() is not None:
                raise future.exception()
        return [future.result() for future in futures]


def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")
    text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL).stdout
    found = re.search(r"ngspice-(\S+)", text)
    if not found:
        raise SweepError(f"ngspice --version printed no version: {text[:200]!r}")
    return found[0]


def sweep(limits: Path = LIMITS, out: Path = OUT, corners: list[str] | None = None,
          temps: list[float] | None = None, workers: int | None = None) -> Summary:
    """Transistor tables per device, process and temperature and passive tables per corner and temperature.

    Corners that share a process share one transistor sweep, run with the model set of
    the first of them in the limits file. Only corners and temperatures that the limits
    file holds may be chosen.
    """
    start   = time.monotonic()
    workers = workers or len(os.sched_getaffinity(0)) or 1
    known   = read(limits)
    allowed = temperatures(limits)

    # chosen corners and temperatures
    names = [c.name for c in known]
    for name in corners or []:
        if name not in names:
            raise SweepError(f"{limits} has no corner {name!r}; its corners: {', '.join(names)}")
    for temp in temps or []:
        if float(temp) not in allowed:
            raise SweepError(f"{limits} holds no temperature {temp:g} C; its temperatures: "
                             f"{', '.join(f'{t:g}' for t in allowed)}")
    chosen = [c for c in known if not corners or c.name in corners]
    swept  = sorted(float(t) for t in temps) if temps else allowed

    # folder holds one sweep
    out  = Path(out)
    runs = out / "runs"
    (out / INDEX).unlink(missing_ok=True)
    for old in out.glob("*.npz"):
        old.unlink()
    shutil.rmtree(runs, ignore_errors=True)

    # jobs
    decks = {}
    for c in chosen:
        decks.setdefault(c.process, c)
    jobs: list = [FetJob(d, c, t, l, runs / f"{d}_{c.process}_{t:g}C_L{l:g}")
                  for d in DEVICES for c in decks.values() for t in swept for l in LENGTHS[d]]
    jobs += [PassiveJob(c, t, runs / f"passive_{c.name}_{t:g}C") for c in chosen for t in swept]
    results = _pool(jobs, workers)

    # transistor tables
    stacked: dict[tuple[str, str, float], dict[float, dict[str, np.ndarray]]] = {}
    for job, arrays in results:
        if isinstance(job, FetJob):
            stacked.setdefault((job.device, job.corner.process, job.temp), {})[job.length] = arrays
    fet_files: dict = {}
    for (device, process, temp), by_length in stacked.items():
        tables = {q: np.stack([by_length[l][q] for l in LENGTHS[device]]) for q in QUANTITIES}
        name   = fet_file(device, process, temp)
        np.savez_compressed(out / name, l=np.array(LENGTHS[device]), w=np.array(WIDTHS), vsb=np.array(VSB),
                            vds=np.array(VDS), vgs=vgs_grid(), **tables)
        fet_files.setdefault(device, {}).setdefault(process, {})[f"{temp:g}"] = name

    # passive tables
    passive_files: dict = {}
    for job, arrays in results:
        if isinstance(job, PassiveJob):
            name = passive_file(job.corner.name, job.temp)
            np.savez_compressed(out / name, **arrays)
            passive_files.setdefault(job.corner.name, {})[f"{job.temp:g}"] = name

    index = {
        "command":  command(limits, out, corners, temps),
        "limits":   str(limits),
        "models":   str(combined()),
        "ngspice":  ngspice_version(),
        "corners":  {c.name: {"process": c.process, "res": c.res, "cap": c.cap, "vdd": c.vdd,
                              "fet_deck": decks[c.process].name} for c in chosen},
        "temps":    swept,
        "devices":  {d: {"model": m, "pins": FET_PINS} for d, m in DEVICES.items()},
        "grid":     {"l_um": {d: list(v) for d, v in LENGTHS.items()}, "w_um": list(WIDTHS), "vsb": list(VSB), "vds": list(VDS),
                     "vgs": {"start": 0.0, "stop": VGS_STOP, "step": VGS_STEP}, "diffusion_um": DIFFUSION},
        "units":    QUANTITIES,
        "passives": {"resistor":  {"model": RESISTOR, "pins": RES_PINS, "w_um": list(RES_WIDTHS),
                                   "l_um": list(RES_LENGTHS), "volts": RES_VOLTS},
                     "capacitor": {"model": CAPACITOR, "pins": CAP_PINS,
                                   "units_um": [list(u) for u in CAP_UNITS], "hz": CAP_HZ}},
        "files":    {"fet": fet_files, "passive": passive_files},
    }
    (out / INDEX).write_text(dump(index))

    # run folders hold 150 MB of raw sweeps, kept only when a run fails
    shutil.rmtree(runs, ignore_errors=True)
    return Summary(runs=len(jobs), workers=workers, seconds=time.monotonic() - start, out=out)


# ---- Slice writer -----------------------------------------------------------

def write_slice(tables: Path, out: Path) -> list[Path]:
    """The SLICE points of both transistors, taken from built tables, as a table folder of their own."""
    tables, out = Path(tables), Path(out)
    source = tables / INDEX
    if not source.is_file():
        raise SweepError(f"{tables} holds no {INDEX}; build the tables with "
                         f"`python3 -m errflf.gmid.sweep --out {tables}`")
    index   = json.loads(source.read_text())
    corner  = index["corners"].get(SLICE["corner"])
    if corner is None or SLICE["temp"] not in index["temps"]:
        raise SweepError(f"{tables} holds no {SLICE['corner']} table at {SLICE['temp']:g} C")

    out.mkdir(parents=True, exist_ok=True)
    written, files = [], {}
    for device in DEVICES:
        name = index["files"]["fet"][device][corner["process"]][f"{SLICE['temp']:g}"]
        with np.load(tables / name) as full:
            missing = [q for q in QUANTITIES if q not in full.files]
            if missing:
                raise SweepError(f"{tables / name} holds no {', '.join(missing)}; rebuild the tables with "
                                 f"`make tables` or `python3 -m errflf.gmid.sweep --out {tables}`")
            picks = {}
            for axis in ("l", "w", "vsb", "vds"):
                missing = [v for v in SLICE[axis] if not np.isclose(full[axis], v).any()]
                if missing:
                    raise SweepError(f"{tables / name} has no {axis} = {missing}")
                picks[axis] = [int(np.flatnonzero(np.isclose(full[axis], v))[0]) for v in SLICE[axis]]
            cut = {q: full[q][np.ix_(picks["l"], picks["w"], picks["vsb"], picks["vds"],
                                     range(len(full["vgs"])))] for q in QUANTITIES}
            np.savez_compressed(out / name, vgs=full["vgs"],
                                **{axis: full[axis][picks[axis]] for axis in picks}, **cut)
        files.setdefault(device, {})[corner["process"]] = {f"{SLICE['temp']:g}": name}
        written.append(out / name)

    sliced = {
        "command":  shlex.join(["python3", "-m", "errflf.gmid.sweep", "--out", str(tables), "--slice", str(out)]),
        "tables":   index["command"],
        "models":   index["models"],
        "ngspice":  index["ngspice"],
        "corners":  {SLICE["corner"]: corner},
        "temps":    [SLICE["temp"]],
        "devices":  index["devices"],
        "grid":     {"l_um": list(SLICE["l"]), "w_um": list(SLICE["w"]), "vsb": list(SLICE["vsb"]),
                     "vds": list(SLICE["vds"]), "vgs": index["grid"]["vgs"], "diffusion_um": index["grid"]["diffusion_um"]},
        "units":    index["units"],
        "files":    {"fet": files, "passive": {}},
    }
    (out / INDEX).write_text(dump(sliced))
    return written + [out / INDEX]


# ---- Command line -----------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m errflf.gmid.sweep",
                                     description="gm/ID and passive tables of the kit from ngspice sweeps")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file of the corners and temperatures")
    parser.add_argument("--out", type=Path, default=OUT, help="table folder")
    parser.add_argument("--workers", type=int, default=None, help="parallel ngspice runs (all cores)")
    parser.add_argument("--corner", action="append", help="sweep this corner only (repeatable)")
    parser.add_argument("--temp", action="append", type=float, help="sweep this temperature only (repeatable)")
    parser.add_argument("--slice", type=Path, help="write the test slice of the tables in --out to this folder")
    args = parser.parse_args(argv)

    try:
        if args.slice:
            for path in write_slice(args.out, args.slice):
                print(f"wrote {path} ({path.stat().st_size} bytes)")
            return 0
        done = sweep(args.limits, args.out, args.corner, args.temp, args.workers)
    except (SweepError, CornerError, ngspice.SimError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"gmid: {done.runs} ngspice runs on {done.workers} workers in {done.seconds:.1f} s; "
          f"tables in {done.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
