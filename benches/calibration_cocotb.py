# ------------------------------------------------------------------------------
# calibration_cocotb.py  cocotb test running the RTL calibration
# ------------------------------------------------------------------------------
import json
import os
import random
import time
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

# ---- sequencer states ----
GAIN_UP = 5
GAIN_DN = 6
CLOSE = 8

ADDR_CTRL = 0
ADDR_TARGET = 5
CTRL_START = 0x0001

FEMTO = 1e-15


def filter_mode(state):
    if state == GAIN_UP:
        return "up"
    if state == GAIN_DN:
        return "down"
    return "hold"


def integer(handle, name):
    value = handle.value
    if not value.is_resolvable:
        raise AssertionError(f"{name} is unresolved ({value}) at {get_sim_time('ns'):.3f} ns")
    return int(value)


# ---- fb8 source ----
class Feedback:
    """fb8 at f_osc/64, phase continuous across band and filter changes.

    Edge times are kept exact in fs and rounded only when a timer is set, so
    rounding never accumulates over a count window.
    """

    def __init__(self, signal, table, start_phase):
        self.signal = signal
        self.table = table
        self.start_phase = start_phase
        self.task = None
        self.level = 0
        self.half = None
        self.previous = 0.0
        self.next = 0.0
        self.now = 0

    def half_period(self, band, mode):
        return 32.0 / self.table[band][mode] / FEMTO

    def retime(self, running, band, mode):
        now = get_sim_time("step")
        if self.task is not None:
            self.task.cancel()
            self.task = None

        # This runs in the read-only phase, so fb8 is only ever written from a task.
        if not running:
            self.half = None
            if self.level:
                self.level = 0
                self.task = cocotb.start_soon(self.stop())
            return

        half = self.half_period(band, mode)
        if self.half is None:
            # released from reset, at the fixed start phase
            self.previous = now - self.start_phase * half
        else:
            done = min(max((now - self.previous) / self.half, 0.0), 1.0)
            self.previous = now - done * half
        self.half = half
        self.next = self.previous + half
        self.now = now
        self.task = cocotb.start_soon(self.run())

    async def stop(self):
        await Timer(1, "step")
        self.signal.value = 0

    async def run(self):
        signal = self.signal
        while True:
            # an edge due in this very step goes out one step later
            target = max(round(self.next), self.now + 1)
            await Timer(target - self.now, "step")
            self.now = target
            self.level ^= 1
            signal.value = self.level
            self.previous = self.next
            self.next += self.half


async def follow(dut, feedback):
    """Retimes fb8 whenever div_rstb, the band or the filter state changes."""
    seen = None
    while True:
        await ReadOnly()
        running = dut.div_rstb.value.is_resolvable and int(dut.div_rstb.value) == 1
        band = integer(dut.band, "band") if running else None
        mode = filter_mode(integer(dut.state, "state")) if running else None
        if (running, band, mode) != seen:
            feedback.retime(running, band, mode)
            seen = (running, band, mode)
        await First(dut.div_rstb.value_change, dut.band.value_change, dut.state.value_change)


# ---- count record ----
async def record_counts(dut, counts):
    cal = dut.cal
    while True:
        await RisingEdge(cal.measured)
        await ReadOnly()
        counts.append({"state": integer(dut.state, "state"),
                       "band": integer(cal.band, "cal.band"),
                       "count": integer(cal.result, "cal.result"),
                       "time": get_sim_time("step") * FEMTO})


async def record_states(dut, states):
    while True:
        await dut.state.value_change
        await ReadOnly()
        states.append({"state": integer(dut.state, "state"),
                       "time": get_sim_time("step") * FEMTO})


# ---- calibration run ----
@cocotb.test()
async def calibration(dut):
    work = json.loads(Path(os.environ["CALIBRATION_INPUT"]).read_text())
    fref = float(work["fref"])
    table = {int(band): modes for band, modes in work["table"].items()}
    max_cycles = int(work["max_cycles"])
    output = Path(work["result"])

    # Timers and the clock are set in simulator steps, taken to be 1 fs.
    if cocotb.simulator.get_precision() != -15:
        raise AssertionError(f"precision 1e{cocotb.simulator.get_precision()} s, not 1 fs")

    # clk_l at fref/8, its period rounded to an even number of fs for the GPI
    # clock (at most 1 fs in 8.2 ns). The period used is returned.
    period = 2 * round(4.0 / fref / FEMTO)

    dut.rst_n.value = 0
    dut.fb8.value = 0
    dut.we.value = 0
    dut.addr.value = ADDR_CTRL
    dut.wdata.value = 0
    Clock(dut.clk_l, period, "step", impl="gpi").start(start_high=False)

    feedback = Feedback(dut.fb8, table, random.Random(work["seed"]).random())
    counts = []
    states = []
    cocotb.start_soon(follow(dut, feedback))
    cocotb.start_soon(record_counts(dut, counts))
    cocotb.start_soon(record_states(dut, states))

    # reset
    await ClockCycles(dut.clk_l, 4)
    await FallingEdge(dut.clk_l)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_l, 4)

    # trim target at its reset value
    await FallingEdge(dut.clk_l)
    dut.addr.value = ADDR_TARGET
    await RisingEdge(dut.clk_l)
    await ReadOnly()
    trim_target = integer(dut.rdata, "rdata")

    # start, automatic mode
    await FallingEdge(dut.clk_l)
    dut.addr.value = ADDR_CTRL
    dut.wdata.value = CTRL_START
    dut.we.value = 1
    await FallingEdge(dut.clk_l)
    dut.we.value = 0
    started = get_sim_time("step")

    # wait for CLOSE
    deadline = started + max_cycles * period
    while True:
        await ReadOnly()
        state = integer(dut.state, "state")
        if state == CLOSE:
            break
        remaining = deadline - get_sim_time("step")
        if remaining <= 0:
            raise AssertionError(f"state {state} after {max_cycles} clk_l cycles, "
                                 "CLOSE not reached")
        await First(dut.state.value_change, Timer(remaining, "step"))

    closed = get_sim_time("step")
    cal = dut.cal
    result = {
        "fref": fref,
        "clk_l_period": period * FEMTO,
        "trim_target": trim_target,
        "band": integer(dut.band, "band"),
        "cp_code": integer(dut.cp_code, "cp_code"),
        "cal_fail": integer(dut.cal_fail, "cal_fail"),
        "up_count": integer(cal.up_count, "cal.up_count"),
        "dn_count": integer(cal.dn_count, "cal.dn_count"),
        "counts": counts,
        "states": states,
        "start_time": started * FEMTO,
        "close_time": closed * FEMTO,
        "cycles": (closed - started) / period,
        "start_phase": feedback.start_phase,
        "cpu_seconds": time.process_time(),
    }
    output.write_text(json.dumps(result, indent=1))
