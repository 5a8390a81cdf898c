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

from benches import fits                               # noqa: E402
from benches import oroquad_decks as decks             # noqa: E402
from model import loop, measure                        # noqa: E402

REFERENCES = (975e6, 1000e6, 1025e6)
TABLE_REFERENCE = 1000e6         # the charge tables run at this reference's lock
SIMULATIONS = 2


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


def main():
    run_dir, _ = decks.bench_setup(ROOT)
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    with ThreadPoolExecutor(max_workers=SIMULATIONS) as pool:
        # oscillator map, gain-count pump and filter
        setup, lines = fits.calibration_setup(run_dir, pool)
        for line in lines:
            print(line, flush=True)
        tuning, corner_filter = setup["tuning"], setup["filter"]

        # the logic's band search and trim at each reference
        picks = {}
        for fref in REFERENCES:
            result = fits.logic_calibration(run_dir, fref, setup["table"])
            target = decks.N_LOW_NOISE * fref
            vlock = tuning.lock_voltage(result["band"], target)
            picks[fref] = dict(band=result["band"], code=result["cp_code"], vlock=vlock,
                               kvco=float(tuning.gain(result["band"], vlock)))
            print(f"# {fref / 1e6:.0f} MHz: the logic picks band {result['band']} and code "
                  f"{result['cp_code']} (gain counts {result['up_count']} and "
                  f"{result['dn_count']}, target {result['trim_target']}); lock at "
                  f"{vlock:.4f} V, {picks[fref]['kvco'] / 1e6:.1f} MHz/V in the map "
                  f"({result['cpu_seconds']:.0f} s of CPU)", flush=True)

        # held currents at each pick, charge tables at the table reference's
        held_jobs = {fref: pool.submit(fits.held_currents, run_dir, p["vlock"], p["code"],
                                       f"pump_held_{fref / 1e6:.0f}")
                     for fref, p in picks.items()}
        chosen = picks[TABLE_REFERENCE]
        tables, table_cpu = fits.charge_tables(run_dir, chosen["vlock"], chosen["code"], pool)
        held = {fref: job.result()[0] for fref, job in held_jobs.items()}

    # gain at lock over the held current, each mode
    base = held[TABLE_REFERENCE]
    modes = {f: fits.mode_currents(h) for f, h in held.items()}
    held_low = {f: m["lownoise"] for f, m in modes.items()}
    held_fast = {f: m["fast"] for f, m in modes.items()}
    ratios, secant_ratios = {}, {}
    for mode, currents in (("lownoise", held_low), ("fast", held_fast)):
        found = fits.gain_at_lock(tables[mode])
        ratios[mode] = found["gain"] / currents[TABLE_REFERENCE]
        secant_ratios[mode] = found["secants"][10e-12] / currents[TABLE_REFERENCE]
        print(f"# {mode} charge table at code {chosen['code']} and {chosen['vlock']:.4f} V: "
              + ", ".join(f"{q * 1e15:.2f}" for q in tables[mode]["charges"]) + " fC at "
              + ", ".join(f"{e * 1e12:.1f}" for e in tables[mode]["errors"]) + " ps")
        print(f"# {mode}: {fits.gain_text(found, currents[TABLE_REFERENCE])} "
              f"({tables[mode]['cpu_s']:.0f} s of CPU)")
        print(f"gain_ratio_{mode} = {ratios[mode]:.4f}")
    print(f"# main pump held at the table's pick: up {base['up_main'] * 1e6:.1f} uA, down "
          f"{base['dn_main'] * 1e6:.1f} uA; the other references take the table's ratio "
          f"times their own held current at their code and lock voltage")

    # linear loop at each reference
    figures = {key: [] for key in ("bw_ln", "bw_fast", "pm_ln", "pm_fast")}
    for fref, pick in picks.items():
        bw_ln, pm_ln = linear_figures(ratios["lownoise"] * held_low[fref], pick["kvco"], fref,
                                      corner_filter, fast=False)
        bw_fast, pm_fast = linear_figures(ratios["fast"] * held_fast[fref], pick["kvco"],
                                          fref, corner_filter, fast=True)
        for key, value in (("bw_ln", bw_ln / 1e6), ("bw_fast", bw_fast / 1e6),
                           ("pm_ln", pm_ln), ("pm_fast", pm_fast)):
            figures[key].append(value)
        print(f"# {fref / 1e6:.0f} MHz at {corner}: low-noise {bw_ln / 1e6:.2f} MHz and "
              f"{pm_ln:.1f} deg, fast {bw_fast / 1e6:.2f} MHz and {pm_fast:.1f} deg, on "
              f"{ratios['lownoise'] * held_low[fref] * 1e6:.1f} and "
              f"{ratios['fast'] * held_fast[fref] * 1e6:.1f} uA at lock")
    pick = picks[TABLE_REFERENCE]
    wide = [linear_figures(secant_ratios[mode] * currents[TABLE_REFERENCE], pick["kvco"],
                           TABLE_REFERENCE, corner_filter, fast=mode == "fast")
            for mode, currents in (("lownoise", held_low), ("fast", held_fast))]
    print(f"# on the secant over +-10 ps instead, at {TABLE_REFERENCE / 1e6:.0f} MHz: "
          f"low-noise {wide[0][0] / 1e6:.2f} MHz and {wide[0][1]:.1f} deg, fast "
          f"{wide[1][0] / 1e6:.2f} MHz and {wide[1][1]:.1f} deg (not a row)")
    print(f"# oscillator runs {setup['cpu']:.0f} s and charge tables {table_cpu:.0f} s of CPU")
    # the bands of the rows are in MHz, as the figures
    print(f"bw_ln_mhz = {measure.least_margin(figures['bw_ln'], *limits('bw_lownoise')):.3f}")
    print(f"bw_fast_mhz = {measure.least_margin(figures['bw_fast'], *limits('bw_fast')):.3f}")
    print(f"pm_ln_deg = {measure.least_margin(figures['pm_ln'], *limits('pm_lownoise')):.2f}")
    print(f"pm_fast_deg = {measure.least_margin(figures['pm_fast'], *limits('pm_fast')):.2f}")


if __name__ == "__main__":
    fits.bench_main(main, "model")
