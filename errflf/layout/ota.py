# -----------------------------------------------------------------------------
# ota.py  Layouts of ota_se and ota_do
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from errflf.layout.cell import Band, layout
from errflf.netlist.ota import devices, ports

# ota_do's nmirror row sets the width of both cells, and ota_se's ladder folds to it
BANDS_SE = (
    Band("nfet",    "n", "vss", ("tail", "pair", "trim", "nmirror", "nswitch"), ("tail", "pair", "nmirror")),
    Band("ladder",  "n", "vss", ("ladder",), fold=2),
    Band("pfet",    "p", "vdd", ("pmirror", "pswitch"), ("pmirror",)),
)

BANDS_DO = (
    Band("nfet",    "n", "vss", ("tail", "pair", "nswitch"), ("tail", "pair")),
    Band("nmirror", "n", "vss", ("nmirror",), ("nmirror",)),
    Band("pfet",    "p", "vdd", ("pmirror", "pswitch"), ("pmirror",)),
)


def ota_se(folder: Path) -> Path:
    return layout("ota_se", devices("ota_se"), ports("ota_se"), BANDS_SE, folder)


def ota_do(folder: Path) -> Path:
    return layout("ota_do", devices("ota_do"), ports("ota_do"), BANDS_DO, folder)
