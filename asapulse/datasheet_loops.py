# ==============================================================================
# datasheet_loops.py  phase margins of the loop gain curves
# ==============================================================================
"""Post script of benches/loop_curves_pstat.sp and loop_curves_we.sp: reads
each curve_<cdl>_<iwe>.txt in the run folder and prints the margin at its
lowest-margin unity crossing and that crossing's frequency, as
benches/loop_margin.inc defines them: magnitude and continuous phase
interpolated linearly between points, margin wrapped to -180..180 degrees."""

import glob
import math
import os
import re
import sys

import numpy as np

from .errors import BadValueError, MeasurementError, MissingFileError
from .runlog import check_log, print_figures
from .table import read_sweep

COLUMNS = ("frequency", "magnitude", "phase_deg")
NAME = re.compile(r"^curve_([0-9.]+[a-z]*)_([0-9.]+[a-z]*)\.txt$")
MIN_ROWS = 50


def read_curve(path):
    """Frequency, magnitude and phase in degrees of one curve file."""
    d = read_sweep(path, COLUMNS, MIN_ROWS)
    return d[:, 0], d[:, 1], d[:, 2]


def margin(f, magnitude, phase_deg):
    """Margin in degrees at the lowest-margin unity crossing, and that
    crossing's frequency in Hz."""
    a = magnitude[:-1] - 1.0
    b = magnitude[1:] - 1.0
    worst, f_worst = None, None
    for i in np.nonzero((a * b <= 0) & (a != b))[0]:
        t = a[i] / (a[i] - b[i])
        p = phase_deg[i] + t * (phase_deg[i + 1] - phase_deg[i]) + 180.0
        p -= 360.0 * math.floor((p + 180.0) / 360.0)
        fc = f[i] + t * (f[i + 1] - f[i])
        if worst is None or p < worst:
            worst, f_worst = float(p), float(fc)
    if worst is None:
        raise MeasurementError("the loop gain never crosses unity")
    return worst, f_worst


def measure(folder):
    """Figures of the run in folder, as a dict."""
    check_log(os.path.join(folder, "run.log"))
    paths = sorted(glob.glob(os.path.join(folder, "curve_*.txt")))
    if not paths:
        raise MissingFileError(f"{folder}: no curve_*.txt")
    out = {}
    for path in paths:
        m = NAME.match(os.path.basename(path))
        if not m:
            raise BadValueError(f"{path}: not curve_<cdl>_<iwe>.txt")
        try:
            pm, fc = margin(*read_curve(path))
        except MeasurementError as e:
            raise type(e)(f"{path}: {e}") from None
        point = f"{m.group(1)}_{m.group(2)}"
        out[f"pm_{point}_deg"] = pm
        out[f"fc_{point}_khz"] = fc / 1e3
    return out


def main(argv=None):
    return print_figures("datasheet_loops", measure,
                         sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
