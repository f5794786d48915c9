# -----------------------------------------------------------------------------
# ota.py  Device list of ota_se and ota_do
# -----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

from errflf.netlist.render import columns, render
from errflf.sizing.ota import SIZES, OtaSizes, Unit

GROUPS = ("tail", "pair", "rdeg", "nmirror", "nswitch", "pmirror", "pswitch")

ABOUT = {
    "ota_se": "Single-output OTA with a degenerated split tail",
    "ota_do": "Dual-output symmetrical OTA of the FLF integrators",
}


@dataclass(frozen=True)
class Device:
    name:   str
    d:      str
    g:      str         # empty for a resistor, whose ends are d and s
    s:      str
    b:      str
    unit:   Unit
    group:  str         # one interdigitated group in the layout
    letter: str         # the device's letter in its group's pattern


def devices(dual: bool, sz: OtaSizes = SIZES) -> list[Device]:
    out = "outp" if dual else "out"
    n, p = sz.nswitch, sz.pswitch
    devs: list[Device] = []

    # bias diode and tail
    devs += [Device(f"Mb{i}", "ibias", "ibias", "vss", "vss", sz.tail, "tail", "B") for i in range(sz.bias_fingers)]
    if dual:
        devs += [Device(f"Mt{i}", "tail", "ibias", "vss", "vss", sz.tail, "tail", "T") for i in range(sz.tail_fingers)]
        devs += [Device(f"M1_{i}", "d1", "in", "tail", "vss", sz.pair, "pair", "A") for i in range(sz.pair_fingers)]
        devs += [Device(f"M2_{i}", "d2", "vcm", "tail", "vss", sz.pair, "pair", "B") for i in range(sz.pair_fingers)]
    else:
        # split tail and degeneration
        devs += [Device(f"Mt1_{i}", "s1", "ibias", "vss", "vss", sz.tail, "tail", "T") for i in range(sz.tail_fingers)]
        devs += [Device(f"Mt2_{i}", "s2", "ibias", "vss", "vss", sz.tail, "tail", "U") for i in range(sz.tail_fingers)]
        devs += [Device(f"M1_{i}", "d1", "in", "s1", "vss", sz.se_pair, "pair", "A") for i in range(sz.se_pair_fingers)]
        devs += [Device(f"M2_{i}", "d2", "vcm", "s2", "vss", sz.se_pair, "pair", "B") for i in range(sz.se_pair_fingers)]
        devs.append(Device("Rs", "s1", "", "s2", "vss", sz.se_rdeg, "rdeg", "R"))

    # loads and output mirrors
    pm = sz.pmirror if dual else sz.se_pmirror
    devs += [
        Device("P1", "d1",  "d1", "vdd", "vdd", pm,         "pmirror", "A"),
        Device("P2", "d2",  "d2", "vdd", "vdd", pm,         "pmirror", "B"),
        Device("Po", out,   "d1", "vdd", "vdd", pm,         "pmirror", "C"),
        Device("Pm", "nm",  "d2", "vdd", "vdd", pm,         "pmirror", "E"),
        Device("Nm", "nm",  "nm", "vss", "vss", sz.nmirror, "nmirror", "M"),
        Device("No", out,   "nm", "vss", "vss", sz.nmirror, "nmirror", "O"),
    ]
    if dual:
        devs += [
            Device("Po2", "outn", "d2",  "vdd", "vdd", sz.pmirror, "pmirror", "G"),
            Device("Pm2", "nm2",  "d1",  "vdd", "vdd", sz.pmirror, "pmirror", "F"),
            Device("Nm2", "nm2",  "nm2", "vss", "vss", sz.nmirror, "nmirror", "P"),
            Device("No2", "outn", "nm2", "vss", "vss", sz.nmirror, "nmirror", "Q"),
        ]

    # power-down switches
    devs += [
        Device("S1",    "d1",    "en",  "vdd", "vdd", p, "pswitch", "S"),
        Device("S2",    "d2",    "en",  "vdd", "vdd", p, "pswitch", "S"),
        Device("Sinvp", "enb",   "en",  "vdd", "vdd", p, "pswitch", "I"),
        Device("S3",    "nm",    "enb", "vss", "vss", n, "nswitch", "S"),
        Device("S5",    "ibias", "enb", "vss", "vss", n, "nswitch", "S"),
        Device("Sinvn", "enb",   "en",  "vss", "vss", n, "nswitch", "I"),
    ]
    if dual:
        devs.append(Device("S4", "nm2", "enb", "vss", "vss", n, "nswitch", "S"))

    # stable sort keeps finger order within a group
    return sorted(devs, key=lambda d: GROUPS.index(d.group))


def ports(dual: bool) -> list[str]:
    if dual:
        return ["in", "vcm", "outp", "outn", "ibias", "en", "vdd", "vss"]
    return ["in", "vcm", "out", "ibias", "en", "vdd", "vss"]


def words(d: Device) -> list[str]:
    """A device's instance line as words; a resistor takes its width from its model name."""
    if d.g:
        return [f"X{d.name}", d.d, d.g, d.s, d.b, d.unit.model, f"w={d.unit.w}", f"l={d.unit.l}"]
    return [f"X{d.name}", d.d, d.s, d.b, "", d.unit.model, f"l={d.unit.l}"]


def _render(cell: str, dual: bool) -> str:
    devs  = devices(dual)
    lines = columns([words(d) for d in devs])
    return render("ota.spice.j2", f"{cell}.spice", ABOUT[cell], cell=cell, ports=ports(dual),
                  rows=list(zip([d.group for d in devs], lines)))


def ota_se() -> str:
    return _render("ota_se", False)


def ota_do() -> str:
    return _render("ota_do", True)
