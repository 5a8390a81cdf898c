#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_bench.py  a command bench at tt outside signoff
# ------------------------------------------------------------------------------
# Sets up what signoff gives a command bench (run folder, corner header, cell netlist,
# ngspice init) and runs the bench's script in the project root with the arguments
# that follow the bench's name.
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.lock_full import cells, header, spiceinit     # noqa: E402


def main():
    name = sys.argv[1]
    script = ROOT / "benches" / f"{name}.py"
    if not script.exists():
        sys.exit(f"run_bench: no bench script {script.relative_to(ROOT)}")
    run_dir = ROOT / "build" / name / time.strftime("%Y%m%d-%H%M%S", time.gmtime())
    run_dir.mkdir(parents=True)
    (run_dir / "header.spice").write_text(header() + "\n")
    (run_dir / "cells.spice").write_text(cells() + "\n")
    spiceinit(run_dir)
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="1.2", SIGNOFF_VDDHV="2.5", SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(run_dir / "header.spice"),
                       SIGNOFF_NETLIST=str(run_dir / "cells.spice"),
                       SPICE_USERINIT_DIR=str(run_dir))
    print(f"# {name} at tt in {run_dir.relative_to(ROOT)}", flush=True)
    started = time.time()
    command = [sys.executable, str(script.relative_to(ROOT)), *sys.argv[2:]]
    code = subprocess.run(command, cwd=ROOT, env=environment).returncode
    usage = os.times()
    print(f"# {time.time() - started:.0f} s wall, "
          f"{usage.children_user + usage.children_system:.0f} s of CPU in all, exit {code}")
    sys.exit(code)


if __name__ == "__main__":
    main()
