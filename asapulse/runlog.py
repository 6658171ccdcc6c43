# ==============================================================================
# runlog.py  checks ngspice's log for a failed operating point
# ==============================================================================
"""ngspice falls back to a transient operating point when gmin and source
stepping fail, and says so only in its log; such a run starts from no DC
solution and yields no figure."""

import os
import re
import sys

from .errors import MeasurementError, MissingFileError, OperatingPointError

FATAL = (
    (r"transient op started", "the DC operating point failed (transient op used)"),
    (r"source stepping failed", "the DC operating point failed"),
    (r"operating point could not", "the DC operating point failed"),
    (r"simulation\(s\) aborted", "a simulation aborted"),
    (r"timestep too small", "a simulation stopped: timestep too small"),
)


def check_log(path):
    """Raise OperatingPointError if the log shows a failed operating point
    or an aborted analysis."""
    if not os.path.isfile(path):
        raise MissingFileError(f"{path}: no ngspice log, the operating point "
                               "cannot be confirmed")
    with open(path, errors="replace") as f:
        text = f.read()
    for pattern, what in FATAL:
        m = re.search(pattern, text, re.IGNORECASE)
        if m:
            line = text[:m.start()].count("\n") + 1
            raise OperatingPointError(f"{path}:{line}: {what}")


def print_figures(tool, measure, argv):
    """Run measure(folder) on the run folder (argv[0], else $SIGNOFF_DIR)
    and print one `name = number` line a figure. A measurement error prints
    no figure and gives exit code 1."""
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{tool}: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except MeasurementError as e:
        print(f"{tool}: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
