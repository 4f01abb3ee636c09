# ------------------------------------------------------------------------------
# test_post.py   Bench figures read from run folders
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rusqa import measure, post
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


def write_columns(path, time, traces):
    data = np.column_stack([column for trace in traces for column in (time, trace)])
    np.savetxt(path, data)


def mixer_traces(swap=False, offsets=(0.0, 0.0)):
    time = np.arange(1.5e-9, 4e-9 + 1e-16, 0.1e-12)
    angle = 2 * math.pi * measure.IF_HZ * time
    lo = 2 * math.pi * measure.LO_HZ * time
    strong = 2 * measure.RF_PEAK_V * np.cos(angle + math.radians(40)) + offsets[0]
    weak = measure.RF_PEAK_V * np.cos(angle + math.radians(-53)) + offsets[1]
    flat = np.ones_like(time)
    drops = [0.5 * flat, 0.45 * flat, 0.52 * flat, 0.49 * flat]
    channels = [weak, strong] if swap else [strong, weak]
    return time, channels + [0.8 * np.cos(lo), 0.76 * np.sin(lo), -0.02 * flat, -0.01 * flat,
                             3.3 * flat, 1.3 * flat] + (drops[::-1] if swap else drops)


def assert_channel_gains(figures, swap):
    """The strong channel reads 6 dB and the weak one 0 dB, whichever carries which."""
    strong, weak = ("cg_q_db", "cg_i_db") if swap else ("cg_i_db", "cg_q_db")
    assert figures[strong] == pytest.approx(6.0206, abs=0.01)
    assert figures[weak] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_mixer_known_answers(tmp_path, swap):
    time, traces = mixer_traces(swap)
    write_columns(tmp_path / "mixer.txt", time, traces)
    write_log(tmp_path, "lo_hz = 7.8e+10\npin_dbm = -40\n")
    figures = post.mixer(tmp_path)
    assert_channel_gains(figures, swap)
    assert figures["gain_imbalance_db"] == pytest.approx(6.0206, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(79.0, rel=1e-6)
    assert figures["load_drop_min_v"] == pytest.approx(0.45, rel=1e-9)
    assert figures["lo_swing_lower_v"] == pytest.approx(0.4, rel=1e-3)
    assert figures["lo_swing_upper_v"] == pytest.approx(0.38, rel=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_mixer_nominal_offset_worse_channel(tmp_path, swap):
    time, traces = mixer_traces(swap, offsets=(2.5e-3, -5.8e-3))
    write_columns(tmp_path / "mixer.txt", time, traces)
    write_log(tmp_path, "lo_hz = 7.8e+10\npin_dbm = -40\n")
    figures = post.mixer(tmp_path)
    assert figures["offset_nominal_mv"] == pytest.approx(5.8, abs=0.02)
    assert figures["cg_i_db" if not swap else "cg_q_db"] == pytest.approx(6.0206, abs=0.01)


def test_mixer_nominal_offset_zero_and_single_channel(tmp_path):
    time, traces = mixer_traces()
    write_columns(tmp_path / "mixer.txt", time, traces)
    write_log(tmp_path, "lo_hz = 7.8e+10\npin_dbm = -40\n")
    assert post.mixer(tmp_path)["offset_nominal_mv"] == pytest.approx(0.0, abs=0.02)
    time, traces = mixer_traces(offsets=(0.0, 1.2e-3))
    write_columns(tmp_path / "mixer.txt", time, traces)
    assert post.mixer(tmp_path)["offset_nominal_mv"] == pytest.approx(1.2, abs=0.02)


def test_mixer_garbled_waveform_fails(tmp_path):
    write_log(tmp_path, "lo_hz = 7.8e+10\npin_dbm = -40\n")
    (tmp_path / "mixer.txt").write_text("1e-9 " + " ".join(["0.1"] * 23) + "\n2e-9 nan" + " 0.1" * 22 + "\n")
    with pytest.raises(MeasureError):
        post.mixer(tmp_path)
    (tmp_path / "mixer.txt").unlink()
    with pytest.raises(MeasureError):
        post.mixer(tmp_path)


def test_mixer_gain_follows_input_power(tmp_path):
    time, traces = mixer_traces()
    write_columns(tmp_path / "mixer.txt", time, traces)
    write_log(tmp_path, "lo_hz = 7.8e+10\npin_dbm = -20\n")
    figures = post.mixer(tmp_path)
    assert figures["cg_i_db"] == pytest.approx(6.0206 - 20, abs=0.01)
    assert figures["cg_q_db"] == pytest.approx(-20.0, abs=0.01)


def test_mixer_missing_input_power_fails(tmp_path):
    time, traces = mixer_traces()
    write_columns(tmp_path / "mixer.txt", time, traces)
    write_log(tmp_path, "lo_hz = 7.8e+10\n")
    with pytest.raises(MeasureError):
        post.mixer(tmp_path)


def test_mixer_short_run_fails(tmp_path):
    write_log(tmp_path, "lo_hz = 7.8e+10\npin_dbm = -40\n")
    time, traces = mixer_traces()
    keep = time < 3e-9
    write_columns(tmp_path / "mixer.txt", time[keep], [trace[keep] for trace in traces])
    with pytest.raises(MeasureError):
        post.mixer(tmp_path)


def test_mixer_missing_lo_frequency_fails(tmp_path):
    time, traces = mixer_traces()
    write_columns(tmp_path / "mixer.txt", time, traces)
    write_log(tmp_path, "vce_max_v = 1.3\n")
    with pytest.raises(MeasureError):
        post.mixer(tmp_path)


def test_mixer_missing_column_fails(tmp_path):
    write_log(tmp_path, "lo_hz = 7.8e+10\npin_dbm = -40\n")
    time, traces = mixer_traces()
    write_columns(tmp_path / "mixer.txt", time, traces[:-1])
    with pytest.raises(MeasureError):
        post.mixer(tmp_path)


def startup_log(on, late):
    lines = [f"on_{block} = {value}" for block, value in zip(post.STARTUP_BLOCKS, on)]
    lines += [f"late_{block}           =  {value}" for block, value in zip(post.STARTUP_BLOCKS, late)]
    return "\n".join(lines) + "\n"


def test_startup_worst_block_both_orders(tmp_path):
    on = [0.9, 0.9, 0.2, 0.2, 0.3, 0.3]
    write_log(tmp_path, startup_log(on, [0.9, 0.855, 0.2, 0.2, 0.3, 0.33]))
    assert post.startup(tmp_path)["settle_error_pct"] == pytest.approx(10.0)
    write_log(tmp_path, startup_log(on, [0.9, 0.9, 0.2, 0.2, 0.33, 0.3]))
    assert post.startup(tmp_path)["settle_error_pct"] == pytest.approx(10.0)
    write_log(tmp_path, startup_log(on, [0.225] + [0.9, 0.2, 0.2, 0.3, 0.3]))
    assert post.startup(tmp_path)["settle_error_pct"] == pytest.approx(75.0)


def test_startup_dead_operating_point_fails_the_row(tmp_path):
    write_log(tmp_path, startup_log([0.9, 0.9, 0.0, 0.2, 0.3, 0.3], [0.9, 0.9, 0.0, 0.2, 0.3, 0.3]))
    assert post.startup(tmp_path)["settle_error_pct"] == 100.0


def test_startup_missing_block_fails(tmp_path):
    write_log(tmp_path, startup_log([0.9] * 6, [0.9] * 5))
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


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
Cw0 lol_p cgi_p 2.0f
Cw1 cgi_p lol_n 1.5e-15
Cw2 lol_p cgi_p 0.5f
Cw3 cei_p lou_p
+ 3f
Cw4 lou_n cei_p 1f
Cw5 lol_p gnd 10f
Cw6 lou_p gnd 4f
.ends rusqa_core
"""


def write_cells(folder, text, swings=(0.2, 0.21)):
    (folder / "cells.spice").write_text(text)
    time = np.arange(1.2e-9, 2.87e-9 + 1e-16, 0.5e-12)
    lo = 2 * math.pi * measure.LO_HZ * time
    write_columns(folder / "core_lo.txt", time, [2 * swings[0] * np.cos(lo), 2 * swings[1] * np.sin(lo)])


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


@pytest.mark.parametrize("swings", [(0.2, 0.23), (0.23, 0.2)])
def test_core_lo_swing_known_answer(tmp_path, swings):
    write_cells(tmp_path, CORE_NETLIST, swings)
    figures = post.core(tmp_path)
    # the bench's 0.5 ps step reads the 78 GHz fundamental 0.5 % low
    assert figures["lo_swing_lower_v"] == pytest.approx(swings[0], rel=1e-2)
    assert figures["lo_swing_upper_v"] == pytest.approx(swings[1], rel=1e-2)


def test_core_missing_lo_waveform_fails(tmp_path):
    write_cells(tmp_path, CORE_NETLIST)
    (tmp_path / "core_lo.txt").unlink()
    with pytest.raises(MeasureError):
        post.core(tmp_path)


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


# ------------------------------------------------------------------------------
# IF window check
# ------------------------------------------------------------------------------

def window_traces(settling=0.0, stop=8e-9):
    """I and Q of 2 and 1 times the RF reference, Q lagging by 93 degrees, with a decaying step on I."""
    time = np.arange(0.0, stop + 1e-16, 0.2e-12)
    angle = 2 * math.pi * measure.IF_HZ * time
    tail = settling * np.exp(-time / 0.4e-9)
    strong = 2 * measure.RF_PEAK_V * np.cos(angle + math.radians(40)) + tail + 1e-3
    weak = measure.RF_PEAK_V * np.cos(angle + math.radians(40 - 93))
    return time, [strong, weak]


def test_window_settled_run_agrees(tmp_path):
    time, traces = window_traces()
    write_columns(tmp_path / "window.txt", time, traces)
    write_log(tmp_path, "lo_hz = 7.8e+10\n")
    figures = post.window_check(tmp_path)
    for tag in ("short", "agree", "drift", "whole"):
        assert figures[f"{tag}_cg_i_db"] == pytest.approx(6.0206, abs=0.01)
        assert figures[f"{tag}_cg_q_db"] == pytest.approx(0.0, abs=0.01)
        assert figures[f"{tag}_gain_imbalance_db"] == pytest.approx(6.0206, abs=0.01)
        assert figures[f"{tag}_phase_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert figures["window_worst_ratio"] < 0.2


def test_window_settling_step_shows_in_short_reading(tmp_path):
    time, traces = window_traces(settling=0.05)
    write_columns(tmp_path / "window.txt", time, traces)
    write_log(tmp_path, "lo_hz = 7.8e+10\n")
    figures = post.window_check(tmp_path)
    assert figures["whole_cg_i_db"] == pytest.approx(6.0206, abs=0.01)
    assert abs(figures["short_shift_cg_i_db"]) > 0.1
    assert figures["window_worst_ratio"] > 1
    assert abs(figures["agree_shift_cg_i_db"]) > abs(figures["short_shift_cg_i_db"])


def test_window_short_run_or_missing_file_fails(tmp_path):
    time, traces = window_traces(stop=6e-9)
    write_columns(tmp_path / "window.txt", time, traces)
    write_log(tmp_path, "lo_hz = 7.8e+10\n")
    with pytest.raises(MeasureError):
        post.window_check(tmp_path)
    time, traces = window_traces()
    write_columns(tmp_path / "window.txt", time, traces)
    write_log(tmp_path, "lo_hz = failed\n")
    with pytest.raises(MeasureError):
        post.window_check(tmp_path)
    (tmp_path / "window.txt").unlink()
    with pytest.raises(MeasureError):
        post.window_check(tmp_path)


# ------------------------------------------------------------------------------
# Core alone
# ------------------------------------------------------------------------------

def corealone_traces(swap=False):
    time, traces = mixer_traces(swap)
    return time, traces[:4]


@pytest.mark.parametrize("swap", [False, True])
def test_corealone_known_answers(tmp_path, swap):
    time, traces = corealone_traces(swap)
    write_columns(tmp_path / "corealone.txt", time, traces)
    write_log(tmp_path, "lo_hz = 7.8e+10\n")
    figures = post.corealone(tmp_path)
    assert_channel_gains(figures, swap)
    assert figures["lo_swing_lower_v"] == pytest.approx(0.4, rel=1e-3)
    assert figures["lo_swing_upper_v"] == pytest.approx(0.38, rel=1e-3)


def test_corealone_missing_input_fails(tmp_path):
    time, traces = corealone_traces()
    write_columns(tmp_path / "corealone.txt", time, traces)
    with pytest.raises(MeasureError):
        post.corealone(tmp_path)
    write_log(tmp_path, "lo_hz = 7.8e+10\n")
    write_columns(tmp_path / "corealone.txt", time, traces[:3])
    with pytest.raises(MeasureError):
        post.corealone(tmp_path)
