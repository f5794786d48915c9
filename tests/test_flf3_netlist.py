# -----------------------------------------------------------------------------
# test_flf3_netlist.py  The block netlist read back against its graph
# -----------------------------------------------------------------------------
from __future__ import annotations

import re
from pathlib import Path

import pytest

from errflf.netlist import flf3, precharge, zeros

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "flf3.spice"


@pytest.fixture(scope="module")
def realised():
    return flf3.realisation()


def _edit(text: str, instance: str, old: str, new: str) -> str:
    """One instance line with its first `old` word replaced by `new`."""
    line = re.search(rf"^{instance}\s.*$", text, re.M).group(0)
    words = line.split()
    at = words.index(old, 1)
    changed = " ".join(words[:at] + [new] + words[at + 1:])
    return text.replace(line, changed)


def _swap(text: str, instance: str, one: str, other: str) -> str:
    """One instance line with two of its nets exchanged."""
    return _edit(_edit(_edit(text, instance, one, "X"), instance, other, one), instance, "X", other)


# ---- The drawn block --------------------------------------------------------

def test_committed_netlist_is_the_generated_one() -> None:
    assert NETLIST.read_text() == flf3.flf3()


def test_block_holds_the_graph(realised) -> None:
    assert flf3.compare(NETLIST.read_text(), realised) == []


def test_ports_and_no_ideal_element() -> None:
    text = NETLIST.read_text()
    assert re.search(r"^\.subckt flf3 vdd vss in lp bp hp en_bias en_filt trim4 trim3 trim2 trim1 trim0$", text, re.M)
    body = [line for line in text.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]
    assert body and all(line.startswith("X") for line in body)
    assert not any(" m=" in line.lower() for line in body)



def test_otas_run_from_en_bias_and_en_filt_ends_the_precharge() -> None:
    lines = [line.split() for line in NETLIST.read_text().splitlines() if line.startswith("X")]
    otas = [words for words in lines if words[-1] in ("ota_se", "ota_do")]
    assert len(otas) == 5
    for words in otas:
        pins = flf3.SE_PINS if words[-1] == "ota_se" else flf3.DO_PINS
        assert dict(zip(pins, words[1:-1]))["en"] == "en_bias", words[0]
    precharge = next(words for words in lines if words[-1] == "precharge")
    assert precharge[1:3] == ["en_bias", "en_filt"]
    assert sum("en_filt" in words for words in lines) == 1


def test_precharge_holds_lp_at_in_and_the_other_nodes_at_half_the_supply() -> None:
    lines = [line.split() for line in NETLIST.read_text().splitlines() if line.startswith("X")]
    words = next(words for words in lines if words[-1] == "precharge")
    ports = dict(zip(precharge.PORTS, words[1:-1]))
    assert (ports["in"], ports["c0"], ports["c1"], ports["c2"]) == ("in", "lp", "bp", "v2")
    switches = [d for d in precharge.devices() if d.group == "switch"]
    sources = {}
    for d in switches:
        sources.setdefault(d.d, set()).add(d.s)
    assert sources == {"c0": {"in"}, "c1": {"mid"}, "c2": {"mid"}}


# ---- Faults the read-back must catch -----------------------------------------

def test_wire_to_the_wrong_node_fails(realised) -> None:
    text = _edit(NETLIST.read_text(), "XOTA_2", "bp", "lp")
    assert any("not in the graph" in d for d in flf3.compare(text, realised))


def test_swapped_sign_fails(realised) -> None:
    text = _swap(NETLIST.read_text(), "XOTA_0", "vcm", "lp")
    assert any("not in the graph" in d for d in flf3.compare(text, realised))


def test_swapped_second_output_fails(realised) -> None:
    text = _swap(NETLIST.read_text(), "XOTA_1", "lp", "hp")
    assert flf3.compare(text, realised)


def test_swapped_capacitors_fail(realised) -> None:
    text = _swap(NETLIST.read_text(), "Xcaps", "t0", "t1")
    assert any("cap units" in d for d in flf3.compare(text, realised))


def test_swapped_series_resistors_fail(realised) -> None:
    text = _swap(NETLIST.read_text(), "Xzeros", "t0", "t1")
    assert any("cap units" in d for d in flf3.compare(text, realised))


def test_capacitors_behind_no_resistor_fail(realised) -> None:
    """Without the strings the capacitors sit on their plates, which no OTA drives."""
    text = re.sub(r"^Xzeros .*\n", "", NETLIST.read_text(), flags=re.M)
    assert any("cap units" in d for d in flf3.compare(text, realised))


def test_a_short_zeros_line_fails(realised) -> None:
    text = _edit(NETLIST.read_text(), "Xzeros", "vss", "")
    with pytest.raises(flf3.NetlistError, match=f"zeros has {len(zeros.ports())}"):
        flf3.compare(text, realised)


def test_a_missing_ota_fails(realised) -> None:
    text = re.sub(r"^XOTA_3 .*\n", "", NETLIST.read_text(), flags=re.M)
    assert any("not drawn" in d for d in flf3.compare(text, realised))


@pytest.mark.parametrize("text", [
    "",
    ".subckt flf3 vdd vss\nXOTA_in in vcm hp ota_se\n.ends flf3\n",
    ".subckt flf3 vdd vss\nXOTA_in in vcm hp nbias en_filt trim0 trim1 trim2 trim3 trim4 vdd vss ota_se\n",
    ".subckt flf3 vdd vss\nR1 in hp 1k\n.ends flf3\n",
    ".subckt flf3 vdd vss\nXOTA_in bp lp hp nbias en_filt trim0 trim1 trim2 trim3 trim4 vdd vss ota_se\n.ends flf3\n",
])
def test_missing_or_garbled_netlist_fails(realised, text: str) -> None:
    with pytest.raises(flf3.NetlistError):
        flf3.compare(text, realised)
