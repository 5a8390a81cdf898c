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


# ---- preset at reset ----
# clk_l rises every 8 ns from 2 ns, rst_n at 9.05 ns, values at reset shown at 3 ns. With +x_edges each rising edge
# passes through X for 10 ps, as an adc_bridge time point inside its threshold band makes it.
PRESET_BENCH = """`timescale 1ns/1ps
module preset_tb;
  reg [23:0] din = 0;
  wire [43:32] dout_hi;
  wire [31:0] dout_lo;
  logic [3:0] last = 4'd15;
  oroquad_cosim dut (.din(din), .dout_hi(dout_hi), .dout_lo(dout_lo));
  initial begin
    #9.05 din[1] = 1'b1;
  end
  initial begin
    #1.99;
    repeat (12) begin
      if ($test$plusargs("x_edges")) begin din[0] = 1'bx; #0.01; end
      else #0.01;
      din[0] = 1'b1; #4; din[0] = 1'b0; #3.99;
    end
    $finish;
  end
  initial #3 $display("at_reset bias_en=%b band=%0d cp_code=%0d state=%0d",
                        dout_lo[19], dout_lo[3:0], dout_lo[8:4], dout_lo[27:24]);
  always @(dout_lo[27:24]) if (dout_lo[27:24] !== last) begin
    last = dout_lo[27:24];
    $display("state %0d at %0.2f bias_en=%b fast=%b band=%0d cp_code=%0d", last, $realtime,
             dout_lo[19], dout_lo[9], dout_lo[3:0], dout_lo[8:4]);
  end
endmodule
"""


def preset_run(*plusargs):
    BUILD.mkdir(parents=True, exist_ok=True)
    bench = BUILD / "preset_tb.sv"
    bench.write_text(PRESET_BENCH)
    result = run(["iverilog", "-g2012", "-s", "preset_tb", "-o", str(BUILD / "preset_tb.vvp"),
                  *map(str, SOURCES), str(bench)])
    assert result.returncode == 0, result.stdout + result.stderr
    result = run(["vvp", "-n", str(BUILD / "preset_tb.vvp"), *plusargs])
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


PRESET = ["+preset_ctrl=3", "+preset_band=7", "+preset_cp_code=10", "+preset_fast_time=13"]


def states(text):
    return [(int(line.split()[1]), float(line.split()[3])) for line in text.splitlines()
            if line.startswith("state ")]


def test_preset_leaves_reset_loaded_and_closes():
    text = preset_run(*PRESET, "+clean_clocks")
    assert "at_reset bias_en=1 band=7 cp_code=10 state=0" in text
    assert [s for s, _ in states(text)] == [0, 8, 9, 10, 11]
    sequence = dict((s, t) for s, t in states(text))
    assert [round(sequence[s]) for s in (8, 9, 10, 11)] == [26, 34, 42, 50]
    assert "state 11 at 50.00 bias_en=1 fast=1 band=7 cp_code=10" in text


def test_preset_fallback_never_goes_fast():
    text = preset_run("+preset_ctrl=7", "+preset_band=7", "+preset_cp_code=10",
                      "+preset_fast_time=13", "+clean_clocks")
    assert "state 11 at 50.00 bias_en=1 fast=0 band=7 cp_code=10" in text


def test_clean_clocks_take_one_edge_through_x():
    text = preset_run(*PRESET, "+clean_clocks", "+x_edges")
    sequence = dict((s, t) for s, t in states(text))
    assert [round(sequence[s]) for s in (8, 9, 10, 11)] == [26, 34, 42, 50]


def test_without_clean_clocks_x_edges_count_twice():
    # the behaviour the decks avoid with +clean_clocks
    text = preset_run(*PRESET, "+x_edges")
    sequence = dict((s, t) for s, t in states(text))
    assert round(sequence[8]) < 26


def test_without_plusargs_the_logic_leaves_reset_idle():
    text = preset_run()
    assert "at_reset bias_en=0" in text
    assert [s for s, _ in states(text) if s != 0] == []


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
