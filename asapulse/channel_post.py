# ==============================================================================
# channel_post.py  prints the channel bench's figures
# ==============================================================================
"""Post script of benches/channel.sp: reads ch_<current>.txt and run.log in
the run folder ($SIGNOFF_DIR, or the first argument) and prints one
`name = number` line a figure. Any fault prints no figure and exits 1."""

import os
import sys

from .channel import COLUMNS, CURRENTS, analyse_run, figures
from .runlog import check_log, print_figures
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
    return print_figures("channel_post", measure,
                         sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
