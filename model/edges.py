# ------------------------------------------------------------------------------
# edges.py  edge-by-edge loop model with mode switching
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np


@dataclass
class Loop:
    fref: float = 1e9            # reference, Hz
    n: int = 8                   # oscillator cycles per low-noise comparison
    ratio: int = 4               # extra division and pump factor in fast mode
    f0: float = 8e9              # oscillator at v0, Hz
    v0: float = 1.25             # V
    kvco: float = 165e6          # Hz/V
    icp_up: float = 110e-6       # main pump, A
    icp_dn: float = 110e-6
    fast_up: float = 330e-6      # added in fast mode, A
    fast_dn: float = 330e-6
    r: float = 7e3               # ohm
    c1: float = 34e-12           # F
    c2: float = 2.3e-12          # F
    reset: float = 90e-12        # detector reset loop: both pulses last this long, s
    vmin: float = 0.6            # pump compliance and control window, V
    vmax: float = 1.9


@dataclass
class Run:
    loop: Loop
    vctrl: float                 # start, V (VC1 starts equal)
    error: float                 # first feedback edge less the first reference edge, s
    fast_time: float = 1e-6      # fast mode duration from loop close, s; 0 is the fallback
    stop: float = 2e-6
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


# ---- Closed loop ---------------------------------------------------------------------

def simulate(run):
    """Tristate detector, both pumps, filter and oscillator, event by event.

    The loop closes at t = 0 in fast mode (or in low-noise mode for the fallback). The
    return is taken at the first reference divide-by-4 edge after fast_time. Its falling
    edge closes the D4 gates, and each path then passes its third 1 GHz edge after its own
    last divide-by-4 edge, as the mode muxes do.
    """
    loop = run.loop
    period = 1 / loop.fref
    fast = run.fast_time > 0
    step = loop.ratio if fast else 1
    cycles = loop.n * step

    v2 = v1 = run.vctrl
    frequency = loop.f0 + loop.kvco * (v2 - loop.v0)
    phase = cycles - frequency * (period + run.error)
    next_reference = period
    next_target = float(cycles)
    up = down = False
    reset_at = None
    t = 0.0

    while t < run.stop:
        gain_up = loop.icp_up + (loop.fast_up if fast else 0.0)
        gain_down = loop.icp_dn + (loop.fast_dn if fast else 0.0)
        pump = gain_up * up - gain_down * down
        event = min(next_reference, run.stop, reset_at if reset_at is not None else np.inf)
        horizon = max(event - t, 0.0)

        hit = time_to_phase(loop, v2, v1, phase, pump, next_target, horizon)
        if hit is not None and hit < horizon:
            v2, v1, phase = advance(loop, v2, v1, phase, pump, hit)
            v2, v1 = clamp(loop, v2, v1)
            t += hit
            phase = next_target
            next_target += cycles
            run.feedback.append((t, fast))
            if not down:
                down = True
                if up:
                    reset_at = t + loop.reset
            continue

        v2, v1, phase = advance(loop, v2, v1, phase, pump, horizon)
        v2, v1 = clamp(loop, v2, v1)
        t += horizon
        run.trace.append((t, v2, v1))

        if reset_at is not None and t >= reset_at:
            up = down = False
            reset_at = None
        if t >= next_reference:
            run.reference.append((t, fast))
            if not up:
                up = True
                if down:
                    reset_at = t + loop.reset
            last_reference = next_reference
            next_reference += step * period
            if fast and t >= run.fast_time:
                fast = False
                step = 1
                cycles = loop.n
                next_reference = last_reference + 3 * period
                quarter = loop.ratio * loop.n
                ahead = phase + 2 * loop.n
                next_target = np.floor(ahead / quarter) * quarter + 3 * loop.n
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
