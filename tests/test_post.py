# ------------------------------------------------------------------------------
# test_post.py   Bench figures read from run folders
# ------------------------------------------------------------------------------

import pytest

from rusqa import post
from rusqa.measure import MeasureError


def write_log(folder, text):
    (folder / "run.log").write_text(text)


def test_offset_worst_channel_both_orders(tmp_path):
    write_log(tmp_path, "vos_i               =  -4.000000e-03 from= 2e-09 to= 3e-09\nvos_q = 1.5e-3\n")
    assert post.offset(tmp_path)["vos_mv"] == pytest.approx(4.0)
    write_log(tmp_path, "vos_i = 1.5e-3\nvos_q               =  -4.000000e-03 from= 2e-09 to= 3e-09\n")
    assert post.offset(tmp_path)["vos_mv"] == pytest.approx(4.0)


def test_offset_missing_channel_fails(tmp_path):
    write_log(tmp_path, "vos_i = 1.5e-3\n")
    with pytest.raises(MeasureError):
        post.offset(tmp_path)


def test_offset_garbled_value_fails(tmp_path):
    write_log(tmp_path, "vos_i = 1.5e-3\nvos_q = failed\n")
    with pytest.raises(MeasureError):
        post.offset(tmp_path)


def test_offset_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.offset(tmp_path)


def test_stress_picks_extremes_in_both_orders():
    values = {"vce_0": 1.2, "vce_1": 1.45, "vcbu_0": -0.1, "vcbu_1": -0.25, "vcbl_0": 0.2}
    figures = post.stress(values, {"vce": 2, "vcbu": 2, "vcbl": 1})
    assert figures == {"vce_max_v": 1.45, "vcb_min_v": -0.25, "lobuf_vcb_min_v": 0.2}
    values = {"vce_0": 1.45, "vce_1": 1.2, "vcbu_0": -0.25, "vcbu_1": -0.1, "vcbl_0": 0.2}
    assert post.stress(values, {"vce": 2, "vcbu": 2, "vcbl": 1})["vce_max_v"] == 1.45


def test_stress_missing_probe_fails():
    values = {"vce_0": 1.2, "vcbu_0": -0.1, "vcbl_0": 0.2}
    with pytest.raises(MeasureError):
        post.stress(values, {"vce": 2, "vcbu": 1, "vcbl": 1})


def test_unknown_kind_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "nokind"]) == 1


# ------------------------------------------------------------------------------
# Core wiring capacitance
# ------------------------------------------------------------------------------

CORE_NETLIST = """\
* cells
.subckt other a b
C9 lol_p cei_p 1p
.ends other
.subckt rusqa_core vdd gnd lol_p lol_n lou_p lou_n cei_p cei_n
Cw0 lol_p xchi_cg_p 2.0f
Cw1 xchi_cg_p lol_n 1.5e-15
Cw2 lol_p xchi_cg_p 0.5f
Cw3 cei_p lou_p
+ 3f
Cw4 lou_n cei_p 1f
Cw5 lol_p gnd 10f
Cw6 lou_p gnd 4f
.ends rusqa_core
"""


def write_cells(folder, text):
    (folder / "cells.spice").write_text(text)


def test_core_capacitance_known_pairs(tmp_path):
    write_cells(tmp_path, CORE_NETLIST)
    figures = post.core(tmp_path)
    assert figures["c_lol_p_cgi_p_ff"] == pytest.approx(2.5)
    assert figures["c_lol_n_cgi_p_ff"] == pytest.approx(1.5)
    assert figures["c_lou_p_cei_p_ff"] == pytest.approx(3.0)
    assert figures["c_lol_p_cei_p_ff"] == 0.0
    assert figures["c_lol_p_total_ff"] == pytest.approx(12.5)
    assert figures["c_lou_p_total_ff"] == pytest.approx(7.0)
    assert figures["lo_level_difference_max_ff"] == pytest.approx(5.5)


def test_core_imbalance_worst_in_both_orders(tmp_path):
    write_cells(tmp_path, CORE_NETLIST)
    assert post.core(tmp_path)["lo_pn_imbalance_max_ff"] == pytest.approx(2.0)
    swapped = CORE_NETLIST.replace("lou_p", "lou_x").replace("lou_n", "lou_p").replace("lou_x", "lou_n")
    write_cells(tmp_path, swapped)
    assert post.core(tmp_path)["lo_pn_imbalance_max_ff"] == pytest.approx(2.0)


def test_core_garbled_capacitor_fails(tmp_path):
    write_cells(tmp_path, CORE_NETLIST.replace("1.5e-15", "1.5x"))
    with pytest.raises(MeasureError):
        post.core(tmp_path)


def test_core_missing_cell_or_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.core(tmp_path)
    write_cells(tmp_path, CORE_NETLIST.replace("rusqa_core", "rusqa_other"))
    with pytest.raises(MeasureError):
        post.core(tmp_path)
