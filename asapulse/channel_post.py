# ==============================================================================
# channel_post.py  prints the channel bench's figures
# ==============================================================================
"""Post script of benches/channel.sp: reads ch_<current>.txt and run.log in
the run folder ($SIGNOFF_DIR, or the first argument) and prints one
`name = number` line a figure. Any fault prints no figure and exits 1."""

import os
import sys

from .channel import COLUMNS, CURRENTS, analyse_run, figures
from .errors import MeasurementError
from .runlog import check_log
from .table import read_table


def measure(folder):
    """Figures of the run in folder, as a dict."""
    check_log(os.path.join(folder, "run.log"))
    points = []
    for label, inom in CURRENTS:
        d = read_table(os.path.join(folder, f"ch_{label}.txt"), COLUMNS)
        points.append(analyse_run(d, label, inom))
    return figures(points)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel_post: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        f = measure(folder)
    except MeasurementError as e:
        print(f"channel_post: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    for name, value in f.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
