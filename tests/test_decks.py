# ------------------------------------------------------------------------------
# test_decks.py  whole-loop deck timing and the preset check
# ------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import oroquad_decks as decks
from model import measure


# ---- timeline ----
@pytest.mark.parametrize("edge, first", [(2.01e-9, 10.01e-9), (18.01e-9, 10.01e-9),
                                         (10.0e-9, 10.0e-9), (6.5e-9, 14.5e-9),
                                         (4.2e-9, 12.2e-9)])
def test_first_edge_after_reset(edge, first):
    timeline = decks.Timeline(edge)
    assert timeline.first_edge == pytest.approx(first, abs=1e-15)
    assert timeline.release == pytest.approx(first + 24e-9, abs=1e-15)
    assert timeline.close == pytest.approx(first + 40e-9, abs=1e-15)
    assert timeline.kick == pytest.approx(decks.TANK_KICK, abs=1e-15)


@pytest.mark.parametrize("edge", np.linspace(0.05e-9, 7.95e-9, 17))
def test_synchroniser_counts_grid_edges_only(edge):
    # the first clk_l edge may fall off the grid within the first 8 ns
    for reset in (decks.T_RESET, decks.T_RESET_TRANSISTOR):
        timeline = decks.Timeline(edge, reset)
        assert timeline.first_edge >= max(reset + decks.RESET_MARGIN, 8e-9 + 1e-9)
        assert timeline.first_edge - decks.SLOT < reset + decks.RESET_MARGIN


def test_alignment_just_before_a_reference_edge():
    timeline = decks.Timeline(18.01e-9)
    assert timeline.release - decks.ALIGN_MARGIN - 1e-9 < timeline.align < \
        timeline.release - decks.ALIGN_MARGIN
    phase = (timeline.align - decks.REF_DELAY) % (1 / decks.FREF)
    assert phase == pytest.approx(1 / decks.FREF - 10e-12, abs=1e-15)


def test_alignment_ends_before_the_divide_by_4_release():
    # The shift is taken in two halves over one reference period. Both divide-by-4
    # copies must be released after it, or they may start one 1 GHz period apart.
    for clock in (2.01e-9, 6.5e-9, 14.0e-9, 18.01e-9):
        for reset in (decks.T_RESET, decks.T_RESET_TRANSISTOR):
            timeline = decks.Timeline(clock, reset)
            assert timeline.align + 2 / decks.FREF < timeline.release
            assert timeline.release == pytest.approx(timeline.close - 2 * decks.SLOT,
                                                     abs=1e-15)
    assert decks.Timeline(2.01e-9, decks.T_RESET_TRANSISTOR).align > decks.TANK_KICK + 25e-9


@pytest.mark.parametrize("fallback, control", [(False, 0b011), (True, 0b111)])
def test_preset_starts_in_manual_mode(fallback, control):
    preset = decks.Timeline.preset(band=7, cp_code=10, fast=13, fallback=fallback)
    assert preset == dict(ctrl=control, band=7, cp_code=10, fast_time=13)


# ---- top level with the preset ----
CELL = """* ---- Oscillator and quadrature outputs
xvco tank_p tank_n VCTRL band3 band2 band1 band0 ib_vco VDDHV GND vco
actrl [d_w0 d_rst d_clk]
+ [d_st0 d_div_rstb d_bias_en d_cp4 d_cp3 d_cp2 d_cp1 d_cp0
+ d_band3 d_band2 d_band1 d_band0] logic
aout [d_band3 d_bias_en] [l_band3 l_bias_en] logic_out
.model logic d_cosim simulation="ivlng" sim_args=["oroquad_cosim.vvp"]
"""


def test_preset_logic_passes_plusargs_and_ors_the_set_bits():
    preset = decks.Timeline.preset(band=7, cp_code=10, fast=13, fallback=False)
    text = "\n".join(decks._preset_logic(CELL.splitlines(), preset, 1.2))
    assert ('sim_args=["oroquad_cosim.vvp" "+preset_ctrl=3" "+preset_band=7" '
            '"+preset_cp_code=10" "+preset_fast_time=13" "+clean_clocks"]') in text
    logic = text[text.index("actrl"):text.index("aout")]
    for name in ("d_bias_en", "d_band2", "d_band1", "d_band0", "d_cp3", "d_cp1"):
        assert f"{name}_logic" in logic
        assert f"[{name}_logic d_preset] {name} preset_or" in text
    for name in ("d_band3", "d_cp4", "d_cp2", "d_cp0", "d_div_rstb"):
        assert f"{name}_logic" not in text
    assert "aout [d_band3 d_bias_en]" in text


def test_preset_logic_fails_on_a_changed_model_line():
    preset = decks.Timeline.preset(band=7, cp_code=10, fast=13, fallback=False)
    cell = CELL.replace('sim_args=["oroquad_cosim.vvp"]', 'sim_args=["other.vvp"]')
    with pytest.raises(ValueError):
        decks._preset_logic(cell.splitlines(), preset, 1.2)


def test_register_port_idle_without_writes():
    text = decks.register_pwl([], 1.2, 10.01e-9)
    assert re.search(r"^vwe WE 0 PWL\(0 0\)$", text, re.M)
    assert all(line.endswith("PWL(0 0)") for line in text.splitlines())


# ---- preset check ----
def log(vctrl, vc1):
    return f"t_close_s = 8.1E-08\nvctrl_close_v = {vctrl}\nvc1_close_v = {vc1}\n"


def test_preset_within_tolerance():
    values = decks.preset_check(log(1.0447, 1.0407), 1.0427)
    assert values["vctrl_close_v"] == pytest.approx(1.0447)


@pytest.mark.parametrize("vctrl, vc1", [(1.0487, 1.0427), (1.0427, 1.0367), ("nan", 1.0427)])
def test_preset_off_fails_on_either_node(vctrl, vc1):
    with pytest.raises(ValueError):
        decks.preset_check(log(vctrl, vc1), 1.0427)


@pytest.mark.parametrize("text", ["", "t_close_s = 8.1E-08\nvctrl_close_v = 1.04\n",
                                  log("nan?", 1.0427).replace("nan?", "x")])
def test_preset_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        decks.preset_check(text, 1.0427)


# ---- reference frequency ----
@pytest.mark.parametrize("fref, slots", [(975e6, 1), (1025e6, 2)])
def test_timeline_follows_the_reference(fref, slots):
    slot = 8 / fref
    timeline = decks.Timeline(2.0e-9, decks.T_RESET, fref)
    assert timeline.first_edge == pytest.approx(2.0e-9 + slots * slot, abs=1e-15)
    assert timeline.close == pytest.approx(timeline.first_edge + 5 * slot, abs=1e-15)
    phase = (timeline.align - decks.REF_DELAY) % (1 / fref)
    assert phase == pytest.approx(1 / fref - 10e-12, abs=1e-15)
    assert timeline.align + 2 / fref < timeline.release


# ---- settling until settled ----
def test_settle_lines_pair_edges_in_order_and_stop_at_the_bound():
    lines = decks._control_run(0.75e-6, 50e-12, 1.2, 20e-12, 30.49e-9, 50.01e-9)
    text = "\n".join(lines)
    assert lines.count("resume") == 2 and lines.count("      resume") == 1
    assert "let settle_next = 7.50100e-08" in text
    assert "v(x1.pfd_ref)=0.6000 rise=$&settle_k" in text
    assert "v(x1.pfd_fb)=0.6000 rise=$&settle_k" in text
    assert "if settle_last - settle_bad >= 1.0000e-07" in text
    assert "let settle_next = 7.50000e-07" in text
    assert "{" not in text


def test_fixed_run_has_no_settle_loop():
    text = "\n".join(decks._control_run(0.25e-6, 50e-12, 1.2, 20e-12, 30.49e-9))
    assert "settle_" not in text and text.endswith("resume")


def test_settle_figures_known_and_missing():
    text = "run_after_close_ns = 212.5\nsettled_in_run = 1\nsettle_comparisons = 52\n"
    assert decks.settle_figures(text)["run_after_close_ns"] == pytest.approx(212.5)
    with pytest.raises(ValueError):
        decks.settle_figures(text.replace("settled_in_run = 1\n", ""))


# ---- return excursion ----
def test_return_step_is_taken_against_the_fallback_run():
    from benches import fits
    times = np.arange(50e-9, 300e-9, 4e-9)
    overshoot = 40e-12 * np.exp(-(times - 50e-9) / 60e-9) * np.cos((times - 50e-9) / 40e-9)
    t = np.linspace(0, 300e-9, 30001)
    selr = (t, np.where(t < 154e-9, 1.2, 0.0))
    switched = dict(times=times, errors=overshoot + np.where(times > 154e-9, 3e-12, 0.0),
                    waves=dict(selr=selr))
    fallback = dict(times=times, errors=overshoot)
    assert fits.return_excursion(switched, fallback, 1.2) == pytest.approx(3e-12)


def test_return_step_fails_when_the_fallback_ends_early():
    from benches import fits
    times = np.arange(50e-9, 300e-9, 4e-9)
    t = np.linspace(0, 300e-9, 30001)
    switched = dict(times=times, errors=np.zeros(len(times)),
                    waves=dict(selr=(t, np.where(t < 154e-9, 1.2, 0.0))))
    fallback = dict(times=times[times < 120e-9], errors=np.zeros(np.sum(times < 120e-9)))
    with pytest.raises(measure.MeasureError, match="does not span"):
        fits.return_excursion(switched, fallback, 1.2)
