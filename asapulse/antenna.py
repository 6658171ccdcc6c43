# ==============================================================================
# antenna.py  violations of the kit's antenna deck, from its report
# ==============================================================================
"""Reads the run folder of the kit's DRC runner with --antenna_only: its one
result database (.lyrdb, KLayout's XML) and its own log. Prints each
violated rule with its count, the lower-left corner of its first marker and
the rule's text, then `antenna violations = N`. N counts markers: the deck
marks an over-ratio gate at every level of a cumulative rule (Ant.b, Ant.d,
Ant.e, Ant.f) from the first level it is over at, and Ant.a marks both the
gate and its poly.

The deck writes its result database even when it stops on an error, and
the runner exits with 1 on violations and on a failed run alike; the
runner's log line after a clean KLayout exit is what shows that the deck
ran to its end."""

import glob
import os
import re
import sys
import xml.etree.ElementTree as ET

from .errors import MeasurementError, MissingFileError

FINISHED = "Completed running Antenna checks."
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"({NUMBER}),({NUMBER})")


def _category(text):
    """A category path as the items give it, quotes dropped."""
    return (text or "").strip().replace("'", "")


def _corner(item):
    """Lower-left corner, um, of the item's first shape, or None."""
    for value in item.iterfind("values/value"):
        points = POINT.findall(value.text or "")
        if points:
            return (min(float(x) for x, _ in points),
                    min(float(y) for _, y in points))
    return None


def read_report(path):
    """[(rule, count, corner, text)] for each violated rule, in the deck's
    order. count adds up the markers' multiplicities."""
    if not os.path.isfile(path):
        raise MissingFileError(f"{path}: no result database")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise MeasurementError(f"{path}: not a result database: {e}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise MeasurementError(f"{path}: not a result database: no items")
    texts = {}
    for category in root.iterfind("categories/category"):
        texts[_category(category.findtext("name"))] = (
            category.findtext("description") or "").strip()
    found = {}
    for item in items.iterfind("item"):
        rule = _category(item.findtext("category"))
        try:
            times = int(item.findtext("multiplicity") or 1)
        except ValueError:
            raise MeasurementError(f"{path}: {rule}: multiplicity "
                                   f"{item.findtext('multiplicity')!r}") from None
        count, corner = found.get(rule, (0, None))
        found[rule] = (count + times, corner or _corner(item))
    order = list(texts) + sorted(set(found) - set(texts))
    return [(rule, found[rule][0], found[rule][1], texts.get(rule, ""))
            for rule in order if rule in found]


def check_finished(folder):
    """Raise unless the runner's log in folder shows a finished deck."""
    logs = glob.glob(os.path.join(folder, "drc_run_*.log"))
    if not logs:
        raise MissingFileError(f"{folder}: no log of the kit's runner")
    for log in logs:
        with open(log, errors="replace") as f:
            if FINISHED in f.read():
                return
    raise MeasurementError(f"{folder}: the antenna deck did not finish "
                           f"(see {', '.join(sorted(logs))})")


def report_path(folder):
    """The one result database in folder."""
    found = glob.glob(os.path.join(folder, "*.lyrdb"))
    if len(found) != 1:
        raise MissingFileError(f"{folder}: {len(found)} result databases, "
                               "one expected")
    return found[0]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m asapulse.antenna RUN_FOLDER", file=sys.stderr)
        return 2
    folder = argv[0]
    try:
        check_finished(folder)
        violations = read_report(report_path(folder))
    except MeasurementError as e:
        print(f"antenna: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    for rule, count, corner, text in violations:
        where = f"at {corner[0]:.3f}, {corner[1]:.3f} um" if corner else "no shape"
        print(f"{rule:<18} {count:>5}  {where}  {text}")
    print(f"antenna violations = {sum(count for _, count, _, _ in violations)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
