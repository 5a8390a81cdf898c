#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fit_compare.py  reduced oscillator fit deck against the whole core
# ------------------------------------------------------------------------------
# python3 benches/fit_compare.py CORNER BAND VOLTS... [--keep NAME,NAME]  from the project
# root, after a short signoff sim of any deck bench at the corner with --out
# build/hdr_CORNER, whose deck gives the corner's header and whose folder gives the
# .spiceinit. With --keep, only the reduced deck with those instances put back is run.
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import core, lock_full                    # noqa: E402
from benches import oroquad_decks as decks             # noqa: E402
from model import measure                              # noqa: E402

SIMULATIONS = 2


def corner_setup(corner):
    source = ROOT / "build" / f"hdr_{corner}"
    deck = next(source.glob("spec/*/*/run.sp")).read_text().splitlines()
    end = next(i for i, line in enumerate(deck) if line.startswith(".param vddhv"))
    header = "\n".join(deck[1:end + 1])
    vdd = float(next(line.split("=")[1] for line in deck if line.startswith(".param vdd=")))
    run_dir = ROOT / "build" / "fit_compare" / corner
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "spice" / ".spiceinit", run_dir / ".spiceinit")
    return run_dir, header, vdd


def one(run_dir, band, volts, kind, kept=()):
    name = f"{kind}_b{band}_{volts:.3f}"
    path = run_dir / f"{name}.sp"
    dropped = tuple(n for n in core.FIT_DROPPED if n not in kept) if kind != "whole" else ()
    waves = run_dir / f"{name}_0.txt"
    deck = core.oscillator_fit(band, [volts], name=name, dropped=dropped)
    if kind == "whole" and waves.exists() and path.exists() and path.read_text() == deck:
        cpu = float("nan")     # the same deck's earlier run, read again
    else:
        path.write_text(deck)
        _, cpu = core.run_ngspice(path)
    tank = measure.read_wrdata(waves, ["tank"])["tank"]
    decks.compress(waves)
    points = len(tank[0])
    frequency = decks.tank_frequency(tank, decks.OSC_FIT_SETTLE, decks.OSC_FIT_STOP)
    return frequency, cpu, points


def main():
    arguments = sys.argv[1:]
    kept = ()
    if "--keep" in arguments:
        at = arguments.index("--keep")
        kept = tuple(arguments[at + 1].split(","))
        del arguments[at:at + 2]
    corner, band = arguments[0], int(arguments[1])
    voltages = [float(v) for v in arguments[2:]]
    run_dir, header, vdd = corner_setup(corner)
    os.environ["SIGNOFF_VDD"] = f"{vdd}"
    decks.configure(header, lock_full.cells(), ROOT)

    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        if kept:
            kind = "with_" + "_".join(kept)
            variants = [(volts, pool.submit(one, run_dir, band, volts, kind, kept))
                        for volts in voltages]
            for volts, job in variants:
                frequency, cpu, points = job.result()
                print(f"{corner:8s} band {band:2d} {volts:.3f} V  reduced with "
                      f"{', '.join(kept)} {frequency / 1e9:.7f} GHz {cpu:6.0f} s "
                      f"{points:5d} points", flush=True)
            return
        jobs = {(kind, volts): pool.submit(one, run_dir, band, volts, kind)
                for volts in voltages for kind in ("reduced", "whole")}
        for volts in voltages:
            reduced, reduced_cpu, reduced_points = jobs["reduced", volts].result()
            whole, whole_cpu, whole_points = jobs["whole", volts].result()
            ppm = (reduced / whole - 1) * 1e6
            print(f"{corner:8s} band {band:2d} {volts:.3f} V  whole {whole / 1e9:.7f} GHz "
                  f"{whole_cpu:6.0f} s {whole_points:5d} points  reduced {reduced / 1e9:.7f} "
                  f"GHz {reduced_cpu:6.0f} s {reduced_points:5d} points  {ppm:+7.1f} ppm",
                  flush=True)


if __name__ == "__main__":
    main()
