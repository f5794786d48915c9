# -----------------------------------------------------------------------------
# agreement.py  Schematic against extracted figures and resistors
# -----------------------------------------------------------------------------
from __future__ import annotations

import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

RUN_LINE  = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<figures>.+)$")
MODE_LINE = re.compile(r"^Not a sign-off\. (?P<mode>Schematic of \w+(?:, \w+)*|Extracted netlists);")
RESISTOR  = re.compile(r"^sky130_fd_pr__res_\w+$")
MISSED    = re.compile(r"^row \w+, missed")


class AgreementError(RuntimeError):
    pass


# ---- signoff runs -----------------------------------------------------------

def signoff(arguments: list[str], root: Path, missed_rows: bool = False) -> str:
    """signoff's output; with missed_rows, a run that missed a row is read as well."""
    if shutil.which("signoff") is None:
        raise AgreementError("signoff is not on PATH")
    command = ["signoff", *arguments]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0 and not (missed_rows and finished(done)):
        raise AgreementError(f"{' '.join(command)} exited {done.returncode}: {(done.stdout + done.stderr)[-800:]}")
    return done.stdout


def finished(done: subprocess.CompletedProcess) -> bool:
    """A `signoff sim` that ran every simulation but missed a row exits 1 and is read."""
    lines = done.stdout.strip().splitlines()
    return (done.returncode == 1 and bool(lines) and MODE_LINE.match(lines[-1]) is not None
            and any(MISSED.match(line) for line in lines))


def simulate(config: str, bench: str, schematic: bool, root: Path) -> str:
    """One `signoff sim` of a testbench at every corner, without mismatch samples."""
    return signoff(["sim", config, bench, "--samples", "0"] + (["--schematic"] if schematic else []), root,
                   missed_rows=True)


def extract(config: str, cells: list[str], root: Path) -> dict[str, str]:
    """Magic's extracted netlist of each cell, as `signoff extract` writes it."""
    paths = {cell: root / "build" / "extracted" / f"{cell}.spice" for cell in cells}
    for path in paths.values():
        path.unlink(missing_ok=True)

    signoff(["extract", config, *cells], root)
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise AgreementError(f"signoff extract wrote no {missing}")
    return {cell: path.read_text() for cell, path in paths.items()}


def parse(text: str, bench: str) -> tuple[str, dict[str, dict[str, float]]]:
    """The netlist kind and the figures of each run, keyed by corner and conditions."""
    mode, runs = None, {}
    for line in text.splitlines():
        if not line.strip() or line.startswith(("row ", "note:")):
            continue
        found = MODE_LINE.match(line)
        if found:
            mode = "schematic" if found["mode"].startswith("Schematic") else "extracted"
            continue
        found = RUN_LINE.match(line)
        if not found or found["bench"] != bench:
            raise AgreementError(f"unread line {line!r}")
        key = f"{found['corner']}{found['at']}"
        if key in runs:
            raise AgreementError(f"run {key} printed twice")
        runs[key] = {}
        for pair in found["figures"].split(", "):
            name, _, value = pair.partition("=")
            try:
                runs[key][name] = float(value)
            except ValueError as error:
                raise AgreementError(f"unread figure {pair!r} in {line!r}") from error
    if mode is None:
        raise AgreementError("no line says which netlists were simulated")
    if not runs:
        raise AgreementError(f"no run of {bench} was printed")
    return mode, runs


def misses(schematic: dict[str, dict[str, float]], extracted: dict[str, dict[str, float]],
           names: list[str], tolerance: float) -> list[str]:
    """Every run and figure where extracted differs from schematic by more than tolerance."""
    if set(schematic) != set(extracted):
        raise AgreementError(f"runs differ: schematic {sorted(schematic)}, extracted {sorted(extracted)}")
    out = []
    for key in sorted(schematic):
        for name in names:
            if name not in schematic[key] or name not in extracted[key]:
                raise AgreementError(f"{name} missing at {key}")
            s, e = schematic[key][name], extracted[key][name]
            if s == 0 or abs(e / s - 1) > tolerance:
                out.append(f"{name} at {key}: schematic {s:g}, extracted {e:g}")
    return out


# ---- resistors --------------------------------------------------------------

def resistors(netlist: str) -> Counter:
    """Each resistor instance as its model and parameters, ends and names aside."""
    lines, found = [], Counter()
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        models = [w for w in words if RESISTOR.match(w)]
        if not models:
            continue
        parameters = []
        for word in words[words.index(models[0]) + 1:]:
            name, equal, value = word.partition("=")
            try:
                if not equal:
                    raise ValueError(word)
                parameters.append((name.lower(), float(value)))
            except ValueError as error:
                raise AgreementError(f"unread parameter {word!r} in {line!r}") from error
        found[(models[0], tuple(sorted(parameters)))] += 1
    return found
