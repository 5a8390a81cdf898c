# ------------------------------------------------------------------------------
# loop.py  linear loop gain, bandwidth and phase margin
# ------------------------------------------------------------------------------
import numpy as np


def filter_impedance(s, r, c1, c2):
    """Series R-C1 in parallel with C2, in ohm."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, icp, kvco, n, r, c1, c2, delay=0.0):
    """Loop gain at frequency f (Hz): Icp/2pi * Z * 2pi Kvco / s / N.

    delay is the detector's sampling delay, half a comparison period for a detector
    that acts once a period (zero-order hold)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kvco * filter_impedance(s, r, c1, c2) * np.exp(-s * delay) / (n * s)


def _bisect(function, low, high, steps=200):
    for _ in range(steps):
        middle = np.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def crossover(icp, kvco, n, r, c1, c2, delay=0.0):
    gain = lambda f: abs(open_loop(f, icp, kvco, n, r, c1, c2, delay)) - 1
    return _bisect(gain, 1e3, 1e10)


def phase_margin(icp, kvco, n, r, c1, c2, delay=0.0):
    fc = crossover(icp, kvco, n, r, c1, c2, delay)
    angle = np.angle(open_loop(fc, icp, kvco, n, r, c1, c2, delay))
    # the delay can carry the phase past -180 deg, where angle() wraps
    angle -= 2 * np.pi * np.round((angle + 2 * np.pi * fc * delay) / (2 * np.pi))
    return 180 + np.degrees(angle)


def closed_loop(f, icp, kvco, n, r, c1, c2, delay=0.0):
    gain = open_loop(f, icp, kvco, n, r, c1, c2, delay)
    return gain / (1 + gain)


def bandwidth(icp, kvco, n, r, c1, c2, delay=0.0):
    """Closed-loop -3 dB frequency, above any peaking."""
    frequencies = np.logspace(3, 10, 2000)
    magnitude = np.abs(closed_loop(frequencies, icp, kvco, n, r, c1, c2, delay))
    above = np.nonzero(magnitude >= 1 / np.sqrt(2))[0]
    last = frequencies[above[-1]]
    drop = lambda f: abs(closed_loop(f, icp, kvco, n, r, c1, c2, delay)) - 1 / np.sqrt(2)
    return _bisect(drop, last, last * 1.01 + 1)


# ---- Sampled step response ------------------------------------------------------

def step_response(icp, kvco, f0, r, c1, c2, period, step, comparisons):
    """Phase error at the detector after a reference phase step, comparison by
    comparison, for a loop at lock with a linear detector and pump.

    Each comparison puts icp times its error into C2 at once, the filter then relaxes
    exactly between comparisons, and the feedback edge moves by the oscillator's
    fractional frequency change (kvco over f0) integrated over the period. step is the
    reference's delay (s); the error starts at minus the step. Returns the comparison
    times from the step (s) and the errors (s)."""
    if not all(np.isfinite([icp, kvco, f0, r, c1, c2, period, step])):
        raise ValueError("the loop's values must be finite")
    if min(icp, kvco, f0, r, c1, c2, period) <= 0 or comparisons < 2:
        raise ValueError("the loop's values must be positive, with two comparisons or more")
    tau = r * c1 * c2 / (c1 + c2)
    share = c1 / (c1 + c2)
    decay = np.exp(-period / tau)
    mean, difference = 0.0, 0.0        # weighted mean of the capacitors, and VCTRL - VC1
    error = -step
    errors = np.empty(comparisons)
    for k in range(comparisons):
        errors[k] = error
        charge = icp * error
        mean += charge / (c1 + c2)
        difference += charge / c2
        area = mean * period + share * difference * tau * (1 - decay)
        difference *= decay
        error -= kvco / f0 * area
    return np.arange(comparisons) * period, errors
