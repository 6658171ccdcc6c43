# ==============================================================================
# datasheet_curves.py  loop gain curves of the records into one CSV
# ==============================================================================
"""Collects the curves that `make loop_curves` left under build/records
into doc/records/loop_curves.csv for the datasheet's plot: the points that
the plot draws, at every corner, ten points a decade. A missing curve
writes nothing and exits 1."""

import csv
import math
import os
import sys

from .datasheet_loops import read_curve
from .errors import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typ", "slow", "fast")
POINTS = (("pstat", "400p", "40n"), ("pstat", "10n", "1u"),
          ("we", "400p", "1u"), ("we", "10n", "40n"), ("we", "10n", "10n"))
HEADER = ("corner", "loop", "cdl", "iwe", "frequency_hz", "gain_db", "phase_deg")
STRIDE = 4              # the benches write 40 points a decade
F_MIN = 10.0


def curve_path(root, corner, loop, cdl, iwe):
    """Where record.py's signoff sim leaves one curve."""
    bench = f"loop_curves_{loop}"
    return os.path.join(root, "build", "records", f"loop_curves_{corner}_{bench}_{corner}",
                        "spec", bench, corner, f"curve_{cdl}_{iwe}.txt")


def collect(root=None):
    """Rows of the CSV, in HEADER's order."""
    root = root or ROOT
    rows = []
    for corner in CORNERS:
        for loop, cdl, iwe in POINTS:
            path = curve_path(root, corner, loop, cdl, iwe)
            try:
                f, magnitude, phase = read_curve(path)
            except MeasurementError as e:
                raise MeasurementError(f"{corner} {loop} cdl={cdl} iwe={iwe}: {e}") from None
            for k in range(0, len(f), STRIDE):
                if f[k] < F_MIN:
                    continue
                rows.append((corner, loop, cdl, iwe, f"{f[k]:.5g}",
                             f"{20.0 * math.log10(magnitude[k]):.4f}",
                             f"{phase[k]:.3f}"))
    return rows


def write_collected(tool, collect, header, out):
    """Write the rows that collect() gathers under header into the CSV out;
    a missing or garbled curve writes nothing and gives 1."""
    try:
        rows = collect()
    except MeasurementError as e:
        print(f"{tool}: {e}", file=sys.stderr)
        return 1
    with open(out, "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(header)
        w.writerows(rows)
    print(f"wrote {os.path.relpath(out, ROOT)}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = argv[0] if argv else os.path.join(ROOT, "doc", "records", "loop_curves.csv")
    return write_collected("datasheet_curves", collect, HEADER, out)


if __name__ == "__main__":
    sys.exit(main())
