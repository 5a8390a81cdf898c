# ------------------------------------------------------------------------------
# test_model.py  known answers for the loop model
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from model import edges, loop, measure


PLAN = dict(icp=110e-6, kvco=165e6, n=8, r=7e3, c1=34e-12, c2=2.3e-12)


def test_crossover_of_the_plan_loop():
    # Icp R Kvco / N / 2pi = 2.5 MHz, lowered a little by the zero and the pole
    assert loop.crossover(**PLAN) == pytest.approx(2.40e6, rel=0.02)


def test_phase_margin_of_the_plan_loop():
    assert loop.phase_margin(**PLAN) == pytest.approx(61.6, abs=0.5)


def test_fast_mode_has_the_same_loop():
    fast = dict(PLAN, icp=4 * PLAN["icp"], n=4 * PLAN["n"])
    assert loop.bandwidth(**fast) == pytest.approx(loop.bandwidth(**PLAN), rel=1e-6)


def test_bandwidth_doubles_with_four_times_the_gain_roughly():
    strong = dict(PLAN, icp=4 * PLAN["icp"])
    ratio = loop.bandwidth(**strong) / loop.bandwidth(**PLAN)
    assert 2.5 < ratio < 5


@pytest.mark.parametrize("error", [0.2e-9, -0.2e-9])
def test_the_loop_settles_from_either_sign(error):
    run = edges.simulate(edges.Run(edges.Loop(), vctrl=1.25, error=error,
                                   fast_time=0.3e-6, stop=1e-6))
    times, errors = edges.errors(run)
    assert errors[0] == pytest.approx(error, abs=2e-12)
    assert np.max(np.abs(errors[times > 0.8e-6])) < 3e-12


def test_a_late_feedback_raises_the_control_voltage():
    run = edges.simulate(edges.Run(edges.Loop(), vctrl=1.25, error=0.2e-9,
                                   fast_time=0.3e-6, stop=50e-9))
    assert run.trace[-1][1] > 1.25


def test_the_fallback_stays_in_low_noise_mode():
    run = edges.simulate(edges.Run(edges.Loop(), vctrl=1.25, error=0.2e-9,
                                   fast_time=0, stop=0.3e-6))
    assert not any(mode for _, mode in run.reference)
    reference = np.array([t for t, _ in run.reference])
    assert np.diff(reference) == pytest.approx(np.full(len(reference) - 1, 1e-9))


def test_the_return_keeps_every_edge():
    run = edges.simulate(edges.Run(edges.Loop(), vctrl=1.25, error=0.0,
                                   fast_time=0.1e-6, stop=0.3e-6))
    reference = np.array([t for t, _ in run.reference])
    feedback = np.array([t for t, _ in run.feedback])
    assert measure.slips(reference, feedback, 0.15e-6, 0.2995e-6) == 0
    times, errors = edges.errors(run, fast=False)
    assert np.max(np.abs(errors)) < 2e-12


def test_an_offset_oscillator_slips_without_a_loop():
    weak = edges.Loop(icp_up=0, icp_dn=0, fast_up=0, fast_dn=0, f0=8.08e9)
    run = edges.simulate(edges.Run(weak, vctrl=1.25, error=0, fast_time=0, stop=0.3e-6))
    reference = np.array([t for t, _ in run.reference])
    feedback = np.array([t for t, _ in run.feedback])
    # 1% fast: 3 extra feedback cycles in 300 reference cycles
    assert measure.slips(reference, feedback, 0, 0.3e-6) == 3


@pytest.mark.parametrize("mismatch", [0.01, -0.01, 1e-4, -1e-4])
def test_the_return_keeps_every_edge_whatever_the_pump_mismatch(mismatch):
    # The mismatch leaves a static error of either sign at the return, so the pending
    # divide-by-4 edge is on one side or the other of the last reference edge.
    plan = edges.Loop()
    plan.icp_dn *= 1 + mismatch
    plan.fast_dn *= 1 + mismatch
    run = edges.simulate(edges.Run(plan, vctrl=1.25, error=0.0, fast_time=0.1e-6,
                                   stop=0.3e-6))
    reference = np.array([t for t, _ in run.reference])
    feedback = np.array([t for t, _ in run.feedback])
    assert measure.slips(reference, feedback, 0, reference[-1] - 0.5e-9) == 0

    returned = min(t for t, fast in run.reference if not fast)
    _, fast_errors = edges.errors(run, fast=True)
    times, errors = edges.errors(run, fast=False)
    after = errors[times < returned + 19.5e-9]
    assert len(after) == 20
    assert np.max(np.abs(after - fast_errors[-1])) < 2e-12


def test_the_return_lets_a_lagging_edge_through():
    plan = edges.Loop()
    plan.icp_dn *= 1.01
    run = edges.simulate(edges.Run(plan, vctrl=1.25, error=0.0, fast_time=0.1e-6,
                                   stop=0.2e-6))
    last_reference = max(t for t, fast in run.reference if fast)
    last_feedback = max(t for t, fast in run.feedback if fast)
    assert 0 < last_feedback - last_reference < 2e-12


def test_a_schedule_that_ends_in_fast_mode():
    schedule = [(1e-9 + 4e-9 * k, True) for k in range(10)]
    run = edges.simulate(edges.Run(edges.Loop(), vctrl=1.25, error=10e-12,
                                   schedule=schedule, stop=40e-9))
    times, errors = edges.errors(run, fast=True)
    assert len(times) == 10
    assert errors[0] == pytest.approx(10e-12, abs=0.1e-12)


def test_the_fitted_charge_table_is_used():
    table = edges.Charge([-100e-12, 0.0, 100e-12], [-10e-15, 1e-15, 20e-15])
    plan = edges.Loop(charge=table)
    assert edges.comparison_charge(plan, 50e-12, False, 0) == pytest.approx(10.5e-15)
    assert edges.comparison_charge(plan, 200e-12, False, 0) == \
        pytest.approx(20e-15 + plan.icp_up * 100e-12)
    assert edges.comparison_charge(plan, -200e-12, False, 0) == \
        pytest.approx(-10e-15 - plan.icp_dn * 100e-12)
    # without a fast table the ideal pumps of fast mode stand
    assert edges.comparison_charge(plan, 0.0, True, 0) == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("errors, charges", [
    ([0.0, -1e-12], [0.0, 1e-15]),
    ([0.0, 1e-12], [0.0, np.nan]),
    ([0.0, 1e-12], [0.0]),
])
def test_a_garbled_charge_table_fails(errors, charges):
    with pytest.raises(ValueError):
        edges.Charge(errors, charges)


# ---- Tuning curve and pump compliance -----------------------------------------------

@pytest.mark.parametrize("current", [0.0, 100e-6, -300e-6])
def test_the_phase_follows_the_tuning_curve(current):
    bent = edges.Loop(curve=-150e6)
    h = 3e-9
    v2, v1, phase = edges.advance(bent, 1.30, 1.22, 0.0, current, h)
    steps = np.linspace(0, h, 4001)
    vctrl = np.array([edges.advance(bent, 1.30, 1.22, 0.0, current, t)[0] for t in steps])
    cycles = np.trapezoid(edges.frequency(bent, vctrl), steps)
    assert phase == pytest.approx(cycles, rel=1e-9)


def test_a_straight_curve_keeps_the_linear_phase():
    straight = edges.Loop()
    phase = edges.advance(straight, 1.25, 1.25, 0.0, 0.0, 1e-9)[2]
    assert phase == pytest.approx(straight.f0 * 1e-9)


def test_compliance_stops_the_control_node_without_a_clamp():
    # the up current falls to nothing at 1.9 V, as a pump's output device leaves
    # saturation, so a feedback that lags for ever leaves VCTRL just short of it
    voltages = [0.2, 0.6, 1.25, 1.7, 1.9, 2.3]
    up = [1.0, 1.0, 1.0, 0.5, 0.0, 0.0]
    down = [0.0, 0.5, 1.0, 1.0, 1.0, 1.0]
    lagging = edges.Loop(f0=7.5e9, compliance=edges.Compliance(voltages, up, down, up, down))
    run = edges.simulate(edges.Run(lagging, vctrl=1.25, error=0, fast_time=0, stop=2e-6))
    highest = max(v for _, v, _ in run.trace)
    assert 1.7 < highest <= 1.9


@pytest.mark.parametrize("voltages, ratio", [
    ([1.0, 0.5], [1.0, 1.0]),
    ([0.5, 1.0], [1.0, np.nan]),
    ([0.5, 1.0], [1.0, -0.1]),
    ([0.5, 1.0], [1.0]),
])
def test_a_garbled_compliance_table_fails(voltages, ratio):
    with pytest.raises(ValueError):
        edges.Compliance(voltages, ratio, ratio, ratio, ratio)


# ---- Sampling delay and sampled step response ----------------------------------------

def test_sampling_delay_takes_phase_at_crossover():
    fc = loop.crossover(**PLAN)
    delayed = loop.phase_margin(**PLAN, delay=0.5e-9)
    assert loop.phase_margin(**PLAN) - delayed == pytest.approx(360 * fc * 0.5e-9, rel=0.05)


def test_sampling_delay_at_250_mhz_takes_four_times_as_much():
    plain = loop.phase_margin(**PLAN)
    slow = plain - loop.phase_margin(**dict(PLAN, icp=4 * PLAN["icp"], n=32), delay=2e-9)
    fast = plain - loop.phase_margin(**PLAN, delay=0.5e-9)
    assert slow == pytest.approx(4 * fast, rel=0.05)


def test_sampled_step_matches_the_continuous_loop():
    # crossover 2.4 MHz and 62 deg: the error returns through zero near a third of a
    # crossover period and overshoots by some ten percent
    values = dict(icp=PLAN["icp"], kvco=PLAN["kvco"], f0=8e9, r=PLAN["r"], c1=PLAN["c1"],
                  c2=PLAN["c2"], period=1e-9, step=5e-12, comparisons=2000)
    times, errors = loop.step_response(**values)
    assert errors[0] == pytest.approx(-5e-12)
    crossing, overshoot = measure.step_figures(times, errors)
    fc = loop.crossover(**PLAN)
    assert 0.15 / fc < crossing < 0.5 / fc
    assert 0.05 < overshoot < 0.35
    assert abs(errors[-1]) < 0.05e-12


def test_sampled_step_doubles_its_speed_with_the_gain_roughly():
    values = dict(icp=PLAN["icp"], kvco=PLAN["kvco"], f0=8e9, r=PLAN["r"], c1=PLAN["c1"],
                  c2=PLAN["c2"], period=1e-9, step=5e-12, comparisons=2000)
    slow = measure.step_figures(*loop.step_response(**values))[0]
    fast = measure.step_figures(*loop.step_response(**dict(values, icp=4 * PLAN["icp"])))[0]
    assert 2.0 < slow / fast < 5.0


@pytest.mark.parametrize("change", [dict(icp=-1e-6), dict(r=np.nan), dict(comparisons=1)])
def test_sampled_step_refuses_bad_values(change):
    values = dict(icp=PLAN["icp"], kvco=PLAN["kvco"], f0=8e9, r=PLAN["r"], c1=PLAN["c1"],
                  c2=PLAN["c2"], period=1e-9, step=5e-12, comparisons=200)
    with pytest.raises(ValueError):
        loop.step_response(**dict(values, **change))
