#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cycles.py  ten reference cycles on transistors, started in lock
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import core                               # noqa: E402
from benches import oroquad_decks as decks             # noqa: E402
from model import measure                              # noqa: E402

CYCLES = 10
PRESET_ERROR = 0.2e-9            # feedback late at the detector, s
KICK = decks.OSC_KICK            # tank kick; the halvers follow 3 ns later, s
ALIGN_EDGE = 6                   # reference edge before which the phase is set
LATE_EDGE = 8                    # used instead where clk_l has not fallen by ALIGN_EDGE
CLOCK_SETTLED = 2e-9             # clk_l's first rise comes before this, s
OPEN_SPAN = (decks.OSC_FIT_SETTLE, decks.OSC_FIT_STOP)
                                 # the core's own frequency, loop open, as in the fit, s
CORE_FIT_BOUND = 500             # core against the fit at the lock voltage, ppm
CLOCK_PERIOD = 8 / decks.FREF    # clk_l, s
# clk_l follows its reference edge by about 0.45 ns, so a clk_l edge this long after the
# second shift comes from a shifted edge, and the copies count only shifted edges.
SWITCH_MARGIN = 0.4e-9           # release after the second shift, s
OPEN_WAIT = 9.5e-9               # the muxes pass their first edges within this, s
CLOCK_MATCH = 0.1e-9             # loop close against the clk_l edge, s
SAMPLE_LEAD = 20e-12             # filter sampled this long before the first detector edge, s
SAMPLE_SPAN = 125e-12            # and averaged over one tank cycle, s
IDLE_SPAN = 3e-9                 # filter drift measured over this, before the first edge, s
SAVED = ["pfd_ref", "pfd_fb", "ref1", "fb1", "clk_l", "vctrl", "vc1", "up", "dn", "tank"]
VECTORS = ("v(x1.pfd_ref) v(x1.pfd_fb) v(x1.ref1) v(x1.fb1) v(clk_l) v(VCTRL) v(x1.vc1) "
           "v(x1.up) v(x1.dn)")
TANK = "v(x1.tank_p) v(x1.tank_n)"
RELEASED = {"l_div4_rstb": False}
SWITCHED = {"l_pfd_clr": True, "l_mux_en_r": False, "l_mux_en_f": False}


class PresetError(ValueError):
    """Filter nodes off their preset at loop close; the run's figures are kept."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


# ---- Deck -----------------------------------------------------------------------

def _held_until(falls, vdd):
    """A level that changes once, when the control section gives it a time."""
    first, second = (vdd, 0) if falls else (0, vdd)
    return f"PULSE({first} {second} 1 {core.LOGIC_EDGE:.0e} {core.LOGIC_EDGE:.0e} 1 2)"


def _switch_lines(levels, at, vdd):
    lines = []
    for name, falls in levels.items():
        first, second = (vdd, 0) if falls else (0, vdd)
        lines.append(f"alter @v{name}[pulse] = [ {first} {second} $&{at} "
                     f"{core.LOGIC_EDGE:.0e} {core.LOGIC_EDGE:.0e} 1 2 ]")
    return lines


def deck(vlock, band, cp_code, error, vdd):
    """The core in low-noise mode, held as the logic holds it while the chain starts,
    with the divide-by-4 copies in reset. They are released on the first clk_l edge after
    the reference shift, as in RELEASE, and the loop is closed as in TRACK one clk_l
    cycle later.

    The copies are released only once both clocks run, because each mux takes its enable
    at its own copy's D4 edge. Released before fb1 ran, the feedback copy opened its mux
    one 1 GHz period before the reference copy. clk_l's grid is read at the alignment
    stop. Its first transition after the operating point is off the grid, so the later of
    its last rise and last fall is taken, with the fall half a period before a rise."""
    levels = core.logic_levels("align", band, cp_code)
    held = {name: _held_until(falls, vdd) for name, falls in {**RELEASED, **SWITCHED}.items()}
    lines = core.core_deck("cycles: ten reference cycles on transistors, started in lock",
                           vlock, vdd, core.level_sources(levels, vdd, held))
    t_align = decks.REF_DELAY + ALIGN_EDGE / decks.FREF - 10e-12
    t_late = decks.REF_DELAY + LATE_EDGE / decks.FREF - 10e-12
    level = f"{0.5 * vdd:.4f}"

    # reference alignment, with clk_l's grid read at its first stop
    control = [line.replace("{0.5 * vdd}", level) for line in decks.alignment(error, t_align)]
    fixed_stop = f"let next_stop = {t_align + 1 / decks.FREF:.5e} + shift / 2"
    if fixed_stop not in control:
        raise ValueError("the alignment lines no longer set next_stop from t_align")
    control[control.index(fixed_stop)] = (f"let next_stop = t_align + {1 / decks.FREF:.4e}"
                                          " + shift / 2")
    # the stops end the run; tstop only bounds it
    longest = (t_late + 2 / decks.FREF + SWITCH_MARGIN + 2 * CLOCK_PERIOD + OPEN_WAIT +
               (CYCLES + 1) / decks.FREF)
    run = f"tran {decks.STEP:.1e} {longest:.4e} 0 {decks.STEP:.1e}"
    control[control.index("tran_placeholder")] = run
    # At ss_hot clk_l's first high phase after the operating point lasted 7 ns, so its
    # grid can't be read at the sixth edge; the alignment then waits for the eighth.
    clock = [
        f"meas tran clock_low min v(clk_l) from={CLOCK_SETTLED:.1e} to={t_align:.5e}",
        f"let t_align = {t_align:.5e}",
        f"if clock_low > {level}",
        f"  let t_align = {t_late:.5e}",
        "  stop when time = $&t_align",
        "  resume",
        "end",
        "echo t_align_s = $&t_align",
        f"meas tran t_clock_rise when v(clk_l)={level} rise=last",
        f"meas tran t_clock_fall when v(clk_l)={level} fall=last",
        "let t_clock = t_clock_rise",
        "if t_clock_fall > t_clock_rise",
        f"  let t_clock = t_clock_fall + {CLOCK_PERIOD / 2:.4e}",
        "end",
    ]
    at = control.index(run) + 1
    control[at:at] = clock
    if control[-1] != "resume":
        raise ValueError("the alignment lines no longer end with a resume")
    control.pop()

    # release and loop close on clk_l edges, then ten cycles from the first detector edge
    control += [
        f"let clock_cycles = ceil((next_stop + {SWITCH_MARGIN:.4e} - shift - t_clock) / "
        f"{CLOCK_PERIOD:.4e})",
        f"let t_release = t_clock + shift + clock_cycles * {CLOCK_PERIOD:.4e}",
        f"let t_switch = t_release + {CLOCK_PERIOD:.4e}",
        "echo t_release_s = $&t_release",
        "echo t_switch_s = $&t_switch",
        *_switch_lines(RELEASED, "t_release", vdd),
        *_switch_lines(SWITCHED, "t_switch", vdd),
        f"let open_stop = t_switch + {OPEN_WAIT:.4e}",
        "stop when time = $&open_stop",
        "resume",
        f"meas tran t_first when v(x1.pfd_ref)={level} rise=1 td=$&t_switch",
        f"let t_end = t_first + {CYCLES / decks.FREF + 0.3e-9:.4e}",
        "stop when time = $&t_end",
        "resume",
    ]
    lines += [
        *decks._kicks(KICK),
        ".control",
        "set num_threads=1",
        f"save {VECTORS} {TANK}",
        *control,
        *_close_lines(vdd),
        "let tank = v(x1.tank_p) - v(x1.tank_n)",
        f"wrdata cycles.txt {VECTORS} tank",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def _close_lines(vdd):
    """VCTRL and VC1 before the first detector edge after loop close, as the lock decks
    print them, but each a mean over one tank cycle, because VCTRL carries about 20 mV
    of tank ripple through the varactors."""
    level = f"{0.5 * vdd:.4f}"
    return [
        f"meas tran t_ref_first when v(x1.pfd_ref)={level} rise=1 td=$&t_switch",
        f"meas tran t_fb_first when v(x1.pfd_fb)={level} rise=1 td=$&t_switch",
        f"let t_close = t_ref_first - {SAMPLE_LEAD:.0e}",
        "if t_fb_first < t_ref_first",
        f"  let t_close = t_fb_first - {SAMPLE_LEAD:.0e}",
        "end",
        f"let t_cycle = t_close - {SAMPLE_SPAN:.4e}",
        "meas tran vctrl_close avg v(VCTRL) from=$&t_cycle to=$&t_close",
        "meas tran vc1_close avg v(x1.vc1) from=$&t_cycle to=$&t_close",
        "echo t_close_s = $&t_close",
        "echo vctrl_close_v = $&vctrl_close",
        "echo vc1_close_v = $&vc1_close",
    ]


# ---- Measuring ----------------------------------------------------------------------

def _average_before(wave, at, span):
    time, value = wave
    if at - span < time[0] or at > time[-1]:
        raise measure.MeasureError(f"no waveform at {at:.4e} s")
    grid = np.linspace(at - span, at, 65)
    return float(np.mean(np.interp(grid, time, value)))


def time_above(wave, level, start, stop):
    """Time that a waveform spends above level between start and stop."""
    time, value = wave
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError("the window runs past the waveform")
    rising = measure.edges(time, value, level)
    falling = measure.edges(time, value, level, rising=False)
    high = np.interp(start, time, value) > level
    marks = np.sort(np.concatenate([[start, stop], measure.window(rising, start, stop),
                                    measure.window(falling, start, stop)]))
    spans = np.diff(marks)
    return float(np.sum(spans[0::2] if high else spans[1::2]))


def _charge(waves, begin, end):
    """Charge into the filter from its two capacitors, each node averaged over one tank
    cycle before each time."""
    return sum(capacitance * (_average_before(waves[node], end, SAMPLE_SPAN) -
                              _average_before(waves[node], begin, SAMPLE_SPAN))
               for node, capacitance in (("vc1", decks.C1_FILTER), ("vctrl", decks.C2_FILTER)))


def judge(waves, t_switch, error, vdd):
    """Count and sign of the ten cycles after the loop closes at t_switch.

    The ten reference periods start half a period before the first detector edge after
    t_switch. The pump charge is taken from the filter's two capacitors, sampled at the
    same phase of the reference before the first and the eleventh reference edge. Their
    drift over the 3 ns before the first edge, with the pumps idle, and the time that UP
    and DN spend above VDD/2 are kept beside it."""
    if error == 0:
        raise measure.MeasureError("a preset error of zero has no sign")
    period = 1 / decks.FREF
    reference_all = measure.edges(*waves["pfd_ref"], vdd / 2)
    feedback_all = measure.edges(*waves["pfd_fb"], vdd / 2)
    reference = reference_all[reference_all > t_switch]
    feedback = feedback_all[feedback_all > t_switch]
    if len(reference) == 0 or len(feedback) == 0:
        raise measure.MeasureError("the detector saw no edge on one input after loop close")
    first = min(reference[0], feedback[0])
    start = first - period / 2
    stop = start + CYCLES * period
    if waves["pfd_ref"][0][-1] < stop:
        raise measure.MeasureError("the run ends before the tenth reference cycle")
    count_err = measure.slips(reference, feedback, start, stop)

    counted = measure.window(reference, start, stop)
    times, errors = measure.phase_error(counted, feedback, period)
    begin = first - SAMPLE_LEAD
    end = begin + CYCLES * period
    charge = _charge(waves, begin, end)
    idle = _charge(waves, begin - IDLE_SPAN, begin) / IDLE_SPAN
    up = time_above(waves["up"], vdd / 2, start, stop)
    down = time_above(waves["dn"], vdd / 2, start, stop)

    sign = np.sign(error)
    if len(errors) >= 2:
        change = float(errors[-1] - errors[0])
        sign_ok = int(np.sign(errors[0]) == sign and change * sign < 0 and charge * sign > 0)
        close_error = float(errors[0])
    else:
        change, close_error, sign_ok = float("nan"), float("nan"), 0
    return dict(count_err=int(count_err), sign_ok=sign_ok, charge_fc=charge * 1e15,
                idle_fc_ns=idle * 1e6, up_ps=up * 1e12, dn_ps=down * 1e12,
                close_error_ps=close_error * 1e12, change_ps=change * 1e12,
                slipped=measure.slipped(errors, period),
                errors_ps=[float(e) * 1e12 for e in errors], first_edge_s=float(first),
                early_edges=int(len(reference_all) - len(reference) +
                                len(feedback_all) - len(feedback)))


def clock_match(waves, t_switch, vdd):
    """Distance from the loop close to the nearest clk_l rising edge."""
    rising = measure.edges(*waves["clk_l"], vdd / 2)
    if len(rising) == 0:
        raise measure.MeasureError("clk_l never rose")
    return float(np.min(np.abs(rising - t_switch)))


# ---- Run ------------------------------------------------------------------------------

def run(run_dir, vlock, band, cp_code, error, vdd):
    """Writes and runs the deck in run_dir, after decks.configure(). Raises on any
    failure of the simulation or of its output. Filter nodes off their preset at loop
    close raise PresetError after the figures are printed, with the figures in it."""
    run_dir = Path(run_dir)
    path = run_dir / "cycles.sp"
    path.write_text(deck(vlock, band, cp_code, error, vdd))
    text, cpu = core.run_ngspice(path)

    printed = decks.echoed(text, ["t_switch_s", "reference_shift_s"])
    if printed is None:
        raise measure.MeasureError(f"{path.with_suffix('.log')}: no loop close time")
    waves = measure.read_wrdata(run_dir / "cycles.txt", SAVED)
    decks.compress(run_dir / "cycles.txt")
    if not OPEN_SPAN[1] <= printed["t_switch_s"]:
        raise measure.MeasureError(f"the loop closed at {printed['t_switch_s'] * 1e9:.2f} ns, "
                                   f"inside the open-loop span")
    open_frequency = decks.tank_frequency(waves["tank"], *OPEN_SPAN)
    result = judge(waves, printed["t_switch_s"], error, vdd)
    offset = clock_match(waves, printed["t_switch_s"], vdd)
    if offset > CLOCK_MATCH:
        raise measure.MeasureError(f"the loop closed {offset * 1e12:.0f} ps from a clk_l edge")
    close = decks.echoed(text, ["t_close_s", "vctrl_close_v", "vc1_close_v"])
    if close is None:
        raise measure.MeasureError("the run printed no filter voltages at loop close")
    result.update(cpu_s=cpu, open_frequency=open_frequency, t_switch_s=printed["t_switch_s"],
                  reference_shift_s=printed["reference_shift_s"], clock_offset_s=offset,
                  vctrl_close_v=close["vctrl_close_v"], vc1_close_v=close["vc1_close_v"])

    print(f"# cycles: the core at {open_frequency / 1e9:.6f} GHz with the loop open over "
          f"{OPEN_SPAN[0] * 1e9:.1f} to {OPEN_SPAN[1] * 1e9:.1f} ns, from {vlock:.5f} V")
    print(f"# cycles: VCTRL {close['vctrl_close_v']:.5f} V and VC1 {close['vc1_close_v']:.5f} V "
          f"at loop close ({close['t_close_s'] * 1e9:.2f} ns), preset {vlock:.5f} V")
    print(f"# cycles: errors at the detector "
          f"{' '.join(f'{e:.1f}' for e in result['errors_ps'])} ps, "
          f"net charge {result['charge_fc']:.1f} fC (idle drift {result['idle_fc_ns']:.1f} fC/ns "
          f"before), UP {result['up_ps']:.0f} ps and DN {result['dn_ps']:.0f} ps above VDD/2, "
          f"{cpu:.0f} s of CPU")
    try:
        decks.preset_check(text, vlock)
    except ValueError as fault:
        raise PresetError(str(fault), result) from fault
    return result


# ---- Alone at tt --------------------------------------------------------------------
# benches/run_bench.py cycles sets up the run folder as signoff would.

def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    decks.configure(Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                    Path(os.environ["SIGNOFF_NETLIST"]).read_text(), ROOT)

    vlock, cp_code = 1.0427, 9   # lock voltage and trimmed code of band 6, lock_tt fit at tt
    try:
        result, fault = run(run_dir, vlock, decks.BAND, cp_code, PRESET_ERROR, vdd), None
    except PresetError as error:
        result, fault = error.result, error
    print(f"count_err = {result['count_err']}")
    print(f"sign_ok = {result['sign_ok']}")
    print(f"cpu_s = {result['cpu_s']:.0f}")
    if fault:
        sys.exit(f"cycles: {fault}")


if __name__ == "__main__":
    main()
