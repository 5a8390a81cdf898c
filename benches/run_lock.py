#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_lock.py  lock_tt at tt outside signoff, for make lock
# ------------------------------------------------------------------------------
# Sets up what signoff gives a command bench (run folder, corner header, cell netlist,
# ngspice init) and runs benches/lock_tt.py in the project root.
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.lock_full import cells, header, spiceinit     # noqa: E402


def main():
    run_dir = ROOT / "build" / "lock" / time.strftime("%Y%m%d-%H%M%S", time.gmtime())
    run_dir.mkdir(parents=True)
    (run_dir / "header.spice").write_text(header() + "\n")
    (run_dir / "cells.spice").write_text(cells() + "\n")
    spiceinit(run_dir)
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="1.2", SIGNOFF_VDDHV="2.5", SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(run_dir / "header.spice"),
                       SIGNOFF_NETLIST=str(run_dir / "cells.spice"),
                       SPICE_USERINIT_DIR=str(run_dir))
    print(f"# lock_tt at tt in {run_dir.relative_to(ROOT)}", flush=True)
    sys.exit(subprocess.run([sys.executable, "benches/lock_tt.py"], cwd=ROOT,
                            env=environment).returncode)


if __name__ == "__main__":
    main()
