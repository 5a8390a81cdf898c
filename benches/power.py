#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power.py  whole transistor PLL power in low-noise mode
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from benches import core                               # noqa: E402
from benches import oroquad_decks as decks             # noqa: E402
from model import measure                              # noqa: E402

# Power is taken in the band nearest 8 GHz at mid-window, with VCTRL held at mid-window
# and the nominal pump code, rather than at one corner's lock point. VCTRL drives only
# varactors and the code sets only the main pump's current, so neither moves the total
# much, and the feedback check keeps the chain near 8 GHz.
BAND = decks.BAND
VCTRL = decks.VCTRL_MID          # V
CP_CODE = decks.CP_CODE
KICK = 0.2e-9                    # s
# Once the tank runs, the varactors lift the mean of VCTRL over a tank cycle by a few mV,
# and it relaxes towards VC1 at about 0.25 mV/ns. The window starts where that mean is
# within the preset tolerance.
WINDOW = (9.5e-9, 12.5e-9)       # averaged, three 1 GHz cycles, s
STEP = 5e-12                     # largest time step, s; at 20 ps the tank ran away at
                                 # tt (timestep too small at 6.37 ns, in CI)

FEEDBACK_RANGE = (975e6, 1025e6)  # fb1 in the window, Hz
SWING_MIN = 0.5                  # tank amplitude, each side, V
SWING_DRIFT = 0.05               # tank amplitude, last ns against first ns of the window
TANK_PERIOD = 125e-12            # s
SAVED = ["fb1", "tank_p", "tank_n", "vctrl"]


def fail(message):
    sys.exit(f"power: {message}")


def deck(vdd):
    # Low-noise mode with the loop open: the logic's ALIGN levels with the fallback set,
    # so the muxes are off and the detector is held cleared.
    levels = core.logic_levels("align", BAND, CP_CODE)
    lines = core.core_deck("power: low-noise mode, loop open at mid-window", VCTRL,
                           vdd, core.level_sources(levels, vdd))
    stop = WINDOW[1] + 0.1e-9
    lines += [
        *decks._kicks(KICK),
        ".control",
        "set num_threads=1",
        "save v(x1.fb1) v(x1.tank_p) v(x1.tank_n) v(VCTRL) i(vdd) i(vddhv)",
        f"tran {STEP:.1e} {stop:.4e} 0 {STEP:.1e}",
        "wrdata power.txt v(x1.fb1) v(x1.tank_p) v(x1.tank_n) v(VCTRL)",
        *decks._power_lines(WINDOW),
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def cycle_means(wave, start, stop, span=TANK_PERIOD):
    """Means of a waveform over consecutive spans from start to stop."""
    time, value = wave
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError("the window runs past the waveform")
    count = int(round((stop - start) / span))
    grid = np.linspace(start, start + count * span, 64 * count, endpoint=False)
    return np.interp(grid, time, value).reshape(count, 64).mean(axis=1)


def chain_check(waves, vdd):
    """Fails unless fb1 runs near 1 GHz and the tank swings, steadily, through the
    window, with VCTRL at its preset. VCTRL carries about 20 mV of tank ripple
    through the varactors, so it is judged by its mean over each tank cycle. Returns
    what it measured."""
    start, stop = WINDOW
    rising = measure.window(measure.edges(*waves["fb1"], vdd / 2), start, stop)
    if len(rising) < 3:
        raise measure.MeasureError(f"fb1 made {len(rising)} rising edges in the window")
    frequency = measure.frequency(rising)
    if not FEEDBACK_RANGE[0] <= frequency <= FEEDBACK_RANGE[1]:
        raise measure.MeasureError(f"fb1 runs at {frequency / 1e6:.1f} MHz in the window")

    swings = []
    for begin in (start, stop - 1e-9):
        time, value = waves["tank_p"]
        inside = (time >= begin) & (time <= begin + 1e-9)
        if np.count_nonzero(inside) < 10:
            raise measure.MeasureError("too few tank points in the window")
        swings.append((value[inside].max() - value[inside].min()) / 2)
    if min(swings) < SWING_MIN:
        raise measure.MeasureError(f"tank amplitude {min(swings):.3f} V in the window")
    if abs(swings[1] / swings[0] - 1) > SWING_DRIFT:
        raise measure.MeasureError(f"tank amplitude moved from {swings[0]:.3f} to "
                                   f"{swings[1]:.3f} V in the window")

    offset = measure.worst(cycle_means(waves["vctrl"], start, stop) - VCTRL)
    if abs(offset) > decks.PRESET_TOLERANCE:
        raise measure.MeasureError(f"VCTRL is {offset * 1e3:.2f} mV off its preset")
    return dict(frequency=frequency, swing=min(swings), vctrl_offset=offset)


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    decks.configure(Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                    Path(os.environ["SIGNOFF_NETLIST"]).read_text(), ROOT)
    path = run_dir / "power.sp"
    path.write_text(deck(vdd))
    try:
        text, cpu = core.run_ngspice(path)
        try:
            waves = measure.read_wrdata(run_dir / "power.txt", SAVED)
        finally:
            # waveforms not kept once read
            (run_dir / "power.txt").unlink(missing_ok=True)
        check = chain_check(waves, vdd)
    except (core.SimulationError, measure.MeasureError) as error:
        fail(error)
    values = decks.echoed(text, ["p_vdd_mw", "p_vddhv_mw"])
    if values is None:
        fail("the run printed no power, see power.log")

    print(f"# fb1 {check['frequency'] / 1e6:.2f} MHz, tank {check['swing']:.3f} V a side, "
          f"VCTRL {check['vctrl_offset'] * 1e3:+.2f} mV off {VCTRL} V in the window, band {BAND}, "
          f"pump code {CP_CODE}; "
          f"{cpu:.0f} s of CPU")
    print(f"vdd_mw = {values['p_vdd_mw']:.3f}")
    print(f"vddhv_mw = {values['p_vddhv_mw']:.3f}")
    print(f"total_mw = {values['p_vdd_mw'] + values['p_vddhv_mw']:.3f}")


if __name__ == "__main__":
    main()
