# -----------------------------------------------------------------------------
# mim.py  Schematic of the mim_cc capacitor array
# -----------------------------------------------------------------------------
from __future__ import annotations

from errflf.netlist.render import render
from errflf.sizing.caps import MIM, NETS, PORTS, SIZES, CapSizes, check, unit_ff

ABOUT = "Common-centroid MiM array of the filter capacitors"


def mim_cc(sizes: CapSizes = SIZES) -> str:
    check(sizes)
    return render("mim_cc.spice.j2", "mim_cc.spice", ABOUT, cell="mim_cc", ports=PORTS, nets=NETS,
                  units=sizes.units, model=MIM, side=f"{sizes.side_um:g}", unit_pf=unit_ff(sizes.side_um) / 1000)
