# ==============================================================================
# core_post.py  prints the core bench's figures
# ==============================================================================
"""Post script of benches/core_tb.sp: reads core_0.txt to core_5.txt (10,
40, 100, 250, 500 nA and 1 uA) and run.log in the run folder, fits 1/T
against each run's measured WE current, and prints the linearity, gain and
dead time of the core alone. The five-point line from 40 nA gives the
linearity at 40 nA, the gain and the dead time, as the intercept of T
against 1/I and at each of its currents (td_40n_ns to td_1u_ns: the period
less that line's 1/I part), so that its flatness over the currents can be
read. At 10 nA that difference is not printed: there the line's 1/I part
is 1.5 ms, and a slope error of 0.01% is 150 ns. The stretch line from 10 nA gives lin_10n_pct, the largest deviation from
it in % of each reading, as the channel's stretch row takes it. RAMP is
the capacitor's plate, where each ramp starts. Any fault prints no figure
and exits 1."""

import os
import sys

import numpy as np

from . import fit
from .channel import CURRENTS, FIT_LABELS, mean_over, steady_window
from .errors import FitError
from .runlog import check_log, print_figures
from .table import read_table

COLUMNS = ("time", "ramp", "pulse", "en", "iwe", "vdda", "vddl")


def measure(folder):
    """Figures of the run in folder, as a dict."""
    check_log(os.path.join(folder, "run.log"))
    labels = [label for label, _ in CURRENTS]
    iwe, period = [], []
    for k, label in enumerate(labels):
        d = read_table(os.path.join(folder, f"core_{k}.txt"), COLUMNS)
        w = steady_window(d, label)
        iwe.append(mean_over(d["time"], d["iwe"], float(w.rises[0]), float(w.rises[-1])))
        period.append(w.period)
    ax = np.array(iwe)
    at = np.array(period)
    if np.any(np.diff(ax) <= 0):
        raise FitError("measured WE currents do not rise with the nominal ones")
    five = np.array([labels.index(label) for label in FIT_LABELS])
    x, t = ax[five], at[five]
    y = 1.0 / t
    figures = {
        "lin_40n_pct": fit.lin_at_pct(x, y, FIT_LABELS.index("40n")),
        "lin_fs_pct": fit.lin_full_scale_pct(x, y),
        "lin_10n_pct": fit.lin_reading_pct(ax, 1.0 / at),
        "gain_err_pct": fit.gain_err_pct(x, y),
        "td_ns": fit.dead_time(x, t) * 1e9,
        "period_1u_us": period[-1] * 1e6,
    }
    for label, td in zip(FIT_LABELS, fit.dead_times(x, t)):
        figures[f"td_{label}_ns"] = float(td) * 1e9
    return figures


def main(argv=None):
    return print_figures("core_post", measure,
                         sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
