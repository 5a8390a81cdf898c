# ------------------------------------------------------------------------------
# test_measure.py  known answers for the waveform measurements
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from model import measure


def square(frequency, delay, stop, step=1e-12, high=1.2):
    time = np.arange(0, stop, step)
    phase = (time - delay) * frequency
    value = np.where((phase % 1) < 0.5, high, 0.0)
    value[time < delay] = 0.0
    return time, value


# ---- Edges ------------------------------------------------------------------------

def test_rising_edges_of_a_square_wave():
    time, value = square(1e9, 0.25e-9, 10e-9)
    rising = measure.edges(time, value, 0.6)
    assert len(rising) == 10
    assert rising[0] == pytest.approx(0.25e-9, abs=1e-12)
    assert np.diff(rising) == pytest.approx(np.full(9, 1e-9), abs=2e-12)


def test_falling_edges_are_half_a_period_later():
    time, value = square(1e9, 0.25e-9, 10e-9)
    falling = measure.edges(time, value, 0.6, rising=False)
    assert falling[0] == pytest.approx(0.75e-9, abs=1e-12)


def test_edge_interpolation_of_a_ramp():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.0, 1.0])
    assert measure.edges(time, value, 0.25)[0] == pytest.approx(1.25e-9)


@pytest.mark.parametrize("time, value", [
    (np.array([0.0]), np.array([1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0]), np.array([0.0, np.nan])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(measure.MeasureError):
        measure.edges(time, value, 0.5)


# ---- Phase error ------------------------------------------------------------------

def test_late_feedback_is_a_positive_error():
    reference = np.arange(1, 11) * 1e-9
    feedback = reference + 30e-12
    _, error = measure.phase_error(reference, feedback, 1e-9)
    assert error == pytest.approx(np.full(10, 30e-12))


def test_early_feedback_is_a_negative_error():
    reference = np.arange(1, 11) * 1e-9
    feedback = reference - 0.2e-9
    _, error = measure.phase_error(reference, feedback, 1e-9)
    assert error == pytest.approx(np.full(10, -0.2e-9))


def test_error_of_a_quarter_rate_pair():
    reference = np.arange(1, 6) * 4e-9
    feedback = reference + 1.5e-9
    _, error = measure.phase_error(reference, feedback, 4e-9)
    assert error == pytest.approx(np.full(5, 1.5e-9))


def test_errors_are_paired_in_order_past_half_a_period():
    # feedback 0.25 ns late, falling 0.125 ns further behind a cycle: the error grows
    # through half a period and a whole one without wrapping
    reference = np.arange(1, 11) * 1e-9
    feedback = reference + 0.25e-9 + np.arange(10) * 0.125e-9
    times, error = measure.phase_error(reference, feedback, 1e-9)
    assert times == pytest.approx(reference)
    assert error == pytest.approx(0.25e-9 + np.arange(10) * 0.125e-9)
    assert error[-1] == pytest.approx(1.375e-9)
    assert measure.slipped(error, 1e-9) == 1


def test_a_detector_edge_ahead_pairs_with_the_next():
    # the first feedback edge comes 0.75 ns before the first reference edge, so the
    # nearest-edge rule would read +0.25 ns where the detector sees -0.75 ns
    reference = np.arange(1, 6) * 1e-9
    feedback = reference - 0.75e-9
    _, error = measure.phase_error(reference, feedback, 1e-9)
    assert error == pytest.approx(np.full(5, -0.75e-9))
    assert measure.slipped(error, 1e-9) == 0


def test_unpaired_edges_are_left_out():
    times, error = measure.phase_error([1.0, 2.0, 3.0], [1.5, 2.5], 1.0)
    assert list(times) == [1.0, 2.0] and list(error) == [0.5, 0.5]


def test_slips_from_in_order_errors():
    assert measure.slipped([0.25, 0.75, 1.25, 2.25], 1.0) == 2
    assert measure.slipped([-0.25, -0.75, -1.25], 1.0) == -1
    assert measure.slipped([0.5, -0.5, 0.5], 1.0) == 0


@pytest.mark.parametrize("errors, period", [
    ([], 1.0), ([0.5, np.nan], 1.0), ([[0.5], [0.5]], 1.0), ([0.5], 0.0), ([0.5], np.nan),
])
def test_slipped_refuses_garbled_input(errors, period):
    with pytest.raises(measure.MeasureError):
        measure.slipped(errors, period)


def test_phase_error_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_error(np.array([]), np.array([1e-9]), 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_error(np.array([1e-9]), np.array([1e-9]), 0)


@pytest.mark.parametrize("values, expected", [
    ([3.0, -7.0, 5.0], -7.0),
    ([-7.0, 3.0, 5.0], -7.0),
    ([5.0, 3.0, 7.0], 7.0),
    ([7.0, -3.0, 5.0], 7.0),
])
def test_worst_keeps_the_largest_magnitude_in_either_order(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# ---- Frequency and slips ------------------------------------------------------------

def test_frequency_of_a_square_wave():
    time, value = square(1.025e9, 0.1e-9, 20e-9)
    assert measure.frequency(measure.edges(time, value, 0.6)) == pytest.approx(1.025e9, rel=1e-4)


def test_frequency_needs_two_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])


def test_slips_count_a_gained_and_a_lost_cycle():
    reference = np.arange(0, 100) * 1e-9
    gained = np.sort(np.append(reference + 5e-12, 50.5e-9))
    lost = np.delete(reference, 50)
    assert measure.slips(reference, gained, 0, 100e-9) == 1
    assert measure.slips(reference, lost, 0, 100e-9) == -1
    assert measure.slips(reference, reference, 0, 100e-9) == 0


def test_settle_time_is_after_the_last_large_error():
    times = np.arange(10) * 1e-9
    errors = np.array([50, -30, 20, -12, 9, -5, 3, 2, 1, 0]) * 1e-12
    assert measure.settle_time(times, errors, 10e-12) == pytest.approx(4e-9)
    assert measure.settle_time(times, errors[::-1], 10e-12) == float("inf")


# ---- Waveform files -----------------------------------------------------------------

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 1\n1e-9 0.5 1e-9 0.2\n2e-9 1.0 2e-9 0.1\n")
    waves = measure.read_wrdata(path, ["a", "b"])
    assert waves["b"][1] == pytest.approx([1, 0.2, 0.1])


@pytest.mark.parametrize("text", ["", "0 1 2\n1 2 3\n", "0 0 0 x\n1 1 1 1\n", "0 0 0 1\n"])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


# ---- Garbled input --------------------------------------------------------------------

EDGES = np.arange(1, 6) * 1e-9
GARBLED_EDGES = [
    np.array([1e-9, np.nan, 3e-9]),
    np.array([1e-9, np.inf, 3e-9]),
    np.array([3e-9, 2e-9, 1e-9]),
    np.array([1e-9, 2e-9, 2e-9]),
    np.array([[1e-9, 2e-9], [3e-9, 4e-9]]),
    ["1 ns", "2 ns"],
]


@pytest.mark.parametrize("garbled", GARBLED_EDGES)
def test_window_refuses_garbled_edges(garbled):
    with pytest.raises(measure.MeasureError):
        measure.window(garbled, 0, 10e-9)


@pytest.mark.parametrize("start, stop", [(np.nan, 1e-9), (0, np.inf), (5e-9, 1e-9)])
def test_window_refuses_a_garbled_window(start, stop):
    with pytest.raises(measure.MeasureError):
        measure.window(EDGES, start, stop)


@pytest.mark.parametrize("garbled", GARBLED_EDGES)
def test_phase_error_refuses_garbled_edges(garbled):
    with pytest.raises(measure.MeasureError):
        measure.phase_error(garbled, EDGES, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_error(EDGES, garbled, 1e-9)


@pytest.mark.parametrize("period", [np.nan, -1e-9, np.inf])
def test_phase_error_refuses_a_garbled_period(period):
    with pytest.raises(measure.MeasureError):
        measure.phase_error(EDGES, EDGES, period)


@pytest.mark.parametrize("values", [[1.0, np.nan], [np.inf, 2.0], [[1.0], [2.0]]])
def test_worst_refuses_garbled_values(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values)


@pytest.mark.parametrize("garbled", GARBLED_EDGES)
def test_frequency_refuses_garbled_edges(garbled):
    with pytest.raises(measure.MeasureError):
        measure.frequency(garbled)


@pytest.mark.parametrize("garbled", GARBLED_EDGES)
def test_slips_refuse_garbled_edges(garbled):
    with pytest.raises(measure.MeasureError):
        measure.slips(garbled, EDGES, 0, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.slips(EDGES, garbled, 0, 10e-9)


@pytest.mark.parametrize("times, errors, bound", [
    (EDGES, np.array([1, 2, np.nan, 4, 5]) * 1e-12, 10e-12),
    (EDGES, np.ones(4) * 1e-12, 10e-12),
    (EDGES[::-1], np.ones(5) * 1e-12, 10e-12),
    (np.array([1e-9, np.nan, 3e-9, 4e-9, 5e-9]), np.ones(5) * 1e-12, 10e-12),
    (EDGES, np.ones(5) * 1e-12, np.nan),
    (EDGES, np.ones(5) * 1e-12, 0.0),
])
def test_settle_time_refuses_garbled_input(times, errors, bound):
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, errors, bound)


@pytest.mark.parametrize("level", [np.nan, np.inf])
def test_edges_refuse_a_garbled_level(level):
    time, value = square(1e9, 0.25e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.edges(time, value, level)


def test_read_wrdata_refuses_time_running_backwards(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0\n2e-9 1\n1e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])


# ---- Known answers at a bound and at a window's end -------------------------------

def test_an_error_exactly_at_the_bound_is_outside():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    errors = np.array([20.0, -10.0, 5.0, 2.0, 1.0])
    assert measure.settle_time(times, errors, 10.0) == 2.0
    assert measure.settle_time(times, errors, 10.0625) == 1.0
    assert measure.settle_time(times, errors, 20.0625) == 0.0


# Binary fractions of a second, so every comparison below is exact.

def test_an_error_at_and_past_half_a_period_is_kept():
    times, error = measure.phase_error([2.0], [2.5], 1.0)
    assert list(times) == [2.0] and list(error) == [0.5]
    times, error = measure.phase_error([2.0], [1.5], 1.0)
    assert list(times) == [2.0] and list(error) == [-0.5]
    times, error = measure.phase_error([2.0], [2.5], 0.9375)
    assert list(times) == [2.0] and list(error) == [0.5]


def test_a_window_holds_its_start_and_not_its_end():
    edges = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    assert list(measure.window(edges, 2.0, 4.0)) == [2.0, 3.0]
    assert list(measure.window(edges, 5.0, 5.0)) == []
    assert measure.slips(edges, edges[:-1], 0.0, 5.0) == 0
    assert measure.slips(edges, edges[:-1], 0.0, 5.0625) == -1


def test_a_sample_exactly_at_the_level_is_the_edge():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.5, 1.0])
    assert list(measure.edges(time, value, 0.5)) == [1e-9]
    assert list(measure.edges(time, value[::-1], 0.5, rising=False)) == [1e-9]


def test_frequency_of_exactly_spaced_edges():
    assert measure.frequency([0.0, 0.25, 0.5, 0.75, 1.0]) == 4.0


# ---- Step response ------------------------------------------------------------------

def _damped(sign=1.0, scale=1.0):
    times = np.arange(0, 400e-9, 1e-9)
    deviations = -sign * 5e-12 * np.exp(-times / 50e-9) * np.cos(2 * np.pi * times / 200e-9)
    return times, scale * deviations


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_figures_known_answer(sign):
    crossing, overshoot = measure.step_figures(*_damped(sign))
    assert crossing == pytest.approx(50e-9, abs=0.05e-9)
    # the first peak past zero, where tan(wt) = -1/(w tau)
    omega, tau = 2 * np.pi / 200e-9, 50e-9
    peak = (np.pi - np.arctan(1 / (omega * tau))) / omega
    assert overshoot == pytest.approx(np.exp(-peak / tau) * -np.cos(omega * peak), rel=0.01)


def test_step_figures_scale_free():
    times, deviations = _damped()
    assert measure.step_figures(times, 2 * deviations)[1] == pytest.approx(
        measure.step_figures(times, deviations)[1])


def test_step_figures_no_crossing_fails():
    times = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_figures(times, -5e-12 * np.exp(-times / 20e-9))


@pytest.mark.parametrize("times, deviations", [
    ([0, 1e-9, 2e-9], [-5e-12, 1e-12]),
    ([0, 1e-9, 1e-9], [-5e-12, 1e-12, 2e-12]),
    ([0, 1e-9, 2e-9], [-5e-12, np.nan, 2e-12]),
    ([0, 1e-9, 2e-9], [0.0, 1e-12, 2e-12]),
])
def test_step_figures_garbled_input_fails(times, deviations):
    with pytest.raises(measure.MeasureError):
        measure.step_figures(times, deviations)


# ---- Least margin ---------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([3.0, 4.6, 3.8], 4.6),          # nearest the top
    ([4.6, 3.0, 3.8], 4.6),
    ([2.7, 4.6, 3.8], 2.7),          # nearest the bottom
    ([4.6, 2.7], 2.7),
    ([5.6, 2.3], 5.6),               # both outside, the top one further
    ([2.3, 5.6], 5.6),
    ([1.0, 4.9], 1.0),
])
def test_least_margin_of_a_band(values, expected):
    assert measure.least_margin(values, 2.5, 5.0) == expected


@pytest.mark.parametrize("values, expected", [([61.0, 48.0, 55.0], 48.0),
                                              ([48.0, 61.0], 48.0)])
def test_least_margin_with_one_bound(values, expected):
    assert measure.least_margin(values, 50, np.inf) == expected


@pytest.mark.parametrize("values, low, high", [([], 2.5, 5), ([np.nan, 3.0], 2.5, 5),
                                               ([3.0], 5, 2.5), ([3.0], np.nan, 5)])
def test_least_margin_refuses_garbled_input(values, low, high):
    with pytest.raises(measure.MeasureError):
        measure.least_margin(values, low, high)
