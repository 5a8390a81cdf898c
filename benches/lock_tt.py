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

from model import edges, measure                      # noqa: E402
from benches import oroquad_decks as decks             # noqa: E402

PRESET_ERROR = 40e-12            # feedback late at loop close, s
HOLD = 100e-9                    # judged window at the end of the run, s
SETTLE_BOUND = 10e-12
RUN_BOUND = 0.15e-6              # longest run after close, s: both ways held 10 ps from
                                 # 32 to 38 ns after close in runs/lock-20261222-052317.log,
                                 # at about 55 s of CPU a ns, so 100 ns of hold fits in 3 h;
                                 # both ended settled 142 ns after close in
                                 # runs/lock-20261222-155601.log
WAVES_KEPT = 1 << 20             # larger waveform files are deleted once read, bytes
TRIM_TARGET = 121e6              # Icp R Kvco that the trim aims at, Hz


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

def fit_oscillator(run_dir, pool):
    """Band, lock voltage, gain and curve term of the core with the loop open, from the
    loop bench's probes and fit."""
    from benches import core, loop
    try:
        band, vlock, kvco, curve, cpu = loop.oscillator(run_dir, pool)
    except (loop.BenchError, core.SimulationError, measure.MeasureError) as error:
        fail(f"oscillator fit: {error}")
    return band, vlock, kvco, curve, cpu


def fit_pumps(run_dir, vlock, kvco, pool):
    """The trimmed pump code, then the held currents and their sweep, the detector-driven
    charge and the filter at that code, as the loop bench takes them."""
    from benches import core, loop
    try:
        _, unit_sweep, cpu = loop.held_currents(run_dir, decks.VCTRL_MID, decks.CP_CODE,
                                                "pump_unit")
        unit = np.interp(vlock, unit_sweep["voltages"], unit_sweep["up_main"]) / decks.CP_CODE
        cp_code = int(np.clip(round(TRIM_TARGET / (unit * decks.R_FILTER * kvco)),
                              *loop.CODE_RANGE))
        held_job = pool.submit(loop.held_currents, run_dir, vlock, cp_code, "pump_held")
        filter_job = pool.submit(loop.filter_fit, run_dir, vlock, cp_code)
        pulsed, pump_cpu = loop.pumps(loop.pump_jobs(run_dir, vlock, cp_code, pool))
        held, held_sweep, held_cpu = held_job.result()
        corner_filter, filter_cpu = filter_job.result()
    except (loop.BenchError, core.SimulationError, measure.MeasureError) as error:
        fail(f"pump fits: {error}")
    return dict(cp_code=cp_code, held=held, held_sweep=held_sweep, pulsed=pulsed,
                corner_filter=corner_filter, cpu=cpu + pump_cpu + held_cpu + filter_cpu)


# ---- Judging a run ------------------------------------------------------------------

def judge(run_dir, name, vdd, fref=decks.FREF):
    waves = measure.read_wrdata(run_dir / f"{name}.txt", decks.COLUMNS)
    reference = measure.edges(*waves["pfd_ref"], vdd / 2)
    feedback = measure.edges(*waves["pfd_fb"], vdd / 2)
    if len(reference) < 20:
        fail(f"{name}: the detector saw {len(reference)} reference edges; the loop never closed")
    times, errors = measure.phase_error(reference, feedback, decks.RATIO / fref)
    end = waves["pfd_ref"][0][-1]
    last = times >= end - HOLD

    # slips in whole 1 GHz cycles, from the in-order error over the held window
    return dict(
        waves=waves, times=times, errors=errors, close=reference[0],
        settled=measure.settle_time(times, errors, SETTLE_BOUND),
        hold=measure.worst(errors[last]),
        slips=measure.slipped(errors[last], 1 / fref),
    )


def model_beside(result, loop, fast, close=None, vdd=None):
    """The model from the run's filter voltages at loop close, on the run's own reference
    edges. In the switched way, edges after selr falls are low-noise ones. Returns the
    largest difference as a share of the first error, the model's reference times on the
    run's time axis, and its errors."""
    times, measured = result["times"], result["errors"]
    period = 1 / loop.fref
    spacing = np.diff(times) / period
    if not np.all(np.isclose(spacing, np.round(spacing), atol=0.1)) or len(times) < 2:
        raise measure.MeasureError("the run's reference edges are off the 1 GHz grid")
    if fast:
        falls = measure.edges(*result["waves"]["selr"], vdd / 2, rising=False)
        if len(falls) == 0:
            raise measure.MeasureError("the switched run never returned to low-noise mode")
        modes = times < falls[0]
    else:
        modes = np.zeros(len(times), dtype=bool)
    shift = period - times[0]
    schedule = [(t + shift, bool(mode)) for t, mode in zip(times, modes)]
    vctrl = loop.v0 if close is None else close["vctrl_close_v"]
    vc1 = loop.v0 if close is None else close["vc1_close_v"]
    run = edges.simulate(edges.Run(loop, vctrl=vctrl, vc1=vc1, error=measured[0],
                                   schedule=schedule, stop=schedule[-1][0] + period / 2))
    model_times, model_errors = edges.errors(run)
    if len(model_times) != len(times):
        raise measure.MeasureError(f"the model paired {len(model_times)} of the run's "
                                   f"{len(times)} reference edges")
    difference = np.max(np.abs(model_errors - measured))
    return 100 * difference / abs(measured[0]), model_times - shift, model_errors


def return_excursion(switched, fallback, vdd):
    """Largest step of the switched run's error across its return to low-noise mode,
    over 20 cycles, taken against the fallback run on the same reference edges. The
    loop's own overshoot, which the fallback run follows as well, is then not read as a
    step at the return."""
    falls = measure.edges(*switched["waves"]["selr"], vdd / 2, rising=False)
    if len(falls) == 0:
        raise measure.MeasureError("the switched run never returned to low-noise mode")
    period = decks.DETECTOR_PERIOD
    span = (switched["times"] > falls[0] - 2 * period) & \
        (switched["times"] < falls[0] + 20 / decks.FREF)
    times = switched["times"][span]
    if not (fallback["times"][0] <= times[0] and times[-1] <= fallback["times"][-1]):
        raise measure.MeasureError("the fallback run does not span the switched run's return")
    difference = switched["errors"][span] - np.interp(times, fallback["times"],
                                                      fallback["errors"])
    before = difference[times < falls[0]]
    after = difference[times > falls[0]]
    if len(before) == 0 or len(after) == 0:
        raise measure.MeasureError("the switched run has no comparisons on both sides of its return")
    return measure.worst(after - before[-1])


# ---- Main -------------------------------------------------------------------------

def main():
    try:
        run_dir, vdd = decks.bench_setup(ROOT)
    except FileNotFoundError as error:
        fail(str(error))

    # fits: band, lock voltage and gain, trimmed code, pumps and filter at that code
    with ThreadPoolExecutor(max_workers=2) as pool:
        band, vlock, kvco, curve, osc_cpu = fit_oscillator(run_dir, pool)
        pumps = fit_pumps(run_dir, vlock, kvco, pool)
    cp_code = pumps["cp_code"]
    loop = decks.model_loop(vlock, kvco, pumps["held"], pumps["pulsed"],
                            pumps["corner_filter"], curve=curve,
                            held_sweep=pumps["held_sweep"])
    print(f"# fits: band {band}, curve {curve / 1e6:.1f} MHz/V2, oscillator "
          f"{osc_cpu:.0f} s of CPU; main pump held at code {cp_code} up "
          f"{pumps['held']['up_main'] * 1e6:.1f} uA and down "
          f"{pumps['held']['dn_main'] * 1e6:.1f} uA, driven up "
          f"{pumps['pulsed']['up_main'] * 1e6:.1f} uA over 100 ps; filter R "
          f"{pumps['corner_filter']['r'] / 1e3:.3f} kohm, C1 "
          f"{pumps['corner_filter']['c1'] * 1e12:.2f} pF, C2 "
          f"{pumps['corner_filter']['c2'] * 1e12:.3f} pF; pumps and filter "
          f"{pumps['cpu']:.0f} s of CPU")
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
            result = judge(run_dir, name, vdd)
            result["length"] = decks.settle_figures(text)
        except ValueError as error:
            fail(f"{name}: {error}")
        result["agree"], result["model_times"], result["model_errors"] = \
            model_beside(result, loop, fast, close, vdd)
        results[name] = result
        waves = run_dir / f"{name}.txt"
        if waves.stat().st_size > WAVES_KEPT:
            waves.unlink()
    # The figures and waves are kept before the return is judged, which can fail on a run
    # that ends close to the return.
    try:
        excursion, excursion_fault = return_excursion(results["switched"], results["fallback"],
                                                      vdd), None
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
