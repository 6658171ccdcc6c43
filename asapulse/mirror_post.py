# ==============================================================================
# mirror_post.py  prints the mirror mismatch bench's figures
# ==============================================================================
"""Post script of benches/mirror_mc.sp: reads mirror.txt (one row a current:
nominal current, WE pin current, current into RAMP, V_WE - V_RE, OUT) and
run.log, and prints the ratio errors and the cell-voltage error."""

import math
import os
import sys

from .channel import VCELL, worst_abs
from .errors import (BadValueError, MeasurementError, MissingColumnError,
                     OperatingPointError, TruncatedError)
from .runlog import check_log, print_figures

COLUMNS = ("inom", "iwe", "iramp", "vcell", "out", "vdda")
POINTS = (("40n", 40e-9), ("1u", 1e-6))


def read_points(path):
    """{label: {column: value}} from mirror.txt."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines or lines[0] != list(COLUMNS):
        raise MissingColumnError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = {}
    for k, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise TruncatedError(f"{path}:{k}: {len(fields)} fields")
        try:
            v = dict(zip(COLUMNS, (float(x) for x in fields)))
        except ValueError:
            raise BadValueError(f"{path}:{k}: not a number")
        if not all(math.isfinite(x) for x in v.values()):
            raise BadValueError(f"{path}:{k}: NaN or infinity")
        for label, inom in POINTS:
            if abs(v["inom"] - inom) <= 1e-3 * inom:
                rows[label] = v
    missing = [lab for lab, _ in POINTS if lab not in rows]
    if missing:
        raise TruncatedError(f"{path}: no row at {', '.join(missing)}")
    return rows


def figures(rows):
    f = {}
    for label, _ in POINTS:
        r = rows[label]
        if r["out"] > 0.5 * r["vdda"]:
            raise OperatingPointError(
                f"{label}: comparator output high: the reset switch loads RAMP")
        if not r["iwe"] > 0:
            raise MeasurementError(f"{label}: WE pin current {r['iwe']:.4g} A")
        f[f"ratio_err_{label}_pct"] = (r["iramp"] / r["iwe"] - 1.0) * 100.0
    f["vcell_err_mv"] = worst_abs([rows[lab]["vcell"] - VCELL
                                   for lab, _ in POINTS]) * 1e3
    return f


def measure(folder):
    """Figures of the run in folder, as a dict."""
    check_log(os.path.join(folder, "run.log"))
    return figures(read_points(os.path.join(folder, "mirror.txt")))


def main(argv=None):
    return print_figures("mirror_post", measure,
                         sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
