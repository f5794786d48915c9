# -----------------------------------------------------------------------------
# ngspice.py  Batch ngspice runs and their printed figures
# -----------------------------------------------------------------------------
from __future__ import annotations

import math
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
ERROR  = re.compile(r"^(Error|error)\b|could not find a valid modelname|singular matrix|no such vector|"
                    r"Unknown subckt|unknown subckt|timestep too small", re.M)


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


def run(deck: str, folder: Path, wanted: list[str]) -> dict[str, float]:
    """The wanted figures of one run in its own folder; a missing one is an error."""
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
    found = figures(done.stdout)
    missing = [w for w in wanted if w not in found]
    if missing:
        raise SimError(f"ngspice printed no {missing} in {folder}")
    return {w: found[w] for w in wanted}
