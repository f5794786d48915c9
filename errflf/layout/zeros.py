# -----------------------------------------------------------------------------
# zeros.py  Layout of the capacitors' series resistors
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from errflf.layout.cell import Band, layout
from errflf.netlist.zeros import PORTS, devices

BANDS = (
    Band("ladder", "n", "vss", ("ladder",)),
)


def zeros(folder: Path) -> Path:
    return layout("zeros", devices(), PORTS, BANDS, folder)
