# -----------------------------------------------------------------------------
# run.py  Magic batch runs with the PDK start-up file
# -----------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path


class MagicError(RuntimeError):
    pass


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set: Magic needs the sky130A start-up file")
    pdk  = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise MagicError(f"{path} is missing")
    return path


def run(script: Path, folder: Path, limit_s: int = 600) -> str:
    """Run `script` in `folder` and return Magic's output."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(Path(script).resolve())],
                          cwd=folder, capture_output=True, text=True, timeout=limit_s, stdin=subprocess.DEVNULL)
    out = done.stdout + done.stderr

    # Search the output for errors, as Magic exits 0 after most Tcl errors.
    bad = [line for line in out.splitlines()
           if re.search(r"^(Error|Tcl error)|invalid command name|can't read|wrong # args|couldn't find|not found", line, re.I)]
    if done.returncode != 0 or bad:
        raise MagicError(f"magic failed on {script} (exit {done.returncode}): {bad[:5]}\n{out[-2000:]}")
    return out
