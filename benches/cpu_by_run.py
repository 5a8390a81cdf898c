#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cpu_by_run.py  CPU of each simulator run during a CI run
# ------------------------------------------------------------------------------
# signoff's logs give each run's folder and deck but no CPU time, so this samples
# /proc while CI runs and sums each simulator process by the folder it ran in.
# Usage: cpu_by_run.py ROOT OUT [PERIOD_S]; it stops when ROOT/.ci-done exists.
import os
import sys
import time
from pathlib import Path

TOOLS = ("ngspice", "vvp", "iverilog", "openroad", "yosys", "klayout", "magic", "netgen")


def sample(root):
    found = {}
    tick = os.sysconf("SC_CLK_TCK")
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")[0].decode(errors="replace")
            if Path(command).name not in TOOLS:
                continue
            folder = os.readlink(entry / "cwd")
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if not folder.startswith(root):
            continue
        cpu = (int(fields[11]) + int(fields[12])) / tick
        found[int(entry.name)] = (folder[len(root):].lstrip("/"), Path(command).name, cpu)
    return found


def main():
    root, out = str(Path(sys.argv[1]).resolve()), Path(sys.argv[2])
    period = float(sys.argv[3]) if len(sys.argv) > 3 else 2.0
    started = time.time()
    seen = {}
    while not (Path(root) / ".ci-done").exists():
        now = time.time() - started
        for pid, (folder, tool, cpu) in sample(root).items():
            first = seen.get(pid, (folder, tool, cpu, now))[3]
            seen[pid] = (folder, tool, cpu, first)
        time.sleep(period)

    # one row a process: start in s from the CI start, CPU s, tool, folder
    by_folder = {}
    with open(out, "w") as table:
        table.write("start_s,cpu_s,tool,folder\n")
        for pid, (folder, tool, cpu, first) in sorted(seen.items(), key=lambda item: item[1][3]):
            table.write(f"{first:.0f},{cpu:.1f},{tool},{folder}\n")
            by_folder[folder] = by_folder.get(folder, 0.0) + cpu
    print(f"{len(seen)} processes, {sum(by_folder.values()):.0f} s of CPU sampled every "
          f"{period:.0f} s (the last interval of each process is not seen)")


if __name__ == "__main__":
    main()
