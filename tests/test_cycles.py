# ------------------------------------------------------------------------------
# test_cycles.py  known answers for the ten-cycle measurements
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from benches import core, cycles, power
from benches import oroquad_decks as decks
from model import measure

VDD = 1.2
PERIOD = 1e-9
SWITCH = 20e-9
STEP = 1e-12
STOP = 40e-9


def pulses(rising, width=0.3e-9):
    time = np.arange(0, STOP, STEP)
    value = np.zeros_like(time)
    for edge in rising:
        value[(time >= edge) & (time < edge + width)] = VDD
    return time, value


def ramp(start_value, slope):
    time = np.arange(0, STOP, STEP)
    return time, start_value + slope * np.clip(time - SWITCH, 0, None)


def waves(reference, feedback, slope=1e5):
    """Detector inputs with the given rising edges, and both filter nodes moving
    at slope V/s after loop close."""
    clock = pulses(SWITCH + 8e-9 * np.arange(-2, 3), width=4e-9)
    up = pulses(reference, width=0.2e-9)
    down = pulses(reference, width=0.05e-9)
    return {"pfd_ref": pulses(reference), "pfd_fb": pulses(feedback),
            "vctrl": ramp(1.0427, slope), "vc1": ramp(1.0427, slope), "clk_l": clock,
            "up": up, "dn": down}


def late_feedback(error=0.2e-9, fall=5e-12, first=22.3e-9):
    reference = first + PERIOD * np.arange(12)
    feedback = reference + error - fall * np.arange(12)
    return reference, feedback


# ---- Count --------------------------------------------------------------------------

def test_late_feedback_counts_even_and_corrects():
    reference, feedback = late_feedback()
    result = cycles.judge(waves(reference, feedback), SWITCH, 0.2e-9, VDD)
    assert result["count_err"] == 0
    assert result["sign_ok"] == 1
    assert len(result["errors_ps"]) == 10
    assert result["close_error_ps"] == pytest.approx(200, abs=1)
    assert result["change_ps"] == pytest.approx(-45, abs=2)
    assert result["first_edge_s"] == pytest.approx(22.3e-9, abs=2e-12)


def test_early_feedback_counts_even_and_corrects():
    reference, feedback = late_feedback(error=-0.2e-9, fall=-5e-12)
    result = cycles.judge(waves(reference, feedback, slope=-1e5), SWITCH, -0.2e-9, VDD)
    assert result["count_err"] == 0
    assert result["sign_ok"] == 1
    assert result["close_error_ps"] == pytest.approx(-200, abs=1)
    assert result["change_ps"] == pytest.approx(45, abs=2)
    assert result["first_edge_s"] == pytest.approx(22.1e-9, abs=2e-12)


@pytest.mark.parametrize("extra, expected", [(+1, 1), (-1, -1)])
def test_extra_or_missing_feedback_edge(extra, expected):
    reference, feedback = late_feedback()
    if extra > 0:
        feedback = np.sort(np.append(feedback, feedback[4] + 0.6e-9))
    else:
        feedback = np.delete(feedback, 4)
    result = cycles.judge(waves(reference, feedback), SWITCH, 0.2e-9, VDD)
    assert result["count_err"] == expected


def test_extra_reference_edge():
    reference, feedback = late_feedback()
    reference = np.sort(np.append(reference, reference[3] + 0.6e-9))
    result = cycles.judge(waves(reference, feedback), SWITCH, 0.2e-9, VDD)
    assert result["count_err"] == -1


def test_feedback_a_whole_cycle_early_gains_one():
    # the feedback mux opens one period before the reference mux
    reference, feedback = late_feedback()
    feedback = np.append(reference[0] - PERIOD + 0.2e-9, feedback)
    result = cycles.judge(waves(reference, feedback), SWITCH, 0.2e-9, VDD)
    assert result["count_err"] == 1


def test_edges_before_loop_close_are_left_out():
    reference, feedback = late_feedback()
    early = np.array([15e-9, 17e-9])
    result = cycles.judge(waves(np.append(early, reference), np.append(early, feedback)),
                          SWITCH, 0.2e-9, VDD)
    assert result["count_err"] == 0
    assert result["early_edges"] == 4


# ---- Sign ---------------------------------------------------------------------------

@pytest.mark.parametrize("error, fall, slope", [
    (0.2e-9, -5e-12, 1e5),       # error grows
    (0.2e-9, 5e-12, -1e5),       # charge of the wrong sign
    (-0.2e-9, 5e-12, -1e5),      # early feedback, error grows
    (-0.2e-9, -5e-12, 1e5),      # early feedback, charge of the wrong sign
])
def test_wrong_sign(error, fall, slope):
    reference, feedback = late_feedback(error=error, fall=fall)
    result = cycles.judge(waves(reference, feedback, slope=slope), SWITCH, error, VDD)
    assert result["count_err"] == 0
    assert result["sign_ok"] == 0


def test_preset_of_the_other_sign_fails_the_sign():
    reference, feedback = late_feedback()
    result = cycles.judge(waves(reference, feedback), SWITCH, -0.2e-9, VDD)
    assert result["sign_ok"] == 0


def test_charge_from_both_capacitors():
    # VC1 up 1 mV and VCTRL up 2 mV inside the ten cycles: 34 pF and 2.3 pF
    reference, feedback = late_feedback()
    signals = waves(reference, feedback)
    time = signals["vc1"][0]
    moved = np.clip((time - 23e-9) / 7e-9, 0, 1)
    signals["vc1"] = (time, 1.0427 + 1e-3 * moved)
    signals["vctrl"] = (time, 1.0427 + 2e-3 * moved)
    result = cycles.judge(signals, SWITCH, 0.2e-9, VDD)
    expected = 1e15 * (decks.C1_FILTER * 1e-3 + decks.C2_FILTER * 2e-3)
    assert result["charge_fc"] == pytest.approx(expected, rel=0.02)


def test_too_few_errors_give_no_sign():
    reference = 22.3e-9 + PERIOD * np.arange(12)
    feedback = reference[[0]] + 0.2e-9
    result = cycles.judge(waves(reference, feedback), SWITCH, 0.2e-9, VDD)
    assert result["count_err"] == -9
    assert result["sign_ok"] == 0


def test_pulse_widths_and_idle_drift():
    reference, feedback = late_feedback()
    result = cycles.judge(waves(reference, feedback), SWITCH, 0.2e-9, VDD)
    assert result["up_ps"] == pytest.approx(2000, abs=10)
    assert result["dn_ps"] == pytest.approx(500, abs=10)
    # both nodes start at 1e5 V/s at loop close, so the idle span sees part of it
    rate = 1e5 * (22.28e-9 - SWITCH) / 3e-9 * (decks.C1_FILTER + decks.C2_FILTER) * 1e6
    assert result["idle_fc_ns"] == pytest.approx(rate, rel=0.05)


@pytest.mark.parametrize("high_at_start", [False, True])
def test_time_above_in_both_phases(high_at_start):
    time = np.arange(0, 10e-9, STEP)
    value = np.where((time % 2e-9) < 0.5e-9, VDD, 0.0)
    start = 0.2e-9 if high_at_start else 0.7e-9
    measured = cycles.time_above((time, value), VDD / 2, start, start + 6e-9)
    assert measured == pytest.approx(1.5e-9, abs=3e-12)


def test_time_above_outside_the_waveform_fails():
    time = np.arange(0, 10e-9, STEP)
    with pytest.raises(measure.MeasureError):
        cycles.time_above((time, np.zeros_like(time)), VDD / 2, 5e-9, 12e-9)


# ---- Garbled or missing input -------------------------------------------------------

def test_no_feedback_after_close_fails():
    reference, feedback = late_feedback()
    with pytest.raises(measure.MeasureError):
        cycles.judge(waves(reference, feedback[:0]), SWITCH, 0.2e-9, VDD)


def test_run_too_short_fails():
    reference, feedback = late_feedback(first=31e-9)
    with pytest.raises(measure.MeasureError):
        cycles.judge(waves(reference, feedback), SWITCH, 0.2e-9, VDD)


def test_not_a_number_fails():
    reference, feedback = late_feedback()
    signals = waves(reference, feedback)
    signals["pfd_fb"][1][5000] = np.nan
    with pytest.raises(measure.MeasureError):
        cycles.judge(signals, SWITCH, 0.2e-9, VDD)


def test_zero_preset_fails():
    reference, feedback = late_feedback()
    with pytest.raises(measure.MeasureError):
        cycles.judge(waves(reference, feedback), SWITCH, 0.0, VDD)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "cycles.txt"
    path.write_text("1e-9 0.1 1e-9 0.2\n2e-9 0.1 2e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, cycles.SAVED)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", cycles.SAVED)


# ---- Loop close on clk_l ------------------------------------------------------------

def test_clock_match():
    signals = waves(*late_feedback())
    assert cycles.clock_match(signals, SWITCH + 30e-12, VDD) == pytest.approx(30e-12, abs=2e-12)
    assert cycles.clock_match(signals, SWITCH + 4e-9, VDD) == pytest.approx(4e-9, abs=2e-12)


def test_clock_that_never_rose_fails():
    time = np.arange(0, STOP, STEP)
    with pytest.raises(measure.MeasureError):
        cycles.clock_match({"clk_l": (time, np.zeros_like(time))}, SWITCH, VDD)


# ---- Core and deck ------------------------------------------------------------------

@pytest.fixture
def configured():
    decks.configure("* header", "* cells", Path(__file__).resolve().parent.parent)


def test_core_has_no_logic(configured):
    text = core.core_top()
    assert "d_cosim" not in text and "adc_bridge" not in text
    assert text.splitlines()[0].split()[2:] == list(core.CORE_PORTS)
    assert "xb14 pfd_clr l_pfd_clr VDD GND sg13g2_buf_1" in text
    assert text.rstrip().endswith(".ends oroquad_core")


def test_core_without_its_logic_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    source = (Path(__file__).resolve().parent.parent / "cells" / "oroquad.spice")
    kept = [line for line in source.read_text().splitlines()
            if not line.startswith("xb20 ")]
    (tmp_path / "cells" / "oroquad.spice").write_text("\n".join(kept))
    decks.configure("* header", "* cells", tmp_path)
    with pytest.raises(core.SimulationError):
        core.core_top()


@pytest.mark.parametrize("state, closed", [("align", 0), ("track", 1)])
def test_levels_of_low_noise_mode(state, closed):
    levels = core.logic_levels(state, band=6, cp_code=9)
    assert set(levels) == set(core.LEVELS)
    assert [levels[f"l_band{b}"] for b in (3, 2, 1, 0)] == [0, 1, 1, 0]
    assert [levels[f"l_cp{b}"] for b in (4, 3, 2, 1, 0)] == [0, 1, 0, 0, 1]
    assert levels["l_pfd_clr"] == 1 - closed
    assert levels["l_mux_en_r"] == levels["l_mux_en_f"] == closed
    assert levels["l_fast"] == 0 and levels["l_bias_en"] == levels["l_div4_rstb"] == 1


def test_deck_closes_on_a_clock_edge_after_the_shift(configured):
    text = cycles.deck(1.0427, 6, 9, 0.2e-9, VDD)
    control = text[text.index(".control"):].splitlines()
    order = [next(i for i, line in enumerate(control) if line.startswith(key)) for key in
             ("meas tran t_clock_rise", "let full_delay", "let t_release", "let t_switch",
              "alter @vl_div4_rstb[pulse] = [ 0 1.2 $&t_release",
              "alter @vl_pfd_clr[pulse] = [ 1.2 0 $&t_switch", "meas tran t_first")]
    assert order == sorted(order)
    assert "let t_switch = t_release + 8.0000e-09" in control
    assert "vl_pfd_clr l_pfd_clr 0 PULSE(1.2 0 1 " in text
    assert "vl_div4_rstb l_div4_rstb 0 PULSE(0 1.2 1 " in text
    assert "oroquad_core" in text and "d_cosim" not in text


# ---- Power bench's chain check ------------------------------------------------------

def chain(frequency=1e9, swing=0.88, fade=0.0, vctrl_offset=0.0, ripple=10e-3):
    time = np.arange(0, 13e-9, 1e-12)
    amplitude = swing * (1 - fade * time / 13e-9)
    tank = 2.5 + amplitude * np.sin(2 * np.pi * 8e9 * time)
    feedback = np.where((time * frequency) % 1 < 0.5, VDD, 0.0)
    vctrl = power.VCTRL + vctrl_offset + ripple * np.sin(2 * np.pi * 16e9 * time)
    return {"fb1": (time, feedback), "tank_p": (time, tank), "tank_n": (time, 5 - tank),
            "vctrl": (time, vctrl)}


def test_chain_that_runs():
    check = power.chain_check(chain(), VDD)
    assert check["frequency"] == pytest.approx(1e9, rel=1e-3)
    assert check["swing"] == pytest.approx(0.88, rel=0.01)
    assert abs(check["vctrl_offset"]) < 0.2e-3


@pytest.mark.parametrize("signals", [
    dict(frequency=0.5e9), dict(frequency=1.04e9), dict(swing=0.3), dict(fade=0.8),
    dict(vctrl_offset=6e-3), dict(vctrl_offset=-6e-3)])
def test_chain_that_fails(signals):
    with pytest.raises(measure.MeasureError):
        power.chain_check(chain(**signals), VDD)


def test_cycle_means_remove_the_ripple():
    time = np.arange(0, 2e-9, 1e-12)
    value = 1.0 + 0.01 * np.sin(2 * np.pi * 8e9 * time)
    means = power.cycle_means((time, value), 0.5e-9, 1.5e-9)
    assert len(means) == 8
    assert means == pytest.approx(np.ones(8), abs=1e-5)


# ---- Core frequency with the loop open ------------------------------------------------

def test_tank_frequency_of_a_known_sine():
    time = np.arange(0, 7e-9, 1e-12)
    tank = (time, 2.0 * np.sin(2 * np.pi * 8.004e9 * time + 0.3))
    frequency = decks.tank_frequency(tank, *cycles.OPEN_SPAN)
    assert frequency == pytest.approx(8.004e9, rel=2e-6)


def test_tank_frequency_needs_the_whole_span():
    time = np.arange(0, 4e-9, 1e-12)
    tank = (time, np.sin(2 * np.pi * 8e9 * time))
    with pytest.raises(measure.MeasureError):
        decks.tank_frequency(tank, *cycles.OPEN_SPAN)


def test_a_large_waveform_file_is_compressed_once_read(tmp_path):
    small, large = tmp_path / "small.txt", tmp_path / "large.txt"
    small.write_text("0 0\n1 1\n")
    large.write_text("0 0\n" * 300_000)
    decks.compress(small)
    decks.compress(large)
    assert small.exists() and not large.exists() and (tmp_path / "large.txt.gz").exists()
