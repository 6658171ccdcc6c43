# ==============================================================================
# sim_run.py  make sim: the channel bench at one corner, with a summary
# ==============================================================================
"""`make sim CORNER=...` runs `signoff sim signoff/asapulse.toml channel` at
one corner. It says first what it runs and about how long that takes, then
shows signoff's own output as it comes, and ends with a plain summary of
signoff's row lines: the rows met, and the rows missed with their figures,
each marked stretch or pending where it is one.

signoff judges every row; this script only sorts signoff's verdicts. It
exits 1 when the simulation failed (signoff printed no row, or a row whose
run gave no value) or when a row missed that is neither a stretch row of
the configuration nor in signoff/pending, and 0 otherwise."""

import fnmatch
import os
import re
import subprocess
import sys

from .datasheet_sources import read_pending, read_toml

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/asapulse.toml"
NAME = "asapulse"
BENCH = "channel"

# Wall time of one channel bench on one core, minutes, from the runs of
# 2026-12-23 (signoff sim ... channel, one corner a run, others running
# beside them); the slow corner's longer periods make it the longest.
MINUTES = {"typ": 12, "slow": 14, "fast": 11}

ROW = re.compile(r"^row (?P<name>[A-Za-z0-9_]+), (?P<status>[^:]+):\s*(?P<rest>.*)$")


def stretch_rows(root=ROOT, config=CONFIG):
    """Names of the rows marked stretch in the configuration and the files
    that it includes."""
    out, path, seen = set(), os.path.join(root, config), set()
    while path and path not in seen and os.path.isfile(path):
        seen.add(path)
        data = read_toml(path)
        out |= {r["name"] for r in data.get("spec", []) if r.get("stretch")}
        include = data.get("include")
        path = os.path.join(root, include) if include else None
    return out


def pending_rows(pending):
    """The row keys of the pending list, as patterns on 'NAME:spec:ROW'."""
    return [k for k in pending if k.count(":") == 2 and k.split(":")[1] == "spec"]


def is_pending(row, patterns):
    return any(fnmatch.fnmatchcase(f"{NAME}:spec:{row}", p) for p in patterns)


def rows_of(lines):
    """(name, status, rest) of each row line that signoff printed."""
    out = []
    for line in lines:
        m = ROW.match(line.strip())
        if m:
            out.append((m["name"], m["status"].strip(), m["rest"].strip()))
    return out


def summary(rows, stretch, patterns):
    """Lines of the summary and the exit code."""
    met = [r for r in rows if r[1].startswith("met")]
    missed = [r for r in rows if r[1].startswith("missed")]
    other = [r for r in rows if r not in met and r not in missed]
    lines = [f"== summary: {len(met)} rows met, {len(missed)} missed, "
             f"{len(other)} not judged"]
    code = 0
    for name, status, rest in met:
        lines.append(f"  met      {name}: {rest}")
    for name, status, rest in missed:
        if name in stretch:
            tag = "stretch row, gates nothing"
        elif is_pending(name, patterns):
            tag = "in signoff/pending"
        else:
            tag = "not pending: fails"
            code = 1
        lines.append(f"  missed   {name}: {rest} ({tag})")
    for name, status, rest in other:
        lines.append(f"  {status}: {name}: {rest} (the simulation failed)")
        code = 1
    if not rows:
        lines.append("  signoff printed no row: the simulation failed")
        code = 1
    return lines, code


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in MINUTES:
        print(f"usage: python3 -m asapulse.sim_run CORNER ({', '.join(MINUTES)})",
              file=sys.stderr)
        return 2
    corner = argv[0]
    print(f"== make sim: the channel bench at the {corner} corner: six transients of "
          "the whole channel (10, 40, 100, 250, 500 nA and 1 uA into WE, each from "
          "its DC point with EN rising), with the drawn core from its extracted "
          f"netlist; about {MINUTES[corner]} minutes on one core, most of it the "
          "10 nA run. signoff's output follows.", flush=True)
    proc = subprocess.Popen(["signoff", "sim", CONFIG, BENCH, "--corner", corner],
                            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    lines = []
    for line in proc.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        lines.append(line)
    proc.wait()
    rows = rows_of(lines)
    text, code = summary(rows, stretch_rows(),
                         pending_rows(read_pending(os.path.join(ROOT, "signoff", "pending"))))
    if proc.returncode != 0 and not rows:
        code = 1
    print("\n".join(text))
    print(f"== make sim: exit {code}"
          + ("" if code == 0 else ": see the lines marked 'fails' or 'the simulation failed'"))
    return code


if __name__ == "__main__":
    sys.exit(main())
