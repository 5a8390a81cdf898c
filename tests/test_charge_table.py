# ------------------------------------------------------------------------------
# test_charge_table.py  known answers for the charge table and its gain
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from benches import charge_table as table
from benches import oroquad_decks as decks
from model import measure

VDD = 1.2
STEP = 1e-12
MUX = 0.2e-9                     # ref1 to the detector inputs, s
PULSE = 0.1e-9                   # width of the synthetic pump current, s


# ---- Gain at lock -------------------------------------------------------------------

ERRORS_PS = np.array([-100, -50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50, 100], dtype=float)


def line(offset, slope):
    errors = ERRORS_PS * 1e-12
    return errors, slope * (errors - offset)


def kinked(offset, early, late):
    errors = ERRORS_PS * 1e-12
    return errors, np.where(errors < offset, early, late) * (errors - offset)


@pytest.mark.parametrize("offset, slope", [(0.0, 103e-6), (-0.7e-12, 40e-6),
                                           (3.3e-12, 412e-6), (-4e-12, 103e-6)])
def test_straight_line(offset, slope):
    gain = table.gain_at_lock(*line(offset, slope))
    assert gain["static_error"] == pytest.approx(offset, abs=1e-18)
    assert gain["slope"] == pytest.approx(slope, rel=1e-9)


def fitted(errors, charges, static):
    near = np.abs(errors - static) <= table.GAIN_SPAN
    return np.polyfit(errors[near], charges[near], 1)[0]


def test_kink_between_points():
    # zero at -1 ps between the points at -2 and 0 ps: 20 uA below it, 100 uA above
    errors, charges = kinked(-1e-12, 20e-6, 100e-6)
    gain = table.gain_at_lock(errors, charges)
    assert gain["static_error"] == pytest.approx(-2e-12 + 20e-6 * 1e-12 / 60e-6, abs=1e-18)
    # points at -5, -2, 0, 2 ps: a line through them lies between the two slopes
    assert gain["slope"] == pytest.approx(fitted(errors, charges, gain["static_error"]),
                                          rel=1e-9)
    assert 20e-6 < gain["slope"] < 100e-6


def test_kink_on_a_point():
    # charge exactly zero at 0 ps: the static error is that point, and the points at
    # -5, -2, 0, 2 and 5 ps set the slope, between both sides' slopes
    errors, charges = kinked(0.0, 30e-6, 90e-6)
    gain = table.gain_at_lock(errors, charges)
    assert gain["static_error"] == 0.0
    assert gain["slope"] == pytest.approx(fitted(errors, charges, 0.0), rel=1e-9)
    assert 30e-6 < gain["slope"] < 90e-6


def test_a_flat_stretch_about_zero_lowers_the_slope_without_swinging_it():
    # within +-2 ps the charge moves by 0.01 fC only, then rises at 300 uA: the nearest
    # points alone would give 2.5 uA
    errors = ERRORS_PS * 1e-12
    charges = np.where(np.abs(errors) <= 2e-12, 2.5e-6 * errors,
                       np.sign(errors) * (5e-18 + 300e-6 * (np.abs(errors) - 2e-12)))
    slope = table.gain_at_lock(errors, charges)["slope"]
    assert slope == pytest.approx(fitted(errors, charges, 0.0), rel=1e-9)
    assert 50e-6 < slope < 300e-6


def test_only_the_nearest_points_count():
    errors, charges = line(0.5e-12, 50e-6)
    charges[:4] *= 3
    charges[-4:] *= 0.2
    gain = table.gain_at_lock(errors, charges)
    assert gain["static_error"] == pytest.approx(0.5e-12, abs=1e-18)
    assert gain["slope"] == pytest.approx(50e-6, rel=1e-9)


def test_a_crossing_far_from_the_fine_points_fails():
    errors, charges = line(-60e-12, 103e-6)
    with pytest.raises(ValueError):
        table.gain_at_lock(errors, charges)


def test_a_table_without_fine_points_fails():
    errors = np.array([-100, -50, -20, -10, 10, 20, 50, 100], dtype=float) * 1e-12
    with pytest.raises(ValueError):
        table.gain_at_lock(errors, 100e-6 * errors)


# ---- slips that a table must show ----
def test_twice_the_charge_twice_the_slope():
    errors, charges = line(-0.7e-12, 40e-6)
    single = table.gain_at_lock(errors, charges)
    double = table.gain_at_lock(errors, 2 * charges)
    assert double["slope"] == pytest.approx(2 * single["slope"], rel=1e-9)
    assert double["static_error"] == pytest.approx(single["static_error"], abs=1e-18)
    assert single["slope"] != pytest.approx(80e-6, rel=0.1)


def test_charge_of_the_wrong_sign_gives_a_negative_slope():
    errors, charges = line(-0.7e-12, 40e-6)
    gain = table.gain_at_lock(errors, -charges)
    assert gain["slope"] == pytest.approx(-40e-6, rel=1e-9)
    assert gain["static_error"] == pytest.approx(-0.7e-12, abs=1e-18)


def test_late_feedback_is_a_positive_static_error():
    errors, charges = line(3e-12, 103e-6)
    assert table.gain_at_lock(errors, charges)["static_error"] > 0
    assert table.gain_at_lock(-errors[::-1], -charges[::-1])["static_error"] < 0


# ---- refused ----
def garbled():
    errors, charges = line(1e-12, 100e-6)
    unsorted = errors.copy()
    unsorted[[3, 4]] = unsorted[[4, 3]]
    repeated = errors.copy()
    repeated[7] = repeated[6]
    with_nan = charges.copy()
    with_nan[5] = np.nan
    with_inf = errors.copy()
    with_inf[-1] = np.inf
    return [(unsorted, charges), (repeated, charges), (errors, with_nan), (with_inf, charges),
            (errors, charges[:-1]), (errors[:1], charges[:1]), (errors, charges.reshape(1, -1)),
            (errors, ["a"] * len(errors))]


@pytest.mark.parametrize("errors, charges", garbled())
def test_garbled_table_fails(errors, charges):
    with pytest.raises(ValueError):
        table.gain_at_lock(errors, charges)


@pytest.mark.parametrize("charges", [
    np.linspace(1e-15, 20e-15, 13),               # all up
    -np.linspace(1e-15, 20e-15, 13),              # all down
    np.linspace(0, 20e-15, 13),                   # zero only at the table's end
    np.zeros(13),
    np.array([-3, -2, -1, 0, 0, 0, 1, 2, 3, 4, 5, 6, 7], dtype=float) * 1e-15,
    np.array([-3, -2, -1, 1, -1, 1, 2, 3, 4, 5, 6, 7, 8], dtype=float) * 1e-15,
])
def test_no_single_crossing_fails(charges):
    with pytest.raises(ValueError):
        table.gain_at_lock(ERRORS_PS * 1e-12, charges)


# ---- Comparisons from the waves -------------------------------------------------------

def pulses(rising, stop, width=0.3e-9, ramp=20e-12):
    """Pulses with linear edges, whose VDD/2 crossings interpolate exactly."""
    time = np.arange(0, stop, STEP)
    value = np.zeros_like(time)
    for edge in rising:
        value += VDD * (np.clip((time - edge) / ramp, 0, 1) -
                        np.clip((time - edge - width) / ramp, 0, 1))
    return time, value


def charge_of(error):
    """A made-up table: 0.1 fC/ps late, 0.2 fC/ps early, from 0.05 fC at zero."""
    return 0.05e-15 + np.where(error > 0, 0.1e-3, 0.2e-3) * error


def synthetic(fast, first=9, offset=0.3e-12, settle=0.5e-15, cut=0.0):
    """Detector inputs from the programmed delays, offset by the mux paths, and a pump
    current pulse of the table's charge after every comparison. The first comparison
    after each step carries `settle` more."""
    stop = table.stop_time(fast) + 0.1e-9 - cut
    delays = table.edge_delays(fast)
    cycles = np.arange(first, len(delays), table.ratio(fast))
    reference = table.FIRST_EDGE + cycles * table.PERIOD + MUX
    feedback = reference + np.array(delays)[cycles] + offset
    time = np.arange(0, stop, STEP)
    current = np.zeros_like(time)
    previous = None
    for cycle, edge, late in zip(cycles, reference, feedback):
        charge = charge_of(late - edge)
        if previous is not None and delays[cycle] != previous:
            charge += settle
        previous = delays[cycle]
        start = int(round(max(edge, late) / STEP))
        current[start:start + int(round(PULSE / STEP))] = charge / PULSE
    return {"pfd_ref": pulses(reference, stop), "pfd_fb": pulses(feedback, stop),
            "charge_current": (time, current)}


@pytest.mark.parametrize("fast", [False, True])
def test_table_from_the_waves(fast):
    edge, errors, charge, _ = table.comparisons(synthetic(fast), VDD, fast)
    assert 0 <= edge[0] - table.TABLE_EDGE[fast] < table.ratio(fast)
    assert np.all(np.diff(edge) == table.ratio(fast))
    rows = table.tabulate(edge, errors, charge, fast)
    expected = np.array(table.ERRORS) + 0.3e-12
    assert rows["errors"] == pytest.approx(expected, abs=2e-15)
    assert rows["charges"] == pytest.approx(charge_of(expected), abs=2e-19)
    assert np.all(rows["spread"] < 2e-19)
    # the first comparison after every step is dropped
    group = (edge - table.TABLE_EDGE[fast]) // (table.HOLD * table.ratio(fast))
    after_step = np.flatnonzero(np.diff(group)) + 1
    assert len(after_step) == len(table.ERRORS) - 1
    assert charge[after_step] == pytest.approx(charge_of(errors[after_step]) + 0.5e-15,
                                               abs=2e-19)


def test_late_feedback_positive_and_charge_sign_kept():
    edge, errors, charge, _ = table.comparisons(synthetic(False), VDD, False)
    late = errors > 10e-12
    assert np.all(errors[late] > 0) and np.all(charge[late] > 0)
    assert np.all(charge[errors < -10e-12] < 0)


def test_muxes_that_open_after_the_table_start_fail():
    with pytest.raises(measure.MeasureError):
        table.comparisons(synthetic(False, first=table.TABLE_EDGE[False] + 1), VDD, False)


def test_run_that_ends_early_fails():
    with pytest.raises(measure.MeasureError):
        table.comparisons(synthetic(True, cut=3e-9), VDD, True)


def test_missing_feedback_edge_fails():
    waves = synthetic(False)
    time, value = waves["pfd_fb"]
    value = value.copy()
    value[(time > 30.5e-9) & (time < 31.5e-9)] = 0
    waves["pfd_fb"] = (time, value)
    with pytest.raises(measure.MeasureError):
        table.comparisons(waves, VDD, False)


def test_feedback_far_off_its_programmed_delay_fails():
    edge, errors, charge, _ = table.comparisons(synthetic(False), VDD, False)
    errors[31] += 12e-12
    with pytest.raises(measure.MeasureError):
        table.tabulate(edge, errors, charge, False)


def test_fast_muxes_that_pass_every_edge_fail():
    waves = synthetic(False)
    with pytest.raises(measure.MeasureError):
        table.comparisons(waves, VDD, True)


def test_a_lost_comparison_in_the_table_fails():
    edge, errors, charge, _ = table.comparisons(synthetic(False), VDD, False)
    with pytest.raises(measure.MeasureError):
        table.tabulate(np.delete(edge, 20), np.delete(errors, 20), np.delete(charge, 20),
                       False)


# ---- Deck ---------------------------------------------------------------------------

@pytest.fixture
def configured():
    decks.configure("* header", "* cells", Path(__file__).resolve().parent.parent)


@pytest.mark.parametrize("fast", [False, True])
def test_deck_holds_vctrl_and_drives_the_clocks_through_buffers(configured, fast):
    text = table.deck(1.4952, 10, fast, VDD)
    assert "vhold VCTRL 0 1.49520" in text
    assert "xdrive_ref x1.ref1 ref_in VDD 0 sg13g2_buf_4" in text
    assert "xdrive_fb x1.fb1 fb_in VDD 0 sg13g2_buf_4" in text
    assert f"vl_fast l_fast 0 {VDD if fast else 0}" in text
    assert "vl_mux_en_r l_mux_en_r 0 1.2" in text and "vl_pfd_clr l_pfd_clr 0 0" in text
    assert "vl_div4_rstb l_div4_rstb 0 PWL(0 0 3.0000e-09 0 " in text
    assert "v(x1.xpfd.qr)=0" in text and "v(x1.vc1)" not in text
    body = text[text.index(".subckt oroquad_core"):text.index(".ends oroquad_core")]
    names = {line.split()[0] for line in body.splitlines()[1:] if line.strip()}
    assert not names & set(table.DROPPED)
    for kept in ("xbias", "xdiv4r", "xdiv4f", "xnextn", "xselr", "xenr", "xenf", "xselb",
                 "xmuxr", "xmuxf", "xpfd", "xtie", "xcpm", "xcpf1", "xcpf2", "xcpf3",
                 "xw7", "xw8", "xw9", "xw10", "xw11", "xb5", "xb10", "xb13", "xb14", "xb20"):
        assert kept in names
    assert f"tran 2e-12 {table.stop_time(fast):.4e} 0 5e-12" in text


@pytest.mark.parametrize("fast", [False, True])
def test_an_enabled_fast_run_holds_the_fast_pumps_on(configured, fast):
    parts = [table.Segment(1.4922, table.near_about(1e-12)),
             table.Segment(1.4271, table.near_about(1e-12))]
    text = table.segmented_deck(parts, 8, fast, VDD, lead=table.NEAR_LEAD[fast],
                                enabled=True)
    body = text[text.index(".subckt oroquad_core"):text.index(".ends oroquad_core")]
    names = {line.split()[0] for line in body.splitlines()[1:] if line.strip()}
    # only a fast run loses the select's buffer, and the muxes keep the select
    assert (table.ENABLE_BUFFER in names) != fast
    assert ("ven x1.selr_pump 0 1.2" in text) == fast
    assert "xselr" in names and "xmuxr" in names and "xmuxf" in names
    assert f"vl_fast l_fast 0 {VDD if fast else 0}" in text


def test_feedback_clock_carries_the_table():
    delays = table.edge_delays(True)
    start = table.TABLE_EDGE[True]
    length = table.HOLD * decks.RATIO
    assert delays[:start] == [table.ERRORS[0]] * start
    assert [delays[start + k * length] for k in range(len(table.ERRORS))] == \
        list(table.ERRORS)
    assert max(abs(b - a) for a, b in zip(delays, delays[1:])) <= 50e-12
    assert table.FIRST_EDGE + (len(delays) - 1) * table.PERIOD > table.stop_time(True)


# ---- Overlap ----------------------------------------------------------------------

def test_overlap_of_known_pulses():
    references = np.array([2e-9, 3e-9, 4e-9])
    waves = {"up": pulses(references + 20e-12, 6e-9, width=80e-12),
             "dn": pulses(references + 25e-12, 6e-9, width=90e-12)}
    assert table.overlap(waves, VDD, references) == pytest.approx(85e-12, abs=0.05e-12)


def test_overlap_with_a_missing_pulse_fails():
    references = np.array([2e-9, 3e-9, 4e-9])
    waves = {"up": pulses(references[:2] + 20e-12, 6e-9, width=80e-12),
             "dn": pulses(references + 25e-12, 6e-9, width=90e-12)}
    with pytest.raises(measure.MeasureError):
        table.overlap(waves, VDD, references)
