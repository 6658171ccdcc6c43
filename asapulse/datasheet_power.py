# ==============================================================================
# datasheet_power.py  supply current of each block at 1 uA
# ==============================================================================
"""Post script of benches/power_blocks.sp: reads blocks.txt and run.log in
the run folder and prints each block's mean supply current and power over
whole steady periods at 1 uA, and their sum."""

import os
import sys

import numpy as np

from .channel import mean_over, steady_window
from .errors import MeasurementError
from .runlog import check_log, print_figures
from .table import read_table

# block, its meter column, the supply column it draws from
BLOCKS = (("bias",          "bias",      "vdda"),
          ("pstat_ota",     "pstat_ota", "vdda"),
          ("we_ota",        "we_ota",    "vdda"),
          ("core",          "core",      "vdda"),
          ("level_shifter", "ls_vddl",   "vddl"),
          ("up_shifter",    "us_vdda",   "vdda"))
COLUMNS = ("time", "ramp", "pulse", "en", "vdda", "vddl", "iwe", "bias",
           "pstat_ota", "we_ota", "core", "ls_vdda", "ls_vddl", "us_vdda", "us_vddl")

# no device of the level shifter draws from VDDA, and VDDL reaches only
# gates in the up-shifter; more than this on either is a fault
GATES_ONLY_MAX = 1e-9


def figures(d, label="1u"):
    """Per-block current (uA) and power (uW) over the steady periods."""
    w = steady_window(d, label)
    t = d["time"]
    t0, t1 = float(w.rises[0]), float(w.rises[-1])

    for column, what in (("ls_vdda", "the level shifter draws {} nA from VDDA"),
                         ("us_vddl", "the up-shifter draws {} nA from VDDL")):
        current = mean_over(t, d[column], t0, t1)
        if abs(current) > GATES_ONLY_MAX:
            raise MeasurementError(what.format(f"{current * 1e9:.3g}"))

    f = {"iwe_ua": mean_over(t, d["iwe"], t0, t1) * 1e6}
    total = 0.0
    for name, column, supply in BLOCKS:
        current = mean_over(t, d[column], t0, t1)
        if not current >= 0.0:
            raise MeasurementError(f"{name} returns {current:.4g} A to its supply")
        power = mean_over(t, d[column] * d[supply], t0, t1)
        f[f"{name}_ua"] = current * 1e6
        f[f"{name}_uw"] = power * 1e6
        total += power
    f["total_uw"] = total * 1e6
    f["period_us"] = w.period * 1e6
    return f


def measure(folder):
    """Figures of the run in folder, as a dict."""
    check_log(os.path.join(folder, "run.log"))
    return figures(read_table(os.path.join(folder, "blocks.txt"), COLUMNS))


def main(argv=None):
    return print_figures("datasheet_power", measure,
                         sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
