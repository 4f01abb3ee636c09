# ------------------------------------------------------------------------------
# test_probes.py   Flattened HBT terminals and stress probes
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from rusqa import netlist, probes

CASE = Path(__file__).parent / "cases" / "hier.sp"


def devices():
    subcircuits = netlist.read_subcircuits([CASE])
    subcircuits["bench"] = (["a", "b", "c"], [["xtop", "a", "0", "c", "rusqa_top"]])
    return [(p.lstrip("."), cell, *(n.lstrip(".") for n in nets)) for p, cell, *nets in netlist.hbts(subcircuits, "bench", "")]


def test_flattened_names():
    found = {path: (cell, c, b, e) for path, cell, c, b, e in devices()}
    assert found["xtop.xcore.xpair.xqa"] == ("rusqa_core", "a", "c", "xtop.xcore.tail")
    assert found["xtop.xcore.xpair.xqb"] == ("rusqa_core", "xtop.xcore.mid", "c", "xtop.xcore.tail")
    assert found["xtop.xcore.xqu1"] == ("rusqa_core", "a", "c", "xtop.xcore.mid")
    assert len(found) == 3


def test_probe_lines_cover_every_device_once():
    saves, lines = probes.probe_lines(devices())
    measures = [line for line in lines if line.startswith("meas")]
    assert sum(line.startswith("meas tran vce_") for line in measures) == 3
    assert [line for line in measures if "vcbu_" in line] == ["meas tran vcbu_0 min p_vcbu_0 from=3n to=8n"]
    assert "let p_vcbu_0 = v(a)-v(c)" in lines
    assert ".save v(xtop.xcore.tail)" in saves


def test_voltage_to_ground():
    assert probes.voltage("a", "0") == "v(a)"
    assert probes.voltage("0", "b") == "-v(b)"


def test_unknown_top_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.hbts(netlist.read_subcircuits([CASE]), "nosuch", "")
