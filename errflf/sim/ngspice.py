# -----------------------------------------------------------------------------
# ngspice.py  Batch ngspice runs and their printed figures
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
ERROR  = re.compile(r"^(Error|error)\b|could not find a valid modelname|singular matrix|no such vector|"
                    r"Unknown subckt|unknown subckt|timestep too small|too many args|"
                    r"is not available or has zero length", re.M)


class SimError(RuntimeError):
    pass


def figures(text: str) -> dict[str, float]:
    """Every `name = number` line; a `name = ...` line whose value is no number fails."""
    out: dict[str, float] = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m:
            continue
        try:
            value = float(m[2])
        except ValueError as error:
            raise SimError(f"unreadable figure line {line!r}") from error
        if not math.isfinite(value):
            raise SimError(f"figure {m[1]} is {m[2]}")
        out[m[1]] = value
    return out


def execute(deck: str, folder: Path) -> str:
    """One batch run of a deck in its own folder; its printed text, or an error naming the folder."""
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    (folder / "run.out").write_text(text)
    bad = ERROR.search(text)
    if done.returncode != 0 or bad:
        raise SimError(f"ngspice failed in {folder} (exit {done.returncode}): {bad[0] if bad else text[-500:]}")
    return done.stdout


def run(deck: str, folder: Path, wanted: list[str]) -> dict[str, float]:
    """The wanted figures of one run in its own folder; a missing one is an error."""
    found = figures(execute(deck, folder))
    missing = [w for w in wanted if w not in found]
    if missing:
        raise SimError(f"ngspice printed no {missing} in {folder}")
    return {w: found[w] for w in wanted}


def columns(path: Path, names: list[str], rows: int) -> np.ndarray:
    """The named vectors of a wrdata file written with wr_vecnames and wr_singlescale.

    The result holds the scale in column 0 and the vectors in the order given. A missing
    file, another header, a short file or a number that is not finite is an error.
    """
    if not path.is_file():
        raise SimError(f"ngspice wrote no {path.name} in {path.parent}")
    lines = path.read_text().splitlines()
    head  = lines[0].split() if lines else []
    if head[1:] != names:
        raise SimError(f"{path} holds the vectors {head[1:4]}..., not {names[:3]}...")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimError(f"{path} holds an unreadable or ragged line: {error}") from error
    if data.shape != (rows, len(names) + 1):
        raise SimError(f"{path} holds {data.shape[0]} rows of {data.shape[1] if data.ndim == 2 else 0} "
                       f"columns, not {rows} of {len(names) + 1}")
    if not np.isfinite(data).all():
        raise SimError(f"{path} holds a number that is not finite")
    return data
