#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_agreement.py  model beside a recorded loop bench run
# ------------------------------------------------------------------------------
# Usage: python3 tests/model_agreement.py RUN_DIR WORK_DIR
# RUN_DIR holds a loop bench run (header.spice, cells.spice, pump_fit.log, the settling
# decks, their logs and waveforms) and is only read. The charge tables and the filter
# fit are run again in WORK_DIR with that run's header and netlist.
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import fits, lock_full                          # noqa: E402
from benches import oroquad_decks as decks                    # noqa: E402


def recorded(run_dir):
    """Supply, oscillator fit, pump code and held currents of the recorded run."""
    header = (run_dir / "header.spice").read_text()
    vdd = re.search(r"^\.param vdd=([0-9.]+)", header, re.M)
    deck = (run_dir / "switched.sp").read_text()
    oscillator = re.search(r"osc_fb f0=\S+ v0=([0-9.]+) kvco=([0-9.e+-]+) "
                           r"curve=([0-9.e+-]+)", deck)
    code = re.search(r"^cp_code = (\d+)$", (run_dir / "command.log").read_text(), re.M)
    if not (vdd and oscillator and code):
        raise fits.BenchError(f"{run_dir}: the run's supply, oscillator or code is missing")
    held, sweep = fits.held_from_log((run_dir / "pump_held.log").read_text(), "pump_held")
    return dict(vdd=float(vdd.group(1)), vlock=float(oscillator.group(1)),
                kvco=float(oscillator.group(2)), curve=float(oscillator.group(3)),
                code=int(code.group(1)), held=held, sweep=sweep)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: model_agreement.py RUN_DIR WORK_DIR")
    run_dir, work = Path(sys.argv[1]), Path(sys.argv[2])
    work.mkdir(parents=True, exist_ok=True)
    lock_full.spiceinit(work)
    fits_run = recorded(run_dir)
    os.environ["SIGNOFF_VDD"] = str(fits_run["vdd"])
    decks.configure((run_dir / "header.spice").read_text(),
                    (run_dir / "cells.spice").read_text(), ROOT)

    # fits at the run's corner
    with ThreadPoolExecutor(max_workers=2) as pool:
        tables, table_cpu = fits.charge_tables(work, fits_run["vlock"], fits_run["code"], pool)
    corner_filter, filter_cpu = fits.filter_fit(work, fits_run["vlock"], fits_run["code"])
    for mode, table in tables.items():
        print(f"# {mode} charge table: " + ", ".join(
            f"{q * 1e15:.2f}" for q in table["charges"]) + " fC at " + ", ".join(
            f"{e * 1e12:.1f}" for e in table["errors"]) + " ps")
    print(f"# filter R {corner_filter['r'] / 1e3:.3f} kohm, C1 {corner_filter['c1'] * 1e12:.2f} "
          f"pF, C2 {corner_filter['c2'] * 1e12:.3f} pF ({table_cpu + filter_cpu:.0f} s of CPU)")

    # model beside each way
    model = fits.model_loop(fits_run["vlock"], fits_run["kvco"], fits_run["held"], tables,
                            corner_filter, curve=fits_run["curve"],
                            held_sweep=fits_run["sweep"])
    worst = 0.0
    for name, fast in (("switched", True), ("fallback", False)):
        close = decks.preset_check((run_dir / f"{name}.log").read_text(errors="replace"),
                                   fits_run["vlock"])
        result = fits.judge(run_dir, name, fits_run["vdd"])
        agree, times, errors = fits.model_beside(result, model, fast, close, fits_run["vdd"])
        index = int(np.argmax(np.abs(errors - result["errors"])))
        print(f"# {name}: first error {result['errors'][0] * 1e12:.2f} ps, largest "
              f"difference {(errors[index] - result['errors'][index]) * 1e12:+.2f} ps at "
              f"{(times[index] - result['close']) * 1e9:.1f} ns after close")
        print(f"{name}_agree_pct = {agree:.2f}")
        worst = max(worst, agree)
    print(f"agree_pct = {worst:.2f}")


if __name__ == "__main__":
    main()
