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
