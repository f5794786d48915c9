"""Topology of the FLF integrator OTAs: one device list that netlist and layout share.

Symmetrical OTA with a single-ended input (Errflf architecture, section 4.3): an NMOS
pair with IN on M1 and VCM on M2, PMOS diode loads P1 (d1) and P2 (d2), and mirrored
output branches. Into OUT (OUTP) flows i1 - i2 = +gm * (IN - VCM): Po mirrors P1 and
sources i1, Pm mirrors P2 into the NMOS mirror Nm/No, which sinks i2. The dual-output
OTA adds the opposite pair for OUTN: Po2 (mirror of P2) sources i2, Pm2 (mirror of P1)
feeds Nm2/No2, which sinks i1, so OUTN gets -gm * (IN - VCM).
ota_se (OTA_in and OTA_0, whose input sits up to 100 mV from VCM at DC) splits the
tail and degenerates the pair with res_xhigh_po between the sources (errflf.sizing.ota).
Power-down (EN low): S1, S2 pull d1 and d2 to VDD (PMOS loads and mirrors off), S3, S4
pull the NMOS mirror gates to VSS, S5 pulls the tail mirror gate to VSS (tail open).
"""
from __future__ import annotations

from dataclasses import dataclass

from errflf.netlist.render import render
from errflf.sizing.ota import SIZES, OtaSizes, Unit


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    unit: Unit
    group: str     # layout group: fingers of one group are interdigitated in one row
    letter: str    # the device's letter in its group's pattern


def devices(dual: bool, sz: OtaSizes = SIZES) -> list[Device]:
    """Every device of ota_do (dual) or ota_se; a resistor has d and s as its ends, g empty."""
    out = "outp" if dual else "out"
    n, p = sz.nswitch, sz.pswitch
    devs: list[Device] = []
    devs += [Device(f"Mb{i}", "ibias", "ibias", "vss", "vss", sz.tail, "tail", "B") for i in range(sz.bias_fingers)]
    if dual:
        devs += [Device(f"Mt{i}", "tail", "ibias", "vss", "vss", sz.tail, "tail", "T") for i in range(sz.tail_fingers)]
        devs += [Device(f"M1_{i}", "d1", "in", "tail", "vss", sz.pair, "pair", "A") for i in range(sz.pair_fingers)]
        devs += [Device(f"M2_{i}", "d2", "vcm", "tail", "vss", sz.pair, "pair", "B") for i in range(sz.pair_fingers)]
    else:
        # split tail, one mirror per side, degeneration resistor between the sources
        devs += [Device(f"Mt1_{i}", "s1", "ibias", "vss", "vss", sz.tail, "tail", "T") for i in range(sz.tail_fingers)]
        devs += [Device(f"Mt2_{i}", "s2", "ibias", "vss", "vss", sz.tail, "tail", "U") for i in range(sz.tail_fingers)]
        devs += [Device(f"M1_{i}", "d1", "in", "s1", "vss", sz.se_pair, "pair", "A") for i in range(sz.se_pair_fingers)]
        devs += [Device(f"M2_{i}", "d2", "vcm", "s2", "vss", sz.se_pair, "pair", "B") for i in range(sz.se_pair_fingers)]
        devs.append(Device("Rs", "s1", "", "s2", "vss", sz.se_rdeg, "rdeg", "R"))
    pm = sz.pmirror if dual else sz.se_pmirror
    devs += [
        Device("P1", "d1", "d1", "vdd", "vdd", pm, "pmirror", "A"),
        Device("P2", "d2", "d2", "vdd", "vdd", pm, "pmirror", "B"),
        Device("Po", out, "d1", "vdd", "vdd", pm, "pmirror", "C"),
        Device("Pm", "nm", "d2", "vdd", "vdd", pm, "pmirror", "E"),
        Device("Nm", "nm", "nm", "vss", "vss", sz.nmirror, "nmirror", "M"),
        Device("No", out, "nm", "vss", "vss", sz.nmirror, "nmirror", "O"),
    ]
    if dual:
        devs += [
            Device("Po2", "outn", "d2", "vdd", "vdd", sz.pmirror, "pmirror", "G"),
            Device("Pm2", "nm2", "d1", "vdd", "vdd", sz.pmirror, "pmirror", "F"),
            Device("Nm2", "nm2", "nm2", "vss", "vss", sz.nmirror, "nmirror", "P"),
            Device("No2", "outn", "nm2", "vss", "vss", sz.nmirror, "nmirror", "Q"),
        ]
    devs += [
        Device("S1", "d1", "en", "vdd", "vdd", p, "pswitch", "S"),
        Device("S2", "d2", "en", "vdd", "vdd", p, "pswitch", "S"),
        Device("Sinvp", "enb", "en", "vdd", "vdd", p, "pswitch", "I"),
        Device("S3", "nm", "enb", "vss", "vss", n, "nswitch", "S"),
        Device("S5", "ibias", "enb", "vss", "vss", n, "nswitch", "S"),
        Device("Sinvn", "enb", "en", "vss", "vss", n, "nswitch", "I"),
    ]
    if dual:
        devs.append(Device("S4", "nm2", "enb", "vss", "vss", n, "nswitch", "S"))
    return sorted(devs, key=lambda d: GROUPS.index(d.group))   # stable: keeps finger order


GROUPS = ("tail", "pair", "rdeg", "nmirror", "nswitch", "pmirror", "pswitch")


def ports(dual: bool) -> list[str]:
    return ["in", "vcm", "outp", "outn", "ibias", "en", "vdd", "vss"] if dual else \
           ["in", "vcm", "out", "ibias", "en", "vdd", "vss"]


def _render(cell: str, dual: bool) -> str:
    return render("ota.spice.j2", cell=cell, ports=ports(dual), devices=devices(dual), sizes=SIZES, dual=dual)


def ota_se() -> str:
    return _render("ota_se", False)


def ota_do() -> str:
    return _render("ota_do", True)
