# ------------------------------------------------------------------------------
# test_sweep.py   Phase-sweep null and shape, signoff sim lines
# ------------------------------------------------------------------------------

import math

import pytest

from rusqa import sweep


def v_shape(null, floor_db=-40.0, phases=(-6, -4, -2, 0, 2, 4, 6)):
    floor = 10 ** (floor_db / 20)
    return [(p, 20 * math.log10(abs(math.sin(math.radians(2 * (p - null)))) + floor)) for p in phases]


@pytest.mark.parametrize("null", [1.3, -1.3, 0.0, 3.1])
def test_null_known_answer_and_sign(null):
    assert sweep.null_degrees(v_shape(null, floor_db=-80)) == pytest.approx(null, abs=0.25)


def test_null_at_edge_fails():
    with pytest.raises(sweep.SweepError):
        sweep.null_degrees(v_shape(7.5))


def test_null_needs_three_points():
    with pytest.raises(sweep.SweepError):
        sweep.null_degrees([(0, -20.0), (2, -18.0)])


def shape(offset):
    return [(p, 5 * abs(math.sin(math.radians(p - offset))), 5 * abs(math.sin(math.radians(p - offset)))) for p in range(0, 361, 30)]


def test_shape_good_and_shifted():
    assert sweep.shape_errors(shape(0)) == []
    assert sweep.shape_errors(shape(60))


def test_run_folder_needs_exactly_one_run(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.run_folder(tmp_path)
    for name in ("tt_lo_phase_30", "tt_lo_phase_60"):
        (tmp_path / "spec" / "phase" / name).mkdir(parents=True)
        (tmp_path / "spec" / "phase" / name / "phase.txt").write_text("0 0 0 0\n")
    with pytest.raises(sweep.SweepError):
        sweep.run_folder(tmp_path)
