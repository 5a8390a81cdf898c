# ------------------------------------------------------------------------------
# test_loop.py  loop bench's check of the behavioural oscillator
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import loop

OFFSETS = (-0.05, 0.0, 0.05)


# ---- accepted ----
@pytest.mark.parametrize("ratio, slope", [(1.0, 1.0), (1 + 9e-6, 1.019), (1 - 9e-6, 0.981)])
def test_model_within_bounds_passes(ratio, slope):
    simulated = [ratio * 8e9 + slope * 196e6 * o for o in OFFSETS]
    loop.check_behavioural(8e9, 196e6, simulated, OFFSETS)


# ---- refused ----
@pytest.mark.parametrize("frequencies", [
    [7.98e9, 7.99e9, 8.0e9],                       # 0.13% slow, a quadrature pair at 20 ps
    [8.0e9 - 9.8e6, 8.0e9 + 1.1e-4 * 8e9, 8.0e9 + 9.8e6],
    [8.0e9 - 9.8e6 * 2, 8.0e9, 8.0e9 + 9.8e6 * 2],  # twice the gain
    [8.0e9 + 9.8e6, 8.0e9, 8.0e9 - 9.8e6],          # gain of the wrong sign
    [math.nan, 8.0e9, 8.0e9 + 9.8e6],
    [8.0e9, 8.0e9],
])
def test_model_out_of_bounds_fails(frequencies):
    with pytest.raises(loop.BenchError):
        loop.check_behavioural(8e9, 196e6, frequencies, OFFSETS[:len(frequencies)])


def test_offsets_in_the_wrong_order_fail():
    with pytest.raises(loop.BenchError):
        loop.check_behavioural(8e9, 196e6, [8.0e9 + 9.8e6, 8.0e9, 8.0e9 - 9.8e6],
                               (0.05, 0.0, -0.05))


# ---- core against the fit ----
def test_core_against_the_fit_in_ppm():
    assert loop.core_against_fit(8e9 * (1 - 3e-4)) == pytest.approx(-300)
    assert loop.core_against_fit(8e9) == pytest.approx(0)


def test_a_garbled_core_frequency_fails():
    with pytest.raises(loop.BenchError):
        loop.core_against_fit(math.nan)


def test_slope_rows_of_a_linear_pump():
    held = 100e-6
    curve = [held * error + 1e-16 for error in loop.PUMP_ERRORS]
    slope, offset, lines = loop.slope_rows({1.5: (loop.PUMP_ERRORS, curve)},
                                          {1.5: (held, held)})
    assert slope == pytest.approx(0, abs=1e-9)
    assert offset == pytest.approx(1.0)
    assert len(lines) == 1


def test_slope_rows_take_the_worst_voltage_and_sign():
    held = 100e-6
    linear = [held * error for error in loop.PUMP_ERRORS]
    steep = [held * error * (1.5 if error < 0 else 1.0) - 3e-16 for error in loop.PUMP_ERRORS]
    slope, offset, _ = loop.slope_rows({1.5: (loop.PUMP_ERRORS, linear),
                                        0.6: (loop.PUMP_ERRORS, steep)},
                                       {1.5: (held, held), 0.6: (held, held)})
    assert slope == pytest.approx(50)
    assert offset == pytest.approx(-3.0)


def test_slope_rows_keep_the_largest_offset_whatever_the_order():
    held = 100e-6
    small = [held * error + 2e-16 for error in loop.PUMP_ERRORS]
    large = [held * error - 9e-16 for error in loop.PUMP_ERRORS]
    small, large = (loop.PUMP_ERRORS, small), (loop.PUMP_ERRORS, large)
    for curves in ({1.5: small, 1.9: large}, {1.9: large, 1.5: small}):
        _, offset, _ = loop.slope_rows(curves, {1.5: (held, held), 1.9: (held, held)})
        assert offset == pytest.approx(-9.0)


def test_slope_rows_need_errors_inside_their_span():
    held = 100e-6
    errors = (-5e-12, 0.0, 5e-12)
    with pytest.raises(loop.BenchError):
        loop.slope_rows({1.5: (errors, [held * e for e in errors])}, {1.5: (held, held)})


# ---- phase step after the hold ----
def _stepped(held, step_at, response):
    times = np.arange(0, step_at + 120e-9, 1e-9) + 0.3e-9
    errors = np.where(times < step_at, held, held + response(times - step_at))
    return dict(all_times=times, all_errors=errors)


FIT = dict(kvco=180e6)
FILTER = dict(r=7e3, c1=34e-12, c2=2.5e-12)


def test_step_check_reads_departures_from_the_held_error():
    result = _stepped(-3e-12, 200e-9, lambda t: -5e-12 * np.exp(-t / 20e-9))
    held, lines = loop.step_check(result, 200e-9, {"linear": 100e-6}, FIT, FILTER)
    assert held == pytest.approx(-3e-12)
    run = [float(v) for v in lines[0].split(": ")[1].split(" ps")[0].split(", ")]
    expected = [-5 * np.exp(-at / 20e-9) for at in loop.STEP_SAMPLES]
    assert run == pytest.approx(expected, abs=0.1)
    assert len(lines) == 2 and lines[1].startswith("# step, linear")


def test_step_check_needs_the_run_to_go_on_after_the_step():
    result = _stepped(0.0, 200e-9, lambda t: 0 * t)
    result = {k: v[result["all_times"] < 250e-9] for k, v in result.items()}
    with pytest.raises(loop.BenchError):
        loop.step_check(result, 200e-9, {"linear": 100e-6}, FIT, FILTER)
