# ------------------------------------------------------------------------------
# loop.py  linear loop gain, bandwidth and phase margin
# ------------------------------------------------------------------------------
import numpy as np


def filter_impedance(s, r, c1, c2):
    """Series R-C1 in parallel with C2, in ohm."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(f, icp, kvco, n, r, c1, c2):
    """Loop gain at frequency f (Hz): Icp/2pi * Z * 2pi Kvco / s / N."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kvco * filter_impedance(s, r, c1, c2) / (n * s)


def _bisect(function, low, high, steps=200):
    for _ in range(steps):
        middle = np.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def crossover(icp, kvco, n, r, c1, c2):
    gain = lambda f: abs(open_loop(f, icp, kvco, n, r, c1, c2)) - 1
    return _bisect(gain, 1e3, 1e10)


def phase_margin(icp, kvco, n, r, c1, c2):
    fc = crossover(icp, kvco, n, r, c1, c2)
    return 180 + np.degrees(np.angle(open_loop(fc, icp, kvco, n, r, c1, c2)))


def closed_loop(f, icp, kvco, n, r, c1, c2):
    gain = open_loop(f, icp, kvco, n, r, c1, c2)
    return gain / (1 + gain)


def bandwidth(icp, kvco, n, r, c1, c2):
    """Closed-loop -3 dB frequency, above any peaking."""
    frequencies = np.logspace(3, 10, 2000)
    magnitude = np.abs(closed_loop(frequencies, icp, kvco, n, r, c1, c2))
    above = np.nonzero(magnitude >= 1 / np.sqrt(2))[0]
    last = frequencies[above[-1]]
    drop = lambda f: abs(closed_loop(f, icp, kvco, n, r, c1, c2)) - 1 / np.sqrt(2)
    return _bisect(drop, last, last * 1.01 + 1)
