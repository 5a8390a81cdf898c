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
    if len(time) < 2:
        raise MeasureError("fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")


# ---- Edges ------------------------------------------------------------------------

def edges(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape:
        raise MeasureError("time and value differ in length")
    check_time(time)
    if not np.all(np.isfinite(value)):
        raise MeasureError("a value is not a number")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(times, start, stop):
    times = np.asarray(times)
    return times[(times >= start) & (times < stop)]


# ---- Phase error ------------------------------------------------------------------

def phase_error(reference, feedback, period):
    """Feedback edge less the nearest reference edge, at each reference edge.

    A positive error is a late feedback edge (the pump pushes up). A reference edge
    with no feedback edge within half a period gets no value.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if len(reference) == 0 or len(feedback) == 0:
        raise MeasureError("no edges")
    position = np.searchsorted(feedback, reference)
    before = feedback[np.clip(position - 1, 0, len(feedback) - 1)]
    after = feedback[np.clip(position, 0, len(feedback) - 1)]
    nearest = np.where(np.abs(after - reference) < np.abs(before - reference), after, before)
    error = nearest - reference
    keep = np.abs(error) <= period / 2
    return reference[keep], error[keep]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasureError("nothing to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


# ---- Frequency and slips ------------------------------------------------------------

def frequency(times):
    """Mean frequency of a run of edges."""
    times = np.asarray(times, dtype=float)
    if len(times) < 2:
        raise MeasureError("fewer than two edges")
    return (len(times) - 1) / (times[-1] - times[0])


def slips(reference, feedback, start, stop):
    """Feedback edges less reference edges inside a window."""
    return int(len(window(feedback, start, stop))) - int(len(window(reference, start, stop)))


def settle_time(times, errors, bound):
    """Time of the last error outside the bound, or the first time when none is."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(times) == 0:
        raise MeasureError("no errors to judge")
    outside = np.nonzero(np.abs(errors) >= bound)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(times) - 1:
        return float("inf")
    return float(times[outside[-1] + 1])
