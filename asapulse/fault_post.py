# ==============================================================================
# fault_post.py  prints the electrode fault bench's figures
# ==============================================================================
"""Post script of benches/electrode_fault.sp: the steady period before the
fault, the periods during it, how long after its removal the period is back
within 1% of the period before, and the cell voltage and WE at the end.
The state at the fault's end shows whether the WE loop settled or
oscillates: the mean pin current and WE's peak-to-peak swing over the
fault's last END, up to GUARD before its removal.
A run that does not recover by its end prints no recovery time and exits
1, so the record keeps it as a miss."""

import os
import sys

import numpy as np

from .channel import VCELL, mean_over
from .errors import WaveformShapeError
from .pulses import pulse_edges, settled_from
from .runlog import check_log, print_figures
from .table import read_table

COLUMNS = ("time", "ramp", "pulse", "vcell", "we", "ce", "iwe", "vdda", "vddl")
FAULT_ON, FAULT_OFF = 100e-6, 200e-6
TOLERANCE = 0.01
END = 20e-6             # the fault's last stretch, for its final state,
GUARD = 1e-6            # ending this long before the fault's removal


def measure(folder):
    """Figures of the run in folder, as a dict."""
    check_log(os.path.join(folder, "run.log"))
    d = read_table(os.path.join(folder, "fault.txt"), COLUMNS)
    t = d["time"]
    rises, _ = pulse_edges(t, d["pulse"], float(np.median(d["vddl"])))
    before = np.diff(rises[(rises > 30e-6) & (rises < FAULT_ON)])
    if before.size < 2:
        raise WaveformShapeError("fewer than 2 steady periods before the fault")
    ref = float(np.mean(before))
    during = rises[(rises >= FAULT_ON) & (rises < FAULT_OFF)]
    after = rises[rises >= FAULT_OFF]
    per = np.diff(after)
    first_good = settled_from(per, ref, TOLERANCE)
    if len(per) - first_good < 3:
        raise WaveformShapeError(
            f"the period is not back within {TOLERANCE:.0%} of {ref * 1e6:.4g} us "
            "for three periods by the end of the run")
    fault = (t >= FAULT_ON) & (t < FAULT_OFF)
    end_stop = FAULT_OFF - GUARD
    end = (t >= end_stop - END) & (t < end_stop)
    tail = t >= after[first_good]
    return {
        "period_before_us": ref * 1e6,
        "pulses_during": float(len(during)),
        "we_min_during_v": float(np.min(d["we"][fault])),
        "we_max_during_v": float(np.max(d["we"][fault])),
        "iwe_max_during_ua": float(np.max(d["iwe"][fault])) * 1e6,
        "iwe_end_during_na": mean_over(t, d["iwe"], end_stop - END, end_stop) * 1e9,
        "we_swing_end_mv": float(np.ptp(d["we"][end])) * 1e3,
        "recover_us": (after[first_good] - FAULT_OFF) * 1e6,
        "period_after_us": float(np.mean(per[first_good:])) * 1e6,
        "vcell_err_after_mv": float(np.max(np.abs(d["vcell"][tail] - VCELL))) * 1e3,
    }


def main(argv=None):
    return print_figures("fault_post", measure,
                         sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
