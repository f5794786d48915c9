# -----------------------------------------------------------------------------
# bias.py  Layout of the constant-gm bias cell
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from errflf.layout.cell import Band, layout
from errflf.netlist.bias import PORTS, devices

# the core's matched row sets the width
BANDS = (
    Band("core",   "n", "vss", ("core",), ("core",)),
    Band("nfet",   "n", "vss", ("line", "trim", "startup", "nswitch"), ("line",)),
    Band("ladder", "n", "vss", ("ladder",)),
    Band("pfet",   "p", "vdd", ("pmirror", "pullup", "pswitch"), ("pmirror",)),
)


def bias(folder: Path) -> Path:
    return layout("bias", devices(), PORTS, BANDS, folder)
