# ==============================================================================
# channel_post.py  prints the channel bench's figures
# ==============================================================================
"""Post script of benches/channel.sp and benches/channel_top.sp: reads
ch_<current>.txt and run.log in the run folder ($SIGNOFF_DIR, or the first
argument) and prints one `name = number` line a figure. channel_top runs
the five currents of the line alone (--line). Any fault prints no figure
and exits 1."""

import os
import sys

from .channel import COLUMNS, CURRENTS, FIT_LABELS, analyse_run, figures, line_figures
from .runlog import check_log, print_figures
from .table import read_table


def measure(folder, line=False):
    """Figures of the run in folder, as a dict: every current's, or the
    line's alone."""
    check_log(os.path.join(folder, "run.log"))
    points = []
    for label, inom in CURRENTS:
        if line and label not in FIT_LABELS:
            continue
        d = read_table(os.path.join(folder, f"ch_{label}.txt"), COLUMNS)
        points.append(analyse_run(d, label, inom))
    return line_figures(points) if line else figures(points)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    line = "--line" in argv
    return print_figures("channel_post", lambda folder: measure(folder, line),
                         [a for a in argv if a != "--line"])


if __name__ == "__main__":
    sys.exit(main())
