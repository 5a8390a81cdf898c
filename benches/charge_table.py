# ------------------------------------------------------------------------------
# charge_table.py  pump charge against detector error, one transient a mode
# ------------------------------------------------------------------------------
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import core
from benches import oroquad_decks as decks
from model import measure

# ---- Table ----------------------------------------------------------------------
# One sweep from early to late, so every step goes to the next error of the table.
ERRORS = tuple(e * 1e-12 for e in (-100, -50, -20, -10, -5, -2, 0, 2, 5, 10, 20, 50, 100))
HOLD = 3                         # comparisons an error; the first after a step is dropped
GAIN_SPAN = 5.5e-12              # points about the zero crossing in the gain at lock: the
                                 # 2 and 5 ps points, with the mux paths' skew, s


@dataclass(frozen=True)
class Sweep:
    """Programmed errors in rising order and the comparisons held at each."""
    errors: tuple
    hold: int


# The edge model's table, out to the settling runs' first errors.
WIDE = Sweep(ERRORS, HOLD)

# The gain at lock: 1 ps apart about the zero crossing, with coarse points that check
# the sign and give the secants. A step of 1 ps leaves nothing to settle, so every
# comparison counts. The low-noise table spans the zero crossings seen at every
# corner; the fast table is centred on its low-noise one.
NEAR = Sweep(tuple(e * 1e-12 for e in (-20, *range(-10, 11), 20)), 1)
NEAR_SPAN = 3e-12                # points within this of the zero crossing set the gain, s
NEAR_SIDE = 2                    # of them at least this many on each side
NEAR_HALF_WIDTH = 4              # fine points either side of the centre, ps
NEAR_OUTER = 12                  # coarse points this far either side of the centre, ps


# The near runs hold the fast pumps' enable high from the operating point, in place of
# the retimed select's buffer, so the replica sinks start settled (Loop model: design
# notes, section 8). The muxes still take fast from the select after the release.
NEAR_LEAD = {False: 12, True: 20}      # ref1 edge that starts the first segment, by fast
ENABLE_BUFFER = "xselb"          # drives selr_pump, the fast pumps' enable
GAP_EDGES = 20                   # ref1 edges between segments, for VCTRL's step to settle
GAP_QUIET = 4                    # ref1 edges into the gap before VCTRL moves, so the last
                                 # comparison's charge window has closed
VCTRL_RAMP = 2e-9                # vhold moves to the next segment's lock voltage, s


@dataclass(frozen=True)
class Segment:
    """One lock voltage of a run and its sweep."""
    vlock: float
    sweep: Sweep


def near_about(centre):
    """The fine sweep about a zero crossing, in whole ps."""
    middle = int(round(centre * 1e12))
    points = (middle - NEAR_OUTER, *range(middle - NEAR_HALF_WIDTH, middle + NEAR_HALF_WIDTH + 1),
              middle + NEAR_OUTER)
    return Sweep(tuple(e * 1e-12 for e in points), NEAR.hold)
PERIOD = 1 / decks.FREF          # ref1 and fb1, s
FIRST_EDGE = 0.5e-9              # ramp start of ref1's first rising edge, s
RELEASE = 3.0e-9                 # div4_rstb rises once both clocks run, half a period
                                 # before their next rising edge, s
LEAD = 0.25e-9                   # a charge window opens this long before its reference
                                 # edge, ahead of a 100 ps early feedback edge, s
MUX_DELAY = (0.0, 0.5e-9)        # ref1 ramp start to pfd_ref, bounds of the check, s
PATH_SKEW = 10e-12               # error at the detector against the programmed one,
                                 # bound of the check, s
STEP, STEP_MAX = 2e-12, 5e-12    # s
# The old pump decks' step is kept for CPU time, though it is not converged near zero
# (at tt about lock: Loop model: design notes, section 8).
# At tt a 2.5 ps largest step moved the entries within 5 ps of zero by up to 0.13 fC in
# low-noise mode and 0.43 fC in fast mode, and doubled the CPU time. With a 2 ps
# largest step the run stopped on 'Timestep too small' at 25.5 ns.

# The fast pumps are enabled only once the retiming flip-flops take fast, after the
# divide-by-4 release, and their replica sinks then take about 50 ns to settle. The
# fast table therefore starts 60 ns into the run.
TABLE_EDGE = {False: 12, True: 60}     # ref1 edge that starts the table, by fast

# ---- Deck -----------------------------------------------------------------------
# blocks that neither drive nor load the detector path, with the level buffers that
# feed only them
DROPPED = ("xcoil", "xvco", "xdiviq", "xobi", "xobq", "xdiv1", "xdivd", "xdiv2", "xc2c",
           "xrefrx", "xdiv8r", "xdiv8f", "xlpf", "xw1", "xw2", "xw3", "xw4", "xw5", "xw6",
           "xw12", "xw13", "xw14", "xw15", "xb1", "xb2", "xb3", "xb4", "xb15", "xb16",
           "xb17", "xb18", "xb19", "xb21")
SAVED = ["pfd_ref", "pfd_fb", "charge_current", "up", "dn"]
VECTORS = "v(x1.pfd_ref) v(x1.pfd_fb) i(vhold) v(x1.up) v(x1.dn)"


def ratio(fast):
    """1 GHz cycles a comparison: the muxes pass every fourth D1 edge in fast mode."""
    return decks.RATIO if fast else 1


def starts(fast, segments, lead=None):
    """ref1 edge that starts each segment."""
    edge = TABLE_EDGE[fast] if lead is None else lead
    result = []
    for segment in segments:
        result.append(edge)
        edge += len(segment.sweep.errors) * segment.sweep.hold * ratio(fast) + GAP_EDGES
    return result


def segment_end(fast, segment, start):
    """First ref1 edge after a segment."""
    return start + len(segment.sweep.errors) * segment.sweep.hold * ratio(fast)


def table_end(fast, sweep=WIDE):
    """First ref1 edge after the table."""
    return TABLE_EDGE[fast] + len(sweep.errors) * sweep.hold * ratio(fast)


def run_stop(fast, end):
    """End of the charge window of the last comparison before ref1 edge end."""
    last = FIRST_EDGE + (end - 1) * PERIOD + MUX_DELAY[1]
    return last - LEAD + ratio(fast) * PERIOD


def stop_time(fast, sweep=WIDE):
    """End of the last table comparison's charge window."""
    return run_stop(fast, table_end(fast, sweep))


def segmented_delays(fast, segments, lead=None):
    """Delay of every fb1 edge behind its ref1 edge: each segment's first error is held
    from the end of the segment before it."""
    first = starts(fast, segments, lead)
    delays = [segments[0].sweep.errors[0]] * first[0]
    for segment, start in zip(segments, first):
        delays += [segment.sweep.errors[0]] * (start - len(delays))
        for error in segment.sweep.errors:
            delays += [error] * (segment.sweep.hold * ratio(fast))
    end = segment_end(fast, segments[-1], first[-1])
    cycles = int(np.ceil((run_stop(fast, end) - FIRST_EDGE) / PERIOD)) + 1
    return delays + [segments[-1].sweep.errors[-1]] * (cycles - len(delays))


def edge_delays(fast, sweep=WIDE):
    """Delay of every fb1 edge behind its ref1 edge, the first error held until the
    table starts."""
    return segmented_delays(fast, [Segment(0.0, sweep)])


def vhold_source(fast, segments, lead=None):
    """VCTRL held at each segment's lock voltage, moving at the start of each gap."""
    if len(segments) == 1:
        return f"{segments[0].vlock:.5f}"
    first = starts(fast, segments, lead)
    points = [f"0 {segments[0].vlock:.5f}"]
    for before, segment, start in zip(segments, segments[1:], first[1:]):
        step = FIRST_EDGE + (start - GAP_EDGES + GAP_QUIET) * PERIOD
        points += [f"{step:.4e} {before.vlock:.5f}",
                   f"{step + VCTRL_RAMP:.4e} {segment.vlock:.5f}"]
    return "PWL(" + " ".join(points) + ")"


def clock_pwl(delays, vdd):
    """A 1 GHz clock with 30 ps edges, each cycle shifted by its own delay."""
    points = ["0 0"]
    for cycle, delay in enumerate(delays):
        rise = FIRST_EDGE + cycle * PERIOD + delay
        fall = rise + PERIOD / 2
        points += [f"{rise:.9e} 0", f"{rise + decks.EDGE:.9e} {vdd}",
                   f"{fall:.9e} {vdd}", f"{fall + decks.EDGE:.9e} 0"]
    rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def mode_name(fast):
    return "fast" if fast else "low-noise"


def stem(fast):
    return "charge_fast" if fast else "charge_low_noise"


def deck(vlock, code, fast, vdd, sweep=WIDE):
    """The core's detector path held in TRACK with the pump code, VCTRL held at vlock
    by vhold. ref1 and fb1 are driven from the top level through two kit buffers, in
    place of the reference receiver and the feedback chain."""
    return segmented_deck([Segment(vlock, sweep)], code, fast, vdd)


def segmented_deck(segments, code, fast, vdd, lead=None, enabled=False):
    """deck() with VCTRL moved from segment to segment. With enabled, a fast run holds
    the fast pumps' enable high from the operating point."""
    vlock = segments[0].vlock
    first = starts(fast, segments, lead)
    stop = run_stop(fast, segment_end(fast, segments[-1], first[-1]))
    delays = segmented_delays(fast, segments, lead)
    levels = core.logic_levels("track", decks.BAND, code)
    levels["l_fast"] = int(fast)
    release = f"PWL(0 0 {RELEASE:.4e} 0 {RELEASE + core.LOGIC_EDGE:.4e} {vdd})"
    held = enabled and fast
    top = core.core_top(DROPPED + (ENABLE_BUFFER,) if held else DROPPED)
    instance = " ".join(["x1 REFIN IP IN QP QN VCTRL VDD VDDHV 0", *core.CORE_PORTS[9:],
                         "oroquad_core"])
    lines = [
        decks._preamble(f"charge table, {mode_name(fast)} mode, code {code} at "
                        + ", ".join(f"{segment.vlock:.4f}" for segment in segments) + " V"),
        top,
        decks._supplies(),
        ".options klu rshunt=1e10 noopiter",
        core.level_sources(levels, vdd, {"l_div4_rstb": release}),
        instance,
        # i(vhold) is positive while the pumps push charge into VCTRL
        f"vhold VCTRL 0 {vhold_source(fast, segments, lead)}",
        *([f"ven x1.selr_pump 0 {vdd}"] if held else []),
        "",
        f"vref_in ref_in 0 {clock_pwl([0.0] * len(delays), vdd)}",
        f"vfb_in fb_in 0 {clock_pwl(delays, vdd)}",
        "xdrive_ref x1.ref1 ref_in VDD 0 sg13g2_buf_4",
        "xdrive_fb x1.fb1 fb_in VDD 0 sg13g2_buf_4",
        "",
        decks._initial(vlock, vdd, preset=False),
        decks.thermal_nodeset(decks._context["netlist"], top, instance),
        ".control",
        "set num_threads=1",
        f"save {VECTORS}",
        f"tran {STEP:g} {stop:.4e} 0 {STEP_MAX:g}",
        "set numdgt=12",
        f"wrdata {stem(fast)}.txt {VECTORS}",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


# ---- Measuring ----------------------------------------------------------------------

def comparisons(waves, vdd, fast, sweep=WIDE, start=None, end=None):
    """ref1 edge, error at the detector inputs and charge into VCTRL of every table
    comparison. The k-th pfd_ref edge is paired with the k-th pfd_fb edge, as the
    detector pairs them. The charge is taken over one comparison period from LEAD
    before the reference edge, so the windows tile the run."""
    period = ratio(fast) * PERIOD
    reference = measure.edges(*waves["pfd_ref"], vdd / 2)
    feedback = measure.edges(*waves["pfd_fb"], vdd / 2)
    if len(reference) == 0 or len(feedback) == 0:
        raise measure.MeasureError("the muxes passed no edge to the detector")
    reference, errors = measure.phase_error(reference, feedback, period)

    # every comparison from the muxes' first edge, each on its own ref1 edge
    edge = np.floor((reference - FIRST_EDGE) / PERIOD).astype(int)
    delay = reference - FIRST_EDGE - edge * PERIOD
    if not np.all((delay > MUX_DELAY[0]) & (delay < MUX_DELAY[1])):
        raise measure.MeasureError(f"pfd_ref follows ref1 by {delay.min() * 1e12:.0f} to "
                                   f"{delay.max() * 1e12:.0f} ps")
    start = TABLE_EDGE[fast] if start is None else start
    end = table_end(fast, sweep) if end is None else end
    if not edge[0] < start:
        raise measure.MeasureError(f"the muxes opened at ref1 edge {edge[0]}, after the "
                                   f"table's start at edge {start}")
    if not np.all(np.diff(edge) == ratio(fast)):
        raise measure.MeasureError("the detector missed or gained an edge: comparisons at "
                                   f"ref1 edges {edge.tolist()}")
    if not np.all(np.abs(errors) < period / 2):
        raise measure.MeasureError(f"an error of {np.abs(errors).max() * 1e12:.0f} ps at the "
                                   "detector: the muxes passed edges of different cycles")

    # table comparisons, each with its whole window inside the run
    kept = (edge >= start) & (edge < end)
    edge, reference, errors = edge[kept], reference[kept], errors[kept]
    time, current = waves["charge_current"]
    if len(edge) == 0 or reference[-1] - LEAD + period > time[-1]:
        raise measure.MeasureError("the run ends before the table's last comparison")
    total = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    charge = (np.interp(reference - LEAD + period, time, total) -
              np.interp(reference - LEAD, time, total))
    return edge, errors, charge, reference


def tabulate(edge, errors, charge, fast, sweep=WIDE, start=None):
    """Means over every comparison of an error but the first after its step, with the
    spread (largest less smallest) of the charges and errors that were averaged."""
    start = TABLE_EDGE[fast] if start is None else start
    group = (np.asarray(edge) - start) // (sweep.hold * ratio(fast))
    rows = dict(programmed=[], errors=[], charges=[], spread=[], error_spread=[])
    for index, programmed in enumerate(sweep.errors):
        taken = np.flatnonzero(group == index)
        if len(taken) != sweep.hold:
            raise measure.MeasureError(f"{len(taken)} comparisons at {programmed * 1e12:.0f} "
                                       f"ps, {sweep.hold} expected")
        taken = taken[1:] if sweep.hold > 1 else taken
        if np.any(np.abs(errors[taken] - programmed) > PATH_SKEW):
            off = np.abs(errors[taken] - programmed).max()
            raise measure.MeasureError(f"an error at the detector {off * 1e12:.1f} ps off the "
                                       f"programmed {programmed * 1e12:.0f} ps")
        rows["programmed"].append(programmed)
        rows["errors"].append(np.mean(errors[taken]))
        rows["charges"].append(np.mean(charge[taken]))
        rows["spread"].append(np.ptp(charge[taken]))
        rows["error_spread"].append(np.ptp(errors[taken]))
    return {key: np.array(values, dtype=float) for key, values in rows.items()}


def overlap(waves, vdd, references):
    """Mean width of the UP and DN pulses at VDD/2 that follow the given reference edges,
    the detector's overlap where the error is zero."""
    widths = []
    for name in ("up", "dn"):
        rises = measure.edges(*waves[name], vdd / 2)
        falls = measure.edges(*waves[name], vdd / 2, rising=False)
        for reference in references:
            rise = rises[(rises > reference - 50e-12) & (rises < reference + 0.5e-9)]
            if len(rise) != 1:
                raise measure.MeasureError(f"{len(rise)} {name.upper()} pulses after the "
                                           f"reference edge at {reference * 1e9:.3f} ns")
            fall = falls[falls > rise[0]]
            if len(fall) == 0:
                raise measure.MeasureError(f"the {name.upper()} pulse at "
                                           f"{rise[0] * 1e9:.3f} ns never ends")
            widths.append(fall[0] - rise[0])
    return float(np.mean(widths))


# ---- Gain at lock -------------------------------------------------------------------

def gain_at_lock(errors, charges, span=GAIN_SPAN, each_side=1):
    """The error where the charge a comparison crosses zero, which the loop holds, and
    the slope of charge against error over the points within span of it, in C/s. At
    least each_side of those points must lie on either side of the crossing."""
    try:
        errors = np.asarray(errors, dtype=float)
        charges = np.asarray(charges, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"charge table: {error}") from error
    if errors.ndim != 1 or errors.shape != charges.shape or len(errors) < 2:
        raise ValueError(f"charge table: {errors.shape} errors against {charges.shape} "
                         "charges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("charge table: a value is not a number")
    if np.any(np.diff(errors) <= 0):
        raise ValueError("charge table: the errors are not in strictly rising order")

    signs = np.sign(charges)
    signed = np.flatnonzero(signs)
    crossings = [(a, b) for a, b in zip(signed[:-1], signed[1:]) if signs[a] != signs[b]]
    if len(crossings) != 1:
        raise ValueError(f"charge table: the charge crosses zero {len(crossings)} times")
    below, above = crossings[0]
    if above - below > 2:
        raise ValueError("charge table: the charge is zero at more than one error")

    if above - below == 2:
        static = errors[below + 1]
    else:
        secant = (charges[above] - charges[below]) / (errors[above] - errors[below])
        static = errors[below] - charges[below] / secant

    # least-squares line through every point within span of the crossing
    near = np.abs(errors - static) <= span
    if np.count_nonzero(near) < 3 or not (
            np.count_nonzero(errors[near] < static) >= each_side
            and np.count_nonzero(errors[near] > static) >= each_side):
        raise ValueError(f"charge table: fewer than three points within "
                         f"{span * 1e12:.1f} ps of the zero crossing, or fewer than "
                         f"{each_side} on either side")
    slope = np.polyfit(errors[near], charges[near], 1)[0]
    return dict(static_error=float(static), slope=float(slope))


# ---- Run ------------------------------------------------------------------------------

def run(run_dir, vlock, code, fast, vdd=None, sweep=WIDE):
    """Writes and runs one mode's deck in run_dir, after decks.configure(), and returns
    its table with the run's CPU seconds. Any failure of the run or of its output
    raises."""
    return run_segments(run_dir, code, fast, [Segment(vlock, sweep)], vdd)[0]


def run_segments(run_dir, code, fast, segments, vdd=None, lead=None, enabled=False):
    """run() over several lock voltages at one code, a table each, with the deck's
    enabled as segmented_deck(). The run's CPU time is shared out over the tables by
    their comparisons."""
    vdd = vdd if vdd is not None else float(os.environ.get("SIGNOFF_VDD", "1.2"))
    run_dir = Path(run_dir)
    path = run_dir / f"{stem(fast)}.sp"
    path.write_text(segmented_deck(segments, code, fast, vdd, lead, enabled))
    _, cpu = core.run_ngspice(path)

    # the waves run to several MB, so they go once read
    waves_path = run_dir / f"{stem(fast)}.txt"
    try:
        waves = measure.read_wrdata(waves_path, SAVED)
    finally:
        waves_path.unlink(missing_ok=True)

    tables, lines = [], []
    total = sum(len(segment.sweep.errors) for segment in segments)
    for segment, start in zip(segments, starts(fast, segments, lead)):
        sweep = segment.sweep
        end = segment_end(fast, segment, start)
        edge, errors, charge, reference = comparisons(waves, vdd, fast, sweep, start, end)
        table = tabulate(edge, errors, charge, fast, sweep, start)
        group = (edge - start) // (sweep.hold * ratio(fast))
        nearest = int(np.argmin(np.abs(np.array(sweep.errors))))
        table["overlap"] = overlap(waves, vdd, reference[group == nearest][sweep.hold > 1:])

        if np.any(np.diff(table["errors"]) <= 0):
            raise measure.MeasureError("the errors measured at the detector do not rise "
                                       "with the programmed ones")
        if not (table["charges"][0] < 0 < table["charges"][-1]):
            raise measure.MeasureError(f"{table['charges'][0] * 1e15:.2f} fC at "
                                       f"{sweep.errors[0] * 1e12:.0f} ps and "
                                       f"{table['charges'][-1] * 1e15:.2f} fC at "
                                       f"{sweep.errors[-1] * 1e12:.0f} ps at "
                                       f"{segment.vlock:.4f} V: the charge has the wrong "
                                       "sign")

        lines += [f"# charge table, {mode_name(fast)} mode, code {code} at "
                  f"{segment.vlock:.4f} V: {max(sweep.hold - 1, 1)} of {sweep.hold} comparisons "
                  "an error averaged",
                  "# programmed ps  measured ps  charge fC  spread fC"]
        for row in zip(table["programmed"], table["errors"], table["charges"],
                       table["spread"]):
            lines.append(f"# {row[0] * 1e12:13.0f}  {row[1] * 1e12:11.2f}  "
                         f"{row[2] * 1e15:9.3f}  {row[3] * 1e15:9.3f}")
        lines.append(f"# overlap {table['overlap'] * 1e12:.1f} ps at "
                     f"{sweep.errors[nearest] * 1e12:.0f} ps")
        lines.append(f"# largest spread {table['spread'].max() * 1e15:.3f} fC in charge and "
                     f"{table['error_spread'].max() * 1e12:.2f} ps in error")
        table["cpu_s"] = cpu * len(sweep.errors) / total
        tables.append(table)

    # one print, so tables that run side by side do not interleave
    lines.append(f"# {mode_name(fast)} run at code {code}: {cpu:.0f} s of CPU")
    print("\n".join(lines), flush=True)
    return tables
