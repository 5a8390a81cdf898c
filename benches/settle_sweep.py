#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settle_sweep.py  settling runs at tt beyond the loop bench's case
# ------------------------------------------------------------------------------
# Runs outside signoff, through run_bench.py. Each argument selects a reference in MHz,
# optionally with its preset errors in ps (975:-200,40,-40); with none, every point runs.
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from contextlib import contextmanager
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
FAULTS = (loop.BenchError, core.SimulationError, measure.MeasureError, ValueError,
          SystemExit)


def say(line):
    print(line, flush=True)


def points(arguments):
    """(reference, errors) pairs in the order given."""
    if not arguments:
        return [(fref, ERRORS) for fref in REFERENCES]
    chosen = []
    for argument in arguments:
        mhz, _, listed = argument.partition(":")
        fref = float(mhz) * 1e6
        if not any(abs(fref - r) < 1 for r in REFERENCES):
            sys.exit(f"settle_sweep: no reference {mhz} MHz in the sweep")
        errors = tuple(float(e) * 1e-12 for e in listed.split(",")) if listed else ERRORS
        if not all(any(abs(e - known) < 1e-15 for known in ERRORS) for e in errors):
            sys.exit(f"settle_sweep: {listed} ps is not among the sweep's errors")
        chosen.append((fref, errors))
    return chosen


@contextmanager
def reference(fref):
    # The loop bench's oscillator and detector fits aim at decks.FREF, so it is set to
    # the swept reference while their decks are written. No deck that reads it, such as
    # any built on decks.Timeline, may be written meanwhile.
    kept = decks.FREF
    decks.FREF = fref
    try:
        yield
    finally:
        decks.FREF = kept


# ---- Fits ---------------------------------------------------------------------------

def fit(run_dir, fref, vdd, pool):
    """The loop bench's fits at one reference, its clock edge and the model."""
    label = f"{fref / 1e6:.0f} MHz"
    clock = run_dir / f"clock_{fref / 1e6:.0f}.sp"
    clock.write_text(decks.clock_run(decks.VCTRL_MID, behavioural_kvco=loop.NOMINAL_KVCO,
                                     name=clock.stem, fref=fref))
    clock_job = pool.submit(loop.run, clock)
    unit_job = pool.submit(loop.held_currents, run_dir, decks.VCTRL_MID, decks.CP_CODE,
                           f"pump_unit_{fref / 1e6:.0f}")

    # oscillator: band probes, then the core about the probes' estimate
    with reference(fref):
        band, vlock, kvco, curve, osc_cpu = loop.oscillator(run_dir, pool)
    say(f"# {label}: band {band}, lock at {vlock:.4f} V, {kvco / 1e6:.1f} MHz/V, curve "
        f"{curve / 1e6:.1f} MHz/V2, core with the loop open ({osc_cpu:.0f} s of CPU)")

    # pump code from the unit at the lock voltage
    _, unit_sweep, unit_cpu = unit_job.result()
    unit = np.interp(vlock, unit_sweep["voltages"], unit_sweep["up_main"]) / decks.CP_CODE
    trimmed = lock_tt.TRIM_TARGET / (unit * decks.R_FILTER * kvco)
    cp_code = int(np.clip(round(trimmed), *loop.CODE_RANGE))
    say(f"# {label}: pump code {cp_code} from {trimmed:.2f}, unit {unit * 1e6:.2f} uA "
        f"held at code {decks.CP_CODE} ({unit_cpu:.0f} s of CPU)")

    # pumps held and driven, filter, model
    held_job = pool.submit(loop.held_currents, run_dir, vlock, cp_code,
                           f"pump_held_{fref / 1e6:.0f}")
    filter_job = pool.submit(loop.filter_fit, run_dir, vlock, cp_code)
    with reference(fref):
        pulse_jobs = loop.pump_jobs(run_dir, vlock, cp_code, pool)
    clock_job.result()
    fits = dict(fref=fref, vdd=vdd, band=band, vlock=vlock, kvco=kvco, curve=curve,
                cp_code=cp_code, model=None,
                clock_edge=decks.clock_edge(run_dir / f"{clock.stem}.txt", vdd))
    try:
        pulsed, pump_cpu = loop.pumps(pulse_jobs)
        held, held_sweep, held_cpu = held_job.result()
        corner_filter, filter_cpu = filter_job.result()
        fits["model"] = decks.model_loop(vlock, kvco, held, pulsed, corner_filter,
                                         curve=curve, held_sweep=held_sweep, fref=fref)
        say(f"# {label} model fits at code {cp_code}: held up {held['up_main'] * 1e6:.1f} uA "
            f"and down {held['dn_main'] * 1e6:.1f} uA, driven up "
            f"{pulsed['up_main'] * 1e6:.1f} uA over 100 ps, filter R "
            f"{corner_filter['r'] / 1e3:.3f} kohm, C1 {corner_filter['c1'] * 1e12:.2f} pF, "
            f"C2 {corner_filter['c2'] * 1e12:.3f} pF "
            f"({pump_cpu + held_cpu + filter_cpu:.0f} s of CPU)")
    except FAULTS as fault:
        say(f"{label}: model fits failed, {fault}")
    return fits


# ---- Runs ---------------------------------------------------------------------------

def name_of(fits, error, fast):
    return f"{fits['fref'] / 1e6:.0f}_{'switched' if fast else 'fallback'}_{error * 1e12:+.0f}"


def deck(run_dir, fits, error, fast):
    name = name_of(fits, error, fast)
    timeline = decks.Timeline(fits["clock_edge"], decks.T_RESET, fits["fref"])
    path = run_dir / f"{name}.sp"
    path.write_text(decks.lock_run(
        name, fits["vlock"], fast=fast, stop=timeline.close + RUN_BOUND,
        clock_edge=fits["clock_edge"], error=error + MUX_SKEW, vdd=fits["vdd"],
        cp_code=fits["cp_code"], band=fits["band"], behavioural_kvco=fits["kvco"],
        behavioural_curve=fits["curve"], until_settled=True, fref=fits["fref"]))
    return path


def settled_run(run_dir, fits, path, cpu, fast):
    name = path.stem
    text = path.with_suffix(".log").read_text(errors="replace")
    close = decks.preset_check(text, fits["vlock"])
    length = decks.settle_figures(text)
    result = lock_tt.judge(run_dir, name, fits["vdd"], fits["fref"])
    loop.drop_waves(run_dir, name)
    return dict(name=name, result=result, close=close, length=length, cpu=cpu, fast=fast)


def row(run, fits):
    r, length, model = run["result"], run["length"], fits["model"]
    if model is None:
        agreement = "no model, its fits failed"
    else:
        try:
            agree, _, _ = lock_tt.model_beside(r, model, run["fast"], run["close"], fits["vdd"])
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


def return_row(fref, error, switched, fallback, vdd):
    label = f"{fref / 1e6:.0f} MHz, {error * 1e12:+.0f} ps"
    try:
        step = lock_tt.return_excursion(switched["result"], fallback["result"], vdd)
    except SystemExit:
        return f"{label}: return step not taken, the fallback run does not span the return"
    return f"{label}: return step {step * 1e12:+.2f} ps against the fallback run"


# ---- Main ---------------------------------------------------------------------------

def main():
    try:
        run_dir, vdd = decks.bench_setup(ROOT)
    except FileNotFoundError as error:
        sys.exit(f"settle_sweep: {error}")
    chosen = points(sys.argv[1:])
    say(f"# settling sweep at tt, each run until settled or {RUN_BOUND * 1e6:.1f} us after "
        f"close, {CORES} ngspice runs at once: " + "; ".join(
            f"{fref / 1e6:.0f} MHz at {', '.join(f'{e * 1e12:+.0f}' for e in errors)} ps"
            for fref, errors in chosen) + " at the detector, both ways")

    with ThreadPoolExecutor(max_workers=CORES) as pool:
        # every reference's fits first, so no deck is written while decks.FREF is moved
        fitted = {}
        for fref, _ in chosen:
            try:
                fitted[fref] = fit(run_dir, fref, vdd, pool)
            except FAULTS as fault:
                say(f"{fref / 1e6:.0f} MHz: fits failed, no runs at this reference, {fault}")

        # settling runs in the order given, two at a time
        jobs = {}
        for fref, errors in chosen:
            if fref not in fitted:
                continue
            for error in errors:
                for fast in (True, False):
                    path = deck(run_dir, fitted[fref], error, fast)
                    jobs[pool.submit(loop.run, path)] = (fref, error, fast, path)

        runs = {}
        for job in as_completed(jobs):
            fref, error, fast, path = jobs[job]
            fits = fitted[fref]
            try:
                _, cpu = job.result()
                runs[(fref, error, fast)] = settled_run(run_dir, fits, path, cpu, fast)
                say(row(runs[(fref, error, fast)], fits))
            except FAULTS as fault:
                say(f"{name_of(fits, error, fast)}: failed, {fault}")
                continue
            if (fref, error, True) in runs and (fref, error, False) in runs:
                say(return_row(fref, error, runs[(fref, error, True)],
                               runs[(fref, error, False)], vdd))


if __name__ == "__main__":
    main()
