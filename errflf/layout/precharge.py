# -----------------------------------------------------------------------------
# precharge.py  Layout of the cap node precharge
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from errflf.layout.cell import Band, layout
from errflf.netlist.precharge import PORTS, devices

BANDS = (
    Band("nfet",   "n", "vss", ("switch", "pulldown", "nlogic")),
    Band("ladder", "n", "vss", ("ladder",)),
    Band("pfet",   "p", "vdd", ("pullup", "plogic")),
)


def precharge(folder: Path) -> Path:
    return layout("precharge", devices(), PORTS, BANDS, folder)
