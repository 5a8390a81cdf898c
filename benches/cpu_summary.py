#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cpu_summary.py  CPU of a CI run by bench and corner
# ------------------------------------------------------------------------------
# Reads the table that cpu_by_run.py wrote and sums it by the run folder's first
# parts below build/signoff (configuration, check, bench, corner).
import csv
import sys
from collections import defaultdict


def key(folder):
    parts = folder.split("/")
    if parts[:2] == ["build", "signoff"]:
        parts = parts[2:]
    return "/".join(parts[:4])


def main():
    cpu, start = defaultdict(float), {}
    with open(sys.argv[1]) as table:
        for row in csv.DictReader(table):
            name = key(row["folder"])
            cpu[name] += float(row["cpu_s"])
            start[name] = min(start.get(name, 1e9), float(row["start_s"]))
    total = sum(cpu.values())
    print(f"{'run folder':<48} {'start':>7} {'cpu_s':>8}")
    for name in sorted(cpu, key=lambda n: start[n]):
        print(f"{name:<48} {start[name] / 60:6.1f}m {cpu[name]:8.0f}")
    print(f"{'sampled in all':<48} {'':>7} {total:8.0f}")


if __name__ == "__main__":
    main()
