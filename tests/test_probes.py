# ------------------------------------------------------------------------------
# test_probes.py   Flattened HBT terminals and stress probes
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from rusqa import netlist, probes

CASE = Path(__file__).parent / "cases" / "hier.sp"


def devices(drawn=()):
    subcircuits = netlist.read_subcircuits([CASE])
    subcircuits["bench"] = (["a", "b", "c"], [["xtop", "a", "0", "c", "rusqa_top"]])
    found = netlist.hbts(subcircuits, "bench", "", drawn)
    return [(p.lstrip("."), cell, *(n.lstrip(".") for n in nets)) for p, cell, *nets in found]


def test_flattened_names():
    found = {path: (cell, c, b, e) for path, cell, c, b, e in devices()}
    assert found["xtop.xcore.xpair.xqa"] == ("rusqa_core", "a", "c", "xtop.xcore.tail")
    assert found["xtop.xcore.xpair.xqb"] == ("rusqa_core", "xtop.xcore.mid", "c", "xtop.xcore.tail")
    assert found["xtop.xcore.xqu1"] == ("rusqa_core", "a", "c", "xtop.xcore.mid")
    assert found["xtop.xcore.xpair.xqc"] == ("rusqa_core", "a", "c", "xtop.xcore.xpair.inner")
    assert len(found) == 4


def test_drawn_cell_nets_take_extracted_names():
    found = {path: (c, b, e) for path, _, c, b, e in devices(drawn=("rusqa_core",))}
    assert found["xtop.xcore.xpair.xqc"] == ("a", "c", "xtop.xcore.xpair_inner")
    assert found["xtop.xcore.xqu1"] == ("a", "c", "xtop.xcore.mid")


def test_probe_lines_cover_every_device_once():
    saves, lines = probes.probe_lines(devices())
    assert sum(line.startswith("* vce ") for line in lines) == 4
    assert [line for line in lines if line.startswith("* vcbu")] == ["* vcbu xtop.xcore.xqu1"]
    upper = lines.index("* vcbu xtop.xcore.xqu1")
    assert lines[upper + 1:upper + 5] == ["let probe = vecmin(v(a)-v(c))", "if probe lt vcb_min_v",
                                          "  let vcb_min_v = probe", "end"]
    assert ".save v(xtop.xcore.tail)" in saves


def test_probe_lines_start_and_print_each_figure():
    _, lines = probes.probe_lines(devices())
    assert lines[1:5] == ["let vce_max_v = -1000", "let vcb_min_v = 1000",
                          "let vcb_lower_min_v = 1000", "let lobuf_vcb_min_v = 1000"]
    assert lines[-4:] == ["print vce_max_v", "print vcb_min_v", "print vcb_lower_min_v", "print lobuf_vcb_min_v"]


def test_lower_quad_gets_its_own_figure():
    found = probes.kinds("xrx.xmix.xcore.xchi.xql1a1", "rusqa_core", "ce", "lo")
    assert found == ["vce", "vcbq"]
    assert probes.kinds("xrx.xmix.xcore.xchi.xqu1a1", "rusqa_core", "if", "lo") == ["vce", "vcbu"]
    assert probes.kinds("xrx.xmix.xlol.xqp1", "rusqa_lobuf", "c", "b") == ["vce", "vcbl"]
    assert probes.kinds("xrx.xmix.xref.xq1", "rusqa_ref", "b", "b") == ["vce"]


def test_voltage_to_ground():
    assert probes.voltage("a", "0") == "v(a)"
    assert probes.voltage("0", "b") == "-v(b)"


def test_unknown_top_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.hbts(netlist.read_subcircuits([CASE]), "nosuch", "")
