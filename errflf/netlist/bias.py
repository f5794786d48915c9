# -----------------------------------------------------------------------------
# bias.py  Device list of the constant-gm bias cell
# -----------------------------------------------------------------------------
from __future__ import annotations

from errflf.netlist.device import TRIM, Device, fingers, ladder, netlist, unit
from errflf.sizing import sizes

GROUPS = ("core", "line", "ladder", "trim", "startup", "nswitch", "pmirror", "pullup", "pswitch")

TITLES = {
    "core":    "beta multiplier, M1 the diode and M2 over the ladder",
    "line":    "bias line diode",
    "ladder":  "trimmed core resistor",
    "trim":    "trim switches",
    "startup": "start-up",
    "nswitch": "power-down pull-downs",
    "pmirror": "PMOS mirror",
    "pullup":  "start-up pull-up",
    "pswitch": "power-down pull-ups",
}

PORTS = ["en", *TRIM, "nbias", "vdd", "vss"]


def devices(data: dict | None = None) -> list[Device]:
    """M2 sits on the ladder and the PMOS diode, M1 is the NMOS diode, P3 feeds the line.

    While nbias is low the start-up node x is high and Mst pulls the PMOS gate down into
    M1; once the line is up Mpd, drawn as the line's own diode, holds x low against the
    long pull-up."""
    data = data or sizes.read()
    core, start, enable = data["bias"], data["startup"], data["enable"]
    n, p = unit(enable["nswitch"]), unit(enable["pswitch"])
    cu, pu, line = unit(core["core_unit"]), unit(core["pmos"]), unit(data["integrator"]["tail"])
    if core["lift_gate_v"]:
        raise ValueError("the bias cell draws no lifted core; the sizes ask for one")

    devs  = fingers("M1", core["m1_fingers"], "n1", "n1", "vss", "vss", cu, "core", "A")
    devs += fingers("M2", core["m2_fingers"], "pg", "n1", "r", "vss", cu, "core", "B")
    devs += fingers("Ml", core["line_fingers"], "nbias", "nbias", "vss", "vss", line, "line", "L")
    devs += ladder("t", data["trim"]["segments"], unit(data["trim"]["unit"]), unit(data["switches"]["trim"]),
                   data["switches"]["trim_fingers"], "r", "vss")
    devs += fingers("P1", core["pmos_fingers"], "n1", "pg", "vdd", "vdd", pu, "pmirror", "A")
    devs += fingers("P2", core["pmos_fingers"], "pg", "pg", "vdd", "vdd", pu, "pmirror", "B")
    devs += fingers("P3", core["line_pmos"], "nbias", "pg", "vdd", "vdd", pu, "pmirror", "C")

    # start-up
    devs += [Device("Mst", "pg", "x", "n1", "vss", unit(start["inject"]), "startup", "I")]
    devs += fingers("Mpd", start["sense_fingers"], "x", "nbias", "vss", "vss", line, "startup", "S")
    devs += fingers("Mpu", start["pullup_fingers"], "x", "enb", "vdd", "vdd", unit(start["pullup"]), "pullup", "U")
    devs = _series(devs, "Mpu", "x", "vdd")

    # power-down
    devs += [Device(f"Sn_{net}", net, "enb", "vss", "vss", n, "nswitch", "S") for net in ("n1", "nbias", "x")]
    devs += [Device("Sinvn", "enb", "en", "vss", "vss", n, "nswitch", "I"),
             Device("Sp_pg", "pg", "en", "vdd", "vdd", p, "pswitch", "S"),
             Device("Sinvp", "enb", "en", "vdd", "vdd", p, "pswitch", "I")]
    return sorted(devs, key=lambda d: GROUPS.index(d.group))


def _series(devs: list[Device], name: str, bottom: str, top: str) -> list[Device]:
    """The fingers of `name` as one stack from bottom to top, a long weak device."""
    stack = [d for d in devs if d.name.startswith(f"{name}_")]
    rest = [d for d in devs if d not in stack]
    for i, d in enumerate(stack):
        lower = bottom if i == 0 else f"{name.lower()}{i}"
        upper = top if i == len(stack) - 1 else f"{name.lower()}{i + 1}"
        rest.append(Device(d.name, lower, d.g, upper, d.b, d.unit, d.group, d.letter))
    return rest


def bias() -> str:
    return netlist("bias", "Constant-gm bias with trim, start-up and power-down", devices(), PORTS, TITLES)
