# ------------------------------------------------------------------------------
# test_faults.py  planted pump fault against the held mismatch
# ------------------------------------------------------------------------------
# Stands in for the configuration's fault check, which re-runs the whole specification
# on a clean copy (signoff's pending row on faults gives the reason). The fault is
# planted in a copy of the cells; the design itself is never patched.
import os
import shutil
import subprocess

from benches import lock_full, oroquad_decks as decks

ROOT = lock_full.ROOT
PATCH = ROOT / "tests" / "cases" / "faults" / "pump_down_hold_polarity.patch"
LIMIT = 1.0                      # pump_mismatch_main, pct
VCTRL = 1.0427                   # lock voltage of band 6 at tt, V


def held_mismatch(root, folder):
    """UP and DN currents of the main pump held on at tt, from the pump fit deck."""
    decks.configure(lock_full.header(), "\n".join(
        (root / "cells" / f"{name}.spice").read_text() for name in
        ["pump", "bias"]), ROOT)
    lock_full.spiceinit(folder)
    deck = folder / "pump_fit.sp"
    deck.write_text(decks.pump_fit(VCTRL))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert result.returncode == 0, result.stdout[-2000:]
    currents = decks.echoed(result.stdout, decks.PUMP_FIT_NAMES)
    assert currents is not None, result.stdout[-2000:]
    return 100 * abs(currents["up_main"] - currents["dn_main"]) / currents["up_main"]


def test_clean_pump_holds_the_mismatch_row(tmp_path):
    assert held_mismatch(ROOT, tmp_path) < LIMIT


def test_planted_fault_breaks_the_mismatch_row(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "cells", copy / "cells")
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    folder = tmp_path / "run"
    folder.mkdir()
    assert held_mismatch(copy, folder) > LIMIT
