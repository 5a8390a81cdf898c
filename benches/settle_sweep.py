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


ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from model import measure                             # noqa: E402
from benches import oroquad_decks as decks             # noqa: E402
from benches import fits, loop                         # noqa: E402

REFERENCES = (1.0e9, 975e6, 1025e6)
ERRORS = (0.2e-9, -0.2e-9, 40e-12, -40e-12)
MUX_SKEW = 10e-12                # the mux paths take this much of the aligned error, s
RUN_BOUND = loop.RUN_BOUND
CORES = 2
FAULTS = (*fits.FAULTS, SystemExit)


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
    # The charge tables' decks run at decks.FREF, so it is set to the swept reference
    # while they are written. No deck that reads it, such as
    # any built on decks.Timeline, may be written meanwhile.
    kept = decks.FREF
    decks.FREF = fref
    try:
        yield
    finally:
        decks.FREF = kept


# ---- Fits ---------------------------------------------------------------------------

def fit(run_dir, fref, vdd, pool, setup):
    """The logic's pick on the oscillator map at one reference, the core's fit in its
    band, the pumps and charge tables at its code, its clock edge and the model."""
    label = f"{fref / 1e6:.0f} MHz"
    clock = run_dir / f"clock_{fref / 1e6:.0f}.sp"
    clock.write_text(decks.clock_run(decks.VCTRL_MID, behavioural_kvco=loop.NOMINAL_KVCO,
                                     name=clock.stem, fref=fref))
    clock_job = pool.submit(fits.run, clock)

    # band and code from the logic, then the core about the map's estimate
    picked = fits.logic_calibration(run_dir, fref, setup["table"])
    band, cp_code = picked["band"], picked["cp_code"]
    target = decks.N_LOW_NOISE * fref
    estimate = setup["tuning"].lock_voltage(band, target)
    vlock, kvco, curve, osc_cpu, line = fits.band_fit(run_dir, pool, band, estimate, target)
    say(line)
    say(f"# {label}: the logic picks band {band} and code {cp_code}; lock at {vlock:.4f} V, "
        f"{kvco / 1e6:.1f} MHz/V, curve {curve / 1e6:.1f} MHz/V2 ({osc_cpu:.0f} s of CPU)")

    # pumps held and driven, model
    held_job = pool.submit(fits.held_currents, run_dir, vlock, cp_code,
                           f"pump_held_{fref / 1e6:.0f}")
    with reference(fref):
        table_jobs = fits.submit_tables(run_dir, vlock, cp_code, pool)
    clock_job.result()
    fitted = dict(fref=fref, vdd=vdd, band=band, vlock=vlock, kvco=kvco, curve=curve,
                  cp_code=cp_code, model=None,
                  clock_edge=decks.clock_edge(run_dir / f"{clock.stem}.txt", vdd))
    try:
        tables, table_cpu = fits.collect_tables(table_jobs, vlock)
        held, held_sweep, held_cpu = held_job.result()
        fitted["model"] = fits.model_loop(vlock, kvco, held, tables, setup["filter"],
                                          curve=curve, held_sweep=held_sweep, fref=fref)
        say(f"# {label} model fits at code {cp_code}: held up {held['up_main'] * 1e6:.1f} uA "
            f"and down {held['dn_main'] * 1e6:.1f} uA ({table_cpu + held_cpu:.0f} s of CPU)")
    except FAULTS as fault:
        say(f"{label}: model fits failed, {fault}")
    return fitted


# ---- Runs ---------------------------------------------------------------------------

def name_of(fitted, error, fast):
    return f"{fitted['fref'] / 1e6:.0f}_{'switched' if fast else 'fallback'}_{error * 1e12:+.0f}"


def deck(run_dir, fitted, error, fast):
    name = name_of(fitted, error, fast)
    timeline = decks.Timeline(fitted["clock_edge"], decks.T_RESET, fitted["fref"])
    path = run_dir / f"{name}.sp"
    path.write_text(decks.lock_run(
        name, fitted["vlock"], fast=fast, stop=timeline.close + RUN_BOUND,
        clock_edge=fitted["clock_edge"], error=error + MUX_SKEW, vdd=fitted["vdd"],
        cp_code=fitted["cp_code"], band=fitted["band"], behavioural_kvco=fitted["kvco"],
        behavioural_curve=fitted["curve"], until_settled=True, fref=fitted["fref"]))
    return path


def settled_run(run_dir, fitted, path, cpu, fast):
    name = path.stem
    text = path.with_suffix(".log").read_text(errors="replace")
    close = decks.preset_check(text, fitted["vlock"])
    length = decks.settle_figures(text)
    result = fits.judge(run_dir, name, fitted["vdd"], fitted["fref"])
    loop.drop_waves(run_dir, name)
    return dict(name=name, result=result, close=close, length=length, cpu=cpu, fast=fast)


def row(run, fitted):
    r, length, model = run["result"], run["length"], fitted["model"]
    if model is None:
        agreement = "no model, its fits failed"
    else:
        try:
            agree, _, _ = fits.model_beside(r, model, run["fast"], run["close"], fitted["vdd"])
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
        step = fits.return_excursion(switched["result"], fallback["result"], vdd)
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
        setup, lines = fits.calibration_setup(run_dir, pool)
        for line in lines:
            say(line)
        for fref, _ in chosen:
            try:
                fitted[fref] = fit(run_dir, fref, vdd, pool, setup)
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
                    jobs[pool.submit(fits.run, path)] = (fref, error, fast, path)

        runs = {}
        for job in as_completed(jobs):
            fref, error, fast, path = jobs[job]
            picked = fitted[fref]
            try:
                _, cpu = job.result()
                runs[(fref, error, fast)] = settled_run(run_dir, picked, path, cpu, fast)
                say(row(runs[(fref, error, fast)], picked))
            except FAULTS as fault:
                say(f"{name_of(picked, error, fast)}: failed, {fault}")
                continue
            if (fref, error, True) in runs and (fref, error, False) in runs:
                say(return_row(fref, error, runs[(fref, error, True)],
                               runs[(fref, error, False)], vdd))


if __name__ == "__main__":
    main()
