# ==============================================================================
# walltime.py  wall time of each bench run of a sign-off
# ==============================================================================
# signoff keeps each run's deck and log in its own folder. A run's wall time is
# taken as the log's last write less the deck's, so it is an estimate from file
# times and not a measurement by the simulator.

import sys
from collections import defaultdict
from pathlib import Path

folder = Path(sys.argv[1]) / "spec"
if not folder.is_dir():
    sys.exit(f"error: no run folders under {folder}")

seconds = defaultdict(float)
runs = defaultdict(int)
for deck in folder.glob("*/*/run.sp"):
    log = deck.with_name("run.log")
    if not log.exists():
        sys.exit(f"error: {deck} has no log")
    bench = deck.parent.parent.name
    seconds[bench] += log.stat().st_mtime - deck.stat().st_mtime
    runs[bench] += 1

if not runs:
    sys.exit(f"error: no bench ran under {folder}")

print(f"{'bench':<14}{'runs':>6}{'wall s':>10}")
for bench in sorted(runs):
    print(f"{bench:<14}{runs[bench]:>6}{seconds[bench]:>10.1f}")
