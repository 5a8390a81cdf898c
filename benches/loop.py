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
FILTER_FREQUENCIES = (1e5, 1e8)  # span of the filter fit, Hz
PROBE_BANDS = (2, 6, 10)         # probed at mid window to pick the band
NOMINAL_KVCO = 196e6             # Hz/V, for the clock run only
CORE_KICK = 0.2e-9               # tank kick in the core's open-loop run, s
CORE_SETTLE = 5e-9               # fb1 counted from here, s
CORE_STOP = 11e-9                # s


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

def tank_frequency(run_dir, band, volts):
    waves = measure.read_wrdata(run_dir / f"osc_b{band}_{volts:.3f}_0.txt", ["tank"])
    rising = measure.edges(*waves["tank"], 0.0)
    return measure.frequency(rising[rising > decks.OSC_FIT_SETTLE])


def tank_runs(run_dir, points, pool):
    """One run a (band, voltage) point, all at once. Returns the points whose run
    failed and the CPU seconds of those that ran."""
    paths = []
    for band, volts in points:
        path = run_dir / f"osc_b{band}_{volts:.3f}.sp"
        path.write_text(decks.oscillator_fit(band, [volts], name=f"osc_b{band}_{volts:.3f}"))
        paths.append(path)
    jobs = [pool.submit(run, path) for path in paths]
    failed, cpu = [], 0.0
    for point, job in zip(points, jobs):
        try:
            cpu += job.result()[1]
        except BenchError:
            failed.append(point)
    return failed, cpu


def oscillator(run_dir, pool):
    """Frequency against VCTRL in the band nearest 8 GHz at the middle of the window.
    Three bands are probed at mid window first, and the band is picked from them."""
    target = decks.N_LOW_NOISE * decks.FREF
    failed, cpu = tank_runs(run_dir, [(band, decks.VCTRL_MID) for band in PROBE_BANDS], pool)
    bands = [band for band in PROBE_BANDS if (band, decks.VCTRL_MID) not in failed]
    if len(bands) < 2:
        raise BenchError(f"the oscillator fit failed in bands {[b for b, _ in failed]}")
    probes = [tank_frequency(run_dir, band, decks.VCTRL_MID) for band in bands]
    print("# bands " + ", ".join(f"{b}: {f / 1e9:.4f}" for b, f in zip(bands, probes))
          + f" GHz at {decks.VCTRL_MID} V" + "".join(
              f"; band {b} stopped with a simulator failure" for b, _ in failed), flush=True)
    slope, offset = np.polyfit(bands, probes, 1)
    if not slope < 0:
        raise BenchError("the probed bands do not fall in frequency with the band code")
    nearest = int(np.clip(round((target - offset) / slope), 0, 15))
    for band in (nearest, nearest - 1, nearest + 1):
        if not 0 <= band <= 15 or band in PROBE_BANDS and band not in bands:
            continue
        failed, more = tank_runs(run_dir, [(band, v) for v in decks.OSC_FIT_VOLTAGES
                                           if not (band in bands and v == decks.VCTRL_MID)],
                                 pool)
        cpu += more
        if failed:
            print(f"# band {band}: the oscillator fit stopped with a simulator failure")
            continue
        frequencies = [tank_frequency(run_dir, band, v) for v in decks.OSC_FIT_VOLTAGES]
        coefficients = np.polyfit(decks.OSC_FIT_VOLTAGES, frequencies, 2)
        roots = [r.real for r in np.roots(coefficients - np.array([0, 0, target]))
                 if abs(r.imag) < 1e-9 and decks.VCTRL_LOW <= r.real <= decks.VCTRL_HIGH]
        print(f"# band {band}: {', '.join(f'{f / 1e9:.4f}' for f in frequencies)} GHz at "
              f"{', '.join(str(v) for v in decks.OSC_FIT_VOLTAGES)} V", flush=True)
        if roots:
            vlock = min(roots, key=lambda r: abs(r - decks.VCTRL_MID))
            kvco = float(np.polyval(np.polyder(coefficients), vlock))
            return band, float(vlock), kvco, float(coefficients[0]), cpu
    raise BenchError(f"no band near {nearest} reaches 8 GHz inside the control window")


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

def pumps(run_dir, vlock, code, pool):
    """Charge a cycle of the main and one fast pump, driven by the detector, at each
    error of PUMP_ERRORS. The slopes over 100 ps either side of zero and the detector's
    overlap are printed, and the model takes the whole curve."""
    paths = []
    for index, error in enumerate(PUMP_ERRORS):
        path = run_dir / f"pumps_{index}.sp"
        path.write_text(decks.detector_pumps(vlock, code, error))
        paths.append(path)
    results = list(pool.map(run, paths))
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


def core_lock_voltage(run_dir, vlock, kvco, band, code, vdd):
    """The lock voltage in the whole transistor core, from a short run with the loop
    open. The core ran 0.19% slower than its fit at tt and 0.52% slower at ss_hot, so the
    ten cycles start from this voltage."""
    levels = core.logic_levels("align", band, code)
    lines = core.core_deck("core lock voltage", vlock, vdd, core.level_sources(levels, vdd))
    lines += [*decks._kicks(CORE_KICK), ".control", "set num_threads=1",
              "save v(x1.fb1)", f"tran {decks.STEP:.1e} {CORE_STOP:.4e} 0 {decks.STEP:.1e}",
              "wrdata core_lock.txt v(x1.fb1)", ".endc", ".end", ""]
    path = run_dir / "core_lock.sp"
    path.write_text("\n".join(lines))
    _, cpu = run(path)
    waves = measure.read_wrdata(run_dir / "core_lock.txt", ["fb1"])
    rising = measure.window(measure.edges(*waves["fb1"], vdd / 2), CORE_SETTLE, CORE_STOP)
    if len(rising) < 4:
        raise BenchError(f"core lock voltage: fb1 made {len(rising)} edges")
    frequency = measure.frequency(rising) * decks.N_LOW_NOISE
    shift = (decks.N_LOW_NOISE * decks.FREF - frequency) / kvco
    if not abs(shift) < 0.2:
        raise BenchError(f"core lock voltage: the core runs at {frequency / 1e9:.4f} GHz "
                         f"at {vlock:.4f} V, so it would lock at {vlock + shift:.4f} V")
    return vlock + shift, frequency, cpu


def ten_cycles(run_dir, vlock, kvco, band, code, vdd):
    core_vlock, frequency, cpu = core_lock_voltage(run_dir, vlock, kvco, band, code, vdd)
    print(f"# core with the loop open at {vlock:.4f} V: {frequency / 1e9:.5f} GHz, so the "
          f"ten cycles start at {core_vlock:.4f} V ({cpu:.0f} s of CPU)", flush=True)
    cycles_dir = run_dir / "cycles"
    cycles_dir.mkdir(exist_ok=True)
    return cycles.run(cycles_dir, core_vlock, band, code, CYCLES_ERROR, vdd)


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

    with ThreadPoolExecutor(max_workers=3) as pool, ThreadPoolExecutor(max_workers=1) as side:
        # block fits at the corner
        clock_job = side.submit(clock, run_dir)
        band, vlock, kvco, curve, osc_cpu = oscillator(run_dir, pool)
        print(f"# oscillator fits: {osc_cpu:.0f} s of CPU")
        beh_freqs, beh_cpu = behavioural(run_dir, vlock, kvco)
        held = lock_tt.fit_pumps(run_dir, vlock)
        unit = held["up_main"] / decks.CP_CODE
        cp_code = int(np.clip(round(lock_tt.TRIM_TARGET / (unit * decks.R_FILTER * kvco)),
                              4, 31))
        pulsed, pump_cpu = pumps(run_dir, vlock, cp_code, pool)
        corner_filter, filter_cpu = filter_fit(run_dir, vlock, cp_code)
        fits = dict(band=band, vlock=vlock, kvco=kvco, curve=curve, cp_code=cp_code)
        print(f"# fits at {corner}: band {band}, lock at {vlock:.4f} V, "
              f"{kvco / 1e6:.1f} MHz/V, pump code {cp_code}")
        print(f"# behavioural oscillator alone: {', '.join(f'{f / 1e9:.6f}' for f in beh_freqs)}"
              f" GHz at vlock and 50 mV either side ({beh_cpu:.0f} s of CPU)")
        print(f"# main pump driven by the detector at code {cp_code}: up "
              f"{pulsed['up_main'] * 1e6:.1f} uA and down {pulsed['slope_dn_main'] * 1e6:.1f} "
              f"uA over 100 ps of error, {pulsed['q0_main'] * 1e15:+.3f} fC a cycle at zero "
              f"error, overlap {pulsed['reset'] * 1e12:.1f} ps; held "
              f"{held['up_main'] * cp_code / decks.CP_CODE * 1e6:.1f} and "
              f"{held['dn_main'] * cp_code / decks.CP_CODE * 1e6:.1f} uA "
              f"({pump_cpu:.0f} s of CPU)")
        print("# charge a cycle of the main pump: " + ", ".join(
            f"{q * 1e15:.2f}" for q in pulsed["charge_main"]) + " fC at " + ", ".join(
            f"{e * 1e12:.0f}" for e in pulsed["errors"]) + " ps")
        print(f"# filter with the pumps on VCTRL: R {corner_filter['r'] / 1e3:.3f} kohm, C1 "
              f"{corner_filter['c1'] * 1e12:.2f} pF, C2 {corner_filter['c2'] * 1e12:.3f} pF "
              f"({filter_cpu:.0f} s of CPU)")
        print(f"vlock_v = {vlock:.4f}")
        print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
        print(f"cp_code = {cp_code}", flush=True)

        # both settling runs and the ten cycles at once
        settle_jobs = settling(run_dir, fits, clock_job.result(), pool)
        cycles_job = pool.submit(ten_cycles, run_dir, vlock, kvco, band, cp_code, vdd)
        cpu = {name: job.result()[1] for name, job in settle_jobs.items()}
        try:
            counted, cycles_fault = cycles_job.result(), None
        except (BenchError, core.SimulationError, measure.MeasureError, ValueError) as fault:
            counted, cycles_fault = None, fault

    # settling runs, with the model beside each
    scale = cp_code / decks.CP_CODE
    loop = decks.model_loop(vlock, kvco, {k: v * scale for k, v in held.items()}, pulsed,
                            corner_filter)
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
    print(f"# ten cycles on transistors alone from a {CYCLES_ERROR * 1e9:.1f} ns preset "
          f"({counted['cpu_s']:.0f} s of CPU)")
    print(f"count_err = {int(counted['count_err'])}")
    print(f"sign_ok = {int(counted['sign_ok'])}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, core.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
