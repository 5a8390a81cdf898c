# ------------------------------------------------------------------------------
# test_pump_terms.py  pump bench terminal list against the pump cell
# ------------------------------------------------------------------------------
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_pump_terms_match_the_cell():
    check = subprocess.run([sys.executable, str(ROOT / "benches" / "pump_terms.py"), "--check"],
                           capture_output=True, text=True)
    assert check.returncode == 0, check.stdout + check.stderr
