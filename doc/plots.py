#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py  datasheet figures from recorded runs
# ------------------------------------------------------------------------------
# Generates doc/img/tuning_tt.png (fresh oscillator runs at tt, schematic) and
# doc/img/lock_tt.png (from the newest lock_tt run's lock_tt.npz under build/).
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib                                      # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                        # noqa: E402

from benches import oroquad_decks as decks             # noqa: E402
from benches.lock_full import cells, header, spiceinit  # noqa: E402
from model import measure                              # noqa: E402

IMAGES = ROOT / "doc" / "img"
VOLTAGES = [0.6, 0.95, 1.25, 1.55, 1.9]
VCTRL_GRID = 5e-12                # VCTRL resampled on this grid for its mean, s
VCTRL_MEAN = 1e-9                # one reference period, s


# ---- Tuning curves ----------------------------------------------------------------

def tuning_deck(band):
    """The oscillator alone, loaded as in its own testbench, at each control voltage."""
    lines = ["* tuning curves for the datasheet", decks._context["header"],
             decks._context["netlist"],
             "vdd VDD 0 {vdd}", "vddhv VDDHV 0 {vddhv}", "ven en 0 {vdd}", "vctl vctrl 0 1.25",
             *(f"vb{b} b{b} 0 {'{vdd}' if (band >> b) & 1 else '0'}" for b in (3, 2, 1, 0)),
             "xbias en ib_vco ib_diviq ib_div1 ib_div2 ib_divd ib_c2c ib_obi ib_obq"
             " ib_cp0 ib_cp1 ib_cp2 ib_cp3 VDD VDDHV 0 bias",
             *(f"xd{n} {node} {node} 0 0 sg13_lv_nmos w=4u l=1u" for n, node in enumerate(
                 ["ib_diviq", "ib_div1", "ib_div2", "ib_divd", "ib_c2c", "ib_obi", "ib_obq"])),
             *(f"xh{n} {node} {node} 0 0 sg13_hv_nmos w=4u l=1u" for n, node in enumerate(
                 ["ib_cp0", "ib_cp1", "ib_cp2", "ib_cp3"])),
             "xcoil tp tn VDDHV coil",
             "xvco tp tn vctrl b3 b2 b1 b0 ib_vco VDDHV 0 vco",
             "xl1 tp 0 cparasitic c=35f", "xl2 tn 0 cparasitic c=35f",
             ".ic v(tp)={vddhv+0.05} v(tn)={vddhv-0.05}",
             ".control", "set num_threads=1"]
    for index, volts in enumerate(VOLTAGES):
        lines += [f"alter vctl dc={volts}", f"tran 2e-12 {decks.OSC_FIT_STOP} 0 2e-12",
                  "let tank = v(tp) - v(tn)", f"wrdata osc_fit_{index}.txt tank"]
    return "\n".join(lines + [".endc", ".end", ""])


def tuning():
    work = ROOT / "build" / "plots"
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work)
    decks.configure(header(), cells(), ROOT)
    curves = {}
    for band in range(16):
        path = work / f"tune_{band}.sp"
        path.write_text(tuning_deck(band))
        subprocess.run(["ngspice", "-b", path.name], cwd=work, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                       env=dict(os.environ, SPICE_USERINIT_DIR=str(work)))
        frequencies = []
        for index in range(len(VOLTAGES)):
            t, v = measure.read_wrdata(work / f"osc_fit_{index}.txt", ["tank"])["tank"]
            if t[-1] < 0.99 * decks.OSC_FIT_STOP:
                sys.exit(f"plots: band {band} at {VOLTAGES[index]} V stopped at {t[-1]:.3g} s")
            rising = measure.edges(t, v, 0.0)
            frequencies.append(measure.frequency(rising[rising > decks.OSC_FIT_SETTLE]) / 1e9)
        curves[band] = frequencies
    figure, axis = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band, frequencies in curves.items():
        axis.plot(VOLTAGES, frequencies, marker=".", linewidth=1, label=str(band))
    axis.axhspan(7.8, 8.2, color="0.9")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Oscillator bands at tt (schematic, doc/plots.py)", fontsize=9)
    axis.legend(ncol=4, fontsize=5, title="band", title_fontsize=6)
    figure.tight_layout()
    figure.savefig(IMAGES / "tuning_tt.png")


# ---- Lock transient ---------------------------------------------------------------

def lock():
    found = sorted((ROOT / "build").glob("**/lock_tt.npz"), key=os.path.getmtime)
    if not found:
        sys.exit("plots: no lock_tt.npz under build/; run make lock first")
    data = np.load(found[-1])
    # a run rebuilt from its logs (benches/lock_from_logs.py) has no VCTRL
    with_vctrl = "switched_vctrl_t" in data
    if with_vctrl:
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=110, sharex=True)
    else:
        figure, top = plt.subplots(1, 1, figsize=(5.5, 2.8), dpi=110)
    for name, colour in (("switched", "tab:blue"), ("fallback", "tab:orange")):
        times = data[f"{name}_times"]
        start = times[0]
        top.plot((times - start) * 1e6, data[f"{name}_errors"] * 1e12, color=colour,
                 linewidth=1, label=f"{name}, transistors")
        model_times = data[f"{name}_model_times"]
        top.plot((model_times - model_times[0]) * 1e6, data[f"{name}_model_errors"] * 1e12,
                 color=colour, linewidth=0.8, linestyle="--", label=f"{name}, model")
        if with_vctrl:
            # VCTRL carries about 20 mV of tank ripple through the varactors, so it is
            # shown as its mean over one reference period
            t, v = data[f"{name}_vctrl_t"], data[f"{name}_vctrl_v"]
            grid = np.arange(t[0], t[-1], VCTRL_GRID)
            width = int(round(VCTRL_MEAN / VCTRL_GRID))
            mean = np.convolve(np.interp(grid, t, v), np.ones(width) / width, mode="valid")
            bottom.plot((grid[width // 2:width // 2 + len(mean)] - start) * 1e6, mean,
                        color=colour, linewidth=0.8)
    top.axhspan(-10, 10, color="0.9")
    top.set_ylabel("phase error (ps)")
    top.legend(fontsize=6)
    top.set_title(f"lock_tt at tt ({found[-1].parent.name} run)", fontsize=9)
    if with_vctrl:
        bottom.set_ylabel("VCTRL, 1 ns mean (V)")
        bottom.set_xlabel("time after loop close (us)")
    else:
        top.set_xlabel("time after loop close (us)")
    figure.tight_layout()
    figure.savefig(IMAGES / "lock_tt.png")


if __name__ == "__main__":
    IMAGES.mkdir(parents=True, exist_ok=True)
    which = sys.argv[1:] or ["tuning", "lock"]
    if "tuning" in which:
        tuning()
    if "lock" in which:
        lock()
