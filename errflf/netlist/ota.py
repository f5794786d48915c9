# -----------------------------------------------------------------------------
# ota.py  Device lists of the sized ota_se and ota_do
# -----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import replace

from errflf.netlist.device import TRIM, Device, fingers, ladder, netlist, unit
from errflf.sizing import sizes

GROUPS = ("tail", "pair", "ladder", "trim", "nmirror", "nswitch", "pmirror", "pswitch")

ABOUT = {
    "ota_se": "Single-output OTA with a trimmed degeneration ladder",
    "ota_do": "Dual-output OTA of the integrators, second output at k",
}


def _whole(value: float, what: str) -> int:
    if value < 1 or abs(value - round(value)) > 1e-9:
        raise ValueError(f"{what} is {value:g}, not a whole count of fingers")
    return round(value)


def enable(data: dict, pullups: list[str], pulldowns: list[str]) -> list[Device]:
    """Power-down switches, the inverter of EN and the tail gate's pass switch.

    The tails take the shared bias line through a pass switch, so that EN low opens every
    tail of this cell while the bias cell runs on."""
    n, p = unit(data["enable"]["nswitch"]), unit(data["enable"]["pswitch"])
    devs  = [Device(f"Sp_{net}", net, "en", "vdd", "vdd", p, "pswitch", "S") for net in pullups]
    devs += [Device("Sinvp", "enb", "en", "vdd", "vdd", p, "pswitch", "I")]
    devs += [Device(f"Sn_{net}", net, "enb", "vss", "vss", n, "nswitch", "S") for net in pulldowns + ["ng"]]
    devs += [Device("Sinvn", "enb",   "en", "vss",  "vss", n, "nswitch", "I"),
             Device("Spass", "nbias", "en", "ng",   "vss", n, "nswitch", "P")]
    return devs


def ota_do_devices(data: dict | None = None) -> list[Device]:
    data  = data or sizes.read()
    sz, k = data["integrator"], float(data["integrator"]["second_ratio"])
    main  = _whole(1 / k, "1 / k")
    pair, tail = unit(sz["pair"]), unit(sz["tail"])
    pm, nm = unit(sz["pmirror"]), unit(sz["nmirror"])

    # loads and mirrors in fingers of w times k, so that the second outputs take one finger
    pm, nm = replace(pm, w=round(pm.w * k, 3)), replace(nm, w=round(nm.w * k, 3))

    devs  = fingers("Mt", sz["tail_fingers"], "tail", "ng", "vss", "vss", tail, "tail", "T")
    devs += fingers("M1", sz["pair_fingers"], "d1", "in", "tail", "vss", pair, "pair", "A")
    devs += fingers("M2", sz["pair_fingers"], "d2", "vcm", "tail", "vss", pair, "pair", "B")
    for name, d, g, count, letter in (("P1", "d1", "d1", main, "A"), ("P2", "d2", "d2", main, "B"),
                                      ("Po", "outp", "d1", main, "C"), ("Pm", "nm", "d2", main, "E"),
                                      ("Po2", "outn", "d2", 1, "G"), ("Pm2", "nm2", "d1", 1, "F")):
        devs += fingers(name, count, d, g, "vdd", "vdd", pm, "pmirror", letter)
    for name, d, g, count, letter in (("Nm", "nm", "nm", main, "M"), ("No", "outp", "nm", main, "O"),
                                      ("Nm2", "nm2", "nm2", 1, "P"), ("No2", "outn", "nm2", 1, "Q")):
        devs += fingers(name, count, d, g, "vss", "vss", nm, "nmirror", letter)
    devs += enable(data, ["d1", "d2"], ["nm", "nm2"])
    return sorted(devs, key=lambda d: GROUPS.index(d.group))


def ota_se_devices(data: dict | None = None) -> list[Device]:
    """ota_se at k: fingers times k, its Rs ladder with 1/k units in a row for each unit."""
    data = data or sizes.read()
    sz, k = data["single"], float(data["single"]["scale"])
    series = _whole(1 / k, "1 / k")
    pair, tail = unit(sz["pair"]), unit(sz["tail"])
    count = {name: _whole(sz[name] * k, f"{name} times k") for name in
             ("pair_fingers", "tail_fingers", "pfingers", "nfingers")}
    switch_fingers = _whole(data["switches"]["rs_fingers"] * k, "rs_fingers times k")

    devs  = fingers("Mt1", count["tail_fingers"], "s1", "ng", "vss", "vss", tail, "tail", "T")
    devs += fingers("Mt2", count["tail_fingers"], "s2", "ng", "vss", "vss", tail, "tail", "U")
    devs += fingers("M1", count["pair_fingers"], "d1", "in", "s1", "vss", pair, "pair", "A")
    devs += fingers("M2", count["pair_fingers"], "d2", "vcm", "s2", "vss", pair, "pair", "B")
    devs += ladder("s", sz["rs_segments"], unit(sz["rs_unit"]), unit(data["switches"]["rs"]),
                   switch_fingers, "s1", "s2", series)
    pm, nm = unit(sz["pmirror"]), unit(sz["nmirror"])
    for name, d, g, letter in (("P1", "d1", "d1", "A"), ("P2", "d2", "d2", "B"),
                               ("Po", "out", "d1", "C"), ("Pm", "nm", "d2", "E")):
        devs += fingers(name, count["pfingers"], d, g, "vdd", "vdd", pm, "pmirror", letter)
    for name, d, g, letter in (("Nm", "nm", "nm", "M"), ("No", "out", "nm", "O")):
        devs += fingers(name, count["nfingers"], d, g, "vss", "vss", nm, "nmirror", letter)
    devs += enable(data, ["d1", "d2"], ["nm"])
    return sorted(devs, key=lambda d: GROUPS.index(d.group))


def ports(cell: str) -> list[str]:
    if cell == "ota_do":
        return ["in", "vcm", "outp", "outn", "nbias", "en", "vdd", "vss"]
    return ["in", "vcm", "out", "nbias", "en", *TRIM, "vdd", "vss"]


def devices(cell: str, data: dict | None = None) -> list[Device]:
    return (ota_do_devices if cell == "ota_do" else ota_se_devices)(data)


TITLES = {
    "tail":    "tail mirrors from the bias line",
    "pair":    "input pair",
    "ladder":  "degeneration ladder",
    "trim":    "trim switches",
    "nmirror": "sinking mirrors",
    "nswitch": "power-down pull-downs and tail gate switch",
    "pmirror": "loads and mirrors",
    "pswitch": "power-down pull-ups",
}


def ota_se() -> str:
    return netlist("ota_se", ABOUT["ota_se"], devices("ota_se"), ports("ota_se"), TITLES)


def ota_do() -> str:
    return netlist("ota_do", ABOUT["ota_do"], devices("ota_do"), ports("ota_do"), TITLES)
