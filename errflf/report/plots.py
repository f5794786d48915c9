# -----------------------------------------------------------------------------
# plots.py  Bode, enable and mismatch plots of flf3
# -----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from errflf.netlist.benches import bench
from errflf.report import command, flf3
from errflf.report.flf3 import ReportError
from errflf.sim import corners, ngspice
from errflf.sim.deck import compose

ROOT     = Path(__file__).resolve().parents[2]
LIMITS   = ROOT / "signoff" / "flf3.limits.toml"
NETLIST  = ROOT / "build" / "signoff" / "flf3" / "netlists" / "flf3.spice"
FOLDER   = ROOT / "build" / "plots"
REPORTS  = ROOT / "reports"
CORNERS  = ("tt", "ss_rhigh_chigh", "ff_rlow_clow")
TEMP_C   = 27.0
TAPS     = ("lp", "bp", "hp")
INPUTS   = ("0.8", "0.9", "1.0")

# a line of each testbench after which its response is written, once for each input
AFTER = {
    "flf3_ac":      ("  meas ac gain_1k find vdb(lp) at=1k\n", "  wrdata response_$level vdb(lp) vdb(bp) vdb(hp)\n"),
    "flf3_startup": ("  let final = v(lp)[length(v(lp)) - 1]\n",
                     "  wrdata response_$level v(lp) v(bp) v(hp) v(en_filt)\n"),
    "flf3_noise":   ("  noise v(lp) vin dec 100 1k 10meg\n",
                     "  setplot previous\n  wrdata response_$level onoise_spectrum\n  setplot next\n"),
    "flf3_thd":     ("  linearize v(lp)\n", "  wrdata response_$level v(lp)\n"),
}
TONE_HZ = 100e3


# ---- Runs -------------------------------------------------------------------

def deck(name: str, netlist: str, corner: corners.Corner) -> str:
    """The testbench with its response written for each input."""
    line, write = AFTER[name]
    text = bench(name)
    if text.count(line) != 1:
        raise ReportError(f"{name} has not one line {line.strip()!r} to write its response after")
    return compose(text.replace(line, line + write), netlist, corner, TEMP_C)


def run(name: str, corner_name: str, netlist: str, folder: Path) -> Path:
    where = folder / name / corner_name
    ngspice.run(deck(name, netlist, corners.corner(LIMITS, corner_name)), where, ["trim_code"])
    return where


def response(path: Path, columns: int) -> np.ndarray:
    """x and each written vector as columns; a missing, empty or ragged file fails."""
    if not path.is_file() or not path.read_text().strip():
        raise ReportError(f"{path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ReportError(f"{path} is garbled: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise ReportError(f"{path} holds {data.shape} where {columns} written vectors were asked for")
    return np.column_stack([data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)])


# ---- Plots --------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def bode(folder: Path, out: Path) -> None:
    plt = _pyplot()
    fig, axes = plt.subplots(1, 3, figsize=(9, 3), sharey=True)
    for corner in CORNERS:
        data = response(folder / "flf3_ac" / corner / "response_0.9", 3)
        for k, (ax, tap) in enumerate(zip(axes, TAPS)):
            ax.semilogx(data[:, 0], data[:, k + 1], label=corner)
            ax.set_title(tap.upper())
    for ax in axes:
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylim(-60, 20)
        ax.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("gain (dB)")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def step(folder: Path, out: Path) -> None:
    plt = _pyplot()
    fig, axes = plt.subplots(1, 3, figsize=(9, 3), sharey=True)
    for ax, level in zip(axes, INPUTS):
        data = response(folder / "flf3_startup" / "tt" / f"response_{level}", 4)
        for k, name in enumerate(("LP", "BP", "HP", "EN_FILT")):
            ax.plot(data[:, 0] * 1e6, data[:, k + 1], label=name, linewidth=0.8)
        ax.set_title(f"tt, IN = {level} V")
        ax.set_xlabel("time (us)")
        ax.grid(True, linewidth=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def harmonics(record: np.ndarray, periods: int, count: int = 5) -> np.ndarray:
    """Each of the first `count` harmonics in dB below the fundamental, from a uniform record of
    whole periods whose last point repeats its first (a rectangular window)."""
    if len(record) < 4 * count * periods:
        raise ReportError(f"a record of {len(record)} points is too short for {count} harmonics")
    spectrum = np.abs(np.fft.rfft(record[:-1, 1] - record[:-1, 1].mean()))
    levels = spectrum[[periods * k for k in range(1, count + 1)]]
    return 20 * np.log10(levels / levels[0])


def spectrum(folder: Path, out: Path) -> np.ndarray:
    data = response(folder / "flf3_thd" / "tt" / "response_1.0", 1)
    periods = round((data[-1, 0] - data[0, 0]) * TONE_HZ)
    levels = harmonics(data, periods)
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.bar(range(1, len(levels) + 1), levels - levels.min() + 10, bottom=levels.min() - 10)
    ax.set_xlabel("harmonic of 100 kHz")
    ax.set_ylabel("LP level (dBc)")
    ax.grid(True, axis="y", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return levels


def density(folder: Path, out: Path) -> None:
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(5, 3))
    for corner in CORNERS:
        data = response(folder / "flf3_noise" / corner / "response_0.9", 1)
        ax.loglog(data[:, 0], data[:, 1] * 1e9, label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("LP noise (nV/rtHz)")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def histogram(signoff: Path, out: Path) -> int:
    values = [r.values["lp_f3db_mhz"] for r in flf3.runs(signoff, "ac")
              if r.sample is not None and "lp_f3db_mhz" in r.values]
    if not values:
        raise ReportError(f"{signoff} holds no mismatch sample with lp_f3db_mhz")
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.hist(values, bins=12)
    ax.set_xlabel("lp_f3db (MHz)")
    ax.set_ylabel("samples")
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)
    return len(values)


def _arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("signoff", type=Path, help="the sign-off folder, build/signoff/flf3")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    command.add_workers(parser)


def _write(args: argparse.Namespace) -> str:
    if not args.netlist.is_file():
        raise ReportError(f"{args.netlist} is missing; `signoff run signoff/flf3.toml` extracts it")
    text = args.netlist.read_text()
    jobs = [(name, corner) for name in AFTER for corner in CORNERS]
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        list(pool.map(run, [j[0] for j in jobs], [j[1] for j in jobs], [text] * len(jobs),
                      [args.folder] * len(jobs)))
    bode(args.folder, REPORTS / "flf3-bode.png")
    step(args.folder, REPORTS / "flf3-step.png")
    histogram(args.signoff, REPORTS / "flf3-histogram.png")
    spectrum(args.folder, REPORTS / "flf3-spectrum.png")
    density(args.folder, REPORTS / "flf3-noise.png")
    return ""


def main(argv: list[str] | None = None) -> int:
    return command.main("errflf.report.plots", _arguments, _write,
                        (ReportError, ngspice.SimError, corners.CornerError), argv)


if __name__ == "__main__":
    sys.exit(main())
