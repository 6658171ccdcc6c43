# ==============================================================================
# test_make.py  make sim refuses a corner that does not exist
# ==============================================================================
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_unknown_corner_names_valid_ones():
    run = subprocess.run(["make", "-s", "sim", "CORNER=nokit"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "nokit" in run.stderr
    for corner in ("typ", "slow", "fast"):
        assert corner in run.stderr
    assert "signoff" not in run.stdout
