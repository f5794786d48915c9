# -----------------------------------------------------------------------------
# flf3.py  Netlist of the flf3 block from its graph
# -----------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from errflf.netlist import zeros
from errflf.netlist.device import TRIM
from errflf.netlist.render import columns, render
from errflf.sizing import sizes
from errflf.synthesis import flf, spec
from errflf.synthesis.prototypes import SynthesisError

SPEC    = Path(__file__).resolve().parents[2] / "specs" / "flf3.toml"
CELL    = "flf3"
ABOUT   = "Third-order Butterworth FLF filter with LP, BP and HP"
PORTS   = ["vdd", "vss", "in", "lp", "bp", "hp", "en_bias", "en_filt", *reversed(TRIM)]
CAPS    = ("c0", "c1", "c2")            # mim_cc's nets, the graph's C0 to C2

# The OTAs run from EN_BIAS, so that they settle while the precharge holds the cap nodes
# and EN_FILT only lets the filter go. Enabled by EN_FILT they started with the cap nodes
# free and fell into a limit cycle on the extracted block.
ENABLE  = "en_bias"

# every ota_se and ota_do pin in subcircuit order
SE_PINS = ("in", "vcm", "out", "nbias", "en", *TRIM, "vdd", "vss")
DO_PINS = ("in", "vcm", "outp", "outn", "nbias", "en", "vdd", "vss")


class NetlistError(ValueError):
    """The drawn block does not hold the graph, or its netlist cannot be read."""


# ---- Graph of the block -----------------------------------------------------

def realisation(path: Path = SPEC, data: dict | None = None) -> flf.Realisation:
    """The multi-output graph of the target with every current into V_n times k."""
    data = data or sizes.read()
    job = spec.read(path)
    if job.structure != "multi-output":
        raise SynthesisError(f"{path}: flf3 is drawn from the multi-output structure, not {job.structure}")
    k = Fraction(str(data["integrator"]["second_ratio"]))
    return flf.multi_output(job.target, job.design, job.taps, summing_scale=k)


def net_names(graph: flf.Graph) -> dict[str, str]:
    """Each graph node as a block net: a tapped node by its tap, the rest as they are."""
    tapped = {node: tap for tap, node in graph.taps.items()}
    names = {node: tapped.get(node, node) for node in graph.nodes}
    names[flf.SOURCE] = "in"
    return names


# ---- Instances ----------------------------------------------------------------

def _se(ota: flf.Ota, k: Fraction, net: dict[str, str]) -> list[str]:
    (out,) = ota.outputs
    if ota.gm != k or out.ratio != 1:
        raise NetlistError(f"OTA_{ota.name} has gm {ota.gm} and ratio {out.ratio}; ota_se is drawn at k = {k}, "
                           "ratio 1")
    # ota_se sources +Gm (IN - VCM), so a sinking OTA has its signal on the VCM pin
    signal, common = (net[ota.input], "vcm") if ota.gain(out) > 0 else ("vcm", net[ota.input])
    return [signal, common, net[out.node], "nbias", ENABLE, *TRIM, "vdd", "vss", "ota_se"]


def _do(ota: flf.Ota, k: Fraction, net: dict[str, str]) -> list[str]:
    by_ratio = {o.ratio: o for o in ota.outputs}
    if ota.gm != 1 or set(by_ratio) != {Fraction(1), k}:
        raise NetlistError(f"OTA_{ota.name} has gm {ota.gm} and ratios {sorted(by_ratio)}; ota_do is drawn "
                           f"at gm 1 with outputs at 1 and k = {k}")
    main, second = by_ratio[Fraction(1)], by_ratio[k]
    if (ota.gain(main) > 0) == (ota.gain(second) > 0):
        raise NetlistError(f"OTA_{ota.name} drives both outputs with one sign; ota_do's are opposite")
    signal, common = (net[ota.input], "vcm") if ota.gain(main) > 0 else ("vcm", net[ota.input])
    return [signal, common, net[main.node], net[second.node], "nbias", ENABLE, "vdd", "vss", "ota_do"]


def instances(realised: flf.Realisation, data: dict | None = None) -> list[tuple[str, list[str]]]:
    """Titled instance lines: bias and VCM, the OTAs in graph order, the array and precharge."""
    data = data or sizes.read()
    graph = realised.graph
    k = Fraction(str(data["integrator"]["second_ratio"]))
    net = net_names(graph)

    rows = [("bias line and common mode", ["Xbias", "en_bias", *TRIM, "nbias", "vdd", "vss", "bias"]),
            ("bias line and common mode", ["Xvcm", "en_bias", "vcm", "vdd", "vss", "vcm"])]
    for ota in graph.otas:
        single = len(ota.outputs) == 1
        title = "input and LP feedback into HP" if single else "integrators, each onto its cap node and into HP"
        rows.append((title, [f"XOTA_{ota.name}", *(_se if single else _do)(ota, k, net)]))

    caps = {c.name.lower(): net[c.node] for c in graph.capacitors}
    if sorted(caps) != sorted(CAPS):
        raise NetlistError(f"the graph has capacitors {sorted(caps)}; mim_cc holds {list(CAPS)}")
    _check_units(graph, data)
    nodes = [caps[c] for c in CAPS]
    plates = [zeros.plate(c) for c in CAPS]
    title = "capacitor array behind its series resistors, and precharge"
    rows.append((title, ["Xzeros", *nodes, *zeros.ports(data)[len(CAPS):], "zeros"]))
    rows.append((title, ["Xcaps", *plates, "vss", "mim_cc"]))
    rows.append((title, ["Xprecharge", "en_bias", "en_filt", "in", *nodes, "vdd", "vss", "precharge"]))
    titles = list(dict.fromkeys(t for t, _ in rows))
    return [(t, line) for t in titles for line in columns([r for title, r in rows if title == t])]


def _check_units(graph: flf.Graph, data: dict) -> None:
    units = {c: int(n) for c, n in data["caps"]["units"].items()}
    values = {c.name.lower(): c.value for c in graph.capacitors}
    unit = values["c1"] / units["c1"]
    for name, value in values.items():
        if abs(value / unit - units[name]) > 1e-9 * units[name]:
            raise NetlistError(f"{name} is {value} of C1 in the graph but {units[name]} units of "
                               f"{units['c1']} in the array")


def flf3(realised: flf.Realisation | None = None, data: dict | None = None) -> str:
    data = data or sizes.read()
    rows = instances(realised or realisation(data=data), data)
    return render("cell.spice.j2", "flf3.spice", ABOUT, cell=CELL, ports=PORTS, rows=rows)


# ---- Reading the netlist back -------------------------------------------------

@dataclass(frozen=True)
class Drawn:
    """What a block netlist connects, in terms a graph can be held against."""

    otas: tuple[tuple[str, tuple[tuple[str, int, Fraction], ...]], ...]     # input, (node, sign, ratio)
    caps: dict[str, int]                                                     # node -> units


def _subckt(text: str, name: str) -> list[list[str]]:
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if inside or lines:
                raise NetlistError(f"subcircuit {name} is defined twice")
            inside = True
            lines.append(words[2:])
        elif words[0].lower() == ".ends" and inside:
            inside = False
            return lines
        elif inside:
            if words[0].startswith("+"):
                raise NetlistError(f"continuation lines are not read: {raw!r}")
            lines.append(words)
    raise NetlistError(f"no complete subcircuit {name}")


def _signal(pins: dict[str, str], where: str) -> tuple[str, int]:
    """The input node and its sense: +1 on the IN pin, -1 on the VCM pin."""
    if pins["vcm"] == "vcm" and pins["in"] != "vcm":
        return pins["in"], 1
    if pins["in"] == "vcm" and pins["vcm"] != "vcm":
        return pins["vcm"], -1
    raise NetlistError(f"{where} has {pins['in']} and {pins['vcm']} on its inputs; one must be vcm")


def drawn(text: str, units: dict[str, int], k: Fraction) -> Drawn:
    """The OTAs and cap nodes of the flf3 subcircuit, every instance accounted for."""
    body = _subckt(text, CELL)
    otas, caps = [], {}
    plates: dict[str, int] = {}
    through: dict[str, str] = {}
    for words in body[1:]:
        name, cell = words[0], words[-1]
        nets = words[1:-1]
        if not name.upper().startswith("X"):
            raise NetlistError(f"{name} is not a subcircuit instance; the block holds only cells")
        if any("=" in n for n in nets):
            raise NetlistError(f"{name} sets a parameter; no own cell takes one")
        if cell in ("ota_se", "ota_do"):
            order = SE_PINS if cell == "ota_se" else DO_PINS
            if len(nets) != len(order):
                raise NetlistError(f"{name} has {len(nets)} pins; {cell} has {len(order)}")
            pins = dict(zip(order, nets))
            node, sense = _signal(pins, name)
            if cell == "ota_se":
                outputs = [(pins["out"], sense, Fraction(1))]
            else:
                outputs = [(pins["outp"], sense, Fraction(1)), (pins["outn"], -sense, k)]
            otas.append((node, tuple(sorted(outputs))))
        elif cell == "mim_cc":
            if len(nets) != len(CAPS) + 1:
                raise NetlistError(f"{name} has {len(nets)} pins; mim_cc has {len(CAPS) + 1}")
            for c, node in zip(CAPS, nets):
                plates[node] = plates.get(node, 0) + units[c]
        elif cell == "zeros":
            order = zeros.ports()
            if len(nets) != len(order):
                raise NetlistError(f"{name} has {len(nets)} pins; zeros has {len(order)}")
            pins = dict(zip(order, nets))
            through.update({pins[zeros.plate(c)]: pins[c] for c in zeros.CAPS})
        elif cell not in ("bias", "vcm", "precharge"):
            raise NetlistError(f"{name} is an unknown cell {cell}")
    # a capacitor behind its series resistor counts on the node that the resistor joins
    for plate, count in plates.items():
        node = through.get(plate, plate)
        caps[node] = caps.get(node, 0) + count
    return Drawn(tuple(sorted(otas)), caps)


def expected(realised: flf.Realisation, units: dict[str, int]) -> Drawn:
    """The graph as the block should draw it, OTA gm and ratios as the cells give them."""
    graph = realised.graph
    net = net_names(graph)
    otas = [(net[o.input], tuple(sorted((net[x.node], 1 if o.gain(x) > 0 else -1, x.ratio) for x in o.outputs)))
            for o in graph.otas]
    unit = next(c.value for c in graph.capacitors if c.name.lower() == "c1") / units["c1"]
    caps: dict[str, int] = {}
    for c in graph.capacitors:
        caps[net[c.node]] = caps.get(net[c.node], 0) + round(c.value / unit)
    return Drawn(tuple(sorted(otas)), caps)


def compare(text: str, realised: flf.Realisation, data: dict | None = None) -> list[str]:
    """Every difference between the drawn block and the graph, none when they agree."""
    data = data or sizes.read()
    units = {c: int(n) for c, n in data["caps"]["units"].items()}
    k = Fraction(str(data["integrator"]["second_ratio"]))
    got, want = drawn(text, units, k), expected(realised, units)
    left = list(want.otas)
    out = []
    for node, outputs in got.otas:
        if (node, outputs) in left:
            left.remove((node, outputs))
        else:
            out.append(f"drawn but not in the graph: OTA on {node} into {list(outputs)}")
    out += [f"in the graph but not drawn: OTA on {node} into {list(outputs)}" for node, outputs in left]
    if got.caps != want.caps:
        out.append(f"cap units {got.caps} against {want.caps}")
    return out
