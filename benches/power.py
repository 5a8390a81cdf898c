#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power.py  whole transistor PLL power in low-noise mode
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from benches import oroquad_decks as decks             # noqa: E402

VLOCK = 1.0427                   # lock voltage of band 6 at tt, from the lock_tt fit
WINDOW = (8e-9, 16e-9)           # after the start-up kick, with the tail settled, s
STEP = 20e-12                    # largest time step; averages need no sub-ps edges, s


def run(run_dir, name):
    with open(run_dir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (run_dir / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or any(marker in text for marker in decks.FAILURES):
        sys.exit(f"power: the simulation failed, see {name}.log")
    return text


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    decks.configure(Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                    Path(os.environ["SIGNOFF_NETLIST"]).read_text(), ROOT)
    vvp = ROOT / "rtl" / "build" / "oroquad_cosim.vvp"
    if not vvp.exists():
        sys.exit(f"power: {vvp} is missing; build the logic first (make rtl)")
    shutil.copy(vvp, run_dir / "oroquad_cosim.vvp")

    # Low-noise mode (the fallback is written) with the loop still open: the window
    # lies between the start-up kick and the muxes' enable, with VCTRL at the lock
    # voltage. The open muxes and the cleared detector do not switch in it.
    (run_dir / "clock.sp").write_text(decks.clock_run(VLOCK, step=STEP))
    run(run_dir, "clock")
    clock_edge = decks.clock_edge(run_dir / "clock.txt", vdd)
    timeline = decks.Timeline(clock_edge)
    window = (timeline.kick + WINDOW[0], timeline.kick + WINDOW[1])
    if window[1] > timeline.close:
        sys.exit("power: the window runs past the loop close")
    (run_dir / "power.sp").write_text(
        decks.lock_run("power", VLOCK, fast=False, stop=window[1], clock_edge=clock_edge,
                       vdd=vdd, power_window=window, step=STEP))
    values = decks.echoed(run(run_dir, "power"), ["p_vdd_mw", "p_vddhv_mw"])
    if values is None:
        sys.exit("power: the run printed no power, see power.log")
    print(f"vdd_mw = {values['p_vdd_mw']:.3f}")
    print(f"vddhv_mw = {values['p_vddhv_mw']:.3f}")
    print(f"total_mw = {values['p_vdd_mw'] + values['p_vddhv_mw']:.3f}")


if __name__ == "__main__":
    main()
