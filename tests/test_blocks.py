# ------------------------------------------------------------------------------
# test_blocks.py   Known answers for the model's block-run measurements
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rusqa import blocks
from rusqa.measure import MeasureError

F_LO = 78e9


# ------------------------------------------------------------------------------
# Periods and harmonics
# ------------------------------------------------------------------------------

def test_last_period_keeps_the_lo_phase():
    time = np.arange(0, 12.2 / F_LO, 0.17e-12)
    wave = 0.3 * np.sin(2 * math.pi * F_LO * time + 0.4)
    samples = blocks.last_period(time, wave, F_LO, 256)
    expected = 0.3 * np.sin(2 * math.pi * np.arange(256) / 256 + 0.4)
    assert np.max(np.abs(samples - expected)) < 2e-3


def test_fundamental_amplitude():
    phase = 2 * math.pi * np.arange(512) / 512
    assert blocks.fundamental(0.37 * np.cos(phase) + 0.1 * np.cos(3 * phase) + 0.2) == pytest.approx(0.37, rel=1e-9)


def test_last_period_of_a_short_run_fails():
    time = np.linspace(0, 0.5 / F_LO, 50)
    with pytest.raises(MeasureError):
        blocks.last_period(time, np.zeros_like(time), F_LO, 64)


def test_last_period_with_nan_fails():
    time = np.linspace(0, 3 / F_LO, 300)
    wave = np.zeros_like(time)
    wave[-5] = np.nan
    with pytest.raises(MeasureError):
        blocks.last_period(time, wave, F_LO, 64)


# ------------------------------------------------------------------------------
# Switching curves
# ------------------------------------------------------------------------------

def test_switching_curve_is_scaled_to_full_switching():
    bases = np.linspace(-0.8, 0.8, 161)
    output = -2.5e-3 * np.tanh(bases / 0.026)
    volts, curve = blocks.switching_curve(bases, output, 0.3)
    assert np.interp(0.3, volts, curve) == pytest.approx(1.0, abs=1e-6)
    assert np.interp(-0.3, volts, curve) == pytest.approx(-1.0, abs=1e-6)
    assert np.interp(0.03, volts, curve) == pytest.approx(math.tanh(0.03 / 0.026), abs=1e-6)


def test_switching_along_an_lo():
    bases = np.linspace(-0.8, 0.8, 161)
    curve = (bases, np.clip(bases / 0.1, -1, 1))
    lo = np.array([0.0, 0.05, 0.5, -0.02, -0.6])
    assert np.allclose(blocks.along(curve, lo), [0.0, 0.5, 1.0, -0.2, -1.0])


def test_switching_along_an_lo_beyond_the_sweep_fails():
    bases = np.linspace(-0.5, 0.5, 101)
    with pytest.raises(MeasureError):
        blocks.along((bases, bases), np.array([0.2, 0.63]))


def test_switching_curve_short_of_full_fails():
    bases = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(MeasureError):
        blocks.switching_curve(bases, bases, 0.3)


def test_switching_curve_of_a_dead_quad_fails():
    bases = np.linspace(-0.8, 0.8, 161)
    with pytest.raises(MeasureError):
        blocks.switching_curve(bases, np.zeros_like(bases), 0.3)


# ------------------------------------------------------------------------------
# Transfers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pole", [81e9, 161e9])
def test_pole_from_the_lag(pole):
    freq = 78.2e9
    assert blocks.pole_hz(1 / (1 + 1j * freq / pole), freq) == pytest.approx(pole, rel=1e-9)


def test_pole_of_a_lead_fails():
    with pytest.raises(MeasureError):
        blocks.pole_hz(1 / (1 - 0.5j), 78.2e9)


def test_load_curve_of_a_clipping_load():
    inputs = np.linspace(-0.4, 0.4, 81)
    current = 0.02 * inputs
    swing = np.clip(-200 * current, -1.0, 1.0)
    ideal, actual = blocks.load_curve(inputs, current, swing)
    assert np.all(np.diff(ideal) > 0)
    assert np.interp(0.5, ideal, actual) == pytest.approx(0.5, abs=1e-9)
    assert np.interp(1.5, ideal, actual) == pytest.approx(1.0, abs=1e-9)
    assert np.interp(-1.5, ideal, actual) == pytest.approx(-1.0, abs=1e-9)


def test_load_curve_of_a_folding_current_fails():
    inputs = np.linspace(-0.4, 0.4, 81)
    current = np.sin(inputs * 10)
    with pytest.raises(MeasureError):
        blocks.load_curve(inputs, current, current)


def test_slope_needs_a_sweep_through_zero():
    with pytest.raises(MeasureError):
        blocks.slope_at_zero(np.linspace(0.1, 0.4, 4), np.linspace(0.1, 0.4, 4))


@pytest.mark.parametrize("pole, delay", [(133e9, 0.49e-12), (80e9, 0.0), (40e9, 1.5e-12)])
def test_pole_and_delay_of_a_transfer(pole, delay):
    freq = 78.2e9
    transfer = np.exp(-2j * math.pi * freq * delay) / (1 + 1j * freq / pole)
    found = blocks.pole_and_delay(transfer, freq)
    assert found[0] == pytest.approx(pole, rel=1e-9)
    assert found[1] == pytest.approx(delay, abs=1e-18)


def test_pole_and_delay_of_a_gain_fails():
    with pytest.raises(MeasureError):
        blocks.pole_and_delay(1.2 * np.exp(-0.3j), 78.2e9)


def test_pole_and_delay_of_a_lead_fails():
    with pytest.raises(MeasureError):
        blocks.pole_and_delay(0.8 * np.exp(0.1j), 78.2e9)
