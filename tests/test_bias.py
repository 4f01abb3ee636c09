# ------------------------------------------------------------------------------
# test_bias.py   Known answers for the reference's figures
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from rusqa.bias import gain_margin_db, settle_error_pct  # noqa: E402


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("late, on", [
    ([1.05e-3, 0.4e-3], [1e-3, 0.5e-3]),
    ([0.4e-3, 1.05e-3], [0.5e-3, 1e-3]),
])
def test_settle_picks_worst_either_order(late, on):
    # errors of 5 % and 20 %
    assert settle_error_pct(late, on) == pytest.approx(20, abs=1e-9)


def test_settle_counts_low_and_high_alike():
    assert settle_error_pct([0.95, 1.2, 1.0], [1.0, 1.0, 1.0]) == pytest.approx(20, abs=1e-9)
    assert settle_error_pct([1.0, 0.8], [1.0, 1.0]) == pytest.approx(20, abs=1e-9)


def test_settle_dead_reference_is_100():
    assert settle_error_pct([0.0] * 6, [625e-6] * 2 + [500e-6] * 2 + [300e-6] * 2) == pytest.approx(100)


@pytest.mark.parametrize("late, on", [
    (None, [1.0]),
    ([1.0], None),
    ([], []),
    ([1.0, 2.0], [1.0]),
    ([1.0, float("nan")], [1.0, 1.0]),
    ([1.0, 1.0], [1.0, float("inf")]),
    (["one", "two"], [1.0, 1.0]),
    ([1.0], [0.0]),
])
def test_settle_rejects_bad_input(late, on):
    with pytest.raises(ValueError):
        settle_error_pct(late, on)


# ------------------------------------------------------------------------------
# Loop stability
# ------------------------------------------------------------------------------

FREQ = np.logspace(3, 12, 9 * 40 + 1)
POLE = 1e6


def third_order(gain):
    return gain / (1 + 1j * FREQ / POLE) ** 3


def test_margin_positive_feedback_is_read_at_dc():
    # Phase falls from 0 to -270 degrees, so DC is the only phase-zero point.
    assert gain_margin_db(FREQ, third_order(0.5)) == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_margin_negative_feedback_is_read_at_the_crossing():
    # -0.5 / (1 + jx)^3 has zero phase at x = sqrt(3), where |T| = 0.5 / 8.
    assert gain_margin_db(FREQ, third_order(-0.5)) == pytest.approx(20 * math.log10(16), abs=0.02)


def test_margin_takes_the_worse_point():
    # 1e-6 / (s^2 + 0.05 s + 1)^4 turns by exactly -360 degrees at resonance,
    # where |T| = 1e-6 / 0.05^4 = 0.16, far above its DC value of 1e-6.
    s = 1j * FREQ / POLE
    loop = 1e-6 / (s * s + 0.05 * s + 1) ** 4
    assert gain_margin_db(FREQ, loop) == pytest.approx(-20 * math.log10(0.16), abs=0.05)


def test_margin_without_phase_zero_is_infinite():
    assert math.isinf(gain_margin_db(FREQ, np.full(FREQ.size, -0.5 + 0j)))


@pytest.mark.parametrize("freq, loop", [
    (None, [0.5, 0.4]),
    ([1e3, 1e4], None),
    ([], []),
    ([1e3], [0.5]),
    ([1e3, 1e4, 1e5], [0.5, 0.4]),
    ([1e3, 1e4], [0.5, complex("nan")]),
    ([1e4, 1e3], [0.5, 0.4]),
    ([0.0, 1e3], [0.5, 0.4]),
    (["a", "b"], [0.5, 0.4]),
])
def test_margin_rejects_bad_input(freq, loop):
    with pytest.raises(ValueError):
        gain_margin_db(freq, loop)
