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

WINDOW = (85e-9, 105e-9)         # averaged once the oscillator and dividers run, s


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    decks.configure(Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                    Path(os.environ["SIGNOFF_NETLIST"]).read_text(), ROOT)
    vvp = ROOT / "rtl" / "build" / "oroquad_cosim.vvp"
    if not vvp.exists():
        sys.exit(f"power: {vvp} is missing; build the logic first (make rtl)")
    shutil.copy(vvp, run_dir / "oroquad_cosim.vvp")

    # Low-noise mode from mid control: the fallback is written. The oscillator's first
    # feedback edges come about 35 ns after bias_en, so the window starts once the loop
    # has closed and every block runs.
    deck = decks.lock_run("power", decks.VCTRL_MID, fast=False, stop=WINDOW[1],
                          power_window=WINDOW)
    (run_dir / "power.sp").write_text(deck)
    with open(run_dir / "power.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "power.sp"], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (run_dir / "power.log").read_text(errors="replace")
    values = decks.echoed(text, ["p_vdd_mw", "p_vddhv_mw"])
    broken = any(marker in text for marker in decks.FAILURES)
    if result.returncode != 0 or values is None or broken:
        sys.exit("power: the simulation failed or printed no power, see power.log")
    print(f"vdd_mw = {values['p_vdd_mw']:.3f}")
    print(f"vddhv_mw = {values['p_vddhv_mw']:.3f}")
    print(f"total_mw = {values['p_vdd_mw'] + values['p_vddhv_mw']:.3f}")


if __name__ == "__main__":
    main()
