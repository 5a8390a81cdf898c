#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lock_tt.py  whole transistor loop locking at tt, both ways
# ------------------------------------------------------------------------------
import os
import resource
import shutil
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

FREF = 1.0e9
PRESET_ERROR = 0.2e-9            # feedback late at loop close, s
FAST_TIME_CYCLES = 38            # 0.3 us of clk_l
HOLD = 100e-9                    # judged window after settling, s
SETTLE_BOUND = 10e-12
STOP_AFTER_CLOSE = 0.75e-6       # longest run after loop close, s


def fail(message):
    print(f"lock_tt: {message}", file=sys.stderr)
    sys.exit(1)


def run_ngspice(deck_path, log_path):
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    text = Path(log_path).read_text(errors="replace")
    if result.returncode != 0 or "simulation(s) aborted" in text or "Error" in text.split("Circuit:")[-1][:0] :
        fail(f"ngspice failed on {deck_path.name}, see {log_path}")
    for marker in ("doAnalyses: TRAN:  Timestep too small", "run simulation(s) aborted",
                   "Error: ", "could not find"):
        if marker in text:
            fail(f"ngspice reported '{marker.strip()}' in {log_path}")
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start


# ---- Fits at the corner -------------------------------------------------------

def fit_oscillator(run_dir, band):
    points = decks.OSC_FIT_VOLTAGES
    deck = decks.oscillator_fit(band, points)
    path = run_dir / "osc_fit.sp"
    path.write_text(deck)
    run_ngspice(path, run_dir / "osc_fit.log")
    frequencies = []
    for index, _ in enumerate(points):
        waves = measure.read_wrdata(run_dir / f"osc_fit_{index}.txt", ["tank"])
        time_axis, value = waves["tank"]
        rising = measure.edges(time_axis, value, 0.0)
        rising = rising[rising > decks.OSC_FIT_SETTLE]
        frequencies.append(measure.frequency(rising))
    coefficients = np.polyfit(points, frequencies, 2)
    target = decks.N_LOW_NOISE * FREF
    roots = np.roots(coefficients - np.array([0, 0, target]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and points[0] - 0.3 <= r.real <= points[-1] + 0.3]
    if not roots:
        fail(f"band {band} does not reach {target / 1e9:.3f} GHz: {frequencies}")
    vlock = min(roots, key=lambda r: abs(r - np.mean(points)))
    kvco = np.polyval(np.polyder(coefficients), vlock)
    return vlock, kvco, np.array(frequencies)


def fit_pumps(run_dir, vlock):
    path = run_dir / "pump_fit.sp"
    path.write_text(decks.pump_fit(vlock))
    run_ngspice(path, run_dir / "pump_fit.log")
    values = {}
    for line in (run_dir / "pump_fit.log").read_text().splitlines():
        if "=" in line and line.split("=")[0].strip() in decks.PUMP_FIT_NAMES:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    missing = [n for n in decks.PUMP_FIT_NAMES if n not in values]
    if missing:
        fail(f"pump fit gave no {missing}")
    return values


# ---- Runs -----------------------------------------------------------------------

def edges_at_detector(run_dir, name, vdd):
    waves = measure.read_wrdata(run_dir / f"{name}.txt", decks.SAVED)
    reference = measure.edges(*waves["pfd_ref"], vdd / 2)
    feedback = measure.edges(*waves["pfd_fb"], vdd / 2)
    return waves, reference, feedback


def judge(reference, feedback, close, stop):
    """Phase error at every reference edge after the loop closes, and its settling."""
    fast_period = decks.RATIO / FREF
    times, errors = measure.phase_error(reference[reference > close], feedback, fast_period)
    settled = measure.settle_time(times, errors, SETTLE_BOUND)
    return times, errors, settled


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    decks.configure(header, netlist, ROOT)

    vvp = ROOT / "rtl" / "build" / "oroquad_cosim.vvp"
    if not vvp.exists():
        fail(f"{vvp} is missing; build the logic first (make rtl)")
    shutil.copy(vvp, run_dir / "oroquad_cosim.vvp")

    # fits
    vlock, kvco, frequencies = fit_oscillator(run_dir, decks.BAND)
    pumps = fit_pumps(run_dir, vlock)
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")

    # preset phase: a short run to the loop close, then a reference phase step before it
    pre = decks.lock_run("pre", vlock, fast=True, delay=0.0, stop=decks.T_CLOSE_EST + 12e-9)
    (run_dir / "pre.sp").write_text(pre)
    run_ngspice(run_dir / "pre.sp", run_dir / "pre.log")
    waves = measure.read_wrdata(run_dir / "pre.txt", decks.SAVED)
    ref1 = measure.edges(*waves["ref1"], vdd / 2)
    fb1 = measure.edges(*waves["fb1"], vdd / 2)
    probe = decks.T_JUMP + 3e-9
    ref_next = ref1[ref1 > probe][0]
    fb_next = fb1[fb1 > ref_next - 0.5e-9][0]
    delay = (fb_next - ref_next - PRESET_ERROR) % (1 / FREF)

    # both ways at once
    stop = decks.T_CLOSE_EST + STOP_AFTER_CLOSE
    jobs = {}
    for name, fast in (("switched", True), ("fallback", False)):
        text = decks.lock_run(name, vlock, fast=fast, delay=delay, stop=stop)
        (run_dir / f"{name}.sp").write_text(text)
        jobs[name] = run_dir / f"{name}.sp"
    started = time.time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_ngspice, path, run_dir / f"{name}.log")
                   for name, path in jobs.items()}
        cpu = {name: future.result() for name, future in futures.items()}
    wall = time.time() - started

    # judge
    results = {}
    for name, fast in (("switched", True), ("fallback", False)):
        waves, reference, feedback = edges_at_detector(run_dir, name, vdd)
        close = decks.T_CLOSE_EST - 10e-9
        times, errors, settled = judge(reference, feedback, close, stop)
        first = errors[0]
        end = times[-1]
        if not np.isfinite(settled) or settled > end - HOLD:
            hold = measure.worst(errors[times > end - HOLD])
        else:
            window_times = times[(times >= settled) & (times < settled + HOLD)]
            hold = measure.worst(errors[(times >= settled) & (times < settled + HOLD)])
            end = window_times[-1]
        start_hold = end - HOLD
        slip_count = measure.slips(reference, feedback, start_hold, end + 0.5 / FREF)
        results[name] = dict(times=times, errors=errors, settled=settled, hold=hold,
                             slips=slip_count, first=first, waves=waves, cpu=cpu[name])

    # model beside it
    for name, fast in (("switched", True), ("fallback", False)):
        result = results[name]
        close_time = result["times"][0]
        loop = decks.model_loop(vlock, kvco, pumps)
        run = edges.simulate(edges.Run(loop, vctrl=vlock, error=result["first"],
                                       fast_time=FAST_TIME_CYCLES * 8 / FREF if fast else 0,
                                       stop=result["times"][-1] - close_time + 1e-9))
        model_times, model_errors = edges.errors(run)
        model_on_grid = np.interp(result["times"] - close_time + (model_times[0]),
                                  model_times, model_errors)
        difference = np.max(np.abs(model_on_grid - result["errors"]))
        result["agree"] = 100 * difference / abs(result["first"])
        result["model"] = (model_times, model_errors)

    # return excursion of the switched run
    switched = results["switched"]
    selr = switched["waves"]["selr"]
    falls = measure.edges(*selr, vdd / 2, rising=False)
    return_ps = float("nan")
    if len(falls):
        t_return = falls[0]
        before = switched["errors"][switched["times"] < t_return]
        after = switched["errors"][(switched["times"] > t_return) &
                                   (switched["times"] < t_return + 20 / FREF)]
        if len(before) and len(after):
            return_ps = 1e12 * measure.worst(after - before[-1])

    np.savez(run_dir / "lock_tt.npz",
             **{f"{n}_{k}": v for n, r in results.items()
                for k, v in (("times", r["times"]), ("errors", r["errors"]),
                             ("model_times", r["model"][0]), ("model_errors", r["model"][1]))},
             **{f"{n}_vctrl_{axis}": r["waves"]["vctrl"][i] for n, r in results.items()
                for i, axis in enumerate(("t", "v"))})

    for name in ("switched", "fallback"):
        r = results[name]
        print(f"# {name}: preset error {r['first'] * 1e12:.1f} ps, settled at "
              f"{(r['settled'] - r['times'][0]) * 1e6:.3f} us after close")
        print(f"hold_err_ps = {abs(r['hold']) * 1e12:.3f}")
        print(f"slips = {r['slips']}")
        print(f"agree_pct = {r['agree']:.2f}")
        print(f"settle_us = {(r['settled'] - r['times'][0]) * 1e6:.4f}")
        print(f"cpu_s = {r['cpu']:.0f}")
    if np.isfinite(return_ps):
        print(f"return_ps = {abs(return_ps):.3f}")
    print(f"# wall time of the two runs {wall:.0f} s")


if __name__ == "__main__":
    main()
