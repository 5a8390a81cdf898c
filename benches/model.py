#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  model bench: calibration and loop dynamics at the corner
# ------------------------------------------------------------------------------
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from benches import charge_table, fits                 # noqa: E402
from benches import oroquad_decks as decks             # noqa: E402
from model import loop, measure                        # noqa: E402

REFERENCES = (975e6, 1000e6, 1025e6)
HALF_REFERENCE = 1000e6          # the window halves' lock points lie in this reference's bands
WINDOW_MARGIN = 0.6              # the control window runs from this to VDDHV less it, V
SIMULATIONS = 2
FAST_SEGMENTS = 2                # lock voltages that one fast run carries at most


def limits(name):
    """A row's bounds from the locked limits file."""
    table = tomllib.loads((ROOT / "signoff" / "oroquad.limits.toml").read_text())
    for row in table["spec"]:
        if row["name"] == name:
            return row.get("min", -np.inf), row.get("max", np.inf)
    raise fits.BenchError(f"no row {name} in the locked limits")


def linear_figures(icp, kvco, fref, corner_filter, fast):
    """Bandwidth (Hz) and phase margin (deg) of the linear loop with the detector's
    sampling delay, half a comparison period."""
    n = decks.N_LOW_NOISE * (decks.RATIO if fast else 1)
    delay = 0.5 * (decks.RATIO if fast else 1) / fref
    values = dict(icp=icp, kvco=kvco, n=n, r=corner_filter["r"], c1=corner_filter["c1"],
                  c2=corner_filter["c2"], delay=delay)
    return loop.bandwidth(**values), loop.phase_margin(**values)


def half_points(tuning, fref, vddhv):
    """In each half of the control window, the band whose lock voltage at fref lies
    nearest the middle of that half, as (band, volts)."""
    low, high = WINDOW_MARGIN, vddhv - WINDOW_MARGIN
    middle = 0.5 * (low + high)
    target = decks.N_LOW_NOISE * fref
    locks = {}
    for band in range(16):
        try:
            locks[band] = tuning.lock_voltage(band, target)
        except fits.BenchError:
            continue
    points = []
    for start, stop in ((low, middle), (middle, high)):
        centre = 0.5 * (start + stop)
        inside = [(band, v) for band, v in locks.items() if start <= v <= stop]
        if not inside:
            raise fits.BenchError(f"no band locks at {target / 1e9:.3f} GHz between "
                                  f"{start:.3f} and {stop:.3f} V in the map")
        points.append(min(inside, key=lambda item: abs(item[1] - centre)))
    return points


def near_tables(run_dir, names, points, fast, centres=None):
    """One run of tables 1 ps apart about lock at the points' common code, in its own
    folder: the low-noise sweep, or the fast one about each low-noise zero crossing."""
    folder = run_dir / f"near_{'fast' if fast else 'lownoise'}_{'_'.join(names)}"
    folder.mkdir(exist_ok=True)
    segments = [charge_table.Segment(points[name]["vlock"],
                                     charge_table.near_about(centres[name]) if fast
                                     else charge_table.NEAR)
                for name in names]
    tables = charge_table.run_segments(folder, points[names[0]]["code"], fast, segments,
                                       lead=charge_table.NEAR_LEAD[fast], enabled=True)
    return dict(zip(names, tables))


def table_result(job, names, fast):
    try:
        return job.result()
    except fits.FAULTS as error:
        raise fits.BenchError(f"charge table at the {', '.join(names)} point, "
                              f"{'fast' if fast else 'low-noise'} mode: {error}") from error


def fast_runs(points):
    """The points grouped by code, FAST_SEGMENTS at most a run."""
    codes = {}
    for name, point in points.items():
        codes.setdefault(point["code"], []).append(name)
    return [names[k:k + FAST_SEGMENTS] for names in codes.values()
            for k in range(0, len(names), FAST_SEGMENTS)]


def main():
    run_dir, _ = decks.bench_setup(ROOT)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vddhv = float(os.environ["SIGNOFF_VDDHV"])

    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        # oscillator map, gain-count pump and filter
        setup, lines = fits.calibration_setup(run_dir, pool)
        for line in lines:
            print(line, flush=True)
        tuning, corner_filter = setup["tuning"], setup["filter"]

        # the logic's band search and trim at each reference
        points = {}
        for fref in REFERENCES:
            result = fits.logic_calibration(run_dir, fref, setup["table"])
            target = decks.N_LOW_NOISE * fref
            vlock = tuning.lock_voltage(result["band"], target)
            points[f"{fref / 1e6:.0f}"] = dict(
                fref=fref, band=result["band"], code=result["cp_code"], vlock=vlock,
                kvco=float(tuning.gain(result["band"], vlock)), pick=True)
            print(f"# {fref / 1e6:.0f} MHz: the logic picks band {result['band']} and code "
                  f"{result['cp_code']} (gain counts {result['up_count']} and "
                  f"{result['dn_count']}, target {result['trim_target']}); lock at "
                  f"{vlock:.4f} V, {points[f'{fref / 1e6:.0f}']['kvco'] / 1e6:.1f} MHz/V in "
                  f"the map ({result['cpu_seconds']:.0f} s of CPU)", flush=True)

        # one lock point in each half of the window, at the code of its reference's pick;
        # a pick that already locks there serves for it
        code = points[f"{HALF_REFERENCE / 1e6:.0f}"]["code"]
        for name, (band, vlock) in zip(("lower", "upper"),
                                       half_points(tuning, HALF_REFERENCE, vddhv)):
            same = [key for key, p in points.items()
                    if p["band"] == band and p["code"] == code and abs(p["vlock"] - vlock) < 1e-3]
            if same:
                print(f"# {name} half of the window: the {same[0]} MHz pick locks there, at "
                      f"{vlock:.4f} V", flush=True)
                continue
            points[name] = dict(fref=HALF_REFERENCE, band=band, code=code, vlock=vlock,
                                kvco=float(tuning.gain(band, vlock)), pick=False)
            print(f"# {name} half of the window: band {band} locks "
                  f"{HALF_REFERENCE / 1e6:.0f} MHz at {vlock:.4f} V, "
                  f"{points[name]['kvco'] / 1e6:.1f} MHz/V in the map; code {code}",
                  flush=True)

        # held currents and the low-noise tables, then each fast table about its
        # low-noise zero crossing
        held_jobs = {name: pool.submit(fits.held_currents, run_dir, p["vlock"], p["code"],
                                       f"pump_held_{name}")
                     for name, p in points.items()}
        low_jobs = {name: pool.submit(near_tables, run_dir, [name], points, False)
                    for name in points}
        tables, centres = {}, {}
        for name, job in low_jobs.items():
            tables[name, False] = table_result(job, [name], False)[name]
            centres[name] = fits.gain_at_lock(tables[name, False], charge_table.NEAR_SPAN,
                                              charge_table.NEAR_SIDE)["static"]
        fast_jobs = [(names, pool.submit(near_tables, run_dir, names, points, True, centres))
                     for names in fast_runs(points)]
        held = {name: job.result()[0] for name, job in held_jobs.items()}
        for names, job in fast_jobs:
            for name, table in table_result(job, names, True).items():
                tables[name, True] = table

    # gain at lock over each mode's held current, and the linear loop, at every point
    figures = {key: [] for key in ("bw_ln", "bw_fast", "pm_ln", "pm_fast")}
    table_cpu = sum(t["cpu_s"] for t in tables.values())
    for name, point in points.items():
        currents = fits.mode_currents(held[name])
        result = {}
        for mode, fast in (("lownoise", False), ("fast", True)):
            table = tables[name, fast]
            found = fits.gain_at_lock(table, charge_table.NEAR_SPAN, charge_table.NEAR_SIDE)
            ratio = found["gain"] / currents[mode]
            bw, pm = linear_figures(found["gain"], point["kvco"], point["fref"],
                                    corner_filter, fast)
            result[mode] = (bw, pm)
            print(f"# {name}, {mode}: {fits.gain_text(found, currents[mode])}")
            print(f"gain_ratio_{mode}_{name} = {ratio:.4f}")
        print(f"# {name} point at {corner}: low-noise {result['lownoise'][0] / 1e6:.2f} MHz "
              f"and {result['lownoise'][1]:.1f} deg, fast {result['fast'][0] / 1e6:.2f} MHz "
              f"and {result['fast'][1]:.1f} deg", flush=True)
        figures["pm_ln"].append(result["lownoise"][1])
        figures["pm_fast"].append(result["fast"][1])
        # the bandwidth rows hold after trim, so only the logic's picks count for them
        if point["pick"]:
            figures["bw_ln"].append(result["lownoise"][0] / 1e6)
            figures["bw_fast"].append(result["fast"][0] / 1e6)

    print(f"# oscillator runs {setup['cpu']:.0f} s and charge tables {table_cpu:.0f} s of CPU")
    # the bands of the rows are in MHz, as the figures
    print(f"bw_ln_mhz = {measure.least_margin(figures['bw_ln'], *limits('bw_lownoise')):.3f}")
    print(f"bw_fast_mhz = {measure.least_margin(figures['bw_fast'], *limits('bw_fast')):.3f}")
    print(f"pm_ln_deg = {measure.least_margin(figures['pm_ln'], *limits('pm_lownoise')):.2f}")
    print(f"pm_fast_deg = {measure.least_margin(figures['pm_fast'], *limits('pm_fast')):.2f}")


if __name__ == "__main__":
    fits.bench_main(main, "model")
