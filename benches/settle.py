#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settle.py  loop settling at tt on the behavioural oscillator
# ------------------------------------------------------------------------------
# The oscillator and its divider chain are the behavioural model fitted to the
# transistor chain at tt; every other block is transistors with the logic. Both ways run
# from the same preset as lock_tt, so the two records compare directly.
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lock_tt                             # noqa: E402
from benches import oroquad_decks as decks             # noqa: E402
from benches.lock_full import cells, header, spiceinit  # noqa: E402

VDD = 1.2


def main():
    run_dir = ROOT / "build" / "settle" / time.strftime("%Y%m%d-%H%M%S", time.gmtime())
    run_dir.mkdir(parents=True)
    spiceinit(run_dir)
    os.environ["SPICE_USERINIT_DIR"] = str(run_dir)
    shutil.copy(ROOT / "rtl" / "build" / "oroquad_cosim.vvp", run_dir)
    decks.configure(header(), cells(), ROOT)
    print(f"# settling runs at tt in {run_dir.relative_to(ROOT)}", flush=True)

    # fits on the transistor chain and pumps
    vlock, kvco = lock_tt.fit_oscillator(run_dir)
    pumps = lock_tt.fit_pumps(run_dir, vlock)
    unit = pumps["up_main"] / decks.CP_CODE
    cp_code = int(np.clip(round(lock_tt.TRIM_TARGET / (unit * decks.R_FILTER * kvco)), 4, 31))
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"cp_code = {cp_code}", flush=True)

    # clk_l's phase, then both ways at once
    path = run_dir / "clock.sp"
    path.write_text(decks.clock_run(vlock, behavioural_kvco=kvco))
    lock_tt.run_ngspice(path)
    clock_edge = decks.clock_edge(run_dir / "clock.txt", VDD)
    stop = decks.Timeline(clock_edge).close + lock_tt.RUN_AFTER_CLOSE
    paths = {}
    for name, fast in (("switched", True), ("fallback", False)):
        paths[name] = run_dir / f"{name}.sp"
        paths[name].write_text(decks.lock_run(
            name, vlock, fast=fast, stop=stop, clock_edge=clock_edge,
            error=lock_tt.PRESET_ERROR, vdd=VDD, cp_code=cp_code, behavioural_kvco=kvco))
    with ThreadPoolExecutor(max_workers=2) as pool:
        cpu = dict(zip(paths, pool.map(lock_tt.run_ngspice, paths.values())))

    # judge, with the model beside each run
    scale = cp_code / decks.CP_CODE
    loop = decks.model_loop(vlock, kvco, {k: v * scale for k, v in pumps.items()})
    fast_time = decks.FAST_TIME_CYCLES * 8 / decks.FREF
    preset_faults = []
    for name, fast in (("switched", True), ("fallback", False)):
        text = paths[name].with_suffix(".log").read_text()
        close = decks.echoed(text, ["t_close_s", "vctrl_close_v", "vc1_close_v"])
        if close is None:
            lock_tt.fail(f"{name}: the run printed no filter voltages at loop close")
        try:
            decks.preset_check(text, vlock)
        except ValueError as error:
            preset_faults.append(f"{name}: {error}")
        result = lock_tt.judge(run_dir, name, VDD)
        agree, _, _ = lock_tt.model_beside(result, loop, fast_time if fast else 0)
        print(f"# {name}: VCTRL {close['vctrl_close_v']:.5f} V and VC1 "
              f"{close['vc1_close_v']:.5f} V at loop close, preset {vlock:.5f} V; "
              f"error {result['errors'][0] * 1e12:.1f} ps at close; {cpu[name]:.0f} s of CPU")
        print(f"{name}_hold_err_ps = {abs(result['hold']) * 1e12:.3f}")
        print(f"{name}_slips = {result['slips']}")
        print(f"{name}_settle_us = {(result['settled'] - result['close']) * 1e6:.4f}")
        print(f"{name}_agree_pct = {agree:.2f}")
        if fast:
            excursion = lock_tt.return_excursion(result, VDD)
            print(f"return_ps = {abs(excursion) * 1e12:.3f}")
        np.savez(run_dir / f"{name}.npz", times=result["times"], errors=result["errors"],
                 vctrl_t=result["waves"]["vctrl"][0], vctrl_v=result["waves"]["vctrl"][1])
    if preset_faults:
        lock_tt.fail("; ".join(preset_faults))


if __name__ == "__main__":
    main()
