#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  loop bench: block fits, settling runs, ten cycles
# ------------------------------------------------------------------------------
# Every figure is printed with a comment that names the run which made it and that
# run's CPU seconds.
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from model import measure                             # noqa: E402
from benches import oroquad_decks as decks             # noqa: E402
from benches import core, cycles, lock_tt              # noqa: E402

PRESET_ERROR = 50e-12            # feedback late at the reference's alignment, s; about
                                 # 40 ps at the detector, the mux paths taking 10 ps of it
CYCLES_ERROR = 0.2e-9            # preset of the ten-cycle run, s
RUN_BOUND = 0.7e-6               # longest settling run after close, s: from the plan's
                                 # 0.2 ns preset error the model holds 10 ps about 0.55 us
                                 # after close, and the run then needs its 100 ns hold
WAVES_KEPT = 1 << 20             # larger waveform files are deleted once read, bytes
PUMP_STEP = 100e-12              # phase error of the pump fit either side of zero, s
PUMP_ERRORS = (-100e-12, -50e-12, -30e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 30e-12,
               50e-12, 100e-12)  # the charge rises steeply within 20 ps of zero
PUMP_VOLTAGES = (0.1, 0.3, 0.5, 0.6, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7, 1.9, 2.1, 2.3)
                                 # held currents across the window and into compliance, V
WINDOW_ENDS = (decks.VCTRL_LOW, decks.VCTRL_HIGH)
                                 # the slope and zero-error rows are also judged here, V
CODE_RANGE = (4, 31)             # pump codes that the trim may pick
FILTER_FREQUENCIES = (1e5, 1e8)  # span of the filter fit, Hz
PROBE_BANDS = (2, 6, 10)         # probed at mid window to pick the band
FIT_OFFSETS = (-0.25, 0.0, 0.25)  # fit voltages about the probes' lock estimate, V
NOMINAL_KVCO = 196e6             # Hz/V, for the clock run and the fit's span
SIMULATIONS = 2                  # ngspice runs at once in the whole bench


class BenchError(RuntimeError):
    pass


def run(path):
    """Runs one deck and returns its log text and CPU seconds; any failure raises."""
    try:
        return core.run_ngspice(path)
    except core.SimulationError as error:
        raise BenchError(str(error)) from error


def values(text, names, where):
    found = decks.echoed(text, names)
    if found is None:
        raise BenchError(f"{where}: missing or garbled {', '.join(names)}")
    return found


# ---- Oscillator ----------------------------------------------------------------------

def tank_runs(run_dir, points, pool, probe=False):
    """One core run a (band, voltage) point, all submitted at once. Returns the
    frequency at each point and the CPU seconds. A failed run fails the bench."""
    stop, settle = ((decks.OSC_PROBE_STOP, decks.OSC_PROBE_SETTLE) if probe else
                    (decks.OSC_FIT_STOP, decks.OSC_FIT_SETTLE))
    jobs = []
    for band, volts in points:
        name = f"{'probe' if probe else 'osc'}_b{band}_{volts:.3f}"
        path = run_dir / f"{name}.sp"
        path.write_text(decks.band_probe(band, volts, name) if probe else
                        decks.oscillator_fit(band, [volts], name=name, stop=stop))
        jobs.append((name, pool.submit(run, path)))
    frequencies, cpu = [], 0.0
    for (band, volts), (name, job) in zip(points, jobs):
        try:
            cpu += job.result()[1]
        except BenchError as error:
            raise BenchError(f"oscillator in band {band} at {volts} V: {error}") from error
        path = run_dir / f"{name}_0.txt"
        waves = measure.read_wrdata(path, ["tank"])
        decks.compress(path)
        frequencies.append(decks.tank_frequency(waves["tank"], settle, stop))
    return frequencies, cpu


def oscillator(run_dir, pool):
    """Frequency against VCTRL in the band nearest 8 GHz at the middle of the window.
    Three bands are probed at mid window in short runs, and the band is picked from
    them.

    The fit runs decks.oscillator_fit, the core without the blocks that neither load nor
    steer the tank. The ten-cycle deck keeps the whole core and checks it against the
    fit (core_fit_ppm)."""
    target = decks.N_LOW_NOISE * decks.FREF
    probes, cpu = tank_runs(run_dir, [(band, decks.VCTRL_MID) for band in PROBE_BANDS],
                            pool, probe=True)
    print("# bands " + ", ".join(f"{b}: {f / 1e9:.4f}" for b, f in zip(PROBE_BANDS, probes))
          + f" GHz at {decks.VCTRL_MID} V in {decks.OSC_PROBE_STOP * 1e9:.1f} ns probes",
          flush=True)
    slope, offset = np.polyfit(PROBE_BANDS, probes, 1)
    if not slope < 0:
        raise BenchError("the probed bands do not fall in frequency with the band code")
    nearest = int(np.clip(round((target - offset) / slope), 0, 15))
    for band in (nearest, nearest - 1, nearest + 1):
        if not 0 <= band <= 15:
            continue

        # the fit's span is centred where the probes put 8 GHz in this band
        estimate = decks.VCTRL_MID + (target - offset - slope * band) / NOMINAL_KVCO
        middle = float(np.clip(estimate, decks.VCTRL_LOW - FIT_OFFSETS[0],
                               decks.VCTRL_HIGH - FIT_OFFSETS[-1]))
        voltages = [round(middle + o, 3) for o in FIT_OFFSETS]
        frequencies, more = tank_runs(run_dir, [(band, v) for v in voltages], pool)
        cpu += more
        coefficients = np.polyfit(voltages, frequencies, 2)
        roots = [r.real for r in np.roots(coefficients - np.array([0, 0, target]))
                 if abs(r.imag) < 1e-9 and voltages[0] <= r.real <= voltages[-1]]
        print(f"# band {band}: {', '.join(f'{f / 1e9:.5f}' for f in frequencies)} GHz at "
              f"{', '.join(f'{v:.3f}' for v in voltages)} V", flush=True)
        if roots:
            vlock = min(roots, key=lambda r: abs(r - middle))
            kvco = float(np.polyval(np.polyder(coefficients), vlock))
            return band, float(vlock), kvco, float(coefficients[0]), cpu
    raise BenchError(f"no band near {nearest} reaches 8 GHz inside the fitted span")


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

def held_currents(run_dir, vlock, code, name):
    """Held up and down currents of the main and one fast pump at the code, at vlock and
    at each of PUMP_VOLTAGES, from operating points."""
    path = run_dir / f"{name}.sp"
    path.write_text(decks.pump_fit(vlock, code, PUMP_VOLTAGES))
    text, cpu = run(path)
    return (*held_from_log(text, name), cpu)


def held_from_log(text, name):
    at_lock = values(text, decks.PUMP_FIT_NAMES, f"{name} at the lock voltage")
    sweep = {key: [] for key in decks.PUMP_FIT_NAMES}
    for index, volts in enumerate(PUMP_VOLTAGES, start=1):
        found = values(text, [f"{key}_{index}" for key in decks.PUMP_FIT_NAMES],
                       f"{name} at {volts} V")
        for key in decks.PUMP_FIT_NAMES:
            sweep[key].append(found[f"{key}_{index}"])
    sweep = {key: np.array(column) for key, column in sweep.items()}
    sweep["voltages"] = np.array(PUMP_VOLTAGES)
    return at_lock, sweep


def pump_jobs(run_dir, vlock, code, pool, tag=""):
    jobs = []
    for index, error in enumerate(PUMP_ERRORS):
        path = run_dir / f"pumps{tag}_{index}.sp"
        path.write_text(decks.detector_pumps(vlock, code, error))
        jobs.append(pool.submit(run, path))
    return jobs


def slope_rows(curves, currents):
    """Charge a cycle less the charge at zero error, over the held current times the
    error, at each error of PUMP_ERRORS but zero and at each voltage of `curves`. The
    held up current divides errors with the feedback late, the down current the others.
    Returns the worst departure from one in percent, the zero-error charge over the
    held current in ps (worst by magnitude), and the lines that print them."""
    zero_index = PUMP_ERRORS.index(0.0)
    worst_slope, worst_offset, lines = 0.0, 0.0, []
    for volts, curve in curves.items():
        up, down = currents[volts]
        ratios = []
        for error, charge in zip(PUMP_ERRORS, curve):
            if error == 0.0:
                continue
            held = up if error > 0 else down
            ratios.append((error, (charge - curve[zero_index]) / (held * error)))
        offset = curve[zero_index] / (0.5 * (up + down)) * 1e12
        worst_slope = max([worst_slope] + [abs(r - 1) * 100 for _, r in ratios])
        if abs(offset) > abs(worst_offset):
            worst_offset = offset
        lines.append(f"# slope at {volts:.4f} V: " + ", ".join(
            f"{r:.3f}" for _, r in ratios) + " at " + ", ".join(
            f"{e * 1e12:.0f}" for e, _ in ratios) + f" ps; zero error {offset:+.2f} ps"
            f" of the held {up * 1e6:.1f} uA up and {down * 1e6:.1f} uA down")
    return worst_slope, worst_offset, lines


def pumps(jobs):
    """Charge a cycle of the main and one fast pump, driven by the detector, at each
    error of PUMP_ERRORS. The slopes over 100 ps either side of zero and the detector's
    overlap are printed, and the model takes the whole curve."""
    results = [job.result() for job in jobs]
    charge = [values(text, ["charge_main", "charge_fast"], f"pumps at {e * 1e12:.0f} ps")
              for e, (text, _) in zip(PUMP_ERRORS, results)]
    zero_index = PUMP_ERRORS.index(0.0)
    widths = values(results[zero_index][0], ["up_width", "dn_width"], "detector overlap")
    fit = dict(reset=0.5 * (widths["up_width"] + widths["dn_width"]),
               q0_main=charge[zero_index]["charge_main"], errors=np.array(PUMP_ERRORS))
    for pump in ("main", "fast"):
        curve = np.array([c[f"charge_{pump}"] for c in charge])
        early, zero, late = (np.interp(e, PUMP_ERRORS, curve)
                             for e in (-PUMP_STEP, 0.0, PUMP_STEP))
        up, down = (late - zero) / PUMP_STEP, (zero - early) / PUMP_STEP
        if not (up > 0 and down > 0 and fit["reset"] > 0):
            raise BenchError(f"pumps, {pump}: {early:.3e}, {zero:.3e} and {late:.3e} C a "
                             "cycle for the feedback early, on time and late")
        fit[f"charge_{pump}"] = curve
        fit[f"up_{pump}"] = up
        fit[f"slope_dn_{pump}"] = down
    return fit, sum(c for _, c in results)


def filter_fit(run_dir, vlock, code):
    """R, C1 and C2 of the filter at the corner, with the four pumps idle on VCTRL, from
    an AC run: VC1/VCTRL gives R C1, and the current into VCTRL splits between the two
    capacitors."""
    lines = [decks._preamble("filter at the corner"), decks._supplies(),
             "ven en 0 {vdd}",
             *(f"vc{b} c{b} 0 {'{vdd}' if (code >> b) & 1 else '0'}" for b in range(5)),
             *decks._bias_with_loads(),
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}",
             *(f"xcp{k} up upb dn dnb VCTRL {'en' if k == 0 else '0'} c4 c3 c2 c1 c0 "
               f"ib_cp{k} VDDHV VDD 0 pump" for k in range(4)),
             "vpre pre 0 0", "vpvc pvc 0 0", "vhen hen 0 0", "vps1 ps1 0 0",
             "vps0 ps0 0 {vdd}",
             "xlpf VCTRL vc1 pre pvc hen ps1 ps0 VDDHV VDD 0 lpf",
             "xw11 VCTRL 0 cparasitic c=20f",
             # the idle pumps leak a few nA, so VCTRL is held at vlock through an inductor
             f"vhold hold 0 {vlock:.5f}", "lhold hold VCTRL 1e6",
             "iin 0 VCTRL dc 0 ac 1",
             ".control", "set num_threads=1",
             f"ac dec 10 {FILTER_FREQUENCIES[0]:.1e} {FILTER_FREQUENCIES[1]:.1e}",
             "wrdata filter_fit.txt v(VCTRL) v(vc1)",
             ".endc", ".end", ""]
    path = run_dir / "filter_fit.sp"
    path.write_text("\n".join(lines))
    _, cpu = run(path)
    try:
        table = np.loadtxt(run_dir / "filter_fit.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"filter fit: {error}") from error
    if table.shape[0] < 10 or table.shape[1] != 6 or not np.all(np.isfinite(table)):
        raise BenchError(f"filter fit: a garbled table of shape {table.shape}")
    s = 2j * np.pi * table[:, 0]
    vctrl = table[:, 1] + 1j * table[:, 2]
    vc1 = table[:, 4] + 1j * table[:, 5]
    (c2, c1), *_ = np.linalg.lstsq(np.column_stack([s * vctrl, s * vc1]),
                                   np.ones(len(s), dtype=complex), rcond=None)
    c1, c2 = c1.real, c2.real
    r = float(np.median(((vctrl / vc1 - 1) / s).real)) / c1
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise BenchError(f"filter fit: R {r:.3g} ohm, C1 {c1:.3g} F, C2 {c2:.3g} F")
    return dict(r=r, c1=float(c1), c2=float(c2)), cpu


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


def settling(run_dir, fits, clock_edge, pool):
    vdd = float(os.environ["SIGNOFF_VDD"])
    timeline = decks.Timeline(clock_edge)
    stop = timeline.close + RUN_BOUND
    paths = {}
    for name, fast in (("switched", True), ("fallback", False)):
        paths[name] = run_dir / f"{name}.sp"
        paths[name].write_text(decks.lock_run(
            name, fits["vlock"], fast=fast, stop=stop, clock_edge=clock_edge,
            error=PRESET_ERROR, vdd=vdd, cp_code=fits["cp_code"], band=fits["band"],
            behavioural_kvco=fits["kvco"], behavioural_curve=fits["curve"],
            until_settled=True))
    return {name: pool.submit(run, path) for name, path in paths.items()}


def judge(run_dir, name, vdd, vlock):
    """The run's figures, its filter voltages at close and its settling figures. A run
    that reached its bound unsettled is judged on its last 100 ns like any other."""
    text = (run_dir / f"{name}.log").read_text(errors="replace")
    try:
        close = decks.preset_check(text, vlock)
        length = decks.settle_figures(text)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from error
    return lock_tt.judge(run_dir, name, vdd), close, length


def drop_waves(run_dir, name):
    waves = run_dir / f"{name}.txt"
    if waves.exists() and waves.stat().st_size > WAVES_KEPT:
        waves.unlink()


# ---- Main -------------------------------------------------------------------------------

def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    decks.configure(Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                    Path(os.environ["SIGNOFF_NETLIST"]).read_text(), ROOT)
    vvp = ROOT / "rtl" / "build" / "oroquad_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing; build the logic first (make rtl)")
    shutil.copy(vvp, run_dir / "oroquad_cosim.vvp")

    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        # block fits at the corner, the short runs beside the probes
        clock_job = pool.submit(clock, run_dir)
        unit_job = pool.submit(held_currents, run_dir, decks.VCTRL_MID, decks.CP_CODE,
                               "pump_unit")
        band, vlock, kvco, curve, osc_cpu = oscillator(run_dir, pool)
        print(f"# oscillator fits, core's oscillator chain with the loop open: "
              f"{osc_cpu:.0f} s of CPU")
        _, unit_sweep, unit_cpu = unit_job.result()
        unit = np.interp(vlock, unit_sweep["voltages"], unit_sweep["up_main"]) / decks.CP_CODE
        trimmed = lock_tt.TRIM_TARGET / (unit * decks.R_FILTER * kvco)
        cp_code = int(np.clip(round(trimmed), *CODE_RANGE))
        print(f"# pump code {cp_code} from {trimmed:.2f}, unit "
              f"{unit * 1e6:.2f} uA at {vlock:.4f} V held at code {decks.CP_CODE}"
              + (f", clipped to {CODE_RANGE[0]} to {CODE_RANGE[1]}"
                 if cp_code != round(trimmed) else "") + f" ({unit_cpu:.0f} s of CPU)")
        fits = dict(band=band, vlock=vlock, kvco=kvco, curve=curve, cp_code=cp_code)

        # longest runs first: the ten cycles on transistors, both settling runs, then
        # the short fits
        cycles_job = pool.submit(ten_cycles, run_dir, vlock, band, cp_code, vdd)
        settle_jobs = settling(run_dir, fits, clock_job.result(), pool)
        pulse_jobs = pump_jobs(run_dir, vlock, cp_code, pool)
        end_jobs = {volts: pump_jobs(run_dir, volts, cp_code, pool, tag=f"_{name}")
                    for volts, name in zip(WINDOW_ENDS, ("low", "high"))}
        held_job = pool.submit(held_currents, run_dir, vlock, cp_code, "pump_held")
        filter_job = pool.submit(filter_fit, run_dir, vlock, cp_code)
        beh_job = pool.submit(behavioural, run_dir, vlock, kvco)

        pulsed, pump_cpu = pumps(pulse_jobs)
        ends = {volts: pumps(jobs) for volts, jobs in end_jobs.items()}
        pump_cpu += sum(cpu for _, cpu in ends.values())
        beh_freqs, beh_cpu = beh_job.result()
        held, held_sweep, held_cpu = held_job.result()
        corner_filter, filter_cpu = filter_job.result()
        print(f"# fits at {corner}: band {band}, lock at {vlock:.4f} V, "
              f"{kvco / 1e6:.1f} MHz/V, curve {curve / 1e6:.1f} MHz/V2, pump code {cp_code}")
        print(f"# behavioural oscillator alone: {', '.join(f'{f / 1e9:.6f}' for f in beh_freqs)}"
              f" GHz at vlock and 50 mV either side ({beh_cpu:.0f} s of CPU)")
        print(f"# main pump driven by the detector at code {cp_code}: up "
              f"{pulsed['up_main'] * 1e6:.1f} uA and down {pulsed['slope_dn_main'] * 1e6:.1f} "
              f"uA over 100 ps of error, {pulsed['q0_main'] * 1e15:+.3f} fC a cycle at zero "
              f"error, overlap {pulsed['reset'] * 1e12:.1f} ps ({pump_cpu:.0f} s of CPU)")
        print(f"# main pump held at code {cp_code} and {vlock:.4f} V: up "
              f"{held['up_main'] * 1e6:.1f} uA, down {held['dn_main'] * 1e6:.1f} uA; across "
              + ", ".join(f"{v}" for v in PUMP_VOLTAGES) + " V up "
              + ", ".join(f"{i * 1e6:.0f}" for i in held_sweep["up_main"]) + " uA, down "
              + ", ".join(f"{i * 1e6:.0f}" for i in held_sweep["dn_main"])
              + f" uA ({held_cpu:.0f} s of CPU)")
        print("# charge a cycle of the main pump: " + ", ".join(
            f"{q * 1e15:.2f}" for q in pulsed["charge_main"]) + " fC at " + ", ".join(
            f"{e * 1e12:.0f}" for e in pulsed["errors"]) + " ps")
        print(f"# filter with the pumps on VCTRL: R {corner_filter['r'] / 1e3:.3f} kohm, C1 "
              f"{corner_filter['c1'] * 1e12:.2f} pF, C2 {corner_filter['c2'] * 1e12:.3f} pF "
              f"({filter_cpu:.0f} s of CPU)")
        curves = {vlock: pulsed["charge_main"],
                  **{volts: fit["charge_main"] for volts, (fit, _) in ends.items()}}
        currents = {vlock: (held["up_main"], held["dn_main"])}
        for volts in WINDOW_ENDS:
            index = PUMP_VOLTAGES.index(volts)
            currents[volts] = (held_sweep["up_main"][index], held_sweep["dn_main"][index])
        slope_err, offset_loop, slope_lines = slope_rows(curves, currents)
        for line in slope_lines:
            print(line)
        print(f"# the window ends' held currents are the sweep's own points at "
              f"{', '.join(f'{v}' for v in WINDOW_ENDS)} V")
        print(f"slope_err_pct = {slope_err:.2f}")
        print(f"offset_loop_ps = {offset_loop:.3f}")
        print(f"vlock_v = {vlock:.4f}")
        print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
        print(f"cp_code = {cp_code}", flush=True)

        cpu = {name: job.result()[1] for name, job in settle_jobs.items()}
        try:
            counted, cycles_fault = cycles_job.result(), None
        except (BenchError, core.SimulationError, measure.MeasureError, ValueError) as fault:
            counted, cycles_fault = None, fault

    # settling runs, with the model beside each
    loop = decks.model_loop(vlock, kvco, held, pulsed, corner_filter, curve=curve,
                            held_sweep=held_sweep)
    figures = {}
    for name, fast in (("switched", True), ("fallback", False)):
        result, close, length = judge(run_dir, name, vdd, vlock)
        drop_waves(run_dir, name)
        agree, _, _ = lock_tt.model_beside(result, loop, fast, close, vdd)
        figures[name] = dict(hold=abs(result["hold"]) * 1e12, agree=agree,
                             slips=result["slips"], error=result["errors"][0] * 1e12,
                             settled=(result["settled"] - result["close"]) * 1e6)
        state = "settled" if length["settled_in_run"] == 1 else "reached its bound unsettled"
        print(f"# {name} settling run: VCTRL {close['vctrl_close_v']:.5f} V and VC1 "
              f"{close['vc1_close_v']:.5f} V at loop close, preset {vlock:.5f} V; error "
              f"{figures[name]['error']:.1f} ps at close; settled within 10 ps "
              f"{figures[name]['settled']:.3f} us after close; {figures[name]['slips']} "
              f"slips; model agrees within {agree:.1f}%; {state}, "
              f"{length['run_after_close_ns']:.0f} ns after close, worst "
              f"{figures[name]['hold']:.2f} ps over the last 100 ns ({cpu[name]:.0f} s of CPU)")
    print(f"# settling runs from a preset error of about 40 ps, each run until its error has "
          f"held within 10 ps for 100 ns or to {RUN_BOUND * 1e6:.1f} us after close")
    print(f"settle_err_ps = {figures['switched']['hold']:.3f}")
    print(f"settle_fb_err_ps = {figures['fallback']['hold']:.3f}")
    print(f"agree_pct = {max(f['agree'] for f in figures.values()):.2f}")

    if cycles_fault is not None:
        raise BenchError(f"ten-cycle run: {cycles_fault}")
    ppm = core_against_fit(counted["open_frequency"])
    print(f"# ten cycles on transistors alone from a {CYCLES_ERROR * 1e9:.1f} ns preset at "
          f"{vlock:.4f} V, the core first run with the loop open "
          f"({counted['cpu_s']:.0f} s of CPU); {counted['slipped']} cycles slipped by the "
          f"in-order error")
    print(f"# core_fit_ppm = {ppm:+.0f}, the core's own frequency against the fit at "
          f"{vlock:.4f} V (bound {cycles.CORE_FIT_BOUND} ppm)")
    print(f"count_err = {int(counted['count_err'])}")
    print(f"sign_ok = {int(counted['sign_ok'])}")
    if not abs(ppm) <= cycles.CORE_FIT_BOUND:
        raise BenchError(f"the core runs {ppm:+.0f} ppm from the fit at {vlock:.4f} V")


def tidy(run_dir):
    """Compresses every waveform file over 1 MB, so the faults check's copies of the
    tree stay small."""
    for path in run_dir.rglob("*.txt"):
        decks.compress(path)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, core.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        tidy(Path(os.environ["SIGNOFF_DIR"]))
