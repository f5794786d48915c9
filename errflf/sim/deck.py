# -----------------------------------------------------------------------------
# deck.py  A testbench composed with its models and netlist
# -----------------------------------------------------------------------------
from __future__ import annotations

from errflf.sim import corners


class DeckError(RuntimeError):
    pass


def compose(bench: str, netlist: str, corner: corners.Corner, temp_c: float) -> str:
    """The testbench's title line, the corner's model header at temp_c, .param vdd, the
    netlist and the rest of the testbench, in the order that signoff writes a run."""
    title, newline, rest = bench.partition("\n")
    if not newline or not title.strip():
        raise DeckError("the testbench has no title line before its body")
    return f"{title}\n{corners.header(corner, temp_c)}.param vdd={corner.vdd:g}\n{netlist}\n{rest}"
