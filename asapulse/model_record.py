# ==============================================================================
# model_record.py  recorded model runs outside CI, as Markdown tables
# ==============================================================================
"""Runs a bench of records/model.toml through `signoff sim` and writes its
figures under doc/records/: `sweep` the model from 10 nA to 3 uA at one
corner, with its points as a CSV, and `pvt` the model bench across
temperature and supply. A run that prints no figure or exits non-zero is
listed under its table, and the exit code is then 1."""

import argparse
import csv
import datetime
import os
import re
import shutil
import subprocess
import sys

from .record import LINE, ROOT, parse, table, write_record

MORE = re.compile(r" and \d+ more$")
PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")

CONFIG = "records/model.toml"
NOTE = ("Every figure below is tagged model: it comes from the Verilog-A model "
        "(model/asapulse_channel.va), whose parameters come from block runs on "
        "the extracted core at the same condition, except those that name the "
        "channel, which come from the whole channel on transistors.")


def simulate(bench, out, corner, at, jobs):
    """One signoff sim; returns its command, exit code and output."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out,
           "-j", str(jobs)]
    for a in at:
        cmd += ["--at", a]
    run = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    return cmd, run.returncode, whole(run.stdout, out, bench)


def whole(text, out, bench):
    """signoff's output with each line that it cut short ('... and 5 more')
    written out in full from the bench's own log in its run folder, where
    the bench printed one `name = number` line a figure. A line whose log
    is missing or holds fewer figures is left as signoff printed it, and
    the record then lists it as a run that printed no figure."""
    lines = []
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1) == bench and MORE.search(line.strip()):
            where = m.group(3).split()
            folder = "_".join([m.group(2)] + [w.replace("=", "_") for w in where])
            log = os.path.join(ROOT, out, "spec", bench, folder, "command.log")
            figures = []
            if os.path.isfile(log):
                with open(log, errors="replace") as f:
                    figures = [PRINTED.match(ln.strip()) for ln in f]
                figures = [g for g in figures if g]
            shown = m.group(4).count("=")
            if len(figures) > shown:
                line = (f"{m.group(1)} {m.group(2)}{m.group(3)}: "
                        + ", ".join(f"{g.group(1)}={g.group(2)}" for g in figures))
        lines.append(line)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def sweep_points(path):
    """Markdown rows of the sweep's CSV."""
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise ValueError(f"{path}: no points")
    lines = ["| I (nA) | T (us) | 1/T (kHz) | line (kHz) | deviation (% of reading) |",
             "|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {float(r['current_a']) * 1e9:.4g} | {float(r['period_s']) * 1e6:.6g} "
                     f"| {float(r['frequency_hz']) * 1e-3:.6g} | {float(r['line_hz']) * 1e-3:.6g} "
                     f"| {float(r['deviation_pct_of_reading']):.3g} |")
    return lines


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("record", choices=("sweep", "pvt"))
    p.add_argument("--corner", default="typ")
    p.add_argument("--temps", default="0,27,85")
    p.add_argument("--vdds", default="3.0,3.3,3.6")
    a = p.parse_args(argv)

    if a.record == "sweep":
        bench, at, jobs = "model_sweep", [], 1
        title = f"Model sweep from 10 nA to 3 uA at {a.corner}"
        intro = ("The model's period at 30 log-spaced currents from 10 nA to 3 uA and "
                 "at the five fit currents, from the DC point with EN low, EN rising "
                 "at 2 us, then the first period and at least three steady ones. The "
                 "deviation in the points' table is from the least-squares line of "
                 "1/T over the five fit currents, 40 nA to 1 uA, in % of each "
                 "reading; the figure lin_10n_pct in the runs' table is the stretch "
                 "row's, from the line over 10 nA to 1 uA.")
    else:
        bench, at, jobs = "model_condition", [f"temp={a.temps}", f"vdd={a.vdds}"], 2
        title = f"Model across temperature and supply, {a.corner} process"
        intro = ("The model bench at each temperature and VDDA: block runs at 1 uA "
                 "for the parameters, the model and the whole channel on transistors "
                 "at 40 nA, 500 nA and 1 uA, and the model's five-point sweep from "
                 "40 nA to 1 uA. VDDL stays at the corner's value.")
    label = f"model_{a.record}"
    out = os.path.join("build", "records", label)
    cmd, code, text = simulate(bench, out, a.corner, at, jobs)
    lines, misses = table(bench, [(a.corner, cmd, code, text)])

    stamp = datetime.date.today().isoformat()
    doc = [f"# {title}", "",
           f"Generated by `python3 -m asapulse.model_record {a.record}` "
           f"(make target `{label}`); do not edit.", "",
           intro, "", NOTE, "",
           f"Run: `{' '.join(cmd)}` on {stamp}.", ""]
    doc += [ln for ln in text.splitlines() if ln.startswith("Not a sign-off.")] + [""]
    doc += ["The figures of each run are in the table below.", ""] + lines + [""]

    if a.record == "sweep" and parse(text, bench):
        source = os.path.join(ROOT, out, "spec", bench, a.corner, "model_sweep.csv")
        if os.path.isfile(source):
            shutil.copyfile(source, os.path.join(ROOT, "doc", "records", f"{label}.csv"))
            doc += [f"The points are below and in `doc/records/{label}.csv`.", ""]
            doc += sweep_points(source) + [""]
        else:
            misses.append(f"- {a.corner}: no model_sweep.csv in the run folder")
    if misses:
        doc += ["Runs that printed no figure or failed:", ""] + misses + [""]

    write_record(label, doc)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
