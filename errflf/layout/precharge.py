# -----------------------------------------------------------------------------
# precharge.py  Layout of the cap node precharge
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from errflf.layout.cell import Band, layout
from errflf.netlist.precharge import PORTS, devices

# folded to about the height of vcm, its neighbour in flf3
BANDS = (
    Band("nfet",   "n", "vss", ("switch", "pulldown", "nlogic"), fold=2),
    Band("ladder", "n", "vss", ("ladder",)),
    Band("pfet",   "p", "vdd", ("pullup", "plogic"), fold=2),
)


def precharge(folder: Path) -> Path:
    return layout("precharge", devices(), PORTS, BANDS, folder)
