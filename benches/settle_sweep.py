#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settle_sweep.py  settling runs at tt beyond the loop bench's case
# ------------------------------------------------------------------------------
# Runs outside signoff, through run_bench.py. The oscillator's band 7 fit and the
# band probes come from the loop bench's fit at tt in runs/ci-20261221-1235.log; the
# other references get their own oscillator fit, and every reference its own pump,
# detector and filter fits for the model.
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from model import measure                             # noqa: E402
from benches import oroquad_decks as decks             # noqa: E402
from benches import core, lock_tt, loop                # noqa: E402

REFERENCES = (1.0e9, 975e6, 1025e6)
ERRORS = (0.2e-9, -0.2e-9, 40e-12, -40e-12)
MUX_SKEW = 10e-12                # the mux paths take this much of the aligned error, s
RUN_BOUND = loop.RUN_BOUND
CORES = 2

# ---- loop bench fit at tt ----
PROBE_VOLTS = 1.25
PROBES = {2: 8.5360e9, 6: 8.0637e9, 10: 7.6689e9}
FITTED_BAND = 7
FITTED = [7.9085e9, 7.9597e9, 8.0043e9]
FITTED_CODE = 10

_cores = threading.Semaphore(CORES)
_print = threading.Lock()


def limited(run):
    def wrapped(*args, **kwargs):
        with _cores:
            return run(*args, **kwargs)
    return wrapped


def say(line):
    with _print:
        print(line, flush=True)


# ---- Fits ---------------------------------------------------------------------------

def lock_point(band, frequencies, target):
    coefficients = np.polyfit(decks.OSC_FIT_VOLTAGES, frequencies, 2)
    roots = [r.real for r in np.roots(coefficients - np.array([0, 0, target]))
             if abs(r.imag) < 1e-9 and decks.VCTRL_LOW <= r.real <= decks.VCTRL_HIGH]
    if not roots:
        return None
    vlock = min(roots, key=lambda r: abs(r - decks.VCTRL_MID))
    kvco = float(np.polyval(np.polyder(coefficients), vlock))
    return dict(band=band, vlock=float(vlock), kvco=kvco, curve=float(coefficients[0]))


def oscillator(run_dir, fref, pool):
    target = decks.N_LOW_NOISE * fref
    if fref == decks.FREF:
        return lock_point(FITTED_BAND, FITTED, target)
    slope, offset = np.polyfit(list(PROBES), list(PROBES.values()), 1)
    nearest = int(np.clip(round((target - offset) / slope), 0, 15))
    for band in (nearest, nearest - 1, nearest + 1):
        failed, cpu = loop.tank_runs(run_dir, [(band, v) for v in decks.OSC_FIT_VOLTAGES], pool)
        if failed:
            say(f"# {fref / 1e6:.0f} MHz: oscillator fit of band {band} failed")
            continue
        frequencies = [loop.tank_frequency(run_dir, band, v) for v in decks.OSC_FIT_VOLTAGES]
        say(f"# {fref / 1e6:.0f} MHz: band {band} runs at "
            f"{', '.join(f'{f / 1e9:.4f}' for f in frequencies)} GHz at "
            f"{', '.join(str(v) for v in decks.OSC_FIT_VOLTAGES)} V ({cpu:.0f} s of CPU)")
        point = lock_point(band, frequencies, target)
        if point:
            return point
    return None


def model_fits(run_dir, fits, pool):
    held = lock_tt.fit_pumps(run_dir, fits["vlock"])
    pulsed, pump_cpu = loop.pumps(run_dir, fits["vlock"], fits["cp_code"], pool)
    corner_filter, filter_cpu = loop.filter_fit(run_dir, fits["vlock"], fits["cp_code"])
    scale = fits["cp_code"] / decks.CP_CODE
    model = decks.model_loop(fits["vlock"], fits["kvco"], {k: v * scale for k, v in held.items()},
                             pulsed, corner_filter, fits["fref"])
    return model, held, pump_cpu + filter_cpu


# ---- Runs ---------------------------------------------------------------------------

def settling(run_dir, fits, clock_edge, error, fast):
    name = f"{fits['fref'] / 1e6:.0f}_{'switched' if fast else 'fallback'}_{error * 1e12:+.0f}"
    timeline = decks.Timeline(clock_edge, decks.T_RESET, fits["fref"])
    path = run_dir / f"{name}.sp"
    path.write_text(decks.lock_run(
        name, fits["vlock"], fast=fast, stop=timeline.close + RUN_BOUND,
        clock_edge=clock_edge, error=error + MUX_SKEW, vdd=fits["vdd"],
        cp_code=fits["cp_code"], band=fits["band"], behavioural_kvco=fits["kvco"],
        behavioural_curve=fits["curve"], until_settled=True, fref=fits["fref"]))
    text, cpu = core.run_ngspice(path)
    close = decks.preset_check(text, fits["vlock"])
    length = decks.settle_figures(text)
    result = lock_tt.judge(run_dir, name, fits["vdd"], fits["fref"])
    waves = run_dir / f"{name}.txt"
    if waves.stat().st_size > loop.WAVES_KEPT:
        waves.unlink()
    return dict(name=name, result=result, close=close, length=length, cpu=cpu, fast=fast,
                vdd=fits["vdd"])


def row(run, model):
    r, length = run["result"], run["length"]
    if model is None:
        agreement = "no model, its fits failed"
    else:
        try:
            agree, _, _ = lock_tt.model_beside(r, model, run["fast"], run["close"], run["vdd"])
            agreement = f"model within {agree:.1f}% of the first error"
        except measure.MeasureError as error:
            agreement = f"model not compared ({error})"
    state = "settled" if length["settled_in_run"] == 1 else "reached its bound unsettled"
    return (f"{run['name']}: error {r['errors'][0] * 1e12:+.1f} ps at close, peak "
            f"{measure.worst(r['errors']) * 1e12:+.1f} ps, last outside 10 ps "
            f"{(r['settled'] - r['close']) * 1e6:.3f} us after close, {state} "
            f"{length['run_after_close_ns']:.0f} ns after close, worst "
            f"{r['hold'] * 1e12:+.2f} ps over the last 100 ns, {r['slips']} slips, "
            f"{agreement} ({run['cpu']:.0f} s of CPU)")


def sweep(run_dir, fref, pool, vdd):
    say(f"## reference {fref / 1e6:.0f} MHz")
    fits = oscillator(run_dir, fref, pool)
    if fits is None:
        say(f"{fref / 1e6:.0f} MHz: failed, no band reaches {8 * fref / 1e9:.3f} GHz "
            "inside the control window")
        return
    fits.update(fref=fref, vdd=vdd)
    if fref == decks.FREF:
        fits["cp_code"] = FITTED_CODE
    else:
        held = lock_tt.fit_pumps(run_dir, fits["vlock"])
        unit = held["up_main"] / decks.CP_CODE
        fits["cp_code"] = int(np.clip(round(lock_tt.TRIM_TARGET /
                                            (unit * decks.R_FILTER * fits["kvco"])), 4, 31))
    say(f"# {fref / 1e6:.0f} MHz: band {fits['band']}, lock at {fits['vlock']:.4f} V, "
        f"{fits['kvco'] / 1e6:.1f} MHz/V, pump code {fits['cp_code']}")

    clock = run_dir / f"clock_{fref / 1e6:.0f}.sp"
    clock.write_text(decks.clock_run(decks.VCTRL_MID, behavioural_kvco=loop.NOMINAL_KVCO,
                                     name=clock.stem, fref=fref))
    core.run_ngspice(clock)
    clock_edge = decks.clock_edge(run_dir / f"{clock.stem}.txt", vdd)

    # model fits first, so that each row is printed with its model as its run ends
    try:
        model, held, cpu = model_fits(run_dir, fits, pool)
        say(f"# {fref / 1e6:.0f} MHz model fits: held up {held['up_main'] * 1e6:.1f} uA at "
            f"code {decks.CP_CODE} ({cpu:.0f} s of CPU)")
    except (core.SimulationError, measure.MeasureError, ValueError, SystemExit,
            loop.BenchError) as fault:
        model = None
        say(f"{fref / 1e6:.0f} MHz: model fits failed, {fault}")

    # runs start in the order of ERRORS, two at a time
    runs = {}
    with ThreadPoolExecutor(max_workers=CORES) as ordered:
        jobs = {ordered.submit(settling, run_dir, fits, clock_edge, error, fast): (error, fast)
                for error in ERRORS for fast in (True, False)}
        for job in as_completed(jobs):
            error, fast = jobs[job]
            try:
                runs[(error, fast)] = job.result()
                say(row(runs[(error, fast)], model))
            except (core.SimulationError, measure.MeasureError, ValueError, SystemExit) as fault:
                say(f"{fref / 1e6:.0f} MHz, {'switched' if fast else 'fallback'}, "
                    f"{error * 1e12:+.0f} ps: failed, {fault}")
                continue
            if (error, True) in runs and (error, False) in runs:
                say(return_row(fref, error, runs, vdd))


def return_row(fref, error, runs, vdd):
    switched, fallback = runs[(error, True)]["result"], runs[(error, False)]["result"]
    try:
        step = lock_tt.return_excursion(switched, fallback, vdd)
    except SystemExit:
        return (f"{fref / 1e6:.0f} MHz, {error * 1e12:+.0f} ps: return step not taken, the "
                "fallback run does not span the return")
    return (f"{fref / 1e6:.0f} MHz, {error * 1e12:+.0f} ps: return step {step * 1e12:+.2f} ps "
            "against the fallback run")


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    decks.configure(Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                    Path(os.environ["SIGNOFF_NETLIST"]).read_text(), ROOT)
    vvp = ROOT / "rtl" / "build" / "oroquad_cosim.vvp"
    if not vvp.exists():
        sys.exit(f"settle_sweep: {vvp} is missing; build the logic first (make rtl)")
    (run_dir / "oroquad_cosim.vvp").write_bytes(vvp.read_bytes())
    core.run_ngspice = limited(core.run_ngspice)
    lock_tt.run_ngspice = limited(lock_tt.run_ngspice)
    say(f"# settling sweep at tt: errors {', '.join(f'{e * 1e12:+.0f}' for e in ERRORS)} ps "
        f"at the detector, both ways, each run until settled or {RUN_BOUND * 1e6:.1f} us "
        f"after close, {CORES} ngspice runs at once")
    with ThreadPoolExecutor(max_workers=24) as pool:
        for fref in REFERENCES:
            sweep(run_dir, fref, pool, vdd)


if __name__ == "__main__":
    main()
