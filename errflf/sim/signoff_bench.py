# -----------------------------------------------------------------------------
# signoff_bench.py  A flf3 testbench for signoff, one trim search a chip
# -----------------------------------------------------------------------------
from __future__ import annotations

import fcntl
import hashlib
import json
import os
import re
import sys
from pathlib import Path

from errflf.netlist.benches import HELD, SEARCH_C, SEARCH_OF, bench, bounds
from errflf.report import kit_tc
from errflf.sim import ngspice
from errflf.sizing.models import SizingError, body_tc

SEARCH  = "flf3_search"
FOUND   = ("trim_code", "search_f3db_mhz", "search_runs", "search_codes")
NEEDED  = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
TEMP    = re.compile(r"^\.temp\s+(\S+)[ \t]*$", re.M)
LEVEL   = re.compile(r"/rescap/res_(\w+?)__cap_\w+?\.spice[ \t]*$", re.M)
KIT     = "--kit"
SIDES   = "--either-side"
TOP     = 31                # the highest trim code
# the figures that a run at the codes either side reports as the worst of the three, each
# with the row whose bound says which side is worse
SPREAD  = {"t_recover_us": "t_recover"}


class BenchError(RuntimeError):
    pass


def deck(body: str, header: str, netlist: Path) -> str:
    """A testbench with signoff's header and netlist in place of its title's line, as signoff
    writes a deck."""
    title, newline, rest = body.partition("\n")
    if not newline or not title.strip():
        raise BenchError("the testbench has no title line before its body")
    return f"{title}\n{header}.include {netlist}\n{rest}"


def at_search(header: str) -> str:
    """The header at the search's temperature, without the line that names the run."""
    lines = header.splitlines(keepends=True)
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the header does not begin with the comment that names its run")
    body, count = TEMP.subn(f".temp {SEARCH_C:g}", "".join(lines[1:]))
    if count != 1:
        raise BenchError(f"the header holds {count} .temp lines, not one")
    return body


def circuit(netlist: str) -> str:
    """The netlist without its comment lines. signoff heads each testbench's copy of the
    same cells with a comment that names the testbench."""
    return "\n".join(line for line in netlist.splitlines() if not line.lstrip().startswith("*"))


def searched(header: str, netlist: Path, folder: Path, name: str = SEARCH) -> dict[str, float]:
    """The chip's trim search, run once in a sign-off for all its testbenches and temperatures.

    The search runs at 27 C, so a chip is its header at that temperature, which holds the
    corner's models and the sample's seed, its netlist and the search itself. The first
    testbench of a chip runs the search under a lock and keeps its figures beside the
    testbenches' folders, where signoff empties them with every run. The testbench with
    its taps unloaded holds the code of a search of its own, also unloaded.
    """
    body = at_search(header)
    search = bench(name)
    key = hashlib.sha256("\n".join([body, circuit(netlist.read_text()), search]).encode()).hexdigest()[:20]
    store = folder.parent.parent / "searches"
    store.mkdir(parents=True, exist_ok=True)
    kept = store / f"{key}.json"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not kept.is_file():
            found = ngspice.figures(ngspice.execute(deck(search, body, netlist), store / key))
            missing = [name for name in FOUND if name not in found]
            if missing:
                raise BenchError(f"the trim search in {store / key} printed no {', '.join(missing)}")
            kept.write_text(json.dumps(found))
        return json.loads(kept.read_text())


def kit_scale(header: str) -> tuple[str, float]:
    """The header's res level and the kit's body factor at its temperature over the factor at
    the search's."""
    levels, temps = set(LEVEL.findall(header)), TEMP.findall(header)
    if len(levels) != 1 or len(temps) != 1:
        raise BenchError(f"the header names {len(levels)} res levels and {len(temps)} temperatures, not one each")
    level = levels.pop()
    try:
        return level, kit_tc.level_scale(level, float(temps[0]))
    except (SizingError, ValueError) as error:
        raise BenchError(f"no kit factor for res level {level!r} at {temps[0]}: {error}") from error


def codes(found: int, sides: bool) -> list[int]:
    """The found code, and with sides the codes on either side of it within the trim."""
    if not 0 <= found <= TOP:
        raise BenchError(f"the search found code {found}, outside 0 to {TOP}")
    return [c for c in (found - 1, found, found + 1) if 0 <= c <= TOP] if sides else [found]


def worst(texts: dict[int, str], found: int) -> str:
    """The found code's printed text with each SPREAD figure as the worst over every code run,
    the figure at each code beside it as NAME_at_code_N."""
    figures = {code: ngspice.figures(text) for code, text in texts.items()}
    lines = []
    for figure, row in SPREAD.items():
        low, high = bounds()[row]
        if (low is None) == (high is None):
            raise BenchError(f"row {row} has not one bound, so no side of {figure} is the worse")
        missing = [code for code, found_figures in figures.items() if figure not in found_figures]
        if missing:
            raise BenchError(f"the run at code {missing[0]} printed no {figure}")
        values = {code: figures[code][figure] for code in sorted(figures)}
        pick = max if high is not None else min
        lines += [f"{figure}_at_code_{code} = {value:.10g}" for code, value in values.items()]
        lines.append(f"{figure}_worst_code = {pick(values, key=values.get)}")
        lines.append(f"{figure} = {pick(values.values()):.10g}")
    kept = [line for line in texts[found].splitlines()
            if not any(line.strip().startswith(f"{figure} =") for figure in SPREAD)]
    return "\n".join(kept + lines)


def run(name: str, kit: bool = False, sides: bool = False) -> str:
    """The testbench's printed text at the chip's code, with the search's figures before it.

    With kit, the testbench runs on a copy of the netlist whose res_xhigh_po bodies follow the
    kit's tc, which ngspice drops, from the search's temperature to the run's. The search
    itself runs on the netlist as extracted. With sides it runs at the codes either side of
    the found one too, since a production trim may land there.
    """
    if name not in HELD:
        raise BenchError(f"{name!r} is no flf3 testbench; one of {', '.join(HELD)}")
    missing = [variable for variable in NEEDED if not os.environ.get(variable)]
    if missing:
        raise BenchError(f"{', '.join(missing)} unset; signoff sets them for a [[bench]] command")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = searched(header, netlist, folder, SEARCH_OF[name])
    code = int(found["trim_code"])
    scale = None
    if kit:
        level, scale = kit_scale(header)
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / "kit_tc.spice"
        try:
            copy.write_text(kit_tc.scaled(netlist.read_text(), body_tc(level).length_cut))
        except kit_tc.KitTcError as error:
            raise BenchError(str(error)) from error
        netlist = copy
    texts = {}
    for held in codes(code, sides):
        try:
            body = bench(name, held) if scale is None else kit_tc.fixed(bench(name, held), scale)
        except kit_tc.KitTcError as error:
            raise BenchError(str(error)) from error
        where = folder / ("bench" if held == code else f"bench_code_{held}")
        texts[held] = ngspice.execute(deck(body, header, netlist), where)
    text = worst(texts, code) if sides else texts[code]
    return "\n".join(f"{key} = {value:.10g}" for key, value in found.items()) + "\n" + text


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    try:
        flags = args[1:]
        if not args or len(set(flags)) != len(flags) or not set(flags) <= {KIT, SIDES}:
            raise BenchError(f"give one testbench, such as flf3_ac, {KIT} for the kit's resistor tc and "
                             f"{SIDES} for the codes either side of the found one")
        print(run(args[0], KIT in flags, SIDES in flags))
    except (BenchError, ngspice.SimError, OSError) as error:
        print(f"errflf.sim.signoff_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
