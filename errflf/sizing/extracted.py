# -----------------------------------------------------------------------------
# extracted.py  MiM unit capacitance and output wiring from sign-off
# -----------------------------------------------------------------------------
from __future__ import annotations

import argparse
import csv
import json
import math
import shlex
import subprocess
import sys
import tomllib
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from errflf.gmid.table import TableError
from errflf.sim import corners as corner_file
from errflf.sim.corners import CornerError
from errflf.sizing import caps, sizes
from errflf.sizing.models import Devices, SizingError

ROOT      = Path(__file__).resolve().parents[2]
PATH      = Path(__file__).with_name("extracted.toml")
CONFIG    = Path("signoff/cells.toml")
COMMAND   = "signoff run signoff/cells.toml"
GENERATOR = "python3 -m errflf.sizing.extracted"
TABLES    = Path("build/gmid")

NODES     = caps.NETS
LEVELS    = corner_file.LEVELS
OUTPUTS   = {"ota_do": ("outp", "outn"), "ota_se": ("out",)}
TEMP_C    = 27.0                    # cap testbench, every corner
RATIO     = (0.9, 1.5)              # extracted C over the bare units'
# The file keeps six digits, so a stored ratio may differ from extracted over bare by this.
AGREE     = 1e-5

# A change under these means the run is not the commit's.
TRACKED   = ("cells", "benches", "errflf/layout", str(CONFIG))


class ExtractedError(SizingError):
    pass


# ---- Extracted array --------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:         str
    cap:          str               # the kit's cap level
    unit_pf:      float             # one bare unit from the tables
    extracted_pf: dict[str, float]
    bare_pf:      dict[str, float]
    ratio:        dict[str, float]


@dataclass(frozen=True)
class Extracted:
    path:    Path
    run:     str
    command: str
    commit:  str
    signoff: str
    side_um: float
    units:   dict[str, int]
    corners: dict[str, Corner]
    wiring:  dict[str, dict[str, float]]    # fF by cell and net

    def ratio(self, node: str, cap_level: str) -> float:
        """Extracted C over the bare units' at the run's corner of that cap level."""
        if node not in NODES:
            raise ExtractedError(f"{self.path}: node {node!r} is not one of {', '.join(NODES)}")
        for corner in self.corners.values():
            if corner.cap == cap_level:
                return corner.ratio[node]
        held = ", ".join(c.cap for c in self.corners.values())
        raise ExtractedError(f"{self.path}: run {self.run} has no corner at cap level {cap_level!r}; "
                             f"its levels: {held}")

    def wiring_ff(self, cell: str, net: str) -> float:
        nets = self.wiring.get(cell)
        if nets is None or net not in nets:
            held = ", ".join(f"{c}.{n}" for c, table in self.wiring.items() for n in table)
            raise ExtractedError(f"{self.path}: [wiring_ff.{cell}] holds no net {net!r}; held: {held}")
        return nets[net]

    def matches(self, side_um: float, units: dict[str, int]) -> None:
        """Refuse an array sized other than the one extracted."""
        if math.isclose(side_um, self.side_um, abs_tol=1e-6) and dict(units) == self.units:
            return
        raise ExtractedError(f"the sized array ({_describe(side_um, units)}) is not the array extracted "
                             f"in run {self.run} ({_describe(self.side_um, self.units)}); {self.path} "
                             "holds the extracted one")


def _describe(side_um: float, units: dict[str, int]) -> str:
    counts = ", ".join(f"{net} = {n}" for net, n in units.items())
    return f"side {side_um:g} um, units {counts}"


# ---- Reading ----------------------------------------------------------------

def _load(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise ExtractedError(f"{path} is missing; `{GENERATOR} RUN_FOLDER --run NAME` writes it "
                             "from a sign-off run of cells") from error
    except tomllib.TOMLDecodeError as error:
        raise ExtractedError(f"{path} is not TOML: {error}") from error


def _table(path: Path, table: dict, where: str, key: str) -> dict:
    value = _entry(path, table, where, key)
    if not isinstance(value, dict):
        label = f"{where} {key}" if where else f"[{key}]"
        raise ExtractedError(f"{path}: {label} is {value!r}, not a table")
    return value


def _entry(path: Path, table: dict, where: str, key: str):
    if key not in table:
        raise ExtractedError(f"{path}: {where} lacks {key}" if where else f"{path} lacks [{key}]")
    return table[key]


def _positive(path: Path, where: str, key: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ExtractedError(f"{path}: {where} {key} is {value!r}, not a positive finite number")
    return float(value)


def _name(path: Path, table: dict, key: str) -> str:
    value = _entry(path, table, "[run]", key)
    if not isinstance(value, str) or not value:
        raise ExtractedError(f"{path}: [run] {key} is {value!r}, not a name")
    return value


def _nodes(path: Path, table: dict, where: str, key: str) -> dict[str, float]:
    values = _table(path, table, where, key)
    return {n: _positive(path, where, f"{key}.{n}", _entry(path, values, f"{where} {key}", n)) for n in NODES}


def _corner(path: Path, name: str, table: dict, units: dict[str, int]) -> Corner:
    where = f"[corner.{name}]"
    cap = _entry(path, table, where, "cap")
    if cap not in LEVELS:
        raise ExtractedError(f"{path}: {where} cap is {cap!r}; known: {', '.join(LEVELS)}")
    unit = _positive(path, where, "unit_pf", _entry(path, table, where, "unit_pf"))
    extracted = _nodes(path, table, where, "extracted_pf")
    bare = _nodes(path, table, where, "bare_pf")
    ratio = _nodes(path, table, where, "ratio")

    low, high = RATIO
    for node in NODES:
        if not low <= ratio[node] <= high:
            raise ExtractedError(f"{path}: {where} ratio.{node} = {ratio[node]:g} lies outside "
                                 f"{low:g} to {high:g}")
        if not math.isclose(bare[node], units[node] * unit, rel_tol=AGREE):
            raise ExtractedError(f"{path}: {where} bare_pf.{node} = {bare[node]:g} is not "
                                 f"{units[node]} units of {unit:g} pF")
        if not math.isclose(ratio[node], extracted[node] / bare[node], rel_tol=AGREE):
            raise ExtractedError(f"{path}: {where} ratio.{node} = {ratio[node]:g} is not "
                                 f"extracted_pf over bare_pf, {extracted[node] / bare[node]:.6g}")
    return Corner(name, cap, unit, extracted, bare, ratio)


def read(path: Path = PATH) -> Extracted:
    path = Path(path)
    data = _load(path)
    run = _table(path, data, "", "run")
    array = _table(path, data, "", "array")
    rows = _table(path, data, "", "corner")
    outputs = _table(path, data, "", "wiring_ff")

    # array
    side = _positive(path, "[array]", "side_um", _entry(path, array, "[array]", "side_um"))
    counts = _table(path, array, "[array]", "units")
    units = {}
    for node in NODES:
        n = _entry(path, counts, "[array] units", node)
        if isinstance(n, bool) or not isinstance(n, int) or n <= 0:
            raise ExtractedError(f"{path}: [array] units.{node} is {n!r}, not a positive integer")
        units[node] = n

    # corners
    found = {name: _corner(path, name, _table(path, rows, "[corner]", name), units) for name in rows}
    if not found:
        raise ExtractedError(f"{path} holds no [corner.NAME] section")
    levels = [c.cap for c in found.values()]
    for level in dict.fromkeys(levels):
        if levels.count(level) > 1:
            twice = ", ".join(c.name for c in found.values() if c.cap == level)
            raise ExtractedError(f"{path}: corners {twice} share cap level {level!r}, so a lookup by "
                                 "level has no single answer")

    # wiring
    wiring = {}
    for cell, nets in OUTPUTS.items():
        where = f"[wiring_ff.{cell}]"
        table = _table(path, outputs, "[wiring_ff]", cell)
        wiring[cell] = {net: _positive(path, where, net, _entry(path, table, where, net)) for net in nets}

    return Extracted(path=path, run=_name(path, run, "name"), command=_name(path, run, "command"),
                     commit=_name(path, run, "commit"), signoff=_name(path, run, "signoff"),
                     side_um=side, units=units, corners=found, wiring=wiring)


# ---- Sign-off run -----------------------------------------------------------

def verdict(folder: Path) -> str:
    """The signoff version of a run that passed."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise ExtractedError(f"{path} is missing; {folder} is no sign-off run folder") from error
    except json.JSONDecodeError as error:
        raise ExtractedError(f"{path} is not JSON: {error}") from error
    if not isinstance(report, dict) or "verdict" not in report:
        raise ExtractedError(f"{path} gives no verdict")
    if report["verdict"] != "PASS":
        raise ExtractedError(f"{path}: verdict {report['verdict']}; only a run that passed is kept")
    version = report.get("version")
    if not isinstance(version, str) or not version:
        raise ExtractedError(f"{path} gives no signoff version")
    return version


def measured(folder: Path, names: list[str]) -> dict[str, dict[str, float]]:
    """pF of each node at each corner, as the cap testbench measured the extracted array."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError as error:
        raise ExtractedError(f"{path} is missing; the run measured no spec row") from error
    columns = ("row", "where", "value", "unit", "netlist")
    if not rows or any(c not in rows[0] for c in columns):
        raise ExtractedError(f"{path} lacks the columns {', '.join(columns)}")

    out: dict[str, dict[str, float]] = {name: {} for name in names}
    for name in names:
        for node in NODES:
            entry = f"cap_{node} at {name}"
            hits = [r for r in rows if r["row"] == f"cap_{node}" and r["where"] == name]
            if len(hits) != 1:
                raise ExtractedError(f"{path}: {len(hits)} rows of {entry}, not one")
            row = hits[0]
            if row["unit"] != "pF" or row["netlist"] != "layout":
                raise ExtractedError(f"{path}: {entry} is in {row['unit']!r} on the {row['netlist']!r} "
                                     "netlist, not in pF on the layout's")
            try:
                value = float(row["value"])
            except ValueError as error:
                raise ExtractedError(f"{path}: {entry} value {row['value']!r} is not a number") from error
            if not math.isfinite(value) or value <= 0:
                raise ExtractedError(f"{path}: {entry} is {value:g} pF, not a positive finite number")
            out[name][node] = value
    return out


def _lines(path: Path) -> list[list[str]]:
    """Netlist lines as tokens, continuation lines joined."""
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise ExtractedError(f"{path} is missing; the run extracted no such cell") from error
    lines: list[list[str]] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += line[1:].split()
        else:
            lines.append(line.split())
    return lines


def array(folder: Path) -> tuple[float, dict[str, int]]:
    """Unit side and units on each node, from the MiM instances of the extracted mim_cc."""
    path = Path(folder) / "netlists" / "mim_cc.spice"
    units = {node: 0 for node in NODES}
    shapes: set[tuple[float, float]] = set()
    for tokens in _lines(path):
        if not tokens[0].upper().startswith("X") or caps.MIM not in tokens:
            continue
        at = tokens.index(caps.MIM)
        top = tokens[1]
        if at != 3 or top not in caps.PORTS or tokens[2] != "vss":
            raise ExtractedError(f"{path}: unit {tokens[0]} lies across {' '.join(tokens[1:at])}, "
                                 f"not a node of {', '.join(caps.PORTS)} over vss")
        if top == "vss":
            continue

        # core unit
        params = dict(t.split("=", 1) for t in tokens[at + 1:] if "=" in t)
        try:
            shapes.add((float(params["w"]), float(params["l"])))
        except (KeyError, ValueError) as error:
            raise ExtractedError(f"{path}: unit {tokens[0]} gives no w and l in um") from error
        units[top] += 1

    empty = [node for node, n in units.items() if n == 0]
    if empty:
        raise ExtractedError(f"{path}: no {caps.MIM} unit on {', '.join(empty)}")
    if len(shapes) != 1:
        raise ExtractedError(f"{path}: the core units come in {len(shapes)} shapes, not one")
    w, l = shapes.pop()
    if w != l:
        raise ExtractedError(f"{path}: the units are {w:g} x {l:g} um, not square")
    return w, units


def wiring(folder: Path, cell: str, net: str) -> float:
    """fF of the Cw capacitors from one net to any other."""
    path = Path(folder) / "netlists" / f"{cell}.spice"
    total, count = 0.0, 0
    for tokens in _lines(path):
        if not tokens[0].startswith("Cw"):
            continue
        if len(tokens) != 4:
            raise ExtractedError(f"{path}: {' '.join(tokens)} is not `CwN a b value`")
        try:
            value = float(tokens[3])
        except ValueError as error:
            raise ExtractedError(f"{path}: {tokens[0]} value {tokens[3]!r} is not a number in farads") from error
        if net in tokens[1:3] and tokens[1] != tokens[2]:
            total += value
            count += 1
    if count == 0:
        raise ExtractedError(f"{path}: no wiring capacitor touches {net}")
    return total * 1e15


# ---- Generating -------------------------------------------------------------

def commit(root: Path = ROOT) -> str:
    """Short HEAD, refused while the run's inputs hold changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise ExtractedError(f"git rev-parse failed in {root}: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain", "--", *TRACKED], cwd=root,
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise ExtractedError(f"git status failed in {root}: {status.stderr.strip()}")
    # porcelain lines are XY, a space, then the path
    changed = [line[3:] for line in status.stdout.splitlines() if line.strip()]
    if changed:
        paths = ", ".join(changed)
        raise ExtractedError(f"{root} holds changes under {', '.join(TRACKED)} ({paths}), so the run "
                             f"would not be that of commit {head.stdout.strip()}")
    return head.stdout.strip()


def table_unit(tables: Path) -> Callable[[str, float], float]:
    """pF of one square unit from the gm/ID tables, as the sizing takes it."""
    def unit_pf(corner: str, side_um: float) -> float:
        try:
            return Devices(tables, corner, TEMP_C).capacitance(side_um, side_um) * 1e12
        except TableError as error:
            raise ExtractedError(f"{tables}: no unit of {side_um:g} um at {corner}, {TEMP_C:g} C: {error}") from error
    return unit_pf


def build(folder: Path, run: str, unit_pf: Callable[[str, float], float], revision: str,
          config: Path = ROOT / CONFIG) -> dict[str, dict]:
    """The file's sections from a sign-off run folder of cells."""
    folder = Path(folder)
    version = verdict(folder)
    try:
        levels = {c.name: c.cap for c in corner_file.read(config)}
    except CornerError as error:
        raise ExtractedError(str(error)) from error
    side, units = array(folder)
    values = measured(folder, list(levels))

    data: dict[str, dict] = {
        "run":   {"name": run, "command": COMMAND, "commit": revision, "signoff": version},
        "array": {"side_um": side, "units": units},
        "corner": {},
    }
    for name, level in levels.items():
        unit = unit_pf(name, side)
        bare = {node: units[node] * unit for node in NODES}
        data["corner"][name] = {
            "cap":          level,
            "unit_pf":      unit,
            "extracted_pf": values[name],
            "bare_pf":      bare,
            "ratio":        {node: values[name][node] / bare[node] for node in NODES},
        }
    data["wiring_ff"] = {cell: {net: wiring(folder, cell, net) for net in nets} for cell, nets in OUTPUTS.items()}
    return data


def _section(name: str, table: dict) -> list[str]:
    if table and all(isinstance(v, dict) for v in table.values()):
        return [line for key, sub in table.items() for line in _section(f"{name}.{key}", sub)]
    width = max(len(k) for k in table)
    return ["", f"[{name}]", *(f"{k:<{width}} = {sizes._value(v)}" for k, v in table.items())]


def text(data: dict[str, dict], command: str) -> str:
    lines = [sizes.RULE, "# extracted.toml  Extracted MiM capacitance and OTA output wiring", sizes.RULE,
             f"# Generated by `{command}` (errflf.sizing.extracted). Edits are lost at the next run."]
    for name, table in data.items():
        lines += _section(name, table)
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR,
                                     description="extracted MiM capacitance and OTA output wiring of a sign-off run")
    parser.add_argument("folder", type=Path, help="output folder of `signoff run signoff/cells.toml`")
    parser.add_argument("--run", required=True, help="name of the run")
    parser.add_argument("--tables", type=Path, default=TABLES, help="folder of the gm/ID tables")
    parser.add_argument("--out", type=Path, default=PATH, help="file to write")
    args = parser.parse_args(argv)
    command = shlex.join([*GENERATOR.split(), *(sys.argv[1:] if argv is None else argv)])

    # Read the draft back before it replaces the file, so that a refused run leaves the old one.
    draft = args.out.with_name(args.out.name + ".draft")
    try:
        data = build(args.folder, args.run, table_unit(args.tables), commit())
        draft.write_text(text(data, command))
        read(draft)
        draft.replace(args.out)
    except ExtractedError as error:
        draft.unlink(missing_ok=True)
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    print(f"extracted: run {args.run} at {data['run']['commit']} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
