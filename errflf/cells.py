# -----------------------------------------------------------------------------
# cells.py  Registry of the cells errflf builds
# -----------------------------------------------------------------------------
from __future__ import annotations

from collections.abc import Callable
from dataclasses import dataclass
from importlib import import_module
from pathlib import Path


@dataclass(frozen=True)
class Cell:
    name:    str
    netlist: str                   # "module:function" returning the SPICE text
    layout:  str | None = None     # "module:function" writing the Tcl into a folder
    composed: bool = False         # placed from the other cells' built layouts

    def _get(self, ref: str) -> Callable:
        module, function = ref.split(":")
        return getattr(import_module(module), function)

    def spice(self) -> str:
        return self._get(self.netlist)()

    def tcl(self, folder: Path) -> Path | None:
        return self._get(self.layout)(folder) if self.layout else None


CELLS = {
    "ota_se":    Cell("ota_se", "errflf.netlist.ota:ota_se", "errflf.layout.ota:ota_se"),
    "ota_do":    Cell("ota_do", "errflf.netlist.ota:ota_do", "errflf.layout.ota:ota_do"),
    "bias":      Cell("bias", "errflf.netlist.bias:bias", "errflf.layout.bias:bias"),
    "vcm":       Cell("vcm", "errflf.netlist.vcm:vcm", "errflf.layout.vcm:vcm"),
    "precharge": Cell("precharge", "errflf.netlist.precharge:precharge", "errflf.layout.precharge:precharge"),
    "mim_cc":    Cell("mim_cc", "errflf.netlist.mim:mim_cc", "errflf.layout.mim_array:mim_cc"),
    "zeros":     Cell("zeros", "errflf.netlist.zeros:zeros", "errflf.layout.zeros:zeros"),
    "flf3":      Cell("flf3", "errflf.netlist.flf3:flf3", "errflf.layout.flf3:flf3", composed=True),
}
