# ==============================================================================
# step_post.py  period deviation across a VDDA step
# ==============================================================================
"""Post script of benches/supply_step.sp: reads step_up.txt and
step_down.txt and run.log in the run folder. Each run's figure is the
deviation, from the last period that ends before VDDA starts to move, of
the period furthest from it among those that are running or start within
WINDOW of the step's start, in %. A run from 3.3 V must hold both steps,
one from 3.0 V the step up and one from 3.6 V the step down."""

import os
import sys

import numpy as np

from .channel import COLUMNS, steady_window
from .datasheet_supply import step_edges
from .errors import MeasurementError, TooFewPulsesError, WaveformShapeError
from .runlog import check_log, print_figures
from .table import read_table

WINDOW = 100e-6          # periods that start this long after the step count
WAYS = (("up", 1.0), ("down", -1.0))
TYP_BAND = (3.15, 3.45)  # a base VDDA in here steps both ways


def deviation(d, label, window=WINDOW):
    """Signed largest deviation of the periods across the step from the
    last one before it, as a share, and the step's size in V."""
    t = d["time"]
    t_step, delta = step_edges(t, d["vdda"])
    w = steady_window(d, label)
    starts, ends = w.rises[:-1], w.rises[1:]
    before = np.nonzero(ends <= t_step)[0]
    if before.size == 0:
        raise TooFewPulsesError(f"{label}: no whole period before the step")
    if w.rises[-1] < t_step + window:
        raise TooFewPulsesError(
            f"{label}: the last period ends {(w.rises[-1] - t_step) * 1e6:.4g} us "
            f"after the step, before every period that starts within "
            f"{window * 1e6:.4g} us of it has ended")
    ref = float(w.periods[before[-1]])
    hit = np.nonzero((ends > t_step) & (starts < t_step + window))[0]
    share = w.periods[hit] / ref - 1.0
    return float(share[int(np.argmax(np.abs(share)))]), delta


def ways_for(vdda):
    """Steps the run from a base VDDA must hold: toward 3.3 V, both at it."""
    lo, hi = TYP_BAND
    if lo < vdda < hi:
        return ("up", "down")
    return ("up",) if vdda <= lo else ("down",)


def measure(folder):
    """Figures of the run in folder, as a dict."""
    check_log(os.path.join(folder, "run.log"))
    tables = {}
    for way, _ in WAYS:
        path = os.path.join(folder, f"step_{way}.txt")
        if os.path.isfile(path):
            tables[way] = read_table(path, COLUMNS)
    if not tables:
        raise MeasurementError(f"{folder}: neither step_up.txt nor step_down.txt")
    base = float(next(iter(tables.values()))["vdda"][0])
    need = ways_for(base)
    missing = [way for way in need if way not in tables]
    if missing:
        raise MeasurementError(f"no step {', '.join(missing)} from {base:.3g} V")
    f = {}
    for way, sign in WAYS:
        if way not in need:
            continue
        share, delta = deviation(tables[way], f"step {way}")
        if np.sign(delta) != sign or abs(float(tables[way]["vdda"][0]) - base) > 1e-3:
            raise WaveformShapeError(
                f"step {way}: VDDA moves by {delta * 1e3:.4g} mV from "
                f"{float(tables[way]['vdda'][0]):.4g} V")
        f[f"step_{way}_pct"] = share * 100.0
    f["step_dev_pct"] = max(abs(v) for v in f.values())
    return f


def main(argv=None):
    return print_figures("step_post", measure,
                         sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
