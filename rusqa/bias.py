# ------------------------------------------------------------------------------
# bias.py   Start-up and loop-stability figures of the reference
# ------------------------------------------------------------------------------

import math

import numpy as np


def _vector(values, name, kind=float):
    """A one-dimensional finite array, or ValueError naming the input."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def settle_error_pct(currents_at_3us, currents_on):
    """Largest |I - I_on| / |I_on| in percent over matching lists of bias currents."""
    late = _vector(currents_at_3us, "currents_at_3us")
    target = _vector(currents_on, "currents_on")
    if late.size != target.size:
        raise ValueError(f"{late.size} currents at 3 us against {target.size} on-state currents")
    if np.any(target == 0):
        raise ValueError("an on-state current is zero, so no relative error can be formed")
    return float(np.max(np.abs(late - target) / np.abs(target)) * 100)


# ------------------------------------------------------------------------------
# Loop stability
# ------------------------------------------------------------------------------

def gain_margin_db(freq, t_complex):
    """Smallest -20 log10|T| where the phase of T is 0 degrees modulo 360.

    The lowest frequency stands for DC and counts when Re(T) is positive
    there. Between samples, a phase-zero point is a sign change of Im(T) with
    Re(T) positive, and |T| in dB is interpolated linearly to where the phase
    is zero. The result is infinite when T never has zero phase.
    """
    freq = _vector(freq, "freq")
    loop = _vector(t_complex, "t_complex", complex)
    if freq.size != loop.size:
        raise ValueError(f"{freq.size} frequencies against {loop.size} loop-gain values")
    if freq.size < 2:
        raise ValueError("loop gain needs at least two frequencies")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(loop == 0):
        raise ValueError("loop gain is exactly zero at some frequency")

    level = 20 * np.log10(np.abs(loop))
    real, imag = loop.real, loop.imag
    found = [level[0]] if real[0] > 0 else []
    found += [level[k] for k in np.flatnonzero((imag == 0) & (real > 0))]
    for k in np.flatnonzero(imag[:-1] * imag[1:] < 0):
        if real[k] > 0 and real[k + 1] > 0:
            # phase is smoother than Im(T) near the crossing
            before, after = np.angle(loop[k]), np.angle(loop[k + 1])
            share = before / (before - after)
        else:
            share = imag[k] / (imag[k] - imag[k + 1])
            if real[k] + share * (real[k + 1] - real[k]) <= 0:
                continue
        found.append(level[k] + share * (level[k + 1] - level[k]))
    if not found:
        return math.inf
    return float(-max(found))
