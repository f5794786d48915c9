# -----------------------------------------------------------------------------
# benches.py  Testbenches generated from the cell sizes
# -----------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

from errflf.netlist.device import BITS
from errflf.netlist.precharge import NODES
from errflf.netlist.render import render
from errflf.sizing import sizes
from errflf.sizing.caps import unit_ff

# ---- Start-up timing (s) ----------------------------------------------------

FAST_AT   = 100e-9
FAST_RISE = 10e-9
FAST_STOP = 4e-6
STEP      = 2e-9
SLOW_AT   = 1e-6
SLOW_RISE = 20e-6
SLOW_STOP = 25e-6
SLOW_STEP = 50e-9
BAND      = 0.01          # settled within 1 % of the enabled line voltage
FILL_STOP = 4e-6
FILL_STEP = 1e-9

# the tap that each cap node drives in flf3
TAP_OF    = {"c0": "lp", "c1": "bp", "c2": None}


def _deck(template: str, name: str, about: str, **context: object) -> str:
    nominal = int(sizes.read()["design"]["nominal_code"])
    return render(template, f"{name}.sp", about, deck=True, nominal=nominal, **context)


def _ota(cell: str) -> str:
    dual    = cell == "ota_do"
    outputs = ["outp", "outn"] if dual else ["out"]
    suffix  = {"outp": "p", "outn": "n", "out": ""}
    bench   = BENCHES[cell]
    k       = float(sizes.read()["integrator"]["second_ratio"])
    return _deck("op_ota.sp.j2", bench, f"Operating point, gm and gout of {cell}",
                 bench=bench, cell=cell, outputs=outputs, sfx=suffix, dual=dual, k=f"{k:g}")


def _bias() -> str:
    return _deck("op_bias.sp.j2", "op_bias", "Supply current and line of the bias cell")


def _trim() -> str:
    k = float(sizes.read()["single"]["scale"])
    return _deck("trim.sp.j2", "trim", "Trim range, steps and rho at every code",
                 codes=2 ** BITS, k=f"{k:g}")


def _startup(slow: bool) -> str:
    """EN_BIAS rises in 10 ns, or in 20 us for the slow bench."""
    at, rise, stop, step = (SLOW_AT, SLOW_RISE, SLOW_STOP, SLOW_STEP) if slow else (FAST_AT, FAST_RISE, FAST_STOP, STEP)
    name = "slow_enable" if slow else "startup"
    about = "Bias line after a slow EN_BIAS" if slow else "Bias start-up from 0 V and from off"
    return _deck("startup.sp.j2", name, about, slow=slow, at=f"{at:g}", end=f"{at + rise:g}",
                 mid=f"{at + rise / 2:g}", stop=f"{stop:g}", step=f"{step:g}", band=f"{BAND:g}")


def _vcm() -> str:
    return _deck("op_vcm.sp.j2", "op_vcm", "Level and supply current of the VCM divider")


def _precharge() -> str:
    """Each cap node carries its units of the array and the largest load of its tap."""
    data = sizes.read()
    unit = unit_ff(float(data["caps"]["side_um"])) * 1e-15
    taps = {node: float(data["loads"][tap]) if tap else 0.0 for node, tap in TAP_OF.items()}
    loads = [(node, f"{data['caps']['units'][node] * unit + taps[node]:.4g}") for node in NODES]
    return _deck("op_precharge.sp.j2", "op_precharge", "Precharge level, time and current",
                 loads=loads, step=f"{FILL_STEP:g}", stop=f"{FILL_STOP:g}", band=f"{BAND:g}")


def _block() -> str:
    return _deck("block.sp.j2", "block", "Supply current of bias, vcm and five OTAs")


BENCHES = {"ota_se": "op_se", "ota_do": "op_do", "bias": "op_bias", "vcm": "op_vcm", "precharge": "op_precharge",
           "trim": "trim", "startup": "startup", "slow_enable": "slow_enable", "block": "block"}
MAKERS  = {"op_se": lambda: _ota("ota_se"), "op_do": lambda: _ota("ota_do"), "op_bias": _bias, "op_vcm": _vcm,
           "op_precharge": _precharge, "trim": _trim, "startup": lambda: _startup(False),
           "slow_enable": lambda: _startup(True), "block": _block}


def bench(name: str) -> str:
    return MAKERS[name]()


def write_all(root: Path) -> list[Path]:
    made = []
    for name, maker in MAKERS.items():
        path = root / "benches" / f"{name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(maker())
        made.append(path)
    return made
