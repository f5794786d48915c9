# -----------------------------------------------------------------------------
# corners.py  Corners, temperatures and model sets of a limits file
# -----------------------------------------------------------------------------
from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

LEVELS     = ("typical", "high", "low")
PARAMETERS = {"typical": "nom", "high": "high", "low": "low"}
SWITCHES   = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
              "mismatch_factor=1")
CONTINUOUS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
              "models_capacitors")


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    res:     str
    cap:     str
    vdd:     float


# ---- Limits file ------------------------------------------------------------

def load(limits: Path) -> dict:
    try:
        return tomllib.loads(Path(limits).read_text())
    except FileNotFoundError as error:
        raise CornerError(f"{limits} does not exist") from error
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{limits} is not TOML: {error}") from error


def _level(table: dict, key: str, where: str) -> str:
    value = table.get(key, "typical")
    if value not in LEVELS:
        raise CornerError(f"{where}: {key} is {value!r}; known: {', '.join(LEVELS)}")
    return value


def read(limits: Path) -> list[Corner]:
    """Every [[corner]] in file order; an absent res or cap is typical."""
    rows = load(limits).get("corner")
    if not rows:
        raise CornerError(f"{limits} holds no [[corner]]")
    out = []
    for number, row in enumerate(rows, start=1):
        where = f"{limits} corner {number}"
        missing = [k for k in ("name", "process", "vdd") if k not in row]
        if missing:
            raise CornerError(f"{where} lacks {', '.join(missing)}")
        out.append(Corner(name=row["name"], process=row["process"], res=_level(row, "res", where),
                          cap=_level(row, "cap", where), vdd=float(row["vdd"])))
    names = [c.name for c in out]
    if len(set(names)) != len(names):
        raise CornerError(f"{limits} names a corner twice: {', '.join(names)}")
    return out


def temperatures(limits: Path) -> list[float]:
    """The sorted union of the temperatures at which any [[spec]] row holds."""
    found: set[float] = set()
    for row in load(limits).get("spec", []):
        found.update(float(t) for t in row.get("at", {}).get("temp", []))
    if not found:
        raise CornerError(f"{limits}: no [[spec]] row gives at = {{temp = [...]}}")
    return sorted(found)


def corner(limits: Path, name: str) -> Corner:
    known = read(limits)
    for c in known:
        if c.name == name:
            return c
    raise CornerError(f"{limits} has no corner {name!r}; its corners: {', '.join(c.name for c in known)}")


# ---- Model set --------------------------------------------------------------

def combined() -> Path:
    """The kit's combined model folder under $PDK_ROOT/$PDK."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"


def header(corner: Corner, temp_c: float) -> str:
    """The model-set lines of a deck at one corner and temperature, as signoff writes them."""
    base  = combined()
    files = [base / "continuous" / f"parameters_fet_{corner.process}.spice",
             base / "continuous" / f"parameters_res_{PARAMETERS[corner.res]}.spice",
             base / "continuous" / f"parameters_cap_{PARAMETERS[corner.cap]}.spice",
             *(base / "continuous" / f"{name}.spice" for name in CONTINUOUS),
             base / "corners" / f"{corner.process}.spice",
             base / "corners" / corner.process / "specialized_cells.spice",
             base / "rescap" / f"res_{corner.res}__cap_{corner.cap}.spice",
             base / "rescap" / f"res_{corner.res}__cap_{corner.cap}__lin.spice"]
    for path in files:
        if not path.is_file():
            raise CornerError(f"corner {corner.name}: the model file {path} does not exist")

    lines  = [f".param {s}" for s in SWITCHES]
    lines += [f".include {path}" for path in files]
    lines += [f".temp {temp_c:g}"]
    return "\n".join(lines) + "\n"
