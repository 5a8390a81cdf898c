# ------------------------------------------------------------------------------
# test_decks.py  whole-loop deck timing and the preset check
# ------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import oroquad_decks as decks


# ---- timeline ----
@pytest.mark.parametrize("edge, first", [(2.01e-9, 34.01e-9), (18.01e-9, 34.01e-9),
                                         (30.0e-9, 30.0e-9), (6.5e-9, 30.5e-9),
                                         (4.2e-9, 36.2e-9)])
def test_first_write_edge(edge, first):
    timeline = decks.Timeline(edge)
    assert timeline.first_edge == pytest.approx(first, abs=1e-15)
    assert timeline.close == pytest.approx(first + 136e-9, abs=1e-15)
    assert timeline.kick == pytest.approx(first + decks.TANK_KICK, abs=1e-15)


@pytest.mark.parametrize("edge", np.linspace(0.05e-9, 7.95e-9, 17))
def test_first_write_after_reset_synchroniser(edge):
    # two clk_l edges release the synchroniser, and the write needs the one after
    first_after_reset = edge + decks.SLOT * np.ceil((decks.T_RESET - edge) / decks.SLOT + 1e-9)
    assert decks.Timeline(edge).first_edge >= first_after_reset + 2 * decks.SLOT


def test_alignment_just_before_a_reference_edge():
    timeline = decks.Timeline(18.01e-9)
    assert timeline.close - decks.ALIGN_LEAD - 1e-9 < timeline.align < \
        timeline.close - decks.ALIGN_LEAD
    phase = (timeline.align - decks.REF_DELAY) % (1 / decks.FREF)
    assert phase == pytest.approx(1 / decks.FREF - 10e-12, abs=1e-15)


def test_alignment_ends_before_the_divide_by_4_release():
    # The shift is taken in two halves over one reference period. Both divide-by-4
    # copies must be released after it, or they may start one 1 GHz period apart.
    for clock in (2.01e-9, 6.5e-9, 14.0e-9, 18.01e-9):
        timeline = decks.Timeline(clock)
        assert timeline.align + 2 / decks.FREF < timeline.release
        assert timeline.release == pytest.approx(timeline.close - 2 * decks.SLOT, abs=1e-15)
        assert timeline.align > timeline.kick + 25e-9


def test_each_write_window_holds_one_clock_edge():
    clock = 18.01e-9
    timeline = decks.Timeline(clock)
    writes = timeline.writes(band=6, cp_code=9, fast=13, fallback=False)
    text = decks.register_pwl(writes, 1.2, timeline.first_edge)
    points = re.search(r"^vwe WE 0 PWL\((.*)\)$", text, re.M).group(1).split()
    times = np.array(points[0::2], dtype=float)
    levels = np.array(points[1::2], dtype=float)
    rises = times[1:][(levels[:-1] == 0) & (levels[1:] > 0)]
    falls = times[1:][(levels[:-1] > 0) & (levels[1:] == 0)]
    edges = clock + decks.SLOT * np.arange(-2, 20)
    counts = [np.sum((edges > rise) & (edges < fall)) for rise, fall in zip(rises, falls)]
    assert counts == [1] * 5
    assert len(writes) == 5 + decks.IDLE_SLOTS and writes[4] is None and writes[-1][0] == decks.REG_CTRL


def test_start_comes_last_and_fallback_is_kept():
    writes = decks.Timeline(18e-9).writes(band=6, cp_code=9, fast=13, fallback=True)
    control = [data for write in writes if write for address, data in [write]
               if address == decks.REG_CTRL]
    assert control[0] == decks.CTRL_MANUAL | decks.CTRL_FALLBACK
    assert control[-1] == decks.CTRL_MANUAL | decks.CTRL_FALLBACK | decks.CTRL_START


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
