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

WINDOW = 20e-9                   # averaged after the loop closes, s


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    decks.configure(Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                    Path(os.environ["SIGNOFF_NETLIST"]).read_text(), ROOT)
    vvp = ROOT / "rtl" / "build" / "oroquad_cosim.vvp"
    if not vvp.exists():
        sys.exit(f"power: {vvp} is missing; build the logic first (make rtl)")
    shutil.copy(vvp, run_dir / "oroquad_cosim.vvp")

    # open loop: the fallback runs every block in low-noise mode while a source holds
    # VCTRL at mid window, so the pumps push into the source instead of moving the loop
    stop = decks.T_CLOSE_EST + 10e-9 + WINDOW
    deck = decks.lock_run("power", decks.VCTRL_MID, fast=False, stop=stop,
                          hold_vctrl=True, power_window=(stop - WINDOW, stop))
    (run_dir / "power.sp").write_text(deck)
    with open(run_dir / "power.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "power.sp"], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (run_dir / "power.log").read_text(errors="replace")
    values = decks.echoed(text, ["p_vdd_mw", "p_vddhv_mw"])
    if result.returncode != 0 or values is None:
        sys.exit("power: the simulation failed or printed no power, see power.log")
    print(f"vdd_mw = {values['p_vdd_mw']:.3f}")
    print(f"vddhv_mw = {values['p_vddhv_mw']:.3f}")
    print(f"total_mw = {values['p_vdd_mw'] + values['p_vddhv_mw']:.3f}")


if __name__ == "__main__":
    main()
