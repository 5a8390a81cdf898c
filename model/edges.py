# ------------------------------------------------------------------------------
# edges.py  edge-by-edge loop model with mode switching
# ------------------------------------------------------------------------------
from collections import deque
from dataclasses import dataclass, field

import numpy as np


@dataclass
class Charge:
    """Pump charge a detector comparison against phase error, from the detector and
    pump fits. One row of charges a comparison from loop close, the last row holding
    after. Outside the fitted errors the charge grows at the held currents."""
    errors: np.ndarray           # feedback less reference, s, ascending
    charges: np.ndarray          # C, shape (rows, len(errors))

    def __post_init__(self):
        self.errors = np.asarray(self.errors, dtype=float)
        self.charges = np.atleast_2d(np.asarray(self.charges, dtype=float))
        if (self.errors.ndim != 1 or self.charges.shape[1] != len(self.errors)
                or len(self.errors) < 2 or np.any(np.diff(self.errors) <= 0)
                or not np.all(np.isfinite(self.charges))):
            raise ValueError("a charge table needs ascending errors and one finite "
                             "charge an error in every row")

    def at(self, error, index, held_up, held_down):
        row = self.charges[min(index, len(self.charges) - 1)]
        if error > self.errors[-1]:
            return row[-1] + held_up * (error - self.errors[-1])
        if error < self.errors[0]:
            return row[0] + held_down * (error - self.errors[0])
        return float(np.interp(error, self.errors, row))


@dataclass
class Loop:
    fref: float = 1e9            # reference, Hz
    n: int = 8                   # oscillator cycles per low-noise comparison
    ratio: int = 4               # extra division and pump factor in fast mode
    f0: float = 8e9              # oscillator at v0, Hz
    v0: float = 1.25             # V
    kvco: float = 165e6          # Hz/V
    icp_up: float = 110e-6       # main pump held on, A
    icp_dn: float = 110e-6
    fast_up: float = 330e-6      # added in fast mode, A
    fast_dn: float = 330e-6
    r: float = 7e3               # ohm
    c1: float = 34e-12           # F
    c2: float = 2.3e-12          # F
    reset: float = 90e-12        # detector overlap, over which a comparison's charge flows, s
    vmin: float = 0.6            # pump compliance and control window, V
    vmax: float = 1.9
    return_gap: int = 3          # 1 GHz periods from the last divide-by-4 edge to the first
                                 # low-noise edge, on either path
    charge: Charge = None        # low-noise comparisons; None is the ideal tristate pump
    fast_charge: Charge = None   # fast comparisons, all four pumps


@dataclass
class Run:
    loop: Loop
    vctrl: float                 # start, V
    error: float                 # first feedback edge less the first reference edge, s
    fast_time: float = 1e-6      # fast mode duration from loop close, s; 0 is the fallback
    stop: float = 2e-6
    vc1: float = None            # start, V; None is VCTRL's
    schedule: list = None        # (time, fast) reference edges in place of fast_time
    reference: list = field(default_factory=list)
    feedback: list = field(default_factory=list)
    trace: list = field(default_factory=list)


# ---- Filter and oscillator over a constant current ----------------------------------

def advance(loop, v2, v1, phase, current, h):
    """Filter voltages and oscillator phase (cycles) after h seconds of constant current."""
    total = loop.c1 + loop.c2
    tau = loop.r * loop.c1 * loop.c2 / total
    mean = (loop.c1 * v1 + loop.c2 * v2) / total
    diff = v2 - v1
    final = current * tau / loop.c2
    decay = np.exp(-h / tau)
    diff_h = final + (diff - final) * decay
    mean_h = mean + current * h / total
    integral = (mean * h + current * h * h / (2 * total)
                + loop.c1 / total * (final * h + (diff - final) * tau * (1 - decay)))
    phase_h = phase + loop.f0 * h + loop.kvco * (integral - loop.v0 * h)
    v2_h = mean_h + diff_h * loop.c1 / total
    v1_h = mean_h - diff_h * loop.c2 / total
    return v2_h, v1_h, phase_h


def clamp(loop, v2, v1):
    """Pump compliance: the control node stops at the window's ends."""
    return min(max(v2, loop.vmin), loop.vmax), v1


def time_to_phase(loop, v2, v1, phase, current, target, horizon):
    """Time within horizon at which the phase reaches target, or None."""
    if advance(loop, v2, v1, phase, current, horizon)[2] < target:
        return None
    low, high = 0.0, horizon
    for _ in range(60):
        middle = 0.5 * (low + high)
        if advance(loop, v2, v1, phase, current, middle)[2] < target:
            low = middle
        else:
            high = middle
    return high


# ---- Pumps -------------------------------------------------------------------------

def held(loop, fast):
    """Up and down currents while one detector output is on alone."""
    if fast:
        return loop.icp_up + loop.fast_up, loop.icp_dn + loop.fast_dn
    return loop.icp_up, loop.icp_dn


def comparison_charge(loop, error, fast, index):
    """Net charge of one comparison. Without a fitted table both outputs are on for
    the overlap, and the later one for the error as well."""
    up, down = held(loop, fast)
    table = loop.fast_charge if fast else loop.charge
    if table is None:
        return up * (loop.reset + max(error, 0.0)) - down * (loop.reset + max(-error, 0.0))
    return table.at(error, index, up, down)


# ---- Closed loop ---------------------------------------------------------------------

def reference_edges(run):
    """(time, fast) reference edges at the detector, the loop closing at t = 0."""
    if run.schedule is not None:
        yield from run.schedule
        return
    loop = run.loop
    period = 1 / loop.fref
    fast = run.fast_time > 0
    t = period
    while True:
        yield t, fast
        if fast and t >= run.fast_time:
            fast = False
            t += loop.return_gap * period
        else:
            t += (loop.ratio if fast else 1) * period


def simulate(run):
    """Tristate detector, pumps, filter and oscillator, event by event.

    Each comparison's charge is taken from the pump fit at its error: the held current
    flows while one output is on alone, and the rest over the overlap once the later
    edge arrives. At the return the D4 gates close on the last fast reference edge. A
    feedback edge still pending within half a divide-by-4 period is the feedback's last
    divide-by-4 edge, and each path then passes its first 1 GHz edge return_gap periods
    after its own last divide-by-4 edge, as the mode muxes do.
    """
    loop = run.loop
    period = 1 / loop.fref
    schedule = reference_edges(run)
    next_reference, fast = next(schedule, (np.inf, False))
    upcoming = next(schedule, (np.inf, False))
    cycles = loop.n * (loop.ratio if fast else 1)

    v2 = run.vctrl
    v1 = run.vctrl if run.vc1 is None else run.vc1
    frequency = loop.f0 + loop.kvco * (v2 - loop.v0)
    phase = cycles - frequency * (next_reference + run.error)
    targets = deque([(float(cycles), fast)])
    pending = None               # (input, time, fast) of an edge waiting for its pair
    burst, burst_end = 0.0, 0.0
    comparisons = {True: 0, False: 0}
    t = 0.0

    def detector(kind, when, mode):
        nonlocal pending, burst, burst_end
        if pending is None:
            pending = (kind, when, mode)
            return
        if pending[0] == kind:
            return
        reference_mode = mode if kind == "reference" else pending[2]
        error = when - pending[1] if kind == "feedback" else pending[1] - when
        charge = comparison_charge(loop, error, reference_mode, comparisons[reference_mode])
        comparisons[reference_mode] += 1
        up, down = held(loop, pending[2])
        already = up * error if error > 0 else down * error
        left = burst * max(burst_end - when, 0.0)
        burst = (charge - already + left) / loop.reset
        burst_end = when + loop.reset
        pending = None

    while t < run.stop:
        current = burst if t < burst_end else 0.0
        if pending is not None:
            up, down = held(loop, pending[2])
            current += up if pending[0] == "reference" else -down
        event = min(next_reference, run.stop, burst_end if t < burst_end else np.inf)
        horizon = max(event - t, 0.0)

        target, target_fast = targets[0]
        hit = time_to_phase(loop, v2, v1, phase, current, target, horizon)
        if hit is not None and hit < horizon:
            v2, v1, phase = advance(loop, v2, v1, phase, current, hit)
            v2, v1 = clamp(loop, v2, v1)
            t += hit
            phase = target
            targets.popleft()
            if not targets:
                targets.append((target + cycles, target_fast))
            run.feedback.append((t, target_fast))
            detector("feedback", t, target_fast)
            continue

        v2, v1, phase = advance(loop, v2, v1, phase, current, horizon)
        v2, v1 = clamp(loop, v2, v1)
        t += horizon
        run.trace.append((t, v2, v1))

        if t >= next_reference:
            run.reference.append((t, fast))
            detector("reference", t, fast)
            if fast and not upcoming[1] and np.isfinite(upcoming[0]):
                # the return: the pending edge is let through if it is within half a
                # divide-by-4 period, so no edge is lost whichever way the loop leans
                gap = int(round((upcoming[0] - t) / period))
                quarter = loop.ratio * loop.n
                pending_target = targets[0][0]
                if pending_target - phase <= quarter / 2:
                    targets = deque([(pending_target, True),
                                     (pending_target + gap * loop.n, False)])
                else:
                    last = pending_target - quarter
                    targets = deque([(last + gap * loop.n, False)])
                cycles = loop.n
            next_reference, fast = upcoming
            upcoming = next(schedule, (np.inf, False))
    return run


def errors(run, fast=None):
    """(reference time, feedback less reference) pairs from a finished run."""
    from .measure import phase_error
    reference = np.array([t for t, mode in run.reference if fast is None or mode == fast])
    feedback = np.array([t for t, mode in run.feedback if fast is None or mode == fast])
    if len(reference) == 0 or len(feedback) == 0:
        return np.array([]), np.array([])
    period = run.loop.ratio / run.loop.fref if fast else 1 / run.loop.fref
    return phase_error(reference, feedback, period)
