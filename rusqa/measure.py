# ------------------------------------------------------------------------------
# measure.py   One-period phasors and mixer figures
# ------------------------------------------------------------------------------

import math

import numpy as np

IF_HZ = 200e6
LO_HZ = 78e9
SETTLE_S = 1.2e-9            # settling before the IF window
WINDOW_S = 130 / LO_HZ       # IF fit window, a third of the IF period
AGREE_PERIODS = 65           # LO periods of the agree bench's shorter window
RF_PEAK_V = 4.47e-3          # -40 dBm available in 100 ohm differential, matched
SOURCE_OHM = 100.0           # differential RF source
SOURCE_KELVIN = 290.0        # source temperature of the noise figure
BOLTZMANN = 1.380649e-23


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveform input
# ------------------------------------------------------------------------------

def read_columns(path, count):
    """Rows of a wrdata file as arrays of time and values; count is the number of traces."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read waveform data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: expected {2 * count} columns and rows of data, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: waveform holds NaN or infinite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def window_trace(time, value, start, stop):
    """A trace as float arrays, checked to be finite and to span start to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("a trace needs time and value of one length, at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("trace holds NaN or infinite values")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return time, value


def phasor(time, value, freq, stop, periods=1):
    """Complex amplitude at freq from an exact integral over whole periods ending at stop.

    The result is the peak amplitude with the phase of a cosine, so a trace
    A cos(2 pi f t + p) gives A exp(j p).
    """
    if freq <= 0:
        raise MeasureError("phasor needs a positive frequency")
    start = stop - periods / freq
    time, value = window_trace(time, value, start, stop)
    grid = np.linspace(start, stop, 64 * int(round(freq * (stop - start) * 1)) + 4097)
    sample = np.interp(grid, time, value)
    kernel = np.exp(-2j * math.pi * freq * grid)
    return 2 * freq / periods * np.trapezoid(sample * kernel, grid)


def fitted_phasor(time, value, freq, start, stop):
    """Complex amplitude at freq from a least-squares fit of offset, cosine and sine over start to stop.

    The window may be shorter than one period of freq. Made a whole number
    of periods of any faster tone (the LO), it also cancels that tone.
    The phase convention is that of phasor.
    """
    return fitted_terms(time, value, freq, start, stop)[1]


def fitted_terms(time, value, freq, start, stop, drift=False):
    """Offset and complex amplitude at freq from the fit of fitted_phasor.

    With drift, the fit also holds a straight line in time (centred on the
    window), so a level that is still settling does not leak into the tone.
    The offset is then the level at the window's centre.
    """
    if freq <= 0 or not stop > start:
        raise MeasureError("fitted phasor needs a positive frequency and a window")
    time, value = window_trace(time, value, start, stop)
    grid = np.linspace(start, stop, 200001)
    sample = np.interp(grid, time, value)
    angle = 2 * math.pi * freq * grid
    columns = [np.ones_like(grid), np.cos(angle), np.sin(angle)]
    if drift:
        columns.append((grid - (start + stop) / 2) / (stop - start))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sample, rcond=None)
    offset, a, b = solution[:3]
    return float(offset), complex(a, -b)


def average(time, value, start, stop):
    """Mean of a trace over a window."""
    grid = np.linspace(start, stop, 20001)
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasureError("average window lies outside the run")
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


# ------------------------------------------------------------------------------
# Mixer figures
# ------------------------------------------------------------------------------

def gain_db(if_phasor, rf_peak=RF_PEAK_V):
    """Voltage conversion gain from the differential IF phasor and the RF reference."""
    magnitude = abs(if_phasor)
    if not magnitude > 0:
        raise MeasureError("IF amplitude is zero, no gain can be read")
    return 20 * math.log10(magnitude / rf_peak)


def iq_errors(if_i, if_q):
    """Gain imbalance (dB) and phase error (degrees) as positive magnitudes.

    The phase error is how far the phase difference between I and Q lies
    from 90 degrees, whichever of the two leads.
    """
    if not (abs(if_i) > 0 and abs(if_q) > 0):
        raise MeasureError("an IF channel has zero amplitude")
    imbalance = abs(20 * math.log10(abs(if_i) / abs(if_q)))
    difference = math.degrees(np.angle(if_i / if_q))
    error = abs(abs(difference) - 90)
    return imbalance, error


def rejection_db(quadrature, inphase):
    """In-phase rejection of the worse channel from pairs of IF phasors.

    quadrature and inphase are (I, Q) phasors from the quadrature-LO and the
    in-phase-LO runs; the smaller of the two channel ratios is returned.
    """
    values = []
    for good, bad in zip(quadrature, inphase):
        if not abs(good) > 0:
            raise MeasureError("quadrature-LO IF amplitude is zero")
        if not abs(bad) > 0:
            bad = abs(good) * 1e-6
        values.append(20 * math.log10(abs(good) / abs(bad)))
    if len(values) != 2:
        raise MeasureError("rejection needs the I and the Q channel")
    return min(values)


def worst_magnitude(values):
    """Largest magnitude of a list, with at least one finite entry."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("worst of an empty or non-finite list")
    return max(abs(value) for value in values)


# ------------------------------------------------------------------------------
# Static switching curve
# ------------------------------------------------------------------------------

def static_rejection_db(drive, output, amplitude, points=4096):
    """In-phase rejection of two stacked quads that share one static curve.

    drive and output are the quad's DC transfer (differential LO voltage,
    differential output). Each quad multiplies by s(A sin wt), normalized to
    the curve's end values, and the figure is the 2 w coefficient of the
    quadrature product over that of the in-phase product.
    """
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if drive.size < 3 or drive.size != output.size or not np.all(np.isfinite(output)):
        raise MeasureError("switching curve needs matching, finite drive and output")
    if np.any(np.diff(drive) <= 0):
        raise MeasureError("switching curve drive must increase")
    if not (drive[0] <= -amplitude and drive[-1] >= amplitude):
        raise MeasureError(f"switching curve does not span +-{amplitude} V")
    centre = np.interp(0.0, drive, output)
    span = (output[-1] - output[0]) / 2
    if not abs(span) > 0:
        raise MeasureError("switching curve is flat")
    phase = 2 * math.pi * np.arange(points) / points

    def switch(shift):
        return (np.interp(amplitude * np.sin(phase - shift), drive, output) - centre) / span

    def second(product):
        return abs(np.sum(product * np.exp(-2j * phase))) * 2 / points

    quadrature = second(switch(0) * switch(math.pi / 2))
    inphase = second(switch(0) * switch(0))
    if not quadrature > 0:
        raise MeasureError("the quadrature product has no 2 f component")
    return 20 * math.log10(quadrature / max(inphase, quadrature * 1e-6))


# ------------------------------------------------------------------------------
# Noise figure with the LO held
# ------------------------------------------------------------------------------

def sideband_gain(theta, gain):
    """IF gain from each 2 f_LO sideband, from complex gains at held LO phases.

    theta must be a uniform grid over one LO period whose first phase lies
    within the first step. The result is the mean of gain exp(-j 2 theta),
    the second LO harmonic of the gain, so a gain c exp(j 2 theta) gives c.
    """
    theta = np.asarray(theta, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    count = theta.size
    if count < 8 or gain.size != count:
        raise MeasureError(f"held-LO gains need at least 8 phases and one gain a phase, found {count} and {gain.size}")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(gain))):
        raise MeasureError("held-LO phases or gains hold NaN or infinite values")
    step = 2 * math.pi / count
    if not -1e-9 <= theta[0] < step or np.max(np.abs(theta - theta[0] - step * np.arange(count))) > 1e-6:
        raise MeasureError(f"the {count} LO phases are not a uniform grid over one period")
    second = complex(np.mean(gain * np.exp(-2j * theta)))
    largest = float(np.max(np.abs(gain)))
    if not largest > 0 or not abs(second) > 1e-6 * largest:
        raise MeasureError("the gain has no second LO harmonic, so no signal reaches the IF from the 2 f_LO sidebands")
    return second


def nf_dsb_db(theta, gain, density, source_ohm=SOURCE_OHM, kelvin=SOURCE_KELVIN):
    """DSB noise figure from held-LO gains (IF volts per volt of source EMF) and added IF noise (V^2/Hz).

    White noise of every device folds to the IF as the mean of the output
    densities over the period. The source's noise reaches the IF from both
    2 f_LO sidebands.
    """
    density = np.asarray(density, dtype=float)
    second = sideband_gain(theta, gain)
    if density.size != np.size(theta):
        raise MeasureError(f"{np.size(theta)} LO phases but {density.size} noise densities")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasureError("a noise density is negative, NaN or infinite")
    added = float(np.mean(density))
    if not added > 0:
        raise MeasureError("the output noise is zero, so the noise run counted no device")
    source = 2 * 4 * BOLTZMANN * kelvin * source_ohm * abs(second) ** 2
    return 10 * math.log10(1 + added / source)
