# ------------------------------------------------------------------------------
# calibration.py  RTL band search and pump trim under cocotb
# ------------------------------------------------------------------------------
import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
WRAPPER = ROOT / "benches" / "calibration_top.sv"
TOPLEVEL = "oroquad_ctrl"
PRECISION = "calibration_precision"
TEST_MODULE = "benches.calibration_cocotb"

BANDS = range(16)
MODES = ("hold", "up", "down")
SEARCH = 3
PICK = 4
MAX_CYCLES = 30000               # start to CLOSE in clk_l cycles, about 22000 in a full run
START_SEED = 1                   # fixes fb8's start phase


class CalibrationError(RuntimeError):
    pass


# ---- input check ----
def check_table(fref, table):
    """Returns the table as {band: {mode: Hz}}, or raises before anything is simulated."""
    if isinstance(fref, bool) or not isinstance(fref, (int, float)) or not math.isfinite(fref) \
            or fref <= 0:
        raise ValueError(f"fref must be a positive finite number of Hz, not {fref!r}")

    if isinstance(table, (list, tuple)):
        table = dict(enumerate(table))
    if not isinstance(table, dict):
        raise ValueError("the table must map bands 0 to 15 to their frequencies")

    checked = {}
    for key, modes in table.items():
        try:
            band = int(key)
        except (TypeError, ValueError):
            raise ValueError(f"band {key!r} is not an integer") from None
        if band not in BANDS or str(band) != str(key).strip():
            raise ValueError(f"band {key!r} is not one of 0 to 15")
        if band in checked:
            raise ValueError(f"band {band} is given twice")
        if not isinstance(modes, dict) or set(modes) != set(MODES):
            raise ValueError(f"band {band} must give exactly {', '.join(MODES)}")
        checked[band] = {}
        for mode in MODES:
            value = modes[mode]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise ValueError(f"band {band} {mode}: {value!r} is not a positive frequency")
            checked[band][mode] = float(value)

    missing = [band for band in BANDS if band not in checked]
    if missing:
        raise ValueError(f"bands missing from the table: {missing}")
    return checked


# ---- build ----
def sources():
    logic = sorted(path for path in RTL.glob("*.sv") if path.name != "oroquad_cosim.sv")
    if not logic:
        raise CalibrationError(f"no RTL sources in {RTL}")
    return [*logic, WRAPPER]


def build(work_dir):
    """Builds into work_dir/sim_build, skipped while the image is newer than every source.

    Any iverilog output fails the build, as in rtl/Makefile.
    """
    build_dir = work_dir / "sim_build"
    log = work_dir / "build.log"
    image = build_dir / "sim.vvp"
    try:
        get_runner("icarus").build(sources=sources(), hdl_toplevel=TOPLEVEL,
                                   build_args=["-Wall", "-s", PRECISION], build_dir=build_dir,
                                   log_file=log)
    except (RuntimeError, SystemExit) as error:
        image.unlink(missing_ok=True)
        raise CalibrationError(f"iverilog failed: {error}\n{read(log)}") from None

    text = read(log).strip()
    if text:
        image.unlink(missing_ok=True)
        raise CalibrationError(f"iverilog output, not allowed:\n{text}")
    if not image.is_file():
        raise CalibrationError(f"the build left no {image}")


def read(path):
    return path.read_text(errors="replace") if path.is_file() else ""


# ---- simulation ----
def failures(results):
    """The failure messages in cocotb's results file, which must name one test."""
    if not results.is_file():
        return ["cocotb wrote no results file"]
    cases = ElementTree.parse(results).getroot().iter("testcase")
    messages = []
    count = 0
    for case in cases:
        count += 1
        for failure in (*case.iter("failure"), *case.iter("error")):
            messages.append(failure.get("message") or failure.text or "failed")
    if count != 1:
        messages.append(f"{count} test cases in {results.name}, expected 1")
    return messages


def simulate(work_dir, config):
    inputs = work_dir / "calibration_input.json"
    output = work_dir / "calibration_result.json"
    results = work_dir / "results.xml"
    log = work_dir / "simulation.log"
    for path in (output, results):
        path.unlink(missing_ok=True)
    inputs.write_text(json.dumps({**config, "result": str(output)}, indent=1))

    # The test module is imported as benches.*, from the project root.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    try:
        get_runner("icarus").test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL,
                                  hdl_toplevel_lang="verilog", build_dir=work_dir / "sim_build",
                                  test_dir=work_dir, results_xml=str(results), log_file=log,
                                  seed=START_SEED, extra_env={"CALIBRATION_INPUT": str(inputs)})
    except (RuntimeError, SystemExit) as error:
        problems = failures(results) or [f"simulator failed: {error}"]
        raise CalibrationError("; ".join(problems) + f" (log {log})") from None

    problems = failures(results)
    if problems:
        raise CalibrationError("; ".join(problems) + f" (log {log})")
    if not output.is_file():
        raise CalibrationError(f"the test passed but wrote no {output.name} (log {log})")
    return json.loads(output.read_text())


# ---- result ----
def summary(raw):
    """The result of one run; band and cp_code are None when cal_fail is set."""
    failed = raw["cal_fail"] == 1
    search = [{"band": item["band"], "count": item["count"]} for item in raw["counts"]
              if item["state"] == SEARCH]
    pick = [{"band": item["band"], "count": item["count"]} for item in raw["counts"]
            if item["state"] == PICK]
    if len(search) != 4 or len(pick) not in (1, 2):
        raise CalibrationError(f"{len(search)} search and {len(pick)} pick counts recorded, "
                               f"expected 4 and 1 or 2")
    return {
        "band": None if failed else raw["band"],
        "cp_code": None if failed else raw["cp_code"],
        "cal_fail": raw["cal_fail"],
        "band_at_close": raw["band"],
        "cp_code_at_close": raw["cp_code"],
        "up_count": raw["up_count"],
        "dn_count": raw["dn_count"],
        "search_counts": search,
        "pick_counts": pick,
        "trim_target": raw["trim_target"],
        "fref": raw["fref"],
        "clk_l_period": raw["clk_l_period"],
        "calibration_time": raw["close_time"] - raw["start_time"],
        "simulated_time": raw["close_time"],
        "cycles": raw["cycles"],
        "states": raw["states"],
        "cpu_seconds": raw["cpu_seconds"],
    }


def calibrate(fref, table, work_dir, max_cycles=MAX_CYCLES, seed=START_SEED):
    """Runs the RTL's automatic calibration on the oscillator table.

    table[band][mode] is the oscillator frequency in Hz for bands 0 to 15 and
    the modes "hold", "up" and "down". Raises on any failure.
    """
    checked = check_table(fref, table)
    if int(max_cycles) <= 0:
        raise ValueError("max_cycles must be positive")
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)

    build(work_dir)
    config = {
        "fref": float(fref),
        "table": {str(band): modes for band, modes in checked.items()},
        "max_cycles": int(max_cycles),
        "seed": seed,
    }
    return summary(simulate(work_dir, config))
