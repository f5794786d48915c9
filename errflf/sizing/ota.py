"""First-cut sizes of the FLF integrator OTAs, by hand calculation (issue 2).

Every size of ota_se and ota_do lives here; the netlist template and the layout both
read it, so a change (or a planted fault such as a halved tail mirror) reaches both.
The sizing issue replaces this hand calculation with the gm/ID tables.

Hand calculation (Errflf architecture, section 4.4 "Budgets"):
- gm = 2 pi f0 C1 = 2 pi * 0.95 MHz * 3 pF = 17.9 uS per OTA.
- Input pair in moderate inversion at IC = 2 (design review DR-7: gm/ID <= 16 at 27 C):
  gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))) = 2 / (1.3 * 25.9 mV * 4) = 14.9 /V.
  ID = 17.9 uS / 14.9 = 1.20 uA per side, tail 2.4 uA.
- W/L from IC = ID / (Ispec_sq * W/L), Ispec_sq = 2 n mu Cox UT^2 = 2 * 1.3 * 390 uA/V2
  * (25.9 mV)^2 = 0.68 uA: W/L = 1.2 / (2 * 0.68) = 0.88, drawn as two fingers of
  0.8 / 2 um each side (W/L = 0.8), L = 2 um for matching.
- The first schematic run (tt, 27 C, 1.2 uA into IBIAS, tail mirror 1 : 2) gave
  gm = 16.7 uS, 7 % under the hand figure, so the first cut feeds 1.3 uA.
- Output resistance: gm/gout >= 100 at each output needs gout <= 0.18 uS; the output
  pair is a pfet 2/2 (gds about 17 nS at 1.3 uA) and an nfet 1/4 (about 42 nS).
- Headroom: pfet |VGS| is about 1.1 V at 1.3 uA, so d1 and d2 sit near 0.65 V and the
  tail near 0.2 V at VCM = 0.9 V; the tail mirror (2/2 fingers) keeps VDS,sat near 0.1 V.

ota_se serves OTA_in and OTA_0 of the multi-output structure, the two OTAs whose input
sits at IN - VCM (up to 100 mV) at DC (second review of the plan, case 1). Undegenerated
(the ota_do circuit), its gm falls to 0.67 of nominal at 100 mV (schematic run, tt,
27 C), and the LP cut-off with it. So ota_se splits the tail and puts res_xhigh_po
between the two sources:
- At 100 mV the OTA delivers gm * 0.1 V = 1.8 uA of DC output current, so each side
  carries 3.2 uA (1.6 uA into IBIAS, mirror 1 : 2 per side): the pair's currents move
  by about a quarter of their bias, and the degeneration keeps Gm from following them.
- Gm = 1 / (Rs/2 + 1/gm1) with gm1 of a 8/1 um side (two 4/1 fingers) and Rs of
  0.35 x 9 um res_xhigh_po (about 66 kOhm); the resistor tracks the constant-gm bias
  resistor, so Gm still goes as 1/R in flf3.
- PMOS loads of ota_se are 4/2 um: at 3.2 uA a 2/2 um diode's |VGS| left M1 in triode
  at IN = VCM + 100 mV (gm_up fell more than gm_down).
- Schematic runs at the cells corners, -40 to 85 C, 1.6 uA into IBIAS: Gm 15.5 to
  20.6 uS, and at IN = VCM +/- 100 mV at least 0.963 of its value at VCM (0.930 with
  a 2.6 uA side current and 2/2 um loads, 0.67 undegenerated).
- Cost: about 12 uA per ota_se against 5 uA undegenerated; two in flf3. The sizing
  issue can halve it: scaling every current into the HP node (OTA_in, OTA_0, the
  integrators' second outputs and the HP load) by the same factor leaves the response
  unchanged, and OTA_in and OTA_0 are the only OTAs that need the linear range.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

F0_HZ = 0.95e6
C1_F = 3e-12
GM_DESIGN_S = 2 * math.pi * F0_HZ * C1_F


@dataclass(frozen=True)
class Unit:
    """One finger; a device is `fingers` of them in parallel."""
    model: str
    w: float   # um
    l: float   # um


RES = "sky130_fd_pr__res_xhigh_po_0p35"


@dataclass(frozen=True)
class OtaSizes:
    ibias_a: float = 1.3e-6                  # into IBIAS of ota_do
    se_ibias_a: float = 1.6e-6               # into IBIAS of ota_se
    pair: Unit = Unit(NFET, 0.8, 2.0)        # ota_do
    pair_fingers: int = 2            # per side
    se_pair: Unit = Unit(NFET, 4.0, 1.0)     # ota_se, degenerated
    se_pair_fingers: int = 2         # per side
    se_rdeg: Unit = Unit(RES, 0.35, 9.0)     # between the two sources of ota_se
    se_pmirror: Unit = Unit(PFET, 4.0, 2.0)  # ota_se loads and mirrors
    tail: Unit = Unit(NFET, 2.0, 2.0)
    bias_fingers: int = 2            # diode fed from IBIAS
    tail_ratio: int = 2              # tail fingers = tail_ratio * bias_fingers
    pmirror: Unit = Unit(PFET, 2.0, 2.0)
    nmirror: Unit = Unit(NFET, 1.0, 4.0)
    nswitch: Unit = Unit(NFET, 0.42, 0.15)
    pswitch: Unit = Unit(PFET, 0.42, 0.15)

    @property
    def tail_fingers(self) -> int:
        return self.tail_ratio * self.bias_fingers

    @property
    def tail_a(self) -> float:
        return self.ibias_a * self.tail_ratio

    def __post_init__(self) -> None:
        for name in ("pair_fingers", "bias_fingers", "tail_ratio"):
            if getattr(self, name) < 1:
                raise ValueError(f"{name} must be at least 1")


SIZES = OtaSizes()

# The project's own cell targets (architecture section 4.4): gm within +/-20 % of
# GM_DESIGN_S, gm/gout >= 100 at each output, dual outputs equal within 5 %.
GM_TOLERANCE = 0.20
