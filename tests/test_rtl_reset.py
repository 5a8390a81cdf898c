#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_rtl_reset.py  Icarus reset and manual sequence test
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "rtl" / "build"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "cases" / "rtl_reset_tb.sv"

CHECK_LINE = re.compile(r"^check (\S+): (pass|FAIL)(.*)$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$")


def run(command):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


# ---- build ----
def build_cosim():
    """The wrapper build that d_cosim loads, with no warning allowed."""
    BUILD.mkdir(parents=True, exist_ok=True)
    result = run(["iverilog", "-g2012", "-Wall", "-s", "oroquad_cosim",
                  "-o", str(BUILD / "oroquad_cosim.vvp"),
                  *map(str, SOURCES)])
    return result.returncode == 0 and not (result.stdout + result.stderr).strip(), \
        result.stdout + result.stderr


def build_bench():
    BUILD.mkdir(parents=True, exist_ok=True)
    result = run(["iverilog", "-g2012", "-Wall", "-s", "rtl_reset_tb",
                  "-o", str(BUILD / "rtl_reset_tb.vvp"), *map(str, SOURCES), str(BENCH)])
    return result.returncode == 0 and not (result.stdout + result.stderr).strip(), \
        result.stdout + result.stderr


# ---- simulation ----
def simulate():
    """Returns the bench's checks as (name, passed, detail) and the unknown count.

    The count is None when the bench did not print it, which fails the test.
    """
    result = run(["vvp", "-n", str(BUILD / "rtl_reset_tb.vvp")])
    checks = []
    unknown = None
    for line in result.stdout.splitlines():
        match = CHECK_LINE.match(line.strip())
        if match:
            checks.append((match[1], match[2] == "pass", match[3].strip()))
        match = UNKNOWN_LINE.match(line.strip())
        if match:
            unknown = int(match[1])
    if result.returncode != 0:
        checks.append(("vvp_exit", False, f"exit code {result.returncode}"))
    return checks, unknown


# ---- pytest ----
def test_cosim_build_warning_free():
    ok, log = build_cosim()
    assert ok, log


def test_reset_and_manual_sequence():
    ok, log = build_bench()
    assert ok, log
    checks, unknown = simulate()
    assert checks, "the bench printed no checks"
    failed = [f"{name} {detail}" for name, passed, detail in checks if not passed]
    assert not failed, failed
    assert unknown == 0, f"unknown_outputs = {unknown}"


# ---- script ----
def main():
    passed = 0
    failed = 0

    for name, step in (("cosim_build", build_cosim), ("bench_build", build_bench)):
        ok, log = step()
        if ok:
            passed += 1
        else:
            failed += 1
            print(f"FAIL {name}\n{log.rstrip()}")

    checks, unknown = simulate() if failed == 0 else ([], None)
    for name, ok, detail in checks:
        if ok:
            passed += 1
        else:
            failed += 1
            print(f"FAIL {name} {detail}")
    if not checks:
        failed += 1
        print("FAIL no checks were run")

    if unknown is None:
        failed += 1
        print("FAIL the bench did not report unknown outputs")
    else:
        print(f"unknown_outputs = {unknown}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
