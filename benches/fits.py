# ------------------------------------------------------------------------------
# fits.py  block fits shared by the loop benches
# ------------------------------------------------------------------------------
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import calibration, charge_table, core
from benches import oroquad_decks as decks
from model import edges, measure

ROOT = Path(__file__).resolve().parent.parent

PROBE_BANDS = (2, 6, 10)         # at the preset tap; 1/f^2 is about linear in the code
SWEEP_BAND = PROBE_BANDS[1]
SWEEP_OFFSETS = (-0.5, -0.2, 0.2, 0.5)
                                 # about the tap in the sweep band: the gain counts reach
                                 # 0.42 V from it and the lock point 0.35 V, V
FIT_OFFSETS = (-0.25, 0.0, 0.25)  # the chosen band about the map's lock estimate, V
PUMP_VOLTAGES = (0.1, 0.3, 0.5, 0.6, 0.7, 0.9, 1.1, 1.3, 1.5, 1.7, 1.9, 2.1, 2.3)
                                 # held currents across the window and into compliance, V
SCALE = 8e9                      # frequency scale of the map, Hz
MAP_STOP = decks.OSC_FIT_SETTLE + 1.5e-9
                                 # the map's runs count 12 tank cycles, against 24 in the
                                 # band fit: the map's own form is good to a few 100 ppm


class BenchError(RuntimeError):
    pass


FAULTS = (BenchError, core.SimulationError, measure.MeasureError, ValueError,
          calibration.CalibrationError)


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


def preset_tap():
    """The follower's mid tap, which holds VCTRL through band search: half of VDDHV."""
    return 0.5 * float(os.environ["SIGNOFF_VDDHV"])


def rtl_constant(name):
    """A localparam of the calibration logic, read from its source so that no second
    copy of it is kept here."""
    source = (ROOT / "rtl" / "oroquad_cal.sv").read_text()
    match = re.search(rf"localparam\s+logic\s*\[[^\]]*\]\s*{name}\s*=\s*\d+'d(\d+)\s*;",
                      source)
    if match is None:
        raise BenchError(f"rtl/oroquad_cal.sv: no localparam {name}")
    return int(match[1])


# ---- Oscillator map ----------------------------------------------------------------

def tank_runs(run_dir, points, pool, stop=decks.OSC_FIT_STOP):
    """One core oscillator run a (band, voltage) point, all submitted at once, each
    counted from OSC_FIT_SETTLE to stop. Returns the frequencies and the CPU seconds. A
    failed run fails the bench."""
    jobs = []
    for band, volts in points:
        name = f"osc_b{band}_{volts:.3f}"
        path = run_dir / f"{name}.sp"
        path.write_text(core.oscillator_fit(band, [volts], name=name, stop=stop))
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
        frequencies.append(decks.tank_frequency(waves["tank"], decks.OSC_FIT_SETTLE, stop))
    return frequencies, cpu


@dataclass
class TankMap:
    """The tank's tuning over every band, x = (SCALE / f)^2 = a + b band + g(VCTRL - tap).

    The bank adds capacitance in proportion to its code and the varactors add the same
    capacitance in every band, so the probed bands at the tap set a and b and one band's
    sweep sets g, a cubic with g(0) = 0."""
    a: float
    b: float
    g: np.ndarray                # cubic coefficients, highest first, g(0) = 0
    tap: float
    band_residual_ppm: float     # the middle probe against the line through all three
    sweep_residual_ppm: float    # worst sweep point against the cubic

    def _x(self, band, volts):
        return self.a + self.b * band + np.polyval(self.g, volts - self.tap)

    def frequency(self, band, volts):
        return SCALE / np.sqrt(self._x(band, volts))

    def gain(self, band, volts):
        """df/dVCTRL, Hz/V."""
        slope = np.polyval(np.polyder(self.g), volts - self.tap)
        return -0.5 * SCALE * self._x(band, volts) ** -1.5 * slope

    def lock_voltage(self, band, target, span=0.7):
        """VCTRL at which the band runs at target, nearest the tap within span."""
        goal = (SCALE / target) ** 2 - self.a - self.b * band
        roots = [r.real + self.tap for r in np.roots(self.g - np.array([0, 0, 0, goal]))
                 if abs(r.imag) < 1e-9 and abs(r.real) <= span]
        if not roots:
            raise BenchError(f"band {band} does not reach {target / 1e9:.4f} GHz within "
                             f"{span} V of the tap in the map")
        return float(min(roots, key=lambda v: abs(v - self.tap)))


def build_map(tap, probes, sweep):
    """The map from {band: f at tap} and {volts: f in SWEEP_BAND}, the sweep including
    the tap."""
    bands = np.array(sorted(probes), dtype=float)
    x = np.array([(SCALE / probes[b]) ** 2 for b in sorted(probes)])
    if len(bands) < 3 or not np.all(np.isfinite(x)) or SWEEP_BAND not in probes:
        raise BenchError("the map needs three finite probes, the sweep band among them")
    b, a = np.polyfit(bands, x, 1)
    if not b > 0:
        raise BenchError("the probed bands do not fall in frequency with the band code")
    band_residual = np.max(np.abs(x - (a + b * bands)) / x) * 0.5e6
    offsets = np.array(sorted(sweep)) - tap
    xs = np.array([(SCALE / sweep[v]) ** 2 for v in sorted(sweep)])
    xs -= (SCALE / probes[SWEEP_BAND]) ** 2
    if len(offsets) < 5 or not np.all(np.isfinite(xs)):
        raise BenchError("the sweep needs five finite points")
    # cubic through the origin, by least squares over the sweep
    basis = np.column_stack([offsets ** 3, offsets ** 2, offsets])
    coefficients, *_ = np.linalg.lstsq(basis, xs, rcond=None)
    g = np.append(coefficients, 0.0)
    sweep_residual = np.max(np.abs(np.polyval(g, offsets) - xs)
                            / (SCALE / probes[SWEEP_BAND]) ** 2) * 0.5e6
    tuning = TankMap(a=float(a), b=float(b), g=g, tap=tap,
                     band_residual_ppm=float(band_residual),
                     sweep_residual_ppm=float(sweep_residual))
    if not np.all(np.diff(tuning.frequency(SWEEP_BAND, np.array(sorted(sweep)))) > 0):
        raise BenchError("the sweep's frequency does not rise with VCTRL")
    return tuning


def tank_map(run_dir, pool):
    """Probes at the tap and the sweep, run together, and the map."""
    tap = preset_tap()
    points = [(band, tap) for band in PROBE_BANDS]
    points += [(SWEEP_BAND, round(tap + o, 4)) for o in SWEEP_OFFSETS]
    frequencies, cpu = tank_runs(run_dir, points, pool, stop=MAP_STOP)
    probes = {band: f for (band, _), f in zip(points[:3], frequencies[:3])}
    sweep = {volts: f for (_, volts), f in zip(points[3:], frequencies[3:])}
    sweep[tap] = probes[SWEEP_BAND]
    tuning = build_map(tap, probes, sweep)
    lines = [
        "# bands " + ", ".join(f"{b}: {f / 1e9:.5f}" for b, f in probes.items())
        + f" GHz at the tap, {tap:.4f} V",
        f"# band {SWEEP_BAND}: " + ", ".join(f"{sweep[v] / 1e9:.5f}" for v in sorted(sweep))
        + " GHz at " + ", ".join(f"{v:.3f}" for v in sorted(sweep)) + " V",
        f"# map: middle probe {tuning.band_residual_ppm:.0f} ppm off the bands' line, "
        f"sweep within {tuning.sweep_residual_ppm:.0f} ppm of its cubic ({cpu:.0f} s of CPU)",
    ]
    return tuning, cpu, lines


def band_fit(run_dir, pool, band, estimate, target):
    """Lock voltage, gain and curve term of the band at target, from three core runs
    about the map's estimate. The behavioural oscillator is fitted to these."""
    middle = float(np.clip(estimate, decks.VCTRL_LOW - FIT_OFFSETS[0],
                           decks.VCTRL_HIGH - FIT_OFFSETS[-1]))
    voltages = [round(middle + o, 3) for o in FIT_OFFSETS]
    frequencies, cpu = tank_runs(run_dir, [(band, v) for v in voltages], pool)
    coefficients = np.polyfit(voltages, frequencies, 2)
    roots = [r.real for r in np.roots(coefficients - np.array([0, 0, target]))
             if abs(r.imag) < 1e-9 and voltages[0] <= r.real <= voltages[-1]]
    line = (f"# band {band}: {', '.join(f'{f / 1e9:.5f}' for f in frequencies)} GHz at "
            f"{', '.join(f'{v:.3f}' for v in voltages)} V")
    if not roots:
        raise BenchError(f"band {band} does not reach {target / 1e9:.4f} GHz inside the "
                         f"fitted span; {line[2:]}")
    vlock = min(roots, key=lambda r: abs(r - middle))
    kvco = float(np.polyval(np.polyder(coefficients), vlock))
    return float(vlock), kvco, float(coefficients[0]), cpu, line


# ---- Pumps and filter ----------------------------------------------------------------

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


def filter_fit(run_dir, vlock, code):
    """R, C1 and C2 of the filter at the corner, with the four pumps idle on VCTRL, from
    an AC run: VC1/VCTRL gives R C1, and the current into VCTRL splits between the two
    capacitors."""
    frequencies = (1e5, 1e8)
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
             f"ac dec 10 {frequencies[0]:.1e} {frequencies[1]:.1e}",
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


def gain_count_voltages(tap, sweep, r):
    """VCTRL in the two gain counts: VC1 is held at the tap and the pump, held up or down
    at the gain code, drives its current through R, so VCTRL = tap +- I(VCTRL) R with the
    current as measured against OUT."""
    voltages = sweep["voltages"]
    result = []
    for name, sign in (("up_main", 1.0), ("dn_main", -1.0)):
        volts = tap
        for _ in range(50):
            current = float(np.interp(volts, voltages, sweep[name]))
            volts = tap + sign * current * r
        if not (np.isfinite(volts) and voltages[0] < volts < voltages[-1]):
            raise BenchError(f"gain count with {name[:2]} held: VCTRL {volts:.3f} V")
        result.append(volts)
    return tuple(result)


# ---- Calibration through the logic -----------------------------------------------------

def calibration_table(tuning, v_up, v_down):
    """The oscillator frequency of every band as the logic's calibration sees it."""
    return {band: dict(hold=float(tuning.frequency(band, tuning.tap)),
                       up=float(tuning.frequency(band, v_up)),
                       down=float(tuning.frequency(band, v_down)))
            for band in range(16)}


def logic_calibration(run_dir, fref, table):
    """Band and pump code that the RTL's band search and trim pick on the map's counts."""
    folder = run_dir / f"calibration_{fref / 1e6:.0f}"
    folder.mkdir(exist_ok=True)
    result = calibration.calibrate(fref, table, folder)
    if result["cal_fail"]:
        raise BenchError(f"the logic's calibration failed at {fref / 1e6:.0f} MHz: band "
                         f"{result['band']}, code {result['cp_code']}")
    return result


# ---- The logic's pick ---------------------------------------------------------------------

def calibration_setup(run_dir, pool):
    """The oscillator map, the filter and the two gain counts' VCTRL: what the logic's
    calibration sees, as a table of every band."""
    tap = preset_tap()
    gain_code = rtl_constant("GAIN_CODE")
    gain_job = pool.submit(held_currents, run_dir, tap, gain_code, "pump_gain")
    filter_job = pool.submit(filter_fit, run_dir, tap, gain_code)
    tuning, cpu, lines = tank_map(run_dir, pool)
    _, gain_sweep, gain_cpu = gain_job.result()
    corner_filter, filter_cpu = filter_job.result()
    v_up, v_down = gain_count_voltages(tap, gain_sweep, corner_filter["r"])
    lines.append(f"# gain counts at code {gain_code}: VCTRL {v_up:.4f} V with UP held and "
                 f"{v_down:.4f} V with DN held about the {tap:.4f} V tap; filter R "
                 f"{corner_filter['r'] / 1e3:.3f} kohm, C1 {corner_filter['c1'] * 1e12:.2f} "
                 f"pF, C2 {corner_filter['c2'] * 1e12:.3f} pF ({gain_cpu + filter_cpu:.0f} s "
                 f"of CPU)")
    return dict(tuning=tuning, table=calibration_table(tuning, v_up, v_down),
                filter=corner_filter, cpu=cpu), lines


def logic_pick(run_dir, pool, fref=decks.FREF):
    """The logic's band and code at the reference on the map's counts, and the core's
    fit about the lock voltage in that band."""
    setup, lines = calibration_setup(run_dir, pool)
    picked = logic_calibration(run_dir, fref, setup["table"])
    band, code = picked["band"], picked["cp_code"]
    target = decks.N_LOW_NOISE * fref
    estimate = setup["tuning"].lock_voltage(band, target)
    vlock, kvco, curve, more, line = band_fit(run_dir, pool, band, estimate, target)
    lines += [line, f"# the logic picks band {band} and code {code} at {fref / 1e6:.0f} MHz "
                    f"(gain counts {picked['up_count']} and {picked['dn_count']}), where the "
                    f"map puts the lock at {estimate:.4f} V"]
    return dict(band=band, code=code, vlock=vlock, kvco=kvco, curve=curve,
                filter=setup["filter"], cpu=setup["cpu"] + more), lines


# ---- Gain at lock ------------------------------------------------------------------------

def submit_tables(run_dir, vlock, code, pool, modes=("lownoise", "fast")):
    """The detector-driven charge tables at vlock, one transient a mode."""
    jobs = {}
    for mode in modes:
        folder = run_dir / f"charge_{mode}_{vlock:.3f}"
        folder.mkdir(exist_ok=True)
        jobs[mode] = pool.submit(charge_table.run, folder, vlock, code, mode == "fast")
    return jobs


def collect_tables(jobs, vlock):
    """{mode: table} and the CPU seconds of the submitted tables."""
    tables, cpu = {}, 0.0
    for mode, job in jobs.items():
        try:
            tables[mode] = job.result()
        except FAULTS as error:
            raise BenchError(f"charge table, {mode} at {vlock:.3f} V: {error}") from error
        cpu += tables[mode]["cpu_s"]
    return tables, cpu


def charge_tables(run_dir, vlock, code, pool, modes=("lownoise", "fast")):
    return collect_tables(submit_tables(run_dir, vlock, code, pool, modes), vlock)


def mode_currents(held):
    """Held current of each mode: the main pump's, and in fast mode all four pumps', each
    the mean of up and down."""
    low = 0.5 * (held["up_main"] + held["dn_main"])
    return dict(lownoise=low, fast=low + 1.5 * (held["up_fast"] + held["dn_fast"]))


def gain_at_lock(table, span=charge_table.GAIN_SPAN, each_side=1):
    """Static error that the loop holds and the slope of charge against error there,
    fitted over the points within span of it."""
    found = charge_table.gain_at_lock(table["errors"], table["charges"], span, each_side)
    static = found["static_error"]
    secants = {}
    for span in (5e-12, 10e-12):
        early, late = np.interp([static - span, static + span], table["errors"],
                                table["charges"])
        secants[span] = (late - early) / (2 * span)
    return dict(static=static, gain=found["slope"], secants=secants)


def gain_text(found, held):
    """The gain at lock and the secants either side of the static error, over the held
    current."""
    return (f"zero charge at {found['static'] * 1e12:+.2f} ps, gain at lock "
            f"{found['gain'] * 1e6:.1f} uA, {found['gain'] / held:.3f} times the held "
            f"{held * 1e6:.1f} uA; over +-5 and +-10 ps about it "
            + " and ".join(f"{g / held:.2f}" for g in found["secants"].values()) + " times")


# ---- Model of the loop -------------------------------------------------------------------

def model_loop(vlock, kvco, held, tables, corner_filter, curve=0.0, held_sweep=None,
               fref=decks.FREF):
    """The edge model with the held pump currents at the code and the detector-driven
    charge tables of both modes (four pumps in fast mode)."""
    loop = edges.Loop(fref=fref, n=decks.N_LOW_NOISE, ratio=decks.RATIO,
                      f0=decks.N_LOW_NOISE * fref, v0=vlock, kvco=kvco, curve=curve,
                      icp_up=held["up_main"], icp_dn=held["dn_main"],
                      fast_up=3 * held["up_fast"], fast_dn=3 * held["dn_fast"],
                      r=corner_filter["r"], c1=corner_filter["c1"], c2=corner_filter["c2"])
    low, fast = tables["lownoise"], tables["fast"]
    loop.reset = low["overlap"]
    loop.charge = edges.Charge(low["errors"], low["charges"])
    loop.fast_charge = edges.Charge(fast["errors"], fast["charges"])
    if held_sweep is not None:
        loop.compliance = edges.Compliance(
            held_sweep["voltages"],
            *(np.clip(held_sweep[name], 0, None) / held[name]
              for name in decks.PUMP_FIT_NAMES))
    return loop


# ---- Judging a whole-loop run ------------------------------------------------------------

HOLD = 100e-9                    # judged window at the end of a run, s
SETTLE_BOUND = 10e-12


def judge(run_dir, name, vdd, fref=decks.FREF, until=None):
    """Phase error edge by edge, settling time, worst error over the last HOLD and slips.
    With until given, only comparisons before it count (a run that goes on past its hold
    with a phase step)."""
    waves = measure.read_wrdata(run_dir / f"{name}.txt", decks.COLUMNS)
    reference = measure.edges(*waves["pfd_ref"], vdd / 2)
    feedback = measure.edges(*waves["pfd_fb"], vdd / 2)
    if len(reference) < 20:
        raise BenchError(f"{name}: the detector saw {len(reference)} reference edges; the "
                         "loop never closed")
    all_times, all_errors = measure.phase_error(reference, feedback, decks.RATIO / fref)
    end = waves["pfd_ref"][0][-1] if until is None else until
    kept = all_times < end
    times, errors = all_times[kept], all_errors[kept]
    last = times >= end - HOLD
    return dict(
        waves=waves, times=times, errors=errors, close=reference[0],
        all_times=all_times, all_errors=all_errors,
        settled=measure.settle_time(times, errors, SETTLE_BOUND),
        hold=measure.worst(errors[last]),
        hold_mean=float(np.mean(errors[last])),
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
    run_ = edges.simulate(edges.Run(loop, vctrl=vctrl, vc1=vc1, error=measured[0],
                                    schedule=schedule, stop=schedule[-1][0] + period / 2))
    model_times, model_errors = edges.errors(run_)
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


# ---- Running a bench ---------------------------------------------------------------------

def tidy(run_dir):
    """Compresses every waveform file over 1 MB, so the faults check's copies of the
    tree stay small."""
    for path in run_dir.rglob("*.txt"):
        decks.compress(path)


def bench_main(main, name):
    """Runs a command bench's main. A fault ends it non-zero, so signoff takes none of its
    figures."""
    try:
        main()
    except (*FAULTS, FileNotFoundError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        tidy(Path(os.environ["SIGNOFF_DIR"]))
