"""Benches errflf generates from the sizes (so a bench's bias matches the cell's)."""
from __future__ import annotations

from pathlib import Path

from errflf.netlist.render import render
from errflf.sizing.ota import SIZES


def op_bench(cell: str) -> str:
    dual = cell == "ota_do"
    outputs = ["outp", "outn"] if dual else ["out"]
    sfx = {"outp": "p", "outn": "n", "out": ""}
    bench = "op_do" if dual else "op_se"
    return render("op_bench.sp.j2", name=bench, deck=True, bench=bench, cell=cell, outputs=outputs, sfx=sfx,
                  ibias=SIZES.ibias_a if dual else SIZES.se_ibias_a)


def write_all(root: Path) -> list[Path]:
    made = []
    for cell, bench in (("ota_se", "op_se"), ("ota_do", "op_do")):
        path = root / "benches" / f"{bench}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(op_bench(cell))
        made.append(path)
    return made
