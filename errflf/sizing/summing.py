# -----------------------------------------------------------------------------
# summing.py  Capacitance of the HP summing node
# -----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

from errflf.sizing.models import VDD, Devices, SizingError, Unit

# ---- Planned routing --------------------------------------------------------

# One metal2 trunk joins the five OTA outputs and OTA_3's input across two rows of cells
# about 100 um wide, so it runs one row's length and the gap between the rows.
TRUNK_UM          = 300.0
TRUNK_W_UM        = 0.3
METAL2_AREA_AF    = 17.5            # aF/um2 to substrate, first extract style of sky130A.tech
METAL2_FRINGE_AF  = 37.76           # aF/um of each edge, the same style

# The pair's common source follows about half of the input, so half of cgs is bootstrapped.
TAIL_FOLLOWS      = 0.5

WIDTHS            = (1.0, 2.0)      # um, the tabulated fingers that a drawn width is carried from

# Cells and nets of the landed extraction that stand for each branch's output wiring.
INTEGRATOR_OUTPUT = ("ota_do", "outn")
SINGLE_OUTPUT     = ("ota_se", "out")


@dataclass(frozen=True)
class Summing:
    """Farads on the HP node by origin."""
    drains: float                   # the output devices of the five branches
    gate:   float                   # OTA_3's input
    wiring: float                   # each cell's own output wiring
    trunk:  float

    @property
    def total(self) -> float:
        return self.drains + self.gate + self.wiring + self.trunk


def trunk_f(length_um: float = TRUNK_UM, width_um: float = TRUNK_W_UM) -> float:
    per_um = METAL2_AREA_AF * width_um + 2 * METAL2_FRINGE_AF
    return length_um * per_um * 1e-18


def drain(devices: Devices, unit: Unit, width_um: float, vgs: float, vds: float) -> float:
    """Drain capacitance of one finger `width_um` wide, straight in W between two tabulated fingers.

    Junction area and perimeter and the overlap all grow linearly with W, so a finger
    narrower than the tables is carried back from the two narrowest.
    """
    found = []
    for w in WIDTHS:
        point = devices.curve(Unit(unit.model, w, unit.l), 0.0, vds).by_vgs(vgs)
        found.append(point.cdd)
    slope = (found[1] - found[0]) / (WIDTHS[1] - WIDTHS[0])
    value = found[0] + slope * (width_um - WIDTHS[0])
    if value <= 0:
        raise SizingError(f"{unit.model} {width_um:g}/{unit.l:g} um: drain capacitance {value:.3g} F "
                          "carried from the tables is not positive")
    return value


def capacitance(devices: Devices, k: float, vcm: float, integrator, integrator_state, single,
                single_vgs: tuple[float, float] | None, wiring_ff: tuple[float, float]) -> Summing:
    """The HP node of flf3: three integrators' second outputs at k, two ota_se outputs at k,
    OTA_3's input and the trunk.

    single_vgs holds the VGS of ota_se's PMOS and NMOS output mirrors, and wiring_ff the
    output wiring of one ota_do and one ota_se. Before ota_se is sized (single None), each
    of its outputs is taken as one finger of the integrator's units at the integrator's bias.
    """
    po, no = integrator_state.outputs
    second = (drain(devices, integrator.pmirror, k * integrator.pmirror.w, po.vgs, VDD - vcm)
              + drain(devices, integrator.nmirror, k * integrator.nmirror.w, no.vgs, vcm))

    # ota_se at k keeps whole fingers of its units
    if single is None:
        units, counts, vgs = (integrator.pmirror, integrator.nmirror), (1, 1), (po.vgs, no.vgs)
    else:
        units = (single.pmirror, single.nmirror)
        counts, vgs = (round(k * single.pfingers), round(k * single.nfingers)), single_vgs
    output = (counts[0] * drain(devices, units[0], units[0].w, vgs[0], VDD - vcm)
              + counts[1] * drain(devices, units[1], units[1].w, vgs[1], vcm))

    pair = integrator_state.pair.point
    gate = integrator.pair_fingers * (pair.cgg - TAIL_FOLLOWS * pair.cgs)

    wiring = (3 * wiring_ff[0] + 2 * wiring_ff[1]) * 1e-15
    return Summing(3 * second + 2 * output, gate, wiring, trunk_f())
