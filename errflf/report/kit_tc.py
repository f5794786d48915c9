# -----------------------------------------------------------------------------
# kit_tc.py  flf3's testbenches with the kit's resistor tc
# -----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from errflf.netlist.benches import bench
from errflf.report import command
from errflf.sim import corners, ngspice
from errflf.sim.deck import compose
from errflf.sizing.models import body_tc

ROOT     = Path(__file__).resolve().parents[2]
LIMITS   = ROOT / "signoff" / "flf3.limits.toml"
NETLIST  = ROOT / "build" / "signoff" / "flf3" / "netlists" / "flf3.spice"
FOLDER   = ROOT / "build" / "kit_tc"
SEARCH_C = 27.0
TEMPS    = (-40.0, 85.0)
PARAM    = "body_scale"
HELD     = "alterparam code = $&trim_code\n"

# each testbench and the figures it prints
BENCHES = {
    "flf3_ac":      ["trim_code", "lp_f3db_mhz", "lp_dc_gain_db"],
    "flf3_supply":  ["trim_code", "idd_on_ua", "idd_off_ua"],
    "flf3_startup": ["trim_code", "t_settle_us", "t_settle_source_us"],
}

RESISTOR = re.compile(r"^(X\S*[ \t][^\n]*?\bsky130_fd_pr__res_xhigh_po\w*[ \t][^\n]*?\bl=)([-+0-9.eE]+)(?=\s|$)",
                      re.M | re.I)


class KitTcError(RuntimeError):
    """A netlist or deck that the kit-tc run cannot scale."""


# ---- Decks ------------------------------------------------------------------

def scaled(netlist: str, cut: float) -> str:
    """Every res_xhigh_po with its body, leff = l - cut, times the deck parameter body_scale.
    The heads keep their value, since the kit's tc sits on the body model alone."""
    def one(found: re.Match) -> str:
        length = float(found[2])
        if length <= cut:
            raise KitTcError(f"a res_xhigh_po of l = {length:g} um has no body past the {cut:g} um cut")
        return f"{found[1]}{{{cut:g}+{length - cut:g}*{PARAM}}}"

    out, count = RESISTOR.subn(one, netlist)
    if count == 0:
        raise KitTcError("the netlist holds no res_xhigh_po")
    return out


def held(deck: str, scale: float) -> str:
    """The deck with body_scale 1 until its trim search ends, and `scale` after it."""
    if deck.count(HELD) != 1 or deck.count("\n.control\n") != 1:
        raise KitTcError("the deck has not one trim search and one control section")
    deck = deck.replace(HELD, f"{HELD}alterparam {PARAM} = {scale:.6g}\n")
    return deck.replace("\n.control\n", f"\n.param {PARAM} = 1\n.control\n")


def fixed(deck: str, scale: float) -> str:
    """A deck that holds its trim code, with body_scale at `scale` throughout."""
    if deck.count("\n.control\n") != 1:
        raise KitTcError("the deck has not one control section")
    return deck.replace("\n.control\n", f"\n.param {PARAM} = {scale:.6g}\n.control\n")


def scale_at(corner: corners.Corner, temp_c: float) -> float:
    """The kit's body factor at the run's temperature over its factor at the search's."""
    return level_scale(corner.res, temp_c)


def level_scale(level: str, temp_c: float) -> float:
    """scale_at for a res level, typical, high or low."""
    tc = body_tc(level)
    return tc.factor(temp_c) / tc.factor(SEARCH_C)


def deck(name: str, netlist: str, corner: corners.Corner, temp_c: float, scale: float) -> str:
    body = scaled(netlist, body_tc(corner.res).length_cut)
    return held(compose(bench(name), body, corner, temp_c), scale)


# ---- Runs -------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    bench:  str
    corner: str
    temp_c: float

    @property
    def name(self) -> str:
        return f"{self.bench}/{self.corner}_temp_{self.temp_c:g}"


def run(job: Job, netlist: str, folder: Path) -> dict[str, float]:
    corner = corners.corner(LIMITS, job.corner)
    text = deck(job.bench, netlist, corner, job.temp_c, scale_at(corner, job.temp_c))
    return ngspice.run(text, folder / job.name, BENCHES[job.bench])


def run_all(netlist: Path, folder: Path, names: list[str], workers: int) -> dict[Job, dict[str, float]]:
    if not netlist.is_file():
        raise KitTcError(f"{netlist} is missing; `signoff run signoff/flf3.toml` extracts it")
    text = netlist.read_text()
    jobs = [Job(b, c, t) for b in BENCHES for c in names for t in TEMPS]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        done = pool.map(run, jobs, [text] * len(jobs), [folder] * len(jobs))
        return dict(zip(jobs, done))


# ---- Report -------------------------------------------------------------------

def table(found: dict[Job, dict[str, float]]) -> list[str]:
    """One line per corner and temperature, every bench's figures side by side."""
    keys = sorted({(j.corner, j.temp_c) for j in found}, key=lambda k: (k[0], k[1]))
    out = ["| Corner | Temperature (C) | Code | lp_f3db (MHz) | lp_dc_gain (dB) | idd_enabled (uA) | "
           "idd_disabled (uA) | t_enable (us) |",
           "|---|---:|---:|---:|---:|---:|---:|---:|"]
    for corner, temp in keys:
        ac, supply, start = (found[Job(b, corner, temp)] for b in BENCHES)
        out.append(f"| {corner} | {temp:g} | {ac['trim_code']:.0f} | {ac['lp_f3db_mhz']:.4f} | "
                   f"{ac['lp_dc_gain_db']:+.3f} | {supply['idd_on_ua']:.2f} | {supply['idd_off_ua']:.4f} | "
                   f"{start['t_settle_us']:.3f} |")
    return out


def _arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--corners", nargs="+", default=[c.name for c in corners.read(LIMITS)])
    command.add_workers(parser)


def _write(args: argparse.Namespace) -> str:
    return "\n".join(table(run_all(args.netlist, args.folder, args.corners, args.workers)))


def main(argv: list[str] | None = None) -> int:
    return command.main("errflf.report.kit_tc", _arguments, _write,
                        (KitTcError, corners.CornerError, ngspice.SimError), argv)


if __name__ == "__main__":
    sys.exit(main())
