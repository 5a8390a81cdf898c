# ------------------------------------------------------------------------------
# measure.py  edge times, phase error, frequency and slips
# ------------------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


# ---- Waveform files -------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file, as {name: (time, value)}."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    waves = {}
    for index, name in enumerate(names):
        time = table[:, 2 * index]
        value = table[:, 2 * index + 1]
        check_time(time)
        waves[name] = (time, value)
    return waves


def check_time(time):
    time = series(time, "time", order="rising")
    if len(time) < 2:
        raise MeasureError("fewer than two time points")
    return time


def series(values, name, order=None):
    """A one-dimensional array of finite values. order "rising" refuses a value below
    the one before it, and "strict" one that is not above it."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: {error}") from error
    if values.ndim != 1:
        raise MeasureError(f"{name}: not a single series")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: a value is not a number")
    steps = np.diff(values)
    if order == "rising" and np.any(steps < 0):
        raise MeasureError(f"{name}: runs backwards")
    if order == "strict" and np.any(steps <= 0):
        raise MeasureError(f"{name}: not in strictly rising order")
    return values


def number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: {error}") from error
    if not np.isfinite(value):
        raise MeasureError(f"{name}: not a number")
    return value


# ---- Edges ------------------------------------------------------------------------

def edges(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    time = check_time(time)
    value = series(value, "value")
    level = number(level, "level")
    if time.shape != value.shape:
        raise MeasureError("time and value differ in length")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(times, start, stop):
    """Edges from start up to, not including, stop."""
    times = series(times, "edge times", order="strict")
    start, stop = number(start, "window start"), number(stop, "window stop")
    if stop < start:
        raise MeasureError("the window ends before it starts")
    return times[(times >= start) & (times < stop)]


# ---- Phase error ------------------------------------------------------------------

def phase_error(reference, feedback, period):
    """Feedback less reference, edge by edge in the detector's order: the k-th reference
    edge against the k-th feedback edge, both counted from loop close.

    A positive error is a late feedback edge (the pump pushes up). An error past half a
    period is kept as it is, because the detector does not wrap it. Edges beyond the
    shorter list are left unpaired.
    """
    reference = series(reference, "reference edges", order="strict")
    feedback = series(feedback, "feedback edges", order="strict")
    period = number(period, "period")
    if not period > 0:
        raise MeasureError("period must be positive")
    if len(reference) == 0 or len(feedback) == 0:
        raise MeasureError("no edges")
    count = min(len(reference), len(feedback))
    return reference[:count], feedback[:count] - reference[:count]


def slipped(errors, period):
    """Cycles slipped over a run of in-order errors: the whole periods that the error
    has passed since the first comparison, positive for a feedback that fell behind."""
    errors = series(errors, "errors")
    period = number(period, "period")
    if not period > 0:
        raise MeasureError("period must be positive")
    if len(errors) == 0:
        raise MeasureError("no errors to count slips from")
    return int(np.fix(errors[-1] / period)) - int(np.fix(errors[0] / period))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = series(values, "values")
    if len(values) == 0:
        raise MeasureError("nothing to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def least_margin(values, low, high):
    """The value nearest to, or furthest past, either bound of a row, for the row's
    worst case over several runs. A bound may be infinite."""
    values = series(values, "values")
    low, high = float(low), float(high)
    if len(values) == 0:
        raise MeasureError("nothing to pick a worst from")
    if np.isnan(low) or np.isnan(high) or not low < high:
        raise MeasureError(f"bounds {low} and {high}")
    margins = np.minimum(values - low, high - values)
    return float(values[np.argmin(margins)])


# ---- Frequency and slips ------------------------------------------------------------

def frequency(times):
    """Mean frequency of a run of edges."""
    times = series(times, "edge times", order="strict")
    if len(times) < 2:
        raise MeasureError("fewer than two edges")
    return (len(times) - 1) / (times[-1] - times[0])


def slips(reference, feedback, start, stop):
    """Feedback edges less reference edges inside a window."""
    return int(len(window(feedback, start, stop))) - int(len(window(reference, start, stop)))


def settle_time(times, errors, bound):
    """Time of the last error outside the bound, or the first time when none is."""
    times = series(times, "times", order="strict")
    errors = series(errors, "errors")
    bound = number(bound, "bound")
    if len(times) != len(errors):
        raise MeasureError("times and errors differ in length")
    if len(times) == 0:
        raise MeasureError("no errors to judge")
    if not bound > 0:
        raise MeasureError("the bound must be positive")
    outside = np.nonzero(np.abs(errors) >= bound)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(times) - 1:
        return float("inf")
    return float(times[outside[-1] + 1])


# ---- Step response ------------------------------------------------------------------

def step_figures(times, deviations):
    """Return time and overshoot of a step response given as deviations from the final
    value: the interpolated time at which the deviation first passes through zero, and
    the largest deviation past zero after it, as a share of the first deviation."""
    times = series(times, "times", order="strict")
    deviations = series(deviations, "deviations")
    if len(times) != len(deviations):
        raise MeasureError("times and deviations differ in length")
    if len(times) < 2 or deviations[0] == 0:
        raise MeasureError("a step response needs a first deviation and a second point")
    sign = np.sign(deviations[0])
    beyond = np.nonzero(sign * deviations <= 0)[0]
    if len(beyond) == 0:
        raise MeasureError("the response never returns through its final value")
    k = beyond[0]
    t0, t1, d0, d1 = times[k - 1], times[k], deviations[k - 1], deviations[k]
    crossing = t0 + d0 * (t1 - t0) / (d0 - d1)
    overshoot = float(np.max(-sign * deviations[k:]) / abs(deviations[0]))
    return float(crossing), overshoot
