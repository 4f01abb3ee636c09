# ------------------------------------------------------------------------------
# blocks.py   Model parameters from the block runs
# ------------------------------------------------------------------------------

import math

import numpy as np

from rusqa.measure import MeasureError


def last_period(time, value, freq, samples):
    """The last whole period of a trace, resampled at samples even points.

    Sample k lies at t0 + k / (samples freq), with t0 a whole number of
    periods, so that traces of one run share the LO's phase.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasureError("a trace needs matching time and value arrays")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the trace holds NaN or infinite values")
    period = 1.0 / freq
    start = math.floor(time[-1] / period + 1e-6) * period - period
    if start < time[0] - 1e-15:
        raise MeasureError(f"the run holds {time[-1] - time[0]:.4g} s, less than one period after a whole one")
    points = start + np.arange(samples) * period / samples
    return np.interp(points, time, value)


def fundamental(samples):
    """Peak amplitude of the first harmonic of one period of samples."""
    samples = np.asarray(samples, dtype=float)
    return 2 * abs(np.fft.rfft(samples)[1]) / samples.size


def switching(current, held):
    """A quad's switching function, its differential output over the held one."""
    if not abs(held) > 0:
        raise MeasureError("the held quad passed no differential current")
    return np.asarray(current, dtype=float) / held


def slope_at_zero(inputs, outputs):
    """Slope of a swept transfer through its point at zero input."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 3 or np.any(np.diff(inputs) <= 0):
        raise MeasureError("a sweep needs three or more rising input points")
    if not inputs[0] < 0 < inputs[-1]:
        raise MeasureError("the sweep does not span zero")
    k = int(np.searchsorted(inputs, 0.0))
    k = min(max(k, 1), inputs.size - 1)
    low, high = k - 1, min(k + 1, inputs.size - 1)
    if high == low + 1:
        low = max(low - 1, 0)
    slope = (outputs[high] - outputs[low]) / (inputs[high] - inputs[low])
    if not abs(slope) > 0:
        raise MeasureError("the sweep is flat at zero input")
    return slope


def load_curve(inputs, current, swing):
    """Ideal and actual load swing over one input sweep.

    current is the transconductor's differential output and swing the load
    nodes' differential voltage, both taken relative to zero input. The ideal
    swing is the current times the small-signal transimpedance at zero.
    """
    current = np.asarray(current, dtype=float)
    actual = np.asarray(swing, dtype=float)
    ideal = current * slope_at_zero(inputs, actual) / slope_at_zero(inputs, current)
    if ideal[-1] < ideal[0]:
        ideal, actual = ideal[::-1], actual[::-1]
    if np.any(np.diff(ideal) <= 0):
        raise MeasureError("the transconductor's swept current is not monotonic")
    return ideal, actual


def pole_hz(ratio, freq):
    """One-pole corner from the phase of a transfer ratio at freq."""
    lag = -np.angle(ratio)
    if not 0 < lag < math.pi / 2:
        raise MeasureError(f"a lag of {math.degrees(lag):.1f} degrees is not that of one pole")
    return freq / math.tan(lag)


def switching_curve(bases, output, full):
    """A quad's swept output over its bases, scaled to +-1 at +-full volts a side."""
    bases = np.asarray(bases, dtype=float)
    output = np.asarray(output, dtype=float)
    if bases.size < 3 or np.any(np.diff(bases) <= 0):
        raise MeasureError("a switching curve needs three or more rising base points")
    if not (bases[0] <= -full and full <= bases[-1]):
        raise MeasureError(f"the base sweep does not reach +-{full:g} V")
    scale = (np.interp(full, bases, output) - np.interp(-full, bases, output)) / 2
    if not abs(scale) > 0:
        raise MeasureError("the quad did not switch over its base sweep")
    return bases, output / scale


def along(curve, lo):
    """A switching curve taken at each sample of an LO waveform."""
    bases, values = curve
    lo = np.asarray(lo, dtype=float)
    if lo.min() < bases[0] or lo.max() > bases[-1]:
        raise MeasureError(f"the LO reaches {max(-lo.min(), lo.max()):.3f} V a side, beyond the swept "
                           f"{min(-bases[0], bases[-1]):.3f} V")
    return np.interp(lo, bases, values)


def pole_and_delay(transfer, freq):
    """One pole and a pure delay that give a transfer's magnitude and phase at freq.

    The pole takes the magnitude, 1 / sqrt(1 + (f / f_pole)^2), and the
    delay the rest of the lag.
    """
    magnitude = abs(transfer)
    if not 0 < magnitude < 1:
        raise MeasureError(f"a transfer of magnitude {magnitude:.3f} is not that of a pole")
    pole = freq / math.sqrt(1 / magnitude ** 2 - 1)
    rest = -np.angle(transfer) - math.atan(freq / pole)
    if rest < 0:
        raise MeasureError(f"the transfer leads its pole by {math.degrees(-rest):.1f} degrees")
    return pole, rest / (2 * math.pi * freq)
