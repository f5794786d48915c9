# -----------------------------------------------------------------------------
# benches.py  Testbenches generated from the cell sizes
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from errflf.netlist.render import render
from errflf.sizing.ota import SIZES

OP_BENCHES = {"ota_se": "op_se", "ota_do": "op_do"}


def op_bench(cell: str) -> str:
    dual    = cell == "ota_do"
    outputs = ["outp", "outn"] if dual else ["out"]
    suffix  = {"outp": "p", "outn": "n", "out": ""}
    bench   = OP_BENCHES[cell]
    return render("op_bench.sp.j2", f"{bench}.sp", f"Operating point, gm and gout of {cell}", deck=True,
                  bench=bench, cell=cell, outputs=outputs, sfx=suffix,
                  ibias=SIZES.ibias_a if dual else SIZES.se_ibias_a)


def write_all(root: Path) -> list[Path]:
    made = []
    for cell, bench in OP_BENCHES.items():
        path = root / "benches" / f"{bench}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(op_bench(cell))
        made.append(path)
    return made
