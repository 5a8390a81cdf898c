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
class Compliance:
    """Held pump currents against the control voltage, as measured, each a ratio to its
    value at the lock voltage. Beyond the measured voltages the end values hold."""
    voltages: np.ndarray         # V, ascending
    up: np.ndarray               # main pump
    down: np.ndarray
    fast_up: np.ndarray          # one fast pump
    fast_down: np.ndarray

    def __post_init__(self):
        self.voltages = np.asarray(self.voltages, dtype=float)
        names = ("up", "down", "fast_up", "fast_down")
        for name in names:
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        if (self.voltages.ndim != 1 or len(self.voltages) < 2
                or np.any(np.diff(self.voltages) <= 0)
                or any(getattr(self, n).shape != self.voltages.shape for n in names)
                or not all(np.all(np.isfinite(getattr(self, n))) for n in names)
                or any(np.any(getattr(self, n) < 0) for n in names)):
            raise ValueError("a compliance table needs ascending voltages and one finite, "
                             "non-negative ratio a voltage for each current")

    def at(self, vctrl):
        return tuple(float(np.interp(vctrl, self.voltages, getattr(self, name)))
                     for name in ("up", "down", "fast_up", "fast_down"))


@dataclass
class Loop:
    fref: float = 1e9            # reference, Hz
    n: int = 8                   # oscillator cycles per low-noise comparison
    ratio: int = 4               # extra division and pump factor in fast mode
    f0: float = 8e9              # oscillator at v0, Hz
    v0: float = 1.25             # V
    kvco: float = 165e6          # Hz/V at v0
    curve: float = 0.0           # second-order term of the tuning curve about v0, Hz/V^2
    icp_up: float = 110e-6       # main pump held on, A
    icp_dn: float = 110e-6
    fast_up: float = 330e-6      # added in fast mode, A
    fast_dn: float = 330e-6
    r: float = 7e3               # ohm
    c1: float = 34e-12           # F
    c2: float = 2.3e-12          # F
    reset: float = 90e-12        # detector overlap, over which a comparison's charge flows, s
    return_gap: int = 3          # 1 GHz periods from the last divide-by-4 edge to the first
                                 # low-noise edge, on either path
    charge: Charge = None        # low-noise comparisons; None is the ideal tristate pump
    fast_charge: Charge = None   # fast comparisons, all four pumps
    compliance: Compliance = None  # held currents against VCTRL; None holds them constant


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
    """Filter voltages and oscillator phase (cycles) after h seconds of constant current.

    Over the step VCTRL is a + b t + c exp(-t / tau) about v0, so the phase takes the
    tuning curve's first- and second-order terms in closed form."""
    total = loop.c1 + loop.c2
    tau = loop.r * loop.c1 * loop.c2 / total
    mean = (loop.c1 * v1 + loop.c2 * v2) / total
    diff = v2 - v1
    final = current * tau / loop.c2
    decay = np.exp(-h / tau)
    diff_h = final + (diff - final) * decay
    mean_h = mean + current * h / total
    share = loop.c1 / total
    a = mean + share * final - loop.v0
    b = current / total
    c = share * (diff - final)
    linear = a * h + b * h * h / 2 + c * tau * (1 - decay)
    square = (a * a * h + a * b * h * h + b * b * h ** 3 / 3
              + 2 * a * c * tau * (1 - decay)
              + 2 * b * c * tau * tau * (1 - decay * (1 + h / tau))
              + c * c * tau / 2 * (1 - decay * decay))
    phase_h = phase + loop.f0 * h + loop.kvco * linear + loop.curve * square
    v2_h = mean_h + diff_h * share
    v1_h = mean_h - diff_h * loop.c2 / total
    return v2_h, v1_h, phase_h


def frequency(loop, vctrl):
    offset = vctrl - loop.v0
    return loop.f0 + loop.kvco * offset + loop.curve * offset * offset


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

def held(loop, fast, vctrl=None):
    """Up and down currents while one detector output is on alone, at VCTRL when the
    loop has the pumps' compliance."""
    up, down, fast_up, fast_down = (loop.compliance.at(vctrl)
                                    if loop.compliance is not None and vctrl is not None
                                    else (1.0, 1.0, 1.0, 1.0))
    if fast:
        return (loop.icp_up * up + loop.fast_up * fast_up,
                loop.icp_dn * down + loop.fast_dn * fast_down)
    return loop.icp_up * up, loop.icp_dn * down


def comparison_charge(loop, error, fast, index, vctrl=None):
    """Net charge of one comparison. Without a fitted table both outputs are on for
    the overlap, and the later one for the error as well. A fitted table, taken at the
    lock voltage, is scaled by the held current's ratio at VCTRL on its own side."""
    up, down = held(loop, fast, vctrl)
    table = loop.fast_charge if fast else loop.charge
    if table is None:
        return up * (loop.reset + max(error, 0.0)) - down * (loop.reset + max(-error, 0.0))
    up_lock, down_lock = held(loop, fast, loop.v0)
    charge = table.at(error, index, up_lock, down_lock)
    return charge * (up / up_lock if charge > 0 else down / down_lock)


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
    phase = cycles - frequency(loop, v2) * (next_reference + run.error)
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
        charge = comparison_charge(loop, error, reference_mode, comparisons[reference_mode],
                                   v2)
        comparisons[reference_mode] += 1
        up, down = held(loop, pending[2], v2)
        already = up * error if error > 0 else down * error
        left = burst * max(burst_end - when, 0.0)
        burst = (charge - already + left) / loop.reset
        burst_end = when + loop.reset
        pending = None

    while t < run.stop:
        current = burst if t < burst_end else 0.0
        if pending is not None:
            up, down = held(loop, pending[2], v2)
            current += up if pending[0] == "reference" else -down
        event = min(next_reference, run.stop, burst_end if t < burst_end else np.inf)
        horizon = max(event - t, 0.0)

        target, target_fast = targets[0]
        hit = time_to_phase(loop, v2, v1, phase, current, target, horizon)
        if hit is not None and hit < horizon:
            v2, v1, phase = advance(loop, v2, v1, phase, current, hit)
            t += hit
            phase = target
            targets.popleft()
            if not targets:
                targets.append((target + cycles, target_fast))
            run.feedback.append((t, target_fast))
            detector("feedback", t, target_fast)
            continue

        v2, v1, phase = advance(loop, v2, v1, phase, current, horizon)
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
