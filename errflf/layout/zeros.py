# -----------------------------------------------------------------------------
# zeros.py  Layout of the capacitors' trimmed series resistors
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from errflf.layout.cell import Band, layout
from errflf.netlist.zeros import devices, ports

BANDS = (
    Band("ladder", "n", "vss", ("ladder",)),
    Band("trim",   "n", "vss", ("trim",)),
)


def zeros(folder: Path) -> Path:
    return layout("zeros", devices(), ports(), BANDS, folder)
