#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lock_full.py  long transistor lock from a band-search residual
# ------------------------------------------------------------------------------
# Runs the whole transistor loop at tt from the preset tap (mid window) with the band that
# band search would leave, through fast mode and the return, and as the fallback. It is a
# recorded make target, not a CI bench: each run takes hours of one core.
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import oroquad_decks as decks             # noqa: E402
from model import measure                              # noqa: E402

STOP = 2.0e-6
FAST_TIME_CYCLES = 125           # the register's default, 1.0 us


def header():
    lines = [".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
             ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt",
             ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ",
             ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
             ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ",
             ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt",
             ".temp 27", ".param vdd=1.2", ".param vddhv=2.5"]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join(lines).replace("$PDK_ROOT", pdk)


def cells():
    names = ["coil", "vco", "div2_iq", "div2_cml", "cml2cmos", "outbuf", "refrx", "tspc_div4",
             "tspc_div8", "modemux", "pfd", "pump", "lpf", "bias"]
    return "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in names)


def spiceinit(folder):
    """The kit's OSDI models, loaded from the folder's own .spiceinit."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi\n"
        for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))


def main():
    run_dir = ROOT / "build" / "lock_full"
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit(run_dir)
    shutil.copy(ROOT / "rtl" / "build" / "oroquad_cosim.vvp", run_dir)
    decks.configure(header(), cells(), ROOT)
    decks.FAST_TIME_CYCLES = FAST_TIME_CYCLES

    def run(path):
        started = time.time()
        with open(path.with_suffix(".log"), "w") as log:
            code = subprocess.run(["ngspice", "-b", path.name], cwd=run_dir, stdout=log,
                                  stderr=subprocess.STDOUT,
                                  env=dict(os.environ, SPICE_USERINIT_DIR=str(run_dir))).returncode
        return code, time.time() - started

    clock = run_dir / "clock.sp"
    clock.write_text(decks.clock_run(decks.VCTRL_MID))
    code, _ = run(clock)
    if code != 0:
        sys.exit(f"the clock run failed with exit {code}, see {clock.with_suffix('.log')}")
    clock_edge = decks.clock_edge(run_dir / "clock.txt", 1.2)
    jobs = {}
    for name, fast in (("full_switched", True), ("full_fallback", False)):
        (run_dir / f"{name}.sp").write_text(
            decks.lock_run(name, decks.VCTRL_MID, fast=fast, stop=STOP, clock_edge=clock_edge))
        jobs[name] = run_dir / f"{name}.sp"

    with ThreadPoolExecutor(max_workers=2) as pool:
        outcome = dict(zip(jobs, pool.map(run, jobs.values())))

    for name, (code, seconds) in outcome.items():
        print(f"{name}: ngspice exit {code}, {seconds:.0f} s")
        try:
            waves = measure.read_wrdata(run_dir / f"{name}.txt", decks.COLUMNS)
            reference = measure.edges(*waves["pfd_ref"], 0.6)
            feedback = measure.edges(*waves["pfd_fb"], 0.6)
            times, errors = measure.phase_error(reference, feedback, 4e-9)
            settled = measure.settle_time(times, errors, 10e-12)
            print(f"{name}: settled under 10 ps at {settled * 1e6:.3f} us, last error "
                  f"{errors[-1] * 1e12:.2f} ps, slips in the last 100 ns "
                  f"{measure.slips(reference, feedback, times[-1] - 100e-9, times[-1] + 0.5e-9)}")
        except measure.MeasureError as error:
            print(f"{name}: no result: {error}")


if __name__ == "__main__":
    main()
