#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lock_tt.py  whole transistor loop locking at tt, both ways
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from model import measure                             # noqa: E402
from benches import fits                               # noqa: E402
from benches import oroquad_decks as decks             # noqa: E402

PRESET_ERROR = 40e-12            # feedback late at loop close, s
RUN_BOUND = 0.15e-6              # longest run after close, s: both ways held 10 ps from
                                 # 32 to 38 ns after close in runs/lock-20261222-052317.log,
                                 # at about 55 s of CPU a ns, so 100 ns of hold fits in 3 h;
                                 # both ended settled 142 ns after close in
                                 # runs/lock-20261222-155601.log
WAVES_KEPT = 1 << 20             # larger waveform files are deleted once read, bytes


def fail(message):
    print(f"lock_tt: {message}", file=sys.stderr)
    sys.exit(1)


def run_ngspice(deck_path):
    """Runs one deck in its folder and returns the CPU seconds it took."""
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    for marker in decks.FAILURES:
        if marker in text:
            fail(f"ngspice reported '{marker}' in {log_path}")
    if process.returncode != 0:
        fail(f"ngspice exited {process.returncode} on {deck_path.name}, see {log_path}")
    return usage.ru_utime + usage.ru_stime


# ---- Fits at the corner -------------------------------------------------------

def corner_fits(run_dir):
    """The logic's band and code on the oscillator map, the core's fit in that band, and
    the held currents, charge tables and filter at that code, as the loop bench takes
    them."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        try:
            fit, lines = fits.logic_pick(run_dir, pool)
            tables, table_cpu = fits.charge_tables(run_dir, fit["vlock"], fit["code"], pool)
            held, held_sweep, held_cpu = fits.held_currents(run_dir, fit["vlock"],
                                                            fit["code"], "pump_held")
        except fits.FAULTS as error:
            fail(f"fits: {error}")
    for line in lines:
        print(line)
    fit.update(tables=tables, held=held, held_sweep=held_sweep,
               cpu=fit["cpu"] + table_cpu + held_cpu)
    return fit


# ---- Main -------------------------------------------------------------------------

def main():
    try:
        run_dir, vdd = decks.bench_setup(ROOT)
    except FileNotFoundError as error:
        fail(str(error))

    # fits: the logic's band and code, lock voltage and gain, pumps and filter
    fit = corner_fits(run_dir)
    band, vlock, kvco, cp_code = fit["band"], fit["vlock"], fit["kvco"], fit["code"]
    loop = fits.model_loop(vlock, kvco, fit["held"], fit["tables"], fit["filter"],
                           curve=fit["curve"], held_sweep=fit["held_sweep"])
    print(f"# fits: band {band}, curve {fit['curve'] / 1e6:.1f} MHz/V2; main pump held at "
          f"code {cp_code} up {fit['held']['up_main'] * 1e6:.1f} uA and down "
          f"{fit['held']['dn_main'] * 1e6:.1f} uA; filter R {fit['filter']['r'] / 1e3:.3f} "
          f"kohm, C1 {fit['filter']['c1'] * 1e12:.2f} pF, C2 {fit['filter']['c2'] * 1e12:.3f} "
          f"pF; {fit['cpu']:.0f} s of CPU in all")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"cp_code = {cp_code}", flush=True)

    # the argument fits stops here
    if sys.argv[1:] == ["fits"]:
        return

    # clk_l's phase, then both ways at once, one core each
    path = run_dir / "clock.sp"
    path.write_text(decks.clock_run(vlock))
    run_ngspice(path)
    clock_edge = decks.clock_edge(run_dir / "clock.txt", vdd)
    stop = decks.Timeline(clock_edge, decks.T_RESET_TRANSISTOR).close + RUN_BOUND
    decks_by_name = {}
    for name, fast in (("switched", True), ("fallback", False)):
        path = run_dir / f"{name}.sp"
        path.write_text(decks.lock_run(name, vlock, fast=fast, stop=stop, clock_edge=clock_edge,
                                       error=PRESET_ERROR, vdd=vdd, cp_code=cp_code,
                                       band=band, until_settled=True))
        decks_by_name[name] = path
    started = time.time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        cpu = dict(zip(decks_by_name, pool.map(run_ngspice, decks_by_name.values())))
    wall = time.time() - started

    # judge, with the model beside each run
    # The preset check and the return are reported after the figures, so a failed run
    # still leaves them.
    results = {}
    faults = []
    for name, fast in (("switched", True), ("fallback", False)):
        text = (run_dir / f"{name}.log").read_text()
        close = decks.echoed(text, ["t_close_s", "vctrl_close_v", "vc1_close_v"])
        if close is None:
            fail(f"{name}: the run printed no filter voltages at loop close")
        print(f"# {name}: VCTRL {close['vctrl_close_v']:.5f} V and VC1 "
              f"{close['vc1_close_v']:.5f} V at loop close ({close['t_close_s'] * 1e9:.2f} ns), "
              f"preset {vlock:.5f} V")
        try:
            decks.preset_check(text, vlock)
        except ValueError as error:
            faults.append(f"{name}: {error}")
        try:
            result = fits.judge(run_dir, name, vdd)
            result["length"] = decks.settle_figures(text)
        except (ValueError, fits.BenchError) as error:
            fail(f"{name}: {error}")
        result["agree"], result["model_times"], result["model_errors"] = \
            fits.model_beside(result, loop, fast, close, vdd)
        results[name] = result
        waves = run_dir / f"{name}.txt"
        if waves.stat().st_size > WAVES_KEPT:
            waves.unlink()
    # The figures and waves are kept before the return is judged, which can fail on a run
    # that ends close to the return.
    try:
        excursion, excursion_fault = fits.return_excursion(
            results["switched"], results["fallback"], vdd), None
    except measure.MeasureError as error:
        excursion, excursion_fault = None, str(error)

    np.savez(run_dir / "lock_tt.npz", **{
        f"{name}_{key}": value for name, r in results.items() for key, value in (
            ("times", r["times"]), ("errors", r["errors"]),
            ("model_times", r["model_times"] + r["close"] - r["model_times"][0]),
            ("model_errors", r["model_errors"]),
            ("vctrl_t", r["waves"]["vctrl"][0]), ("vctrl_v", r["waves"]["vctrl"][1]))})

    for name in ("switched", "fallback"):
        r = results[name]
        print(f"# {name}: preset error {r['errors'][0] * 1e12:.1f} ps at loop close, "
              f"{(r['settled'] - r['close']) * 1e6:.3f} us to stay under 10 ps, "
              f"{cpu[name]:.0f} s of CPU")
        print(f"hold_err_ps = {abs(r['hold']) * 1e12:.3f}")
        print(f"slips = {r['slips']}")
        print(f"agree_pct = {r['agree']:.2f}")
        print(f"settle_us = {(r['settled'] - r['close']) * 1e6:.4f}")
        print(f"# {name}: {'settled' if r['length']['settled_in_run'] == 1 else 'reached its bound unsettled'}, "
              f"{r['length']['run_after_close_ns']:.0f} ns after close")
        print(f"run_after_close_ns = {r['length']['run_after_close_ns']:.0f}")
        print(f"cpu_s = {cpu[name]:.0f}")
    if excursion_fault is None:
        print(f"return_ps = {abs(excursion) * 1e12:.3f}")
    else:
        print(f"# return_ps not measured: {excursion_fault}")
    print(f"# wall time of the two runs {wall:.0f} s")
    if excursion_fault is not None:
        faults.append(excursion_fault)
    if faults:
        fail("; ".join(faults))


if __name__ == "__main__":
    main()
