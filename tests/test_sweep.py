# ------------------------------------------------------------------------------
# test_sweep.py   Phase-sweep null and shape, signoff sim lines
# ------------------------------------------------------------------------------

import math

import pytest

from rusqa import report, sweep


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


def test_report_parses_signoff_lines():
    text = "phase tt lo_phase=30.0: cg_i_db=4.5, cg_q_db=-1e-3\nphase tt lo_phase=0.0: cg_i_db=-20, cg_q_db=-21.5\nNot a sign-off.\n"
    runs = report.parse(text, "phase")
    assert [c["lo_phase"] for _, c, _ in runs] == [30.0, 0.0]
    assert report.figure(runs, "cg_q_db") == [-1e-3, -21.5]


def test_report_missing_figure_and_no_runs_fail():
    runs = report.parse("mixer tt: cg_i_db=4.5\n", "mixer")
    with pytest.raises(report.ReportError):
        report.figure(runs, "cg_q_db")
    with pytest.raises(report.ReportError):
        report.parse("mixer tt failed: ngspice error\n", "mixer")


def test_make_typ_reads_the_plain_run(capsys, monkeypatch):
    import io
    text = "mixer tt temp=-40 vdd=3.135: cg_i_db=5.0, cg_q_db=4.9\nmixer tt: cg_i_db=6.6, cg_q_db=6.5\n"
    monkeypatch.setattr("sys.stdin", io.StringIO(text))
    assert report.main(["report"]) == 0
    assert "I 6.60 dB, Q 6.50 dB" in capsys.readouterr().out
    monkeypatch.setattr("sys.stdin", io.StringIO("mixer tt failed\n"))
    assert report.main(["report"]) == 1
