# -----------------------------------------------------------------------------
# ota.py  Layouts of ota_se and ota_do
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from errflf.layout import devices as devgen
from errflf.layout.magic import Script
from errflf.layout.pairs import interdigitate
from errflf.layout.rows import Finger, Row, build
from errflf.netlist.ota import Device, devices, ports
from errflf.sizing.ota import SIZES, OtaSizes

# fixed orders of the mirror groups
_ORDERS = {
    ("nmirror", False): "DMOD",
    ("nmirror", True):  "DMOQPD",
    ("pmirror", False): "DCABED",
    ("pmirror", True):  "DFCABEGD",
}


# ---- Rows -------------------------------------------------------------------

def _variant(d: Device) -> devgen.Variant:
    return devgen.Variant(d.unit.model, d.unit.w, d.unit.l)


def pattern(group: str, devs: list[Device], dual: bool) -> str:
    counts: dict[str, int] = {}
    for d in devs:
        counts[d.letter] = counts.get(d.letter, 0) + 1
    if (group, dual) in _ORDERS:
        return _ORDERS[(group, dual)]
    if group in ("tail", "pair"):
        return interdigitate(counts)
    if group == "rdeg":
        return "R"
    return "".join(d.letter for d in devs)           # switches, without dummies


def fingers(group: str, devs: list[Device], dual: bool, rail: str) -> list[Finger]:
    """Fingers in pattern order, every terminal of a dummy on the rail."""
    queue: dict[str, list[Device]] = {}
    for d in devs:
        queue.setdefault(d.letter, []).append(d)
    out = []
    for i, letter in enumerate(pattern(group, devs, dual)):
        if letter == "D":
            out.append(Finger(f"{group}_dummy{i}", _variant(devs[0]), rail, rail, rail))
        else:
            d = queue[letter].pop(0)
            if d.g:
                out.append(Finger(f"{group}_{d.name}", _variant(d), d.s, d.g, d.d))
            else:                                       # resistor, ends bottom and top
                out.append(Finger(f"{group}_{d.name}", _variant(d), d.d, d.s, None))
    left = [k for k, v in queue.items() if v]
    if left:
        raise ValueError(f"group {group}: pattern leaves devices {left} unplaced")
    return out


def rows(dual: bool, sz: OtaSizes = SIZES) -> list[Row]:
    devs = devices(dual, sz)
    by_group: dict[str, list[Device]] = {}
    for d in devs:
        by_group.setdefault(d.group, []).append(d)
    ngroups = [g for g in ("tail", "pair", "rdeg", "nmirror", "nswitch") if g in by_group]
    nrow = Row("nfet", "n", [fingers(g, by_group[g], dual, "vss") for g in ngroups], "vss")
    prow = Row("pfet", "p", [fingers(g, by_group[g], dual, "vdd") for g in ("pmirror", "pswitch")], "vdd")
    return [nrow, prow]


# ---- Cells ------------------------------------------------------------------

def _layout(cell: str, dual: bool, folder: Path) -> Path:
    rs = rows(dual)
    geo = devgen.generate([f.variant for r in rs for f in r.fingers()], folder)
    s = Script(cell)
    s.comment("nfet row, then pfet row")
    plan = build(s, rs, geo, ports(dual))

    s.comment("ports at the top of their spines")
    for p in ports(dual):
        x, y1, y2 = plan.spines[p]
        use = {"vdd": "power", "vss": "ground"}.get(p, "signal")
        s.port(p, "metal3", round(x - 0.2, 3), round(y2 - 0.8, 3), round(x + 0.2, 3), y2, use)
    return s.write(folder / f"{cell}.tcl")


def ota_se(folder: Path) -> Path:
    return _layout("ota_se", False, folder)


def ota_do(folder: Path) -> Path:
    return _layout("ota_do", True, folder)
