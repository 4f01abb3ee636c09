# ------------------------------------------------------------------------------
# test_measure.py   Known answers for the mixer measurements
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rusqa import measure
from rusqa.measure import MeasureError

IF = measure.IF_HZ


def trace(amplitude, degrees, stop=8e-9, step=0.37e-12, extra=0.0):
    time = np.arange(0, stop + step / 2, step)
    time = np.unique(np.concatenate([time, [stop]]))
    value = amplitude * np.cos(2 * math.pi * IF * time + math.radians(degrees))
    value += extra * np.cos(2 * math.pi * 3 * IF * time) + 0.5
    return time, value


# ------------------------------------------------------------------------------
# Phasor
# ------------------------------------------------------------------------------

def test_phasor_amplitude_and_phase():
    time, value = trace(3e-3, 40, extra=1e-3)
    result = measure.phasor(time, value, IF, 8e-9)
    assert abs(result) == pytest.approx(3e-3, rel=1e-3)
    assert math.degrees(np.angle(result)) == pytest.approx(40, abs=0.1)


def test_phasor_sign_of_phase():
    time, value = trace(1e-3, -70)
    assert math.degrees(np.angle(measure.phasor(time, value, IF, 8e-9))) == pytest.approx(-70, abs=0.1)


def test_phasor_window_outside_run_fails():
    time, value = trace(1e-3, 0, stop=4e-9)
    with pytest.raises(MeasureError):
        measure.phasor(time, value, IF, 8e-9)


def test_phasor_nan_fails():
    time, value = trace(1e-3, 0)
    value[10] = float("nan")
    with pytest.raises(MeasureError):
        measure.phasor(time, value, IF, 8e-9)


# ------------------------------------------------------------------------------
# Fitted phasor
# ------------------------------------------------------------------------------

def lo_ripple(time, size):
    return size * np.cos(2 * math.pi * measure.LO_HZ * 2 * time + 0.3)


def test_fitted_phasor_half_period_known_answer():
    time, value = trace(3e-3, 40, stop=4e-9, step=0.2e-12)
    value = value + lo_ripple(time, 5e-3)
    result = measure.fitted_phasor(time, value, IF, 1.5e-9, 4e-9)
    assert abs(result) == pytest.approx(3e-3, rel=2e-3)
    assert math.degrees(np.angle(result)) == pytest.approx(40, abs=0.2)


def test_fitted_phasor_sign_of_phase():
    time, value = trace(1e-3, -70, stop=4e-9)
    result = measure.fitted_phasor(time, value, IF, 1.5e-9, 4e-9)
    assert math.degrees(np.angle(result)) == pytest.approx(-70, abs=0.2)
    assert abs(result) == pytest.approx(1e-3, rel=2e-3)


def test_fitted_phasor_agrees_with_full_period():
    time, value = trace(2e-3, 15, extra=0.4e-3)
    full = measure.phasor(time, value, IF, 8e-9)
    fitted = measure.fitted_phasor(time, value, IF, 3e-9, 8e-9)
    assert abs(fitted - full) < 1e-6


def test_fitted_terms_offset_and_sign():
    time, value = trace(3e-3, 40, stop=4e-9, step=0.2e-12)
    offset, result = measure.fitted_terms(time, value - 0.5 - 4e-3, IF, 1.2e-9, 1.2e-9 + 130 / measure.LO_HZ)
    assert offset == pytest.approx(-4e-3, abs=2e-5)
    assert abs(result) == pytest.approx(3e-3, rel=2e-3)


def test_fitted_terms_drift_removes_a_ramp():
    time, value = trace(3e-3, 40, stop=4e-9, step=0.2e-12)
    ramp = 2e-3 * (time - 2e-9) / 1e-9
    start, stop = 1.2e-9, 1.2e-9 + 130 / measure.LO_HZ
    offset, result = measure.fitted_terms(time, value + ramp, IF, start, stop, drift=True)
    assert abs(result) == pytest.approx(3e-3, rel=2e-3)
    assert math.degrees(np.angle(result)) == pytest.approx(40, abs=0.2)
    assert offset == pytest.approx(0.5 + 2e-3 * ((start + stop) / 2 - 2e-9) / 1e-9, abs=2e-5)
    _, plain = measure.fitted_terms(time, value + ramp, IF, start, stop)
    assert abs(abs(plain) - 3e-3) > 1e-4


def test_fitted_phasor_bad_input_fails():
    time, value = trace(1e-3, 0, stop=4e-9)
    with pytest.raises(MeasureError):
        measure.fitted_phasor(time, value, IF, 1.5e-9, 5e-9)
    with pytest.raises(MeasureError):
        measure.fitted_phasor(time, value, IF, 3e-9, 2e-9)
    value[5] = float("nan")
    with pytest.raises(MeasureError):
        measure.fitted_phasor(time, value, IF, 1.5e-9, 4e-9)


# ------------------------------------------------------------------------------
# Gain, I/Q errors, rejection
# ------------------------------------------------------------------------------

def test_gain_known_answer():
    assert measure.gain_db(2 * measure.RF_PEAK_V) == pytest.approx(6.0206, abs=1e-3)
    assert measure.gain_db(0.5 * measure.RF_PEAK_V) == pytest.approx(-6.0206, abs=1e-3)


def test_gain_zero_fails():
    with pytest.raises(MeasureError):
        measure.gain_db(0)


def test_iq_errors_both_orders():
    i = 1.2 * np.exp(1j * math.radians(10))
    q = 1.0 * np.exp(1j * math.radians(10 - 93))
    for first, second in ((i, q), (q, i)):
        imbalance, error = measure.iq_errors(first, second)
        assert imbalance == pytest.approx(20 * math.log10(1.2), abs=1e-6)
        assert error == pytest.approx(3, abs=1e-6)


def test_iq_error_under_90():
    imbalance, error = measure.iq_errors(1.0, 1.0 * np.exp(-1j * math.radians(86)))
    assert imbalance == pytest.approx(0, abs=1e-9)
    assert error == pytest.approx(4, abs=1e-6)


def test_rejection_picks_worse_channel_in_both_orders():
    quadrature = (1.0, 1.0)
    assert measure.rejection_db(quadrature, (0.1, 0.01)) == pytest.approx(20, abs=1e-6)
    assert measure.rejection_db(quadrature, (0.01, 0.1)) == pytest.approx(20, abs=1e-6)


def test_rejection_needs_two_channels():
    with pytest.raises(MeasureError):
        measure.rejection_db((1.0,), (0.1,))


def test_worst_magnitude_both_orders():
    assert measure.worst_magnitude([-7.0, 3.0]) == 7.0
    assert measure.worst_magnitude([3.0, -7.0]) == 7.0
    with pytest.raises(MeasureError):
        measure.worst_magnitude([])


def test_read_columns_garbled(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 0 2\n1e-12 x 1e-12 3\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, 2)
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "missing.txt", 1)


# ------------------------------------------------------------------------------
# Static switching curve
# ------------------------------------------------------------------------------

def test_static_rejection_linear_curve_is_zero_db():
    drive = np.linspace(-1, 1, 201)
    assert measure.static_rejection_db(drive, 3 * drive, 0.2) == pytest.approx(0, abs=1e-6)


def test_static_rejection_hard_switch_is_deep():
    drive = np.linspace(-1, 1, 2001)
    output = np.tanh(drive / 0.002)
    assert measure.static_rejection_db(drive, output, 0.5) > 40


def test_static_rejection_known_tanh_and_sign():
    drive = np.linspace(-1, 1, 4001)
    output = np.tanh(drive / 0.1)
    value = measure.static_rejection_db(drive, output, 0.4)
    # reference: brute-force products on a finer time grid
    time = np.linspace(0, 2 * math.pi, 200001)[:-1]
    low = np.tanh(0.4 * np.sin(time) / 0.1)
    quadrature = abs(np.mean(low * np.tanh(0.4 * np.sin(time - math.pi / 2) / 0.1) * np.exp(-2j * time)))
    inphase = abs(np.mean(low * low * np.exp(-2j * time)))
    assert value == pytest.approx(20 * math.log10(quadrature / inphase), abs=0.05)
    assert measure.static_rejection_db(drive, -output, 0.4) == pytest.approx(value, abs=1e-9)
    assert 5 < value < 40


def test_static_rejection_bad_input_fails():
    drive = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(MeasureError):
        measure.static_rejection_db(drive, drive, 0.4)
    with pytest.raises(MeasureError):
        measure.static_rejection_db(drive[::-1], drive, 0.2)
    with pytest.raises(MeasureError):
        measure.static_rejection_db(drive, np.ones_like(drive), 0.2)
