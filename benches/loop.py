#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  loop bench: block fits, settling runs, ten cycles
# ------------------------------------------------------------------------------
# Every figure is printed with a comment that names the run which made it and that
# run's CPU seconds.
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from model import loop as linear, measure             # noqa: E402
from benches import oroquad_decks as decks             # noqa: E402
from benches import cycles, fits                       # noqa: E402
from benches.fits import BenchError, run                # noqa: E402

PRESET_ERROR = 50e-12            # feedback late at the reference's alignment, s; about
                                 # 40 ps at the detector, the mux paths taking 10 ps of it
CYCLES_ERROR = 0.2e-9            # preset of the ten-cycle run, s
RUN_BOUND = 0.7e-6               # longest settling run after close, s: from the plan's
                                 # 0.2 ns preset error the model holds 10 ps about 0.55 us
                                 # after close, and the run then needs its 100 ns hold
PHASE_STEP = 5e-12               # reference step after the fallback run's hold, s
STEP_BEFORE = 16                 # comparisons before the step that set its reference
STEP_AVERAGE = 8                 # comparisons averaged about each sample after it
STEP_SAMPLES = (5e-9, 10e-9, 20e-9, 40e-9, 80e-9)
                                 # samples of the response after the step, s
WAVES_KEPT = 1 << 20             # larger waveform files are deleted once read, bytes
PUMP_ERRORS = (-100e-12, -50e-12, -30e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 30e-12,
               50e-12, 100e-12)  # programmed errors of the slope tests, s
SLOPE_SPAN = (9e-12, 110e-12)    # errors that the slope row judges, either sign, s
WINDOW_ENDS = (decks.VCTRL_LOW, decks.VCTRL_HIGH)
                                 # the slope row is also judged here, V
NOMINAL_KVCO = 196e6             # Hz/V, for the clock run
SIMULATIONS = 2                  # ngspice runs at once in the whole bench


# ---- Behavioural oscillator ---------------------------------------------------------

def behavioural(run_dir, vlock, kvco):
    """The behavioural oscillator alone at the settling runs' step and method, held to the
    fitted frequency and gain."""
    offsets = (-0.05, 0.0, 0.05)
    nominal = decks.N_LOW_NOISE * decks.FREF
    path = run_dir / "beh_fit.sp"
    path.write_text(decks.behavioural_fit(vlock, kvco, nominal,
                                          [vlock + o for o in offsets]))
    _, cpu = run(path)
    frequencies = []
    for index in range(len(offsets)):
        waves = measure.read_wrdata(run_dir / f"beh_fit_{index}.txt", ["fb1"])
        rising = measure.edges(*waves["fb1"], 0.5 * float(os.environ["SIGNOFF_VDD"]))
        frequencies.append(measure.frequency(rising[rising > 10e-9]) * decks.N_LOW_NOISE)
    check_behavioural(nominal, kvco, frequencies, offsets)
    return frequencies, cpu


def check_behavioural(nominal, kvco, frequencies, offsets):
    """Fails unless the simulated model runs within 10 ppm of nominal at the middle
    offset and within 2% of kvco across the three."""
    if len(frequencies) != 3 or len(offsets) != 3 or not offsets[0] < 0 < offsets[2]:
        raise BenchError("behavioural oscillator check: three runs about vlock are needed")
    if not np.isfinite(frequencies).all():
        raise BenchError(f"behavioural oscillator check: {frequencies} Hz")
    gain = (frequencies[2] - frequencies[0]) / (offsets[2] - offsets[0])
    if not abs(frequencies[1] / nominal - 1) <= 1e-5:
        raise BenchError(f"behavioural oscillator runs at {frequencies[1] / 1e9:.7f} GHz "
                         f"against {nominal / 1e9:.7f} GHz")
    if not abs(gain / kvco - 1) <= 0.02:
        raise BenchError(f"behavioural oscillator gain {gain / 1e6:.2f} MHz/V against "
                         f"{kvco / 1e6:.2f} MHz/V")


# ---- Pumps and detector -----------------------------------------------------------------

def slope_rows(curves, currents):
    """Charge a cycle less the charge at zero error, over the held current times the
    error, at each error of either sign inside SLOPE_SPAN and at each voltage of `curves`
    ({volts: (errors, charges)}). The held up current divides errors with the feedback
    late, the down current the others. Returns the worst departure from one in percent,
    the zero-error charge over the held current in ps (worst by magnitude), and the lines
    that print them."""
    worst_slope, worst_offset, lines = 0.0, 0.0, []
    for volts, (errors, charges) in curves.items():
        errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
        up, down = currents[volts]
        zero = float(np.interp(0.0, errors, charges))
        ratios = []
        for error, charge in zip(errors, charges):
            if not SLOPE_SPAN[0] <= abs(error) <= SLOPE_SPAN[1]:
                continue
            held = up if error > 0 else down
            ratios.append((error, (charge - zero) / (held * error)))
        if not ratios:
            raise BenchError(f"no errors inside the slope row's span at {volts} V")
        offset = zero / (0.5 * (up + down)) * 1e12
        worst_slope = max([worst_slope] + [abs(r - 1) * 100 for _, r in ratios])
        if abs(offset) > abs(worst_offset):
            worst_offset = offset
        lines.append(f"# slope at {volts:.4f} V: " + ", ".join(
            f"{r:.3f}" for _, r in ratios) + " at " + ", ".join(
            f"{e * 1e12:.1f}" for e, _ in ratios) + f" ps; zero error {offset:+.2f} ps"
            f" of the held {up * 1e6:.1f} uA up and {down * 1e6:.1f} uA down")
    return worst_slope, worst_offset, lines


def ten_cycles(run_dir, vlock, band, code, vdd):
    cycles_dir = run_dir / "cycles"
    cycles_dir.mkdir(exist_ok=True)
    return cycles.run(cycles_dir, vlock, band, code, CYCLES_ERROR, vdd)


def core_against_fit(frequency):
    """The core's own frequency with the loop open against the fit at the lock voltage,
    in ppm. The fit puts 8 GHz there."""
    target = decks.N_LOW_NOISE * decks.FREF
    ppm = (frequency / target - 1) * 1e6
    if not np.isfinite(ppm):
        raise BenchError(f"core frequency {frequency} Hz")
    return ppm


# ---- Settling runs ----------------------------------------------------------------------

def clock(run_dir):
    """clk_l's phase in the settling runs, which the reference divider's operating point
    sets whatever the oscillator does, so it runs beside the oscillator fit."""
    path = run_dir / "beh_clock.sp"
    path.write_text(decks.clock_run(decks.VCTRL_MID, behavioural_kvco=NOMINAL_KVCO,
                                    name="beh_clock"))
    run(path)
    return decks.clock_edge(run_dir / "beh_clock.txt", float(os.environ["SIGNOFF_VDD"]))


def settling(run_dir, fit, clock_edge, pool):
    """Both ways, each until settled; the fallback then takes a reference phase step."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    timeline = decks.Timeline(clock_edge)
    stop = timeline.close + RUN_BOUND
    paths = {}
    for name, fast in (("switched", True), ("fallback", False)):
        paths[name] = run_dir / f"{name}.sp"
        paths[name].write_text(decks.lock_run(
            name, fit["vlock"], fast=fast, stop=stop, clock_edge=clock_edge,
            error=PRESET_ERROR, vdd=vdd, cp_code=fit["code"], band=fit["band"],
            behavioural_kvco=fit["kvco"], behavioural_curve=fit["curve"],
            until_settled=True, phase_step=None if fast else PHASE_STEP))
    return {name: pool.submit(run, path) for name, path in paths.items()}


def judge(run_dir, name, vdd, vlock):
    """The run's figures, its filter voltages at close, its settling figures and, where
    it took one, the time of its phase step. A run that reached its bound unsettled is
    judged on its last 100 ns like any other."""
    text = (run_dir / f"{name}.log").read_text(errors="replace")
    try:
        close = decks.preset_check(text, vlock)
        length = decks.settle_figures(text)
        step = decks.echoed(text, ["step_at_s", "step_done"])
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from error
    until = step["step_at_s"] if step and step["step_done"] == 1 else None
    return fits.judge(run_dir, name, vdd, until=until), close, length, step


def step_check(result, step_at, gains, fit, corner_filter):
    """The run's error after the reference step against the linear loop, each as its
    departure from the mean of the last STEP_BEFORE comparisons before the step, averaged
    over STEP_AVERAGE comparisons about each of STEP_SAMPLES. Returns that mean and the
    lines that print the departures, with the linear loop at each gain of `gains`
    ({name: A})."""
    before = result["all_times"] < step_at
    if np.count_nonzero(before) < STEP_BEFORE:
        raise BenchError("the fallback run has too few comparisons before its step")
    held = np.mean(result["all_errors"][before][-STEP_BEFORE:])
    after = ~before
    times = result["all_times"][after] - step_at
    deviations = result["all_errors"][after] - held
    if not times[-1] >= STEP_SAMPLES[-1] + STEP_AVERAGE / decks.FREF:
        raise BenchError(f"the fallback run ends {times[-1] * 1e9:.0f} ns after its step")
    curves = {"run": (times, deviations)}
    for name, gain in gains.items():
        model_times, model_errors = linear.step_response(
            gain, fit["kvco"], decks.N_LOW_NOISE * decks.FREF, corner_filter["r"],
            corner_filter["c1"], corner_filter["c2"], 1 / decks.FREF, PHASE_STEP,
            len(times))
        curves[name] = (model_times + times[0], model_errors)
    lines = []
    for name, (t, d) in curves.items():
        samples = [np.mean(d[np.abs(t - at) <= 0.5 * STEP_AVERAGE / decks.FREF])
                   for at in STEP_SAMPLES]
        lines.append(f"# step, {name}: " + ", ".join(f"{v * 1e12:+.2f}" for v in samples)
                     + " ps at " + ", ".join(f"{at * 1e9:.0f}" for at in STEP_SAMPLES)
                     + " ns after the step")
    return held, lines


def drop_waves(run_dir, name):
    waves = run_dir / f"{name}.txt"
    if waves.exists() and waves.stat().st_size > WAVES_KEPT:
        waves.unlink()


# ---- Main -------------------------------------------------------------------------------

def main():
    run_dir, vdd = decks.bench_setup(ROOT)
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        # the logic's band and code, the core's fit in that band
        clock_job = pool.submit(clock, run_dir)
        fit, lines = fits.logic_pick(run_dir, pool)
        for line in lines:
            print(line, flush=True)
        band, code, vlock = fit["band"], fit["code"], fit["vlock"]

        # longest runs first: the ten cycles on transistors, both settling runs, then
        # the short fits
        cycles_job = pool.submit(ten_cycles, run_dir, vlock, band, code, vdd)
        settle_jobs = settling(run_dir, fit, clock_job.result(), pool)
        table_jobs = fits.submit_tables(run_dir, vlock, code, pool)
        end_jobs = {volts: fits.submit_tables(run_dir, volts, code, pool, ("lownoise",))
                    for volts in WINDOW_ENDS}
        held_job = pool.submit(fits.held_currents, run_dir, vlock, code, "pump_held")
        beh_job = pool.submit(behavioural, run_dir, vlock, fit["kvco"])

        tables, table_cpu = fits.collect_tables(table_jobs, vlock)
        ends = {volts: fits.collect_tables(jobs, volts)[0]["lownoise"]
                for volts, jobs in end_jobs.items()}
        beh_freqs, beh_cpu = beh_job.result()
        held, held_sweep, held_cpu = held_job.result()
        corner_filter = fit["filter"]
        print(f"# fits at {corner}: band {band}, lock at {vlock:.4f} V, "
              f"{fit['kvco'] / 1e6:.1f} MHz/V, curve {fit['curve'] / 1e6:.1f} MHz/V2, pump "
              f"code {code}; core's oscillator chain with the loop open {fit['cpu']:.0f} s "
              f"of CPU")
        print(f"# behavioural oscillator alone: {', '.join(f'{f / 1e9:.6f}' for f in beh_freqs)}"
              f" GHz at vlock and 50 mV either side ({beh_cpu:.0f} s of CPU)")
        print(f"# main pump held at code {code} and {vlock:.4f} V: up "
              f"{held['up_main'] * 1e6:.1f} uA, down {held['dn_main'] * 1e6:.1f} uA; across "
              + ", ".join(f"{v}" for v in fits.PUMP_VOLTAGES) + " V up "
              + ", ".join(f"{i * 1e6:.0f}" for i in held_sweep["up_main"]) + " uA, down "
              + ", ".join(f"{i * 1e6:.0f}" for i in held_sweep["dn_main"])
              + f" uA ({held_cpu:.0f} s of CPU)")
        print(f"# filter with the pumps on VCTRL: R {corner_filter['r'] / 1e3:.3f} kohm, C1 "
              f"{corner_filter['c1'] * 1e12:.2f} pF, C2 {corner_filter['c2'] * 1e12:.3f} pF")

        # gain at lock, both modes
        gains = {}
        for mode, current in fits.mode_currents(held).items():
            table = tables[mode]
            gains[mode] = fits.gain_at_lock(table)
            print(f"# {mode} charge table under the mode muxes: " + ", ".join(
                f"{q * 1e15:.2f}" for q in table["charges"]) + " fC at " + ", ".join(
                f"{e * 1e12:.1f}" for e in table["errors"]) + " ps at the detector, "
                f"overlap {table['overlap'] * 1e12:.1f} ps")
            print(f"# {mode}: {fits.gain_text(gains[mode], current)}")
        print(f"# charge tables {table_cpu:.0f} s of CPU at the lock voltage")

        # slope row on the low-noise tables
        curves = {vlock: (tables["lownoise"]["errors"], tables["lownoise"]["charges"]),
                  **{v: (t["errors"], t["charges"]) for v, t in ends.items()}}
        currents = {vlock: (held["up_main"], held["dn_main"])}
        for volts in WINDOW_ENDS:
            index = fits.PUMP_VOLTAGES.index(volts)
            currents[volts] = (held_sweep["up_main"][index], held_sweep["dn_main"][index])
        slope_err, table_offset, slope_lines = slope_rows(curves, currents)
        for line in slope_lines:
            print(line)
        print(f"slope_err_pct = {slope_err:.2f}")
        print(f"vlock_v = {vlock:.4f}")
        print(f"kvco_mhz_v = {fit['kvco'] / 1e6:.2f}")
        print(f"band = {band}")
        print(f"cp_code = {code}", flush=True)

        cpu = {name: job.result()[1] for name, job in settle_jobs.items()}
        try:
            counted, cycles_fault = cycles_job.result(), None
        except (*fits.FAULTS, cycles.PresetError) as fault:
            counted, cycles_fault = None, fault

    # settling runs, with the model beside each
    model = fits.model_loop(vlock, fit["kvco"], held, tables, corner_filter,
                            curve=fit["curve"], held_sweep=held_sweep)
    figures, results = {}, {}
    for name, fast in (("switched", True), ("fallback", False)):
        result, close, length, step = judge(run_dir, name, vdd, vlock)
        results[name] = (result, step)
        drop_waves(run_dir, name)
        agree, _, _ = fits.model_beside(result, model, fast, close, vdd)
        figures[name] = dict(hold=abs(result["hold"]) * 1e12, agree=agree,
                             mean=result["hold_mean"] * 1e12,
                             slips=result["slips"], error=result["errors"][0] * 1e12,
                             settled=(result["settled"] - result["close"]) * 1e6)
        state = "settled" if length["settled_in_run"] == 1 else "reached its bound unsettled"
        print(f"# {name} settling run: VCTRL {close['vctrl_close_v']:.5f} V and VC1 "
              f"{close['vc1_close_v']:.5f} V at loop close, preset {vlock:.5f} V; error "
              f"{figures[name]['error']:.1f} ps at close; settled within 10 ps "
              f"{figures[name]['settled']:.3f} us after close; {figures[name]['slips']} "
              f"slips; model agrees within {agree:.1f}%; {state}, "
              f"{length['run_after_close_ns']:.0f} ns after close, worst "
              f"{figures[name]['hold']:.2f} ps and mean {figures[name]['mean']:+.2f} ps over "
              f"the last 100 ns ({cpu[name]:.0f} s of CPU)")
    print(f"# settling runs from a preset error of about 40 ps, each run until its error has "
          f"held within 10 ps for 100 ns or to {RUN_BOUND * 1e6:.1f} us after close")
    print(f"# zero-error charge of the low-noise tables over the held current, worst of the "
          f"lock voltage and the window ends: {table_offset:+.2f} ps")
    print(f"settle_err_ps = {figures['switched']['hold']:.3f}")
    print(f"settle_fb_err_ps = {figures['fallback']['hold']:.3f}")
    print(f"agree_pct = {max(f['agree'] for f in figures.values()):.2f}")
    offset = max((f["mean"] for f in figures.values()), key=abs)
    print(f"offset_loop_ps = {offset:.3f}")

    # reference step after the fallback run's hold
    result, step = results["fallback"]
    if not (step and step["step_done"] == 1):
        raise BenchError("the fallback run did not settle, so it took no phase step")
    held_before, step_lines = step_check(
        result, step["step_at_s"],
        {"linear loop at the gain at lock": gains["lownoise"]["gain"],
         "linear loop at the +-10 ps secant": gains["lownoise"]["secants"][10e-12]},
        fit, corner_filter)
    print(f"# {PHASE_STEP * 1e12:.0f} ps reference step after the fallback run's hold, "
          f"departures from the {held_before * 1e12:+.2f} ps held over the "
          f"{STEP_BEFORE} comparisons before it, means of {STEP_AVERAGE} comparisons; "
          f"the step alone would give {-PHASE_STEP * 1e12:+.1f} ps")
    for line in step_lines:
        print(line)

    if cycles_fault is not None:
        raise BenchError(f"ten-cycle run: {cycles_fault}")
    ppm = core_against_fit(counted["open_frequency"])
    print(f"# ten cycles on transistors alone from a {CYCLES_ERROR * 1e9:.1f} ns preset at "
          f"{vlock:.4f} V in band {band} at code {code}, the core first run with the loop "
          f"open ({counted['cpu_s']:.0f} s of CPU); {counted['slipped']} cycles slipped by "
          f"the in-order error")
    print(f"# core_fit_ppm = {ppm:+.0f}, the core's own frequency against the fit at "
          f"{vlock:.4f} V (bound {cycles.CORE_FIT_BOUND} ppm)")
    print(f"count_err = {int(counted['count_err'])}")
    print(f"sign_ok = {int(counted['sign_ok'])}")
    if not abs(ppm) <= cycles.CORE_FIT_BOUND:
        raise BenchError(f"the core runs {ppm:+.0f} ppm from the fit at {vlock:.4f} V")


if __name__ == "__main__":
    fits.bench_main(main, "loop")
