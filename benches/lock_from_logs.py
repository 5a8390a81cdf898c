#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lock_from_logs.py  make lock's figures from its ngspice logs
# ------------------------------------------------------------------------------
# For a make lock run whose waves are gone: each way's settling check echoes every
# detector edge after loop close (the settle_ref and settle_fb lines, seven digits, so
# 0.1 ps near 170 ns), and the model is refitted at tt as lock_tt.py fits it. Writes
# lock_tt.npz beside the logs, without VCTRL, which the logs do not hold.
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from benches import fits, lock_tt                      # noqa: E402
from benches import oroquad_decks as decks             # noqa: E402
from model import edges, measure                       # noqa: E402

EDGE_LINE = re.compile(r"settle_(ref|fb)\s+=\s+([-0-9.e+]+)")


def detector_edges(path):
    """Reference and feedback edges in the order the settling check met them. A stop and
    resume repeats the last value, which is dropped."""
    found = {"ref": [], "fb": []}
    for line in path.read_text(errors="replace").splitlines():
        match = EDGE_LINE.match(line)
        if match:
            column = found[match.group(1)]
            value = float(match.group(2))
            if not column or abs(value - column[-1]) > 1e-13:
                column.append(value)
    count = min(len(found["ref"]), len(found["fb"]))
    if count < 20:
        lock_tt.fail(f"{path.name}: {count} detector edge pairs in the log")
    return np.array(found["ref"][:count]), np.array(found["fb"][:count])


def main():
    if len(sys.argv) != 2:
        lock_tt.fail("usage: lock_from_logs.py RUN_FOLDER")
    folder = Path(sys.argv[1])
    run_dir, _ = decks.bench_setup(ROOT)

    # fits, as the run made them
    fit = lock_tt.corner_fits(run_dir)
    loop = fits.model_loop(fit["vlock"], fit["kvco"], fit["held"], fit["tables"],
                           fit["filter"], curve=fit["curve"], held_sweep=fit["held_sweep"])
    print(f"# refit: band {fit['band']}, lock at {fit['vlock']:.4f} V, "
          f"{fit['kvco'] / 1e6:.2f} MHz/V, pump code {fit['code']}, {fit['cpu']:.0f} s of CPU")

    # each way from its edges
    period = 1 / decks.FREF
    saved = {}
    for name, fast in (("switched", True), ("fallback", False)):
        log = folder / f"{name}.log"
        text = log.read_text(errors="replace")
        close = decks.echoed(text, ["t_close_s", "vctrl_close_v", "vc1_close_v"])
        if close is None:
            lock_tt.fail(f"{name}: the log holds no filter voltages at loop close")
        length = decks.settle_figures(text)
        reference, feedback = detector_edges(log)
        errors = feedback - reference
        spacing = np.diff(reference) / period
        if not np.all(np.isclose(spacing, np.round(spacing), atol=0.1)):
            lock_tt.fail(f"{name}: the detector edges are off the 1 GHz grid")
        end = reference[-1]
        hold = measure.worst(errors[reference >= end - fits.HOLD])
        settled = measure.settle_time(reference, errors, fits.SETTLE_BOUND)

        # the return shows as the first 1 ns step between detector edges
        back = np.inf
        if fast:
            steps = np.where(np.isclose(spacing, 1.0, atol=0.1))[0]
            back = reference[steps[0] + 1] if len(steps) else np.inf
        shift = period - reference[0]
        schedule = [(t + shift, bool(fast and t < back)) for t in reference]
        run = edges.simulate(edges.Run(loop, vctrl=close["vctrl_close_v"],
                                       vc1=close["vc1_close_v"], error=errors[0],
                                       schedule=schedule, stop=schedule[-1][0] + period / 2))
        model_times, model_errors = edges.errors(run)
        if len(model_times) != len(reference):
            lock_tt.fail(f"{name}: the model paired {len(model_times)} of "
                         f"{len(reference)} edges")
        agree = 100 * np.max(np.abs(model_errors - errors)) / abs(errors[0])
        saved.update({f"{name}_times": reference, f"{name}_errors": errors,
                      f"{name}_model_times": model_times - shift,
                      f"{name}_model_errors": model_errors})

        print(f"# {name}: {len(reference)} detector edges from {reference[0] * 1e9:.2f} to "
              f"{end * 1e9:.2f} ns, {errors[0] * 1e12:+.1f} ps at close, within 10 ps from "
              f"{(settled - reference[0]) * 1e9:.1f} ns after close to the end"
              + (f", low-noise edges from {back * 1e9:.2f} ns" if np.isfinite(back) else ""))
        print(f"{name}_hold_err_ps = {abs(hold) * 1e12:.3f}")
        print(f"{name}_settled_worst_ps = "
              f"{abs(measure.worst(errors[reference >= settled])) * 1e12:.3f}")
        print(f"{name}_slips = {measure.slipped(errors, period)}")
        print(f"{name}_agree_pct = {agree:.2f}")
        print(f"{name}_run_after_close_ns = {length['run_after_close_ns']:.0f}")
    np.savez(folder / "lock_tt.npz", **saved)


if __name__ == "__main__":
    main()
