# ------------------------------------------------------------------------------
# test_wiring.py   Core wiring capacitance by net group
# ------------------------------------------------------------------------------

import pytest

from rusqa import wiring
from rusqa.measure import MeasureError

NETLIST = """\
.subckt rusqa_core vdd gnd lol_p lol_n cei_p ifi_p
Cw0 cei_p xchi_cg_p 2f
Cw1 xchi_cg_p gnd 5f
Cw2 xchi_cg_p lol_n 1f
Cw3 net_4_5 xchq_cg_n 0.5f
Cw4 lol_p ifi_p 3f
Cw5 lol_p vdd 4f
Cw6 xchi_em igm_i 0.7f
Cw7 net_1_2 gnd 0.1f
.ends rusqa_core
"""


def write(tmp_path, text=NETLIST):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return path


def test_schematic_node_names():
    assert wiring.schematic_node("xchi_cg_p") == "xcore.xchi.cg_p"
    assert wiring.schematic_node("xchq_eg_n") == "xcore.xchq.eg_n"
    assert wiring.schematic_node("ifq_n") == "ldq_n"
    assert wiring.schematic_node("gnd") == "0"
    assert wiring.schematic_node("net_n7_5_4_5") == "0"
    assert wiring.schematic_node("cgi_p") == "cgi_p"


def test_cg_group_known_cards(tmp_path):
    pairs = wiring.wiring(write(tmp_path))
    cards, total = wiring.group_cards(pairs, "cg")
    assert total == pytest.approx(8.5)
    assert "0 xcore.xchi.cg_p {wire_cg*5f}" in " ".join(cards)
    assert "cei_p xcore.xchi.cg_p {wire_cg*2f}" in " ".join(cards)
    assert "{wire_cg*0.5f}" in " ".join(cards)
    assert len(cards) == 4


def test_lo_group_reaches_load_and_rail(tmp_path):
    cards, total = wiring.group_cards(wiring.wiring(write(tmp_path)), "lo")
    assert total == pytest.approx(8.0)
    text = " ".join(cards)
    assert "ldi_p lol_p {wire_lo*3f}" in text
    assert "lol_p vdd {wire_lo*4f}" in text


def test_rest_group_skips_every_named_group(tmp_path):
    cards, total = wiring.group_cards(wiring.wiring(write(tmp_path)), "rest")
    assert total == pytest.approx(0.7)
    assert cards == ["cw_rest_0 igm_i xcore.xchi.em {wire_rest*0.7f}"]


def test_all_group_counts_each_capacitance_once(tmp_path):
    pairs = wiring.wiring(write(tmp_path))
    cards, total = wiring.group_cards(pairs, "all")
    assert total == pytest.approx(2 + 5 + 1 + 0.5 + 3 + 4 + 0.7)
    assert len(cards) == 7
    parts = sum(wiring.group_cards(pairs, group)[1] for group in ("ce", "cg", "lo", "ld", "rest"))
    assert parts == pytest.approx(total + 2 + 1 + 3)


def test_empty_or_unknown_group_fails(tmp_path):
    pairs = wiring.wiring(write(tmp_path))
    with pytest.raises(MeasureError):
        wiring.group_cards(pairs, "rf")
    with pytest.raises(MeasureError):
        wiring.group_cards({("gnd", "vdd"): 1.0}, "ce")


def test_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        wiring.include(tmp_path / "missing.spice")
    with pytest.raises(MeasureError):
        wiring.include(write(tmp_path, NETLIST.replace("2f", "2x")))
    assert wiring.main(["wiring", str(tmp_path / "missing.spice")]) == 1
