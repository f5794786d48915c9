# -----------------------------------------------------------------------------
# precharge.py  Layout of the cap node precharge
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from errflf.layout.cell import Band, layout
from errflf.netlist.precharge import PORTS, devices

# The nfet row folds toward the height of vcm, its neighbour in flf3. The pfet row
# stays whole, since the spines of fourteen nets do not fit over a folded one.
BANDS = (
    Band("nfet",   "n", "vss", ("switch", "pulldown", "nlogic"), fold=2),
    Band("ladder", "n", "vss", ("ladder",)),
    Band("pfet",   "p", "vdd", ("pullup", "plogic")),
)


def precharge(folder: Path) -> Path:
    return layout("precharge", devices(), PORTS, BANDS, folder)
