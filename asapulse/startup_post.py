# ==============================================================================
# startup_post.py  prints the power-up bench's figures
# ==============================================================================
"""Post script of benches/startup.sp: reads startup.txt and run.log in the
run folder and prints how long after the supplies settle the period comes
within 1% of its final value and stays there, the final period and the
cell voltage's error over the last periods. A run whose oscillator has not
settled by its end prints no figure."""

import os
import sys

import numpy as np

from .channel import VCELL
from .errors import TooFewPulsesError, WaveformShapeError
from .pulses import periods, pulse_edges, settled_from
from .runlog import check_log, print_figures
from .table import read_table

COLUMNS = ("time", "ramp", "pulse", "vcell", "vdda", "vddl")
TOLERANCE = 0.01        # share of the final period
FINAL = 3               # periods averaged for the final value


def settle(t, pulse, vdda, vddl, tolerance=TOLERANCE, final=FINAL):
    """Supply settling time, settling time of the period after it, final
    period and the start of the last `final` periods, all in s."""
    t_supply = float(t[np.argmax(vdda >= 0.99 * vdda[-1])])
    rises, _ = pulse_edges(t, pulse, vddl[-1])
    per = periods(rises, final + 1)
    final_period = float(np.mean(per[-final:]))
    first_good = settled_from(per, final_period, tolerance)
    if first_good > len(per) - final:
        raise WaveformShapeError(
            f"the last {final} periods spread over more than {tolerance:.0%}: "
            "the period has not settled by the end of the run")
    if len(per) - first_good < final + 2:
        raise TooFewPulsesError(
            f"only {len(per) - first_good} settled periods at the end of the run")
    return t_supply, max(0.0, rises[first_good] - t_supply), final_period, rises[-final - 1]


def measure(folder):
    """Figures of the run in folder, as a dict."""
    check_log(os.path.join(folder, "run.log"))
    d = read_table(os.path.join(folder, "startup.txt"), COLUMNS)
    t = d["time"]
    _, t_settle, final_period, t_last = settle(t, d["pulse"], d["vdda"], d["vddl"])
    tail = t >= t_last
    return {
        "settle_us": t_settle * 1e6,
        "final_period_us": final_period * 1e6,
        "vcell_err_mv": float(np.max(np.abs(d["vcell"][tail] - VCELL))) * 1e3,
    }


def main(argv=None):
    return print_figures("startup_post", measure,
                         sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
