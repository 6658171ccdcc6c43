# ==============================================================================
# runlog.py  checks ngspice's log for a failed operating point
# ==============================================================================
"""ngspice falls back to a transient operating point when gmin and source
stepping fail, and says so only in its log; such a run starts from no DC
solution and yields no figure."""

import os
import re

from .errors import MissingFileError, OperatingPointError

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
