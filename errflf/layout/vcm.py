# -----------------------------------------------------------------------------
# vcm.py  Layout of the VCM divider
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from errflf.layout.cell import Band, layout
from errflf.netlist.vcm import PORTS, devices

BANDS = (
    Band("nfet",   "n", "vss", ("nswitch",)),
    Band("ladder", "n", "vss", ("ladder",)),
    Band("pfet",   "p", "vdd", ("pswitch",)),
)


def vcm(folder: Path) -> Path:
    return layout("vcm", devices(), PORTS, BANDS, folder)
