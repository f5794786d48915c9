# -----------------------------------------------------------------------------
# benches.py  Testbenches generated from the cell sizes
# -----------------------------------------------------------------------------
from __future__ import annotations

import functools
import tomllib
from pathlib import Path

from errflf.netlist.device import BITS
from errflf.netlist.precharge import NODES
from errflf.netlist.render import render
from errflf.sizing import sizes
from errflf.sizing.caps import unit_ff

# ---- Start-up timing (s) ----------------------------------------------------

FAST_AT   = 100e-9
FAST_RISE = 10e-9
FAST_STOP = 1.25e-6       # a quarter past the 1 us row, so that a line that never settles reads past it
STEP      = 2e-9          # a 10 ns step misses a late 20 ns excursion of the line at ff_rhigh_chigh, -40 C
SLOW_AT   = 1e-6
SLOW_RISE = 20e-6
SLOW_STOP = 25e-6
SLOW_STEP = 200e-9        # the slow bench reads the line at its end alone
BAND      = 0.01          # settled within 1 % of the enabled line voltage
FILL_STOP = 4e-6
FILL_STEP = 10e-9
FILL_OP   = (20e-9, 4e-6) # the precharge window's operating-point transient
OPTRAN_KIT = (100e-9, 10e-6) # ngspice's own operating-point transient, its last resort

# the tap that each cap node drives in flf3
TAP_OF    = {"c0": "lp", "c1": "bp", "c2": None}

# ---- flf3 testbenches -------------------------------------------------------

LIMITS    = Path(__file__).resolve().parents[2] / "signoff" / "flf3.limits.toml"
CONFIG    = LIMITS.with_name("flf3.toml")
SEARCH_C  = 27            # the trim code is found here and held at the run's temperature
BIAS_AT   = 100e-9        # EN_BIAS rises here
FILT_WAIT = 2e-6          # EN_FILT rises after the bias and precharge shares
RISE      = 10e-9
RUN_STOP  = 7e-6
RUN_PRINT = 10e-9
RUN_STEP  = 50e-9         # largest step of the step transient
START_MAX = 25e-9         # and of the start-up transient, whose 1.0 V step a 50 ns step read 57 ns late
MEAN_SPAN = 1e-6          # LP's mean over the last microsecond stands for its state
STEP_ABOUT = (0.8, 1.0)   # inputs whose step from VCM is far above its 1 % band
SOURCE_R  = 150e3         # the largest source resistance on IN that the datasheet states
IDEAL_R   = 1             # IN's source in every other start-up transient
STEP_UP   = 6e-6          # IN steps from the lowest input to the highest, 4 us after EN_FILT
STEP_DOWN = 12e-6         # and back
STEP_EDGE = 1e-9
STEP_STOP = 18e-6
RELTOL    = 1e-4
VNTOL     = 1e-7

# a block whose LP lies further off IN, or HP further off VCM, is in a wrong state (V)
LP_BAND   = 0.05
HP_BAND   = 0.1

# Each operating point is the end of a transient of OPTRAN_STOP at steps of at most
# OPTRAN_STEP, with EN_FILT about 2 us in. A transient of 5 us leaves a cap node 0.13 mV
# off the end of this one at tt, and the precharge window cannot shrink below the bias
# start at ss, -40 C. At 100 ns steps the transient failed through EN_FILT's edge at
# ff_rhigh_chigh, 85 C with the kit's tc. The second try runs with half the step for longer.
OPTRAN_STEP  = 50e-9
OPTRAN_STOP  = 6e-6
OPTRAN_AGAIN = (25e-9, 8e-6)

# The sine of the distortion testbench, 100 mVpp, and its record of whole periods. The
# record starts 4 us after EN_FILT and holds one period at steps of 50 ns, 40 to a period
# of the fifth harmonic; against two periods from 10 us at 20 ns it reads within 0.2 dB.
THD_HZ        = 100e3
THD_AMPLITUDE = 0.05
THD_SETTLE    = 6e-6
THD_PERIODS   = 1
THD_STEP      = 50e-9
THD_BAND      = 0.1       # share by which the fundamental may miss the tone's amplitude

# EN_FILT's delay in each operating-point transient, about 2 us to half VDD
DELAY_R   = 1e6
DELAY_C   = 2.9e-12
DELAY_CUT = 10            # the start-up transient's delay resistor, 29 ps
# The width of EN_FILT's threshold. At 20 mV the operating-point transient stopped on too
# small a timestep at ff_rhigh_chigh with the top code, at 50 and at 25 ns steps, and a
# failed analysis leaves an error that no second try clears. The startup and step
# testbenches, whose transients read times from EN_FILT's edge, keep 20 mV.
EDGE_V       = 0.1
TIMED_EDGE_V = 0.02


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
    high = max(float(v) for v in data["design"]["inputs_v"])
    return _deck("op_precharge.sp.j2", "op_precharge", "Precharge level, time and current",
                 loads=loads, step=f"{FILL_STEP:g}", stop=f"{FILL_STOP:g}", band=f"{BAND:g}", input=f"{high:g}",
                 op_step=f"{FILL_OP[0]:g}", op_stop=f"{FILL_OP[1]:g}", fallback="{:g} {:g}".format(*OPTRAN_KIT))


def _block() -> str:
    return _deck("block.sp.j2", "block", "Supply current of bias, vcm and five OTAs")


def per_code() -> float:
    """The relative step of 1/f per code at the nominal code, where the trim moves gm from
    gm_low at code 0 to gm_high at code 31 with 1/gm linear in the code."""
    data  = sizes.read()
    ratio = float(data["trim"]["gm_high"]) / float(data["trim"]["gm_low"])
    top   = 2 ** BITS - 1
    code  = int(data["design"]["nominal_code"])
    return (ratio - 1) / (top + (top - code) * (ratio - 1))


def bounds(paths: tuple[Path, ...] = (LIMITS, CONFIG)) -> dict[str, tuple[float | None, float | None]]:
    """Each row's min and max as the limits file and the sign-off's own rows give them, None
    where they give none."""
    rows = [row for path in paths for row in tomllib.loads(path.read_text()).get("spec", [])]
    return {row["name"]: (row.get("min"), row.get("max")) for row in rows}


# Each load set names the taps that carry their largest load, the rest unloaded, and the
# words that name it in its testbenches' titles.
LOAD_SETS = {"all":      (("lp", "bp", "hp"), ""),
             "unloaded": ((),                 "every tap unloaded"),
             "lp_alone": (("lp",),            "LP alone loaded"),
             "bp_alone": (("bp",),            "BP alone loaded"),
             "hp_alone": (("hp",),            "HP alone loaded")}


def _about(about: str, loads: str, short: str) -> str:
    return about if loads == "all" else f"{short} with {LOAD_SETS[loads][1]}"


def _flf3(template: str, name: str, about: str, code: int | None = None, loads: str = "all",
          threshold: float = EDGE_V, **context: object) -> str:
    """A flf3 testbench that finds its own trim code, or holds the given one, with the taps of
    its load set at their largest loads."""
    data = sizes.read()
    taps, title = LOAD_SETS[loads]
    inputs = [float(v) for v in data["design"]["inputs_v"]]
    return _deck(template, name, about, loads=[(tap, f"{float(data['loads'][tap]):.4g}") for tap in taps],
                 title_loads=f", {title}" if title else "", inputs=inputs, bounds=bounds(),
                 centre_hz=f"{float(data['design']['centre_hz']):g}", search_c=SEARCH_C, per_code=f"{per_code():.4g}",
                 filt_delay_r=f"{DELAY_R:g}", filt_delay_c=f"{DELAY_C:g}", filt_edge=f"{threshold:g}",
                 reltol=f"{RELTOL:g}", lp_band=f"{LP_BAND:g}", hp_band=f"{HP_BAND:g}",
                 optran_time=f"{OPTRAN_STEP:g} {OPTRAN_STOP:g}", optran_again="{:g} {:g}".format(*OPTRAN_AGAIN),
                 code=code, **context)


def _flf3_startup(code: int | None = None) -> str:
    inputs = [float(v) for v in sizes.read()["design"]["inputs_v"]]
    step_inputs = [inputs.index(v) for v in STEP_ABOUT]
    filt_at = BIAS_AT + FILT_WAIT
    return _flf3("flf3_startup.sp.j2", "flf3_startup", "Start-up of flf3 from 0 V at three inputs", code,
                 threshold=TIMED_EDGE_V, at=f"{BIAS_AT:g}", filt_at=f"{filt_at:g}", rise=f"{RISE:g}",
                 edge=f"{BIAS_AT + RISE / 2:g}",
                 stop=f"{RUN_STOP:g}", print_step=f"{RUN_PRINT:g}", max_step=f"{START_MAX:g}",
                 mean_from=f"{RUN_STOP - MEAN_SPAN:g}", mean_window=f"{MEAN_SPAN * 1e6:g} us",
                 band=f"{BAND:g}", vntol=f"{VNTOL:g}", step_inputs=step_inputs, delay_cut=f"{DELAY_CUT:g}",
                 source_r=f"{SOURCE_R:g}", ideal_r=f"{IDEAL_R:g}")


def _flf3_step(code: int | None = None, loads: str = "all") -> str:
    inputs = [float(v) for v in sizes.read()["design"]["inputs_v"]]
    low, high = min(inputs), max(inputs)
    name = "flf3_step" if loads == "all" else f"flf3_step_{loads}"
    return _flf3("flf3_step.sp.j2", name, _about("Input step of flf3 while it runs", loads, "Input step of flf3"),
                 code, loads, TIMED_EDGE_V,
                 at=f"{BIAS_AT:g}", filt_at=f"{BIAS_AT + FILT_WAIT:g}", rise=f"{RISE:g}",
                 up=f"{STEP_UP:g}", up_end=f"{STEP_UP + STEP_EDGE:g}", down=f"{STEP_DOWN:g}",
                 down_end=f"{STEP_DOWN + STEP_EDGE:g}", low=f"{low:g}", high=f"{high:g}",
                 jump=f"{high - low:.6g}", stop=f"{STEP_STOP:g}",
                 print_step=f"{RUN_PRINT:g}", max_step=f"{RUN_STEP:g}", band=BAND, vntol=f"{VNTOL:g}",
                 delay_cut=f"{DELAY_CUT:g}")


def _flf3_thd(code: int | None = None) -> str:
    return _flf3("flf3_thd.sp.j2", "flf3_thd", "Distortion of flf3 at three inputs", code,
                 amplitude=f"{THD_AMPLITUDE:g}", frequency=f"{THD_HZ:g}", step=f"{THD_STEP:g}",
                 start=f"{THD_SETTLE:g}", stop=f"{THD_SETTLE + THD_PERIODS / THD_HZ:g}",
                 fundamental_band=f"{THD_BAND:g}")


BENCHES = {"ota_se": "op_se", "ota_do": "op_do", "bias": "op_bias", "vcm": "op_vcm", "precharge": "op_precharge",
           "trim": "trim", "startup": "startup", "slow_enable": "slow_enable", "block": "block"}
MAKERS  = {"op_se": lambda: _ota("ota_se"), "op_do": lambda: _ota("ota_do"), "op_bias": _bias, "op_vcm": _vcm,
           "op_precharge": _precharge, "trim": _trim, "startup": lambda: _startup(False),
           "slow_enable": lambda: _startup(True), "block": _block}


def _search_name(loads: str) -> str:
    return "flf3_search" if loads == "all" else f"flf3_search_{loads}"


def _search(loads: str) -> str:
    return _flf3("flf3_search.sp.j2", _search_name(loads),
                 _about("Trim search of flf3 alone", loads, "Trim search of flf3"), loads=loads)


def _ac(loads: str, code: int | None) -> str:
    name = {"all": "flf3_ac", "unloaded": "flf3_unloaded"}.get(loads, f"flf3_{loads}")
    return _flf3("flf3_ac.sp.j2", name, _about("AC response of flf3 at three inputs", loads, "AC response of flf3"),
                 code, loads)


# the flf3 testbenches, each of which finds its own trim code or holds a given one, with
# the load set of the search whose code each holds in the sign-off
LOADED = {"flf3_ac":            (functools.partial(_ac, "all"), "all"),
          "flf3_unloaded":      (functools.partial(_ac, "unloaded"), "unloaded"),
          "flf3_lp_alone":      (functools.partial(_ac, "lp_alone"), "lp_alone"),
          "flf3_bp_alone":      (functools.partial(_ac, "bp_alone"), "bp_alone"),
          "flf3_hp_alone":      (functools.partial(_ac, "hp_alone"), "hp_alone"),
          "flf3_supply":        (lambda code: _flf3("flf3_supply.sp.j2", "flf3_supply",
                                                    "Supply current of flf3 in each state", code), "all"),
          "flf3_startup":       (_flf3_startup, "all"),
          "flf3_step":          (_flf3_step, "all"),
          "flf3_step_unloaded": (lambda code: _flf3_step(code, "unloaded"), "unloaded"),
          "flf3_step_lp_alone": (lambda code: _flf3_step(code, "lp_alone"), "lp_alone"),
          "flf3_step_bp_alone": (lambda code: _flf3_step(code, "bp_alone"), "bp_alone"),
          "flf3_step_hp_alone": (lambda code: _flf3_step(code, "hp_alone"), "hp_alone"),
          "flf3_noise":         (lambda code: _flf3("flf3_noise.sp.j2", "flf3_noise",
                                                    "Output noise of flf3 at three inputs", code, points=100,
                                                    low="1k", high="10meg"), "all"),
          "flf3_thd":           (_flf3_thd, "all")}
HELD      = {name: maker for name, (maker, _) in LOADED.items()}
SEARCH_OF = {name: _search_name(loads) for name, (_, loads) in LOADED.items()}
MAKERS |= {_search_name(s): functools.partial(_search, s) for s in LOAD_SETS}
MAKERS |= {name: functools.partial(maker, None) for name, maker in HELD.items()}


def bench(name: str, code: int | None = None) -> str:
    """A testbench; a flf3 testbench holds the given trim code in place of its search."""
    if code is None:
        return MAKERS[name]()
    if name not in HELD:
        raise KeyError(f"{name} holds no trim code")
    return HELD[name](code)


def write_all(root: Path) -> list[Path]:
    made = []
    for name, maker in MAKERS.items():
        path = root / "benches" / f"{name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(maker())
        made.append(path)
    return made
