# ------------------------------------------------------------------------------
# test_near_tables.py  tables about lock and the model bench's lock points
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import charge_table as table
from benches import fits
from benches import model as bench
from tests.test_fits import TAP, made_map

PS = 1e-12


# ---- Sweeps about lock ---------------------------------------------------------------

@pytest.mark.parametrize("centre, middle", [(0.0, 0), (-6.4 * PS, -6), (3.6 * PS, 4),
                                            (-0.5 * PS, 0)])
def test_sweep_about_a_crossing(centre, middle):
    errors = np.array(table.near_about(centre).errors) / PS
    fine = np.arange(middle - table.NEAR_HALF_WIDTH, middle + table.NEAR_HALF_WIDTH + 1)
    assert errors == pytest.approx([middle - table.NEAR_OUTER, *fine,
                                    middle + table.NEAR_OUTER], abs=1e-9)
    assert np.all(np.diff(errors) > 0)


def test_low_noise_sweep_is_one_ps_apart_about_zero():
    errors = np.array(table.NEAR.errors) / PS
    fine = errors[np.abs(errors) <= 10]
    assert fine == pytest.approx(np.arange(-10, 11), abs=1e-9)
    assert errors[0] < 0 < errors[-1]


# ---- Segments ------------------------------------------------------------------------

def segments():
    return [table.Segment(1.45, table.near_about(2 * PS)),
            table.Segment(0.95, table.near_about(-3 * PS))]


@pytest.mark.parametrize("fast", [False, True])
def test_each_segment_starts_on_its_own_edge(fast):
    parts = segments()
    first = table.starts(fast, parts, lead=table.NEAR_LEAD[fast])
    assert first[0] == table.NEAR_LEAD[fast]
    length = len(parts[0].sweep.errors) * parts[0].sweep.hold * table.ratio(fast)
    assert first[1] == first[0] + length + table.GAP_EDGES
    delays = table.segmented_delays(fast, parts, lead=table.NEAR_LEAD[fast])
    for part, start in zip(parts, first):
        step = part.sweep.hold * table.ratio(fast)
        assert [delays[start + k * step] for k in range(len(part.sweep.errors))] == \
            list(part.sweep.errors)
    # the gap already holds the next segment's first error
    assert delays[first[1] - 1] == parts[1].sweep.errors[0]
    assert delays[:first[0]] == [parts[0].sweep.errors[0]] * first[0]


def test_vctrl_moves_once_in_each_gap():
    parts = segments()
    first = table.starts(True, parts, lead=table.NEAR_LEAD[True])
    text = table.vhold_source(True, parts, lead=table.NEAR_LEAD[True])
    values = [float(v) for v in text[4:-1].split()]
    times, volts = values[0::2], values[1::2]
    step = table.FIRST_EDGE + (first[1] - table.GAP_EDGES + table.GAP_QUIET) * table.PERIOD
    assert times == pytest.approx([0.0, step, step + table.VCTRL_RAMP], abs=1e-13)
    assert volts == pytest.approx([1.45, 1.45, 0.95])
    # the segment's last charge window has closed before VCTRL moves
    end = table.segment_end(True, parts[0], first[0])
    assert table.run_stop(True, end) < step
    assert table.vhold_source(True, parts[:1]) == "1.45000"


def test_a_single_segment_is_the_old_table():
    sweep = table.WIDE
    assert table.segmented_delays(True, [table.Segment(1.2, sweep)]) == \
        table.edge_delays(True, sweep)
    assert table.run_stop(True, table.table_end(True, sweep)) == table.stop_time(True, sweep)


# ---- Gain within 3 ps -------------------------------------------------------------------

def test_only_points_within_three_ps_set_the_gain():
    errors = np.arange(-10, 11) * PS
    # 80 uA within 3 ps of the crossing at +1 ps, four times that outside
    charges = np.where(np.abs(errors - PS) <= 3 * PS, 80e-6 * (errors - PS),
                       80e-6 * 2 * PS * np.sign(errors - PS) + 320e-6 * (errors - PS))
    found = table.gain_at_lock(errors, charges, span=table.NEAR_SPAN,
                               each_side=table.NEAR_SIDE)
    assert found["static_error"] == pytest.approx(PS, abs=1e-18)
    assert found["slope"] == pytest.approx(80e-6, rel=1e-9)
    wide = table.gain_at_lock(errors, charges, span=6 * PS)
    assert wide["slope"] > 1.5 * 80e-6


def test_a_crossing_near_the_sweep_end_fails():
    errors = np.arange(-10, 11) * PS
    with pytest.raises(ValueError):
        table.gain_at_lock(errors, 80e-6 * (errors - 9.5 * PS), span=table.NEAR_SPAN,
                            each_side=table.NEAR_SIDE)


# ---- Lock points ------------------------------------------------------------------------

def test_one_lock_point_in_each_half_of_the_window():
    tuning = made_map()
    lower, upper = bench.half_points(tuning, 1e9, 2 * TAP)
    middle = TAP
    assert bench.WINDOW_MARGIN <= lower[1] < middle <= upper[1] <= 2 * TAP - bench.WINDOW_MARGIN
    target = 8e9
    for band, volts in (lower, upper):
        assert tuning.frequency(band, volts) == pytest.approx(target, rel=1e-9)
    # nearest the middle of its half among all bands that lock there
    for (band, volts), (start, stop) in ((lower, (bench.WINDOW_MARGIN, middle)),
                                         (upper, (middle, 2 * TAP - bench.WINDOW_MARGIN))):
        centre = 0.5 * (start + stop)
        for other in range(16):
            try:
                v = tuning.lock_voltage(other, target)
            except fits.BenchError:
                continue
            if start <= v <= stop:
                assert abs(volts - centre) <= abs(v - centre) + 1e-12


def test_a_window_half_that_no_band_reaches_fails():
    tuning = made_map()
    with pytest.raises(fits.BenchError):
        bench.half_points(tuning, 2e9, 2 * TAP)


def test_fast_runs_share_a_code_two_points_at_most():
    points = {"975": dict(code=9), "1000": dict(code=8), "1025": dict(code=8),
              "lower": dict(code=8), "upper": dict(code=8)}
    runs = bench.fast_runs(points)
    assert sorted(sum(runs, [])) == sorted(points)
    for names in runs:
        assert len(names) <= bench.FAST_SEGMENTS
        assert len({points[name]["code"] for name in names}) == 1
    assert ["975"] in runs
