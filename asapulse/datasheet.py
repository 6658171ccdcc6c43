# ==============================================================================
# datasheet.py  the datasheet, collected from the sign-off runs and records
# ==============================================================================
"""Writes doc/datasheet.md and doc/plots/*.png from the last sign-off runs
(build/signoff/asapulse and build/signoff/core) and the records under
doc/records. It simulates nothing. A figure that a row of signoff/pending
covers is written as pending with that row's reason; any other figure that
cannot be found is named on stderr, the datasheet goes to a draft under
build/datasheet/draft instead, and the exit code is 1."""

import argparse
import csv
import math
import os
import re
import shutil
import sys

import numpy as np

from . import datasheet_plots as plots
from .datasheet_sources import (Figures, SignoffRun, SourceError, read_pending,
                                read_toml, subckt_ports)
from .fit import C_INT, DV_NOM, line_fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = {"asapulse": "signoff/asapulse.toml", "core": "signoff/core.toml"}
CURRENTS = (("10n", 10e-9), ("40n", 40e-9), ("100n", 100e-9),
            ("250n", 250e-9), ("500n", 500e-9), ("1u", 1e-6))
FIT_LABELS = ("40n", "100n", "250n", "500n", "1u")
CLOCK_HZ = 32e6
LOOP_POINTS = {"pstat": [(c, i) for c in ("400p", "2n", "10n") for i in ("40n", "1u")],
               "we": [(c, i) for c in ("400p", "2n", "10n") for i in ("10n", "40n", "1u")]}
MARGIN_AGREEMENT = 0.5          # record against sign-off loop margin, degrees
PHASE_MARGIN_MIN = 45.0
REVIEW = "Design review of the CA channel"

# views of the figures
EXTRACTED = "extracted core"
LOOP_VIEW = "schematic OTA with extracted core"
NOISE_VIEW = "schematic OTAs with extracted core"
MODEL = "model"


def fmt(value, digits=3):
    """A number with digits significant figures, plain notation."""
    if value is None:
        return "missing"
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    exponent = int(math.floor(math.log10(abs(value))))
    decimals = max(0, digits - 1 - exponent)
    return f"{value:,.{decimals}f}" if abs(value) >= 10000 else f"{value:.{decimals}f}"


def span(values, digits=3):
    """'a to b' of a list of numbers, or the one number."""
    values = [v for v in values if v is not None]
    if not values:
        return "missing"
    lo, hi = min(values), max(values)
    return fmt(lo, digits) if fmt(lo, digits) == fmt(hi, digits) else \
        f"{fmt(lo, digits)} to {fmt(hi, digits)}"


class Sheet:
    """Markdown lines with numbered sections."""

    def __init__(self):
        self.lines = []
        self.number = 0

    def section(self, title):
        self.number += 1
        self.lines += [f"## {self.number}. {title}", ""]

    def para(self, text):
        self.lines += [text, ""]

    def table(self, intro, header, rows):
        self.lines += [intro, "", "| " + " | ".join(header) + " |",
                       "|" + "---|" * len(header)]
        for row in rows:
            self.lines.append("| " + " | ".join(str(c) for c in row) + " |")
        self.lines.append("")

    def image(self, alt, path):
        self.lines += [f"![{alt}]({path})", ""]


# ------------------------------------------------------------------------------
# Context
# ------------------------------------------------------------------------------

class Context:
    """The sources, the figures and the views of one datasheet."""

    def __init__(self, root):
        self.root = root
        self.runs = {name: SignoffRun(os.path.join(root, "build", "signoff", name), config)
                     for name, config in CONFIGS.items()}
        self.pending = read_pending(os.path.join(root, "signoff", "pending"))
        self.f = Figures(root, self.runs, self.pending)
        self.limits = read_toml(os.path.join(root, "signoff", "asapulse.limits.toml"))
        self.config = read_toml(os.path.join(root, "signoff", "asapulse.toml"))
        self.core_limits = read_toml(os.path.join(root, "signoff", "core.limits.toml"))
        self.corners = [c["name"] for c in self.limits["corner"]]
        self.plots = {}              # name: (function, args)
        run = self.runs["asapulse"]
        self.core_extracted = run.present and "core" not in run.schematic_cells() \
            and bool(run.schematic_cells())
        if run.present and not self.core_extracted:
            self.f.miss("extracted core in the sign-off run (its notes list the core "
                        "among the schematic cells)")

    def pending_reason(self, row):
        return self.pending.get(f"asapulse:spec:{row}")

    def all_rows(self):
        """Rows of the limits, the project's rows and the core's, in order."""
        rows = [dict(r, config="asapulse") for r in self.limits.get("spec", [])]
        rows += [dict(r, config="asapulse") for r in self.config.get("spec", [])]
        rows += [dict(r, config="core") for r in self.core_limits.get("spec", [])]
        return rows

    def record_view(self, label, bench):
        """Extracted core when signoff said that the record's other blocks
        alone were schematic, or, for a record older than that line, when
        the record said it ran the layouts that its configuration names and
        records/records.toml names the core's; else schematic."""
        rec = self.f.record(label)
        if rec is None:
            return "missing"
        entry = rec.get(bench, rec.get(""))
        if entry is None:
            self.f.miss(f"bench {bench} in record {label}")
            return "missing"
        says = " ".join(entry["says"])
        if "Schematic of" in says and "core" not in says.split("Schematic of", 1)[1]:
            return EXTRACTED
        if not says and "unless the configuration names a layout" in entry["note"] \
                and self.records_name_core_layout():
            return EXTRACTED
        self.f.miss(f"extracted core in record {label} (signoff says: {says or 'nothing'})")
        return "schematic"

    def records_name_core_layout(self):
        """Whether the records' configuration, through its includes, gives
        the core a layout."""
        path = os.path.join(self.root, "records", "records.toml")
        seen = set()
        while path and path not in seen and os.path.isfile(path):
            seen.add(path)
            data = read_toml(path)
            for cell in data.get("cell", []):
                if cell.get("name") == "core" and cell.get("layout"):
                    return True
            include = data.get("include")
            path = os.path.join(self.root, include) if include else None
        return False

    def run_name(self, config="asapulse"):
        r = self.runs[config]
        if not r.present:
            return f"sign-off run of {r.config} (missing)"
        return f"sign-off run of {r.config}, {r.date}"


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

def head(s, c):
    runs = []
    for name in CONFIGS:
        r = c.runs[name]
        if r.present:
            runs.append(f"the sign-off run of `{r.config}` on {r.date} (SIGNOFF {r.verdict})")
        else:
            runs.append(f"the sign-off run of `{r.config}` (not found)")
    s.lines += [
        "# asapulse chronoamperometry channel",
        "",
        "Generated by `make datasheet` (`python3 -m asapulse.datasheet`) from "
        + " and ".join(runs) + ", and from the records under `doc/records` named "
        "with each figure; do not edit.",
        "",
    ]
    s.para(
        "asapulse reads one working electrode of a three-electrode cell in "
        "chronoamperometry on IHP SG13G2. A potentiostat holds the reference "
        "electrode at its set-point, a second loop holds WE 650 mV above RE through "
        "a cascoded 1:1 PMOS mirror, and the mirror's copy of the sensor current "
        "charges a 15 pF MIM capacitor from V2 to V1. A two-stage comparator with a "
        "switched reference and a reset switch to V2 make this a relaxation "
        "oscillator, so the period is T = C (V1 - V2) / I + td and 1/T tracks the "
        "current from 40 nA to 1 uA. A level shifter hands one pulse a period to a "
        "1.2 V period counter on a 32 MHz clock.")
    s.para(
        "Every figure names its view and its run. \"Extracted core\" means that the "
        "core (mirror, integrator, comparator and its local bias) was drawn and "
        "simulated from its extracted netlist, capacitance only, while bias, "
        "pstat_ota, we_ota and level_shifter ran from their schematics with the "
        "kit's models and junction areas. The extracted nodes also carry the 10 fF "
        "of estimated wire load that every node receives, kept as a margin. "
        "\"Schematic OTA with extracted core\" marks the loop figures, which the "
        "OTAs on their schematics set. \"Model\" marks figures of the Verilog-A "
        "model, and the counter's figures name their RTL or routed view.")


def pins(s, c):
    s.section("Pins")
    functions = {
        "VDDA": ("supply", "analog supply, 3.0 to 3.6 V"),
        "VDDL": ("supply", "logic supply, 1.08 to 1.32 V"),
        "VSS": ("supply", "common ground"),
        "WE": ("analog, VDDA", "working electrode: sources the sensor current, held at VWE_SET"),
        "RE": ("analog, VDDA", "reference electrode sense, held at VRE_SET"),
        "CE": ("analog, VDDA", "counter electrode drive"),
        "VRE_SET": ("analog input", "RE set-point, 1.30 V"),
        "VWE_SET": ("analog input", "WE set-point, 1.95 V, 650 mV above VRE_SET"),
        "V1": ("analog input", "upper threshold, 1.50 V, from a reference buffer"),
        "V2": ("analog input", "lower threshold and reset level, 0.50 V; takes 15 pC a period"),
        "IBIAS": ("current input", "bias current, 1.0 uA sourced from VDDA into the pin"),
        "EN": ("digital input, VDDA", "high runs the converter; low holds RAMP at V2"),
        "PULSE": ("digital output, VDDL", "one pulse a period, tens of ns wide, to the counter"),
    }
    ports = subckt_ports(os.path.join(c.root, "ip", "ca_channel.sp"), "ca_channel")
    unknown = [p for p in ports if p not in functions]
    if unknown:
        c.f.miss(f"pin description of {', '.join(unknown)}")
    s.table("The analog top cell `ca_channel` has the pins below, in the order of "
            "its subcircuit. RAMP has no pin, because a pad would add to the 15 pF "
            "and leak into the 10 nA reading.",
            ["Pin", "Type", "Function"],
            [[p, *functions.get(p, ("missing", "missing"))] for p in ports])
    s.table("The period counter has the ports below.",
            ["Port", "Direction", "Function"],
            [["clk", "in", "32 MHz clock"],
             ["rst_n", "in", "asynchronous reset, active low; held low whenever EN is low"],
             ["pulse", "in", "PULSE from the level shifter"],
             ["periods16", "in", "0 counts one period, 1 counts sixteen"],
             ["count[19:0]", "out", "clock cycles over the periods counted"],
             ["done", "out", "result valid, held until rst_n"],
             ["overflow", "out", "count saturated at all ones"]])


def conditions(s, c):
    s.section("Operating conditions")
    rows = []
    for corner in c.limits["corner"]:
        passives = corner.get("res", "typical")
        rows.append([corner["name"], corner.get("process"), f"{corner['vdd']:.1f} V",
                     f"{corner.get('params', {}).get('vddl', 0):.2f} V",
                     f"{corner['temp']} C", passives])
    s.table("Every figure is given at the three signed-off corners below, unless "
            "its row names fewer. Slow and cold gives the least headroom, fast and "
            "hot the most leakage.",
            ["Corner", "Process", "VDDA", "VDDL", "Temperature", "Resistors and MIM"],
            rows)
    s.table("The specification sets the ranges below.",
            ["Quantity", "Range"],
            [["VDDA", "3.0 to 3.6 V"], ["VDDL", "1.08 to 1.32 V"],
             ["Temperature", "0 to 85 C"],
             ["WE current", "40 nA to 1 uA (10 nA for the stretch row)"],
             ["Double-layer capacitance Cdl", "400 pF to 10 nF, with Rs 1 kohm and Rct 10 Mohm"],
             ["Cell voltage V_WE - V_RE", "650 mV"],
             ["Counter clock", "32 MHz"]])


ROW_VIEW = {"channel": EXTRACTED, "mirror_mc": EXTRACTED, "startup": EXTRACTED,
            "comparator_mc": EXTRACTED, "core_tb": EXTRACTED,
            "channel_counter": f"{EXTRACTED}, counter RTL in d_cosim",
            "pstat_loop": LOOP_VIEW, "we_loop": LOOP_VIEW, "model": MODEL,
            "counter_tb": "RTL", "counter_reset": "RTL and gate level",
            "counter_flow": "routed counter"}


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g} {unit}".strip()
    if lo is not None:
        return f"at least {lo:g} {unit}".strip()
    return f"at most {hi:g} {unit}".strip()


def digits_for(row, values, digits=3):
    """More figures where a value lies within 1% of its bound."""
    for bound in (row.get("min"), row.get("max")):
        if bound and any(abs(v - bound) < 0.01 * abs(bound) for v in values):
            return 5
    return digits


def meets(row, values):
    lo, hi = row.get("min"), row.get("max")
    return all((lo is None or v >= lo) and (hi is None or v <= hi) for v in values)


def characteristics(s, c):
    s.section("Electrical characteristics")
    rows, notes = [], []
    for row in c.all_rows():
        name = row["name"]
        bench = row["figure"].split(".")[0]
        reason = c.pending_reason(name) if row["config"] == "asapulse" else None
        got = c.runs[row["config"]].row_values(name) if c.runs[row["config"]].present else []
        if not got and reason is None:
            c.f.row(name, row["config"])
        values = [v for _, v in got]
        corner_of = {w: v for w, v in got}
        d = digits_for(row, values)
        if "samples" in row and row.get("statistic") == "3sigma":
            lo_text, typ_text, hi_text = (fmt(min(values), d), fmt(sum(values) / 2, d),
                                          fmt(max(values), d)) if values else ("", "", "")
            condition = "typ, mean and 3 sigma of 30 samples (typ column: mean)"
        elif "samples" in row:
            lo_text, typ_text, hi_text = (fmt(min(values), d), fmt(float(np.mean(values)), d),
                                          fmt(max(values), d)) if values else ("", "", "")
            condition = "typ, 30 mismatch samples (typ column: mean)"
        elif "at" in row:
            at_typ = [v for w, v in got if w.startswith("typ")]
            lo_text, hi_text = (fmt(min(values), d), fmt(max(values), d)) if values else ("", "")
            typ_text = fmt(min(at_typ), d) if at_typ else ""
            condition = ", ".join(f"{k} {', '.join(v)}" for k, v in row["at"].items()) \
                + " (typ column: lowest at typ)"
        else:
            typ_text = fmt(corner_of["typ"], d) if "typ" in corner_of else ""
            if row.get("corners") == ["typ"]:
                lo_text = hi_text = ""
                condition = "typ only"
            else:
                lo_text = fmt(min(values), d) if values else ""
                hi_text = fmt(max(values), d) if values else ""
                condition = "typ, slow, fast"
        if reason:
            notes.append(f"{name}: {reason}")
        if not values:
            status = "pending" if reason else "missing"
        elif meets(row, values):
            status = "met"
        elif row.get("stretch"):
            status = "unmet, stretch row (gates nothing)"
        else:
            status = "unmet, pending" if reason else "unmet"
        view = ROW_VIEW.get(bench, "missing") if values else ""
        if view == "missing":
            c.f.miss(f"the view of bench {bench} (row {name})")
        rows.append([f"{row.get('about', name)} ({name})", condition, lo_text, typ_text,
                     hi_text, limit_text(row), status, view])
    s.table(f"The table below holds every row of the specification, the project's "
            f"own rows and the drawn core's row, each with its least, typical and "
            f"greatest value over the corners or samples that the row names, from "
            f"the {c.run_name('asapulse')} and the {c.run_name('core')}.",
            ["Characteristic", "Condition", "Min", "Typ", "Max", "Limit", "Status", "View"],
            rows)
    if notes:
        s.lines += ["The pending rows stand in the pending list with these reasons:", ""]
        s.lines += [f"- {n}" for n in notes] + [""]

    # other figures of the channel bench
    other = []
    for figure, text, unit in (("td_ns", "dead time td, the intercept of T against 1/I", "ns"),
                               ("we_ota_out_1u_v", "we_ota output at 1 uA (follower gate)", "V"),
                               ("ramp_min_v", "lowest RAMP after EN", "V"),
                               ("first_1u_ratio", "first period after EN at 1 uA, in nominal periods", "")):
        vals = [c.f.signoff("channel", figure, corner) for corner in c.corners]
        other.append([text, *[fmt(v, 5 if figure == "ramp_min_v" else 3) for v in vals], unit])
    s.table(f"The channel bench also prints the figures below ({EXTRACTED}, "
            f"{c.run_name()}).",
            ["Figure", *c.corners, "Unit"], other)


def transfer(s, c, plot_dir):
    s.section("Transfer function")
    rows, corners = [], {}
    for lab, inom in CURRENTS:
        cells = [lab.replace("u", " uA").replace("n", " nA")]
        for corner in c.corners:
            period = c.f.signoff("channel", f"period_{lab}_us", corner)
            iwe = c.f.signoff("channel", f"iwe_{lab}_na", corner)
            cells.append(f"{fmt(iwe, 4)} nA, {fmt(period, 4)} us"
                         if None not in (period, iwe) else "missing")
        rows.append(cells)
    for corner in c.corners:
        got = [(c.f.signoff("channel", f"iwe_{lab}_na", corner),
                c.f.signoff("channel", f"period_{lab}_us", corner)) for lab, _ in CURRENTS]
        if any(None in g for g in got):
            continue
        i = np.array([g[0] for g in got]) * 1e-9
        period = np.array([g[1] for g in got]) * 1e-6
        fit = [k for k, (lab, _) in enumerate(CURRENTS) if lab in FIT_LABELS]
        corners[corner] = (i, period, line_fit(i[fit], 1.0 / period[fit]))
    s.table(f"The table below gives the measured WE pin current and the steady "
            f"period at each current of the channel bench ({EXTRACTED}, "
            f"{c.run_name()}).", ["Current", *c.corners], rows)

    model = None
    model_reason = c.pending_reason("model_agreement")
    if model_reason is None:
        model = read_model_sweep(c)
    if len(corners) == len(c.corners):
        c.plots["transfer.png"] = (plots.transfer, (corners, model,
                                   f"{EXTRACTED}: {c.run_name()}"
                                   + ("; model: record make model_sweep" if model else "")))
    s.image("1/T against WE current", "plots/transfer.png")
    low = []
    for corner, (i, period, (a, b)) in corners.items():
        low.append((1.0 / period[0] / (a + b * i[0]) - 1.0) * 100.0)
    text = ("The plot shows 1/T against the measured WE pin current at the three "
            "corners, and below it each point's deviation from that corner's "
            "least-squares line through 40 nA to 1 uA, in % of reading. The dead "
            "time td bends the curve at the low end")
    text += (f": the 10 nA point, outside the fitted range, lies {span(low)}% of "
             "reading from the line." if low else ".")
    if model is None:
        text += (" The model's curve from 10 nA to 3 uA is not drawn: "
                 f"{model_reason or 'missing'}.")
    else:
        text += (f" The grey line is the model at {model[3]} from 10 nA to 3 uA "
                 f"({MODEL}, record `make model_sweep`).")
    s.para(text)


def read_model_sweep(c):
    """(current A, period s, line, corner) of the model's sweep CSV and its
    record, or None."""
    rec = c.f.record("model_sweep")
    path = c.f.file(os.path.join("doc", "records", "model_sweep.csv"))
    if path is None or rec is None:
        return None
    runs = " ".join(entry["run"] for entry in rec.values())
    m = re.search(r"--corner (\w+)", runs)
    if m is None:
        c.f.miss("the corner of record model_sweep")
        return None
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    try:
        i = np.array([float(r["current_a"]) for r in rows])
        period = np.array([float(r["period_s"]) for r in rows])
    except (KeyError, ValueError):
        c.f.miss("current_a and period_s columns of doc/records/model_sweep.csv")
        return None
    order = np.argsort(i)
    i, period = i[order], period[order]
    fit = (i >= 40e-9 * 0.999) & (i <= 1e-6 * 1.001)
    if np.count_nonzero(fit) < 2:
        c.f.miss("model sweep points from 40 nA to 1 uA")
        return None
    return i, period, line_fit(i[fit], 1.0 / period[fit]), m.group(1)


def gain_error(s, c):
    s.section("Gain error")
    gain = c.f.signoff("channel", "gain_err_pct", "typ")
    td = c.f.signoff("channel", "td_ns", "typ")
    trips = c.f.samples("comparator_mc", "upper_trip_mv")
    if None in (gain, td) or trips is None:
        s.para("The gain error's parts are missing from the sign-off run.")
        return
    trip = float(np.mean(trips))
    span_part = DV_NOM / (DV_NOM + trip / 1e3) - 1.0
    x = np.array([inom for lab, inom in CURRENTS if lab in FIT_LABELS])
    _, b = line_fit(x, x / (C_INT * DV_NOM + x * td * 1e-9))
    dead_part = b * C_INT * DV_NOM - 1.0
    rest = (1.0 + gain / 100.0) / ((1.0 + span_part) * (1.0 + dead_part)) - 1.0
    s.table(f"The gain error is the fitted slope of 1/T against I, times 15 pF x "
            f"1.0 V, less 1; it is {fmt(gain)}% at typ ({EXTRACTED}, "
            f"{c.run_name()}) against the specification's -10 to +10%. The parts "
            f"below multiply to it (finding C5 of \"{REVIEW}\").",
            ["Part", "Share at typ", "Taken from"],
            [["Span: each ramp starts at V2 and ends at the upper trip, "
              f"{fmt(trip)} mV above V1 on average", f"{fmt(span_part * 100)}%",
              "mean of comparator_mc's 30 upper trips"],
             [f"Dead time td = {fmt(td)} ns, fitted from 40 nA to 1 uA",
              f"{fmt(dead_part * 100)}%", "five-point fit of I / (C dV + I td)"],
             ["Capacitor and mirror: the MIM's value, RAMP's wiring and the "
              "devices on it, and the mirror's ratio", f"{fmt(rest * 100)}%",
              "the rest of the measured gain error"],
             ["Measured", f"{fmt(gain)}%", "channel.gain_err_pct at typ"]])
    s.para("The upper trip's offset does not cancel, because the reset switch "
           "holds RAMP at V2 through the comparator's delay and every ramp starts "
           f"there. Its spread over the samples (sigma {fmt(float(np.std(trips, ddof=1)))} mV) "
           "moves the gain with mismatch. The MIM moves with its wcs and bcs "
           "values at the slow and fast corners, which is why the gain row is held "
           "at typ alone. The note \"Gain error of the channel\" gives how each part "
           "was taken.")


def power(s, c):
    s.section("Power")
    blocks = (("bias", "bias (IBIAS included)"), ("pstat_ota", "pstat_ota"),
              ("we_ota", "we_ota"), ("core", "core (mirror 2I included)"),
              ("level_shifter", "level_shifter (VDDL)"), ("total", "total"))
    rows = []
    for block, text in blocks:
        cells = [text]
        for corner in c.corners:
            label = f"power_blocks_{corner}"
            p = c.f.recorded(label, "power_blocks", f"{block}_uw", corner)
            i = None if block == "total" else \
                c.f.recorded(label, "power_blocks", f"{block}_ua", corner)
            cells.append("missing" if p is None else
                         fmt(p) + " uW" + (f" ({fmt(i)} uA)" if i is not None else ""))
        rows.append(cells)
    views = {c.record_view(f"power_blocks_{corner}", "power_blocks") for corner in c.corners}
    channel = [c.f.signoff("channel", "power_uw", corner) for corner in c.corners]
    rows.append(["channel bench, whole channel",
                 *["missing" if v is None else fmt(v) + " uW" for v in channel]])
    s.table(f"Each block draws its supply through its own meter at 1 uA into WE, "
            f"averaged over whole steady periods ({', '.join(sorted(views))}; "
            f"records `make power_blocks`, one target a corner). The last line is "
            f"the channel bench's own power figure ({c.run_name()}), against the "
            f"specification's 170 uW at typ.", ["Block", *c.corners], rows)


def stability(s, c, plot_dir):
    s.section("Stability")
    rows = []
    fc_pstat, fc_we = {}, {}
    for loop, bench in (("pstat", "pstat_loop"), ("we", "we_loop")):
        for corner in c.corners:
            margins, crossings = [], []
            for cdl, iwe in LOOP_POINTS[loop]:
                pm = c.f.signoff(bench, "pm_deg", corner, cdl=cdl, iwe=iwe)
                fc = c.f.signoff(bench, "fc_khz", corner, cdl=cdl, iwe=iwe)
                margins.append(pm)
                crossings.append(fc)
                label = f"loop_curves_{corner}"
                rec = c.f.recorded(label, f"loop_curves_{loop}", f"pm_{cdl}_{iwe}_deg", corner)
                if None not in (rec, pm) and abs(rec - pm) > MARGIN_AGREEMENT:
                    c.f.miss(f"agreement of record {label} ({loop} cdl={cdl} iwe={iwe}: "
                             f"{rec:.2f} deg) with the sign-off run ({pm:.2f} deg)")
            (fc_pstat if loop == "pstat" else fc_we)[corner] = crossings
            rows.append([{"pstat": "potentiostat", "we": "WE"}[loop], corner,
                         span(margins), span(crossings)])
    s.table(f"The table below gives the phase margin at the lowest-margin unity "
            f"crossing, and the crossing frequencies, over Cdl of 400 pF, 2 nF and "
            f"10 nF and WE currents of 40 nA and 1 uA (and 10 nA for the WE loop), "
            f"each loop broken at a gate input with the other loop closed "
            f"({LOOP_VIEW}, {c.run_name()}).",
            ["Loop", "Corner", "Phase margin (deg)", "Crossing (kHz)"], rows)
    ratios = []
    for corner in c.corners:
        p, w = fc_pstat.get(corner, []), fc_we.get(corner, [])
        if p and w and None not in p and None not in w:
            ratios.append(min(p) / max(w))
    s.para("The potentiostat is Miller compensated, not load-compensated by the "
           "cell capacitance as the specification describes it. The WE is a "
           "current-source node, and at 40 nA the WE loop's mid-band "
           "transconductance is only a few uS, so the cell capacitance cannot reach "
           "CE as a load; a potentiostat compensated by it would cross in the pin "
           "capacitance, above the WE loop. Its Miller capacitor is taken through "
           "the output-side cascode, which makes it an integrator whatever the "
           "electrode and the fast loop of the two. The WE loop is the slow one: "
           "the mirror charges Cdl, so the WE node is itself its integrator, and "
           "its crossing scales with the mirror's transconductance over Cdl. "
           + (f"The potentiostat crosses at least {fmt(min(ratios), 2)} times above "
              "the WE loop at every corner and point." if len(ratios) == len(c.corners)
              else "The crossing ratio is missing."))
    loop_plot(s, c)
    we_fixture(s, c)


def loop_plot(s, c):
    path = c.f.file(os.path.join("doc", "records", "loop_curves.csv"))
    curves, margins = {}, {}
    if path is not None:
        with open(path, newline="") as f:
            data = {}
            for r in csv.DictReader(f):
                key = (r["loop"], r["cdl"], r["iwe"], r["corner"])
                data.setdefault(key, []).append(
                    (float(r["frequency_hz"]), float(r["gain_db"]), float(r["phase_deg"])))
        for key, points in data.items():
            a = np.array(points)
            curves[key] = (a[:, 0], a[:, 1], a[:, 2])
        for loop, cdl, iwe, corner in curves:
            if corner == "typ":
                bench = {"pstat": "pstat_loop", "we": "we_loop"}[loop]
                pm = c.f.signoff(bench, "pm_deg", "typ", cdl=cdl, iwe=iwe)
                fc = c.f.signoff(bench, "fc_khz", "typ", cdl=cdl, iwe=iwe)
                margins[(loop, cdl, iwe)] = (pm, fc)
        if not curves:
            c.f.miss("curves in doc/records/loop_curves.csv")
    if curves and None not in [v for m in margins.values() for v in m]:
        c.plots["loops.png"] = (plots.loops, (curves, margins,
                                f"{LOOP_VIEW}: records make loop_curves; margins: {c.run_name()}"))
    s.image("Loop gains", "plots/loops.png")
    s.para("The plot shows the loop gain and phase of a few points of each loop, "
           "typ in thick lines and slow and fast in thin dashed and dotted ones "
           "(records `make loop_curves`, one target a corner). The legend gives "
           "the margin and crossing at typ from the sign-off run; the records' own "
           f"margins agree with it within {MARGIN_AGREEMENT} degree at every point "
           "and corner, which the generator checks.")


def we_fixture(s, c):
    rec = c.f.record("we_fixture")
    entry = None if rec is None else rec.get("we_fixture", rec.get(""))
    if entry is None:
        c.f.miss("the table of record we_fixture")
        return
    rows = entry["rows"]
    table = {}
    for corner, point, figures in rows:
        params = dict(p.split("=") for p in point.split())
        try:
            pm = float(figures["pm_deg"])
        except (KeyError, ValueError):
            c.f.miss(f"we_fixture.pm_deg at {corner} {point}")
            continue
        table.setdefault(params["rsd"], {}).setdefault(params["cwe"], []).append(pm)
    view = c.record_view("we_fixture", "we_fixture")
    lines = []
    for rsd, text in (("1m", "a bare capacitor from WE to ground"),
                      ("1k", "1 kohm in series with the capacitor")):
        by_c = table.get(rsd, {})
        order = sorted(by_c, key=farads)
        smallest = None
        for k in range(len(order)):
            if all(min(by_c[cw]) >= PHASE_MARGIN_MIN for cw in order[k:]):
                smallest = order[k]
                break
        if smallest is None:
            c.f.miss(f"a WE capacitance with 45 degrees for RSD {rsd} in record we_fixture")
            continue
        lines.append([text, capacitance_text(smallest), fmt(min(by_c[smallest]))])
    s.table(f"The WE loop's crossing scales with 1/C_WE, so the loop needs a least "
            f"capacitance on WE. With only the 2 pF pad on WE, as a current source "
            f"into WE on a test fixture gives, the loop oscillates (finding C3 of "
            f"\"{REVIEW}\"). The table gives the least capacitance that keeps {PHASE_MARGIN_MIN:g} "
            f"degrees at every corner and at 10 nA, 40 nA and 1 uA, with RE tied to "
            f"CE ({view}; record `make we_fixture`, {entry['date']}).",
            ["WE load beside the pad", "Least capacitance", "Its worst margin (deg)"],
            lines)
    s.para("For electrical test without an electrode, the channel needs a dummy "
           "cell from WE to ground beside the current source: 1 kohm in series "
           "with a capacitor of at least the value above, up to 10 nF. The "
           "electrode's own Rs and Cdl play that part in use.")


def farads(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def capacitance_text(text):
    return text.replace("p", " pF").replace("n", " nF") if text[-1] in "pn" else text + " F"


def matching(s, c, plot_dir):
    s.section("Matching")
    r40 = c.f.samples("mirror_mc", "ratio_err_40n_pct")
    r1u = c.f.samples("mirror_mc", "ratio_err_1u_pct")
    vcell = c.f.samples("mirror_mc", "vcell_err_mv")
    trips = c.f.samples("comparator_mc", "lower_trip_mv")
    if None in (r40, r1u, vcell):
        s.para("The mismatch samples are missing from the sign-off run.")
        return
    c.plots["mismatch.png"] = (plots.mismatch, (
        [("ratio error at 40 nA", r40, (-5.0, 5.0), "%", True),
         ("ratio error at 1 uA", r1u, (-5.0, 5.0), "%", True),
         ("cell voltage error, magnitude", vcell, (None, 20.0), "mV", False)],
        f"{EXTRACTED}: mirror_mc, 30 samples, {c.run_name()}"))
    s.image("Mismatch spread", "plots/mismatch.png")
    s.para(f"The plot shows the 30 fixed-seed mismatch samples of mirror_mc at typ "
           f"({EXTRACTED}, {c.run_name()}): the integrated-to-sensor current ratio "
           f"from 1 at 40 nA and 1 uA, with RAMP held at 1.0 V, and the cell "
           f"voltage's error. Red lines are the specification's limits, dashed ones "
           f"the ratio's mean and 3 sigma. The mirror's two 8/30 um devices are built of 10 um "
           f"units in series, each its own instance with its own draw. The "
           f"comparator's lower trip point lies {span(trips or [])} mV above V2 over "
           f"the same 30 samples, so the reset toward V2 always ends.")


def noise(s, c):
    s.section("Noise")
    rows = []
    views = {c.record_view(f"noise_{corner}", "noise") for corner in c.corners}
    for figure, text, unit in (
            ("density_{}_pa", "input current noise density at 1 kHz", "pA/rtHz"),
            ("current_{}_pa", "current noise that one period sees, rms", "pA"),
            ("current_{}_pct", "the same, share of reading", "%"),
            ("current16_{}_pct", "the same over sixteen periods, share of reading", "%"),
            ("cmp_noise_{}_uv", "comparator input noise above 1/T, rms", "uV"),
            ("jitter_{}_ns", "period jitter from the comparator and kT/C, rms", "ns"),
            ("period_{}_pct", "period noise, both together, share of T, rms", "%")):
        for lab in ("40n", "1u"):
            cells = [f"{text}, {lab.replace('u', ' uA').replace('n', ' nA')}"]
            for corner in c.corners:
                cells.append(fmt(c.f.recorded(f"noise_{corner}", "noise",
                                              figure.format(lab), corner)))
            rows.append(cells + [unit])
    s.table(f"ngspice has no periodic noise analysis, so the noise below is an "
            f"estimate from `.noise` about a DC point, with the bench's electrode "
            f"at Cdl of 2 nF "
            f"({', '.join(sorted(views))} for the comparator, {NOISE_VIEW} for the "
            f"front end; records `make noise`, one target a corner). The current "
            f"into RAMP, held at 1.0 V, is weighted by the period's sinc squared "
            f"from 1 Hz up, since a period reads the charge that one period brings. "
            f"The comparator's input noise above 1/T, taken at its X node 1 mV "
            f"below the upper trip and divided by the gain to X, moves the end of "
            f"each ramp by that noise over the ramp's slope, and the reset switch "
            f"adds kT/C at its start. A fixed-seed transient with noise sources was "
            f"not run.", ["Figure", *c.corners, "Unit"], rows)
    jitters = [c.f.recorded(f"noise_{corner}", "noise", f"jitter_{lab}_pct", corner)
               for corner in c.corners for lab in ("40n", "1u")]
    currents = [c.f.recorded(f"noise_{corner}", "noise", f"current_{lab}_pct", corner)
                for corner in c.corners for lab in ("40n", "1u")]
    max_jitter = max([v for v in jitters if v is not None], default=None)
    min_current = min([v for v in currents if v is not None], default=None)
    shares = []
    for lab in ("40n", "1u"):
        got = {b: c.f.recorded("noise_typ", "noise", f"share_{b}_{lab}_pct", "typ")
               for b in ("pstat_ota", "we_ota", "core", "bias", "electrode")}
        shares.append(", ".join(f"{b} {fmt(v, 2)}%" for b, v in got.items()))
    s.para("Nearly all of the front end's noise comes from the two OTAs: their "
           "input noise moves V_WE - V_RE, which drives a current through Cdl "
           "within the WE loop's bandwidth, and the mirror copies it onto the "
           f"capacitor. At typ the shares of the current noise that one period "
           f"sees are {shares[0]} at 40 nA and {shares[1]} at 1 uA. The comparator "
           f"and kT/C add at most {fmt(max_jitter, 2)}% of T, against at least "
           f"{fmt(min_current, 2)}% of reading from the front end. The kit's models can give "
           "a fully-on switch negative thermal noise, so the post script refuses "
           "a run in which any device's noise is negative or NaN; none was.")


def supply(s, c):
    s.section("Supply sensitivity")
    views = {c.record_view(f"supply_{corner}", "supply") for corner in c.corners}
    rows = []
    for figure, text, unit, digits in (
            ("period_3v0_us", "period at 1 uA, VDDA 3.0 V", "us", 5),
            ("period_3v3_us", "period at 1 uA, VDDA 3.3 V", "us", 5),
            ("period_3v6_us", "period at 1 uA, VDDA 3.6 V", "us", 5),
            ("dc_pct_per_v", "period's slope against VDDA", "%/V", 3),
            ("step_mv", "VDDA step in 1 us", "mV", 3),
            ("step_excursion_pct", "largest period change after the step", "%", 3),
            ("step_settle_us", "step to every period within 1% of the one before", "us", 3),
            ("step_tail_pct", "remaining change at the end of the run", "%", 3),
            ("step_end_us", "end of the run after the step", "us", 3),
            ("step_tail_tau_us", "time constant of the remaining change", "us", 3)):
        cells = [text]
        for corner in c.corners:
            cells.append(fmt(c.f.recorded(f"supply_{corner}", "supply", figure, corner),
                             digits))
        rows.append(cells + [unit])
    s.table(f"The period at 1 uA was taken with VDDA held at 3.0, 3.3 and 3.6 V at "
            f"each corner's process and temperature, and across a 100 mV step of "
            f"VDDA in 1 us toward 3.3 V during a ramp, 67.5 us after EN rises "
            f"({', '.join(sorted(views))}; records `make supply`, one target a "
            f"corner). The remaining change is taken from the period that the held "
            f"runs give at the new VDDA, and its time constant is fitted from its "
            f"largest value on the side where it ends to the end of the run.",
            ["Figure", *c.corners, "Unit"], rows)
    s.para("The mirror's gate is held by the WE loop while its source moves with "
           "VDDA, so the mirror's current, and with it the ramp, follows the step "
           "until the loop answers.")


def startup(s, c):
    s.section("Start-up")
    rows = []
    for figure, text, unit in (("settle_us", "supplies settled to period within 1% for good", "us"),
                               ("final_period_us", "period at the end of the run", "us"),
                               ("vcell_err_mv", "cell voltage error over the last periods", "mV")):
        rows.append([text, *[fmt(c.f.signoff("startup", figure, corner)) for corner in c.corners],
                     unit])
    s.table(f"Supplies, set-points, thresholds and IBIAS ramp from zero over 10 us "
            f"with EN tied high, at 1 uA and 2 nF ({EXTRACTED}, {c.run_name()}).",
            ["Figure", *c.corners, "Unit"], rows)


def supply_choice(s, c):
    s.section("Why the analog path runs from 3.3 V")
    weo = [c.f.signoff("channel", "we_ota_out_1u_v", corner) for corner in c.corners]
    s.table("The analog path uses thick-oxide sg13_hv devices from VDDA, because "
            "the cell bias, the mirror's compliance and the counter electrode's "
            "swing do not fit in the 1.2 V core supply together. The budget below "
            "holds at the slow corner, 3.0 V and 0 C; the cell model puts CE about "
            "650 mV below RE.",
            ["Node", "Range", "Limit it must respect"],
            [["WE", "1.95 V", "mirror compliance, about 2.2 V at 1 uA"],
             ["RE", "1.30 V", "PMOS pair common mode, about 1.85 V"],
             ["CE", "0.6 to 0.7 V DC", "NMOS output stack, about 0.35 V"],
             ["RAMP", "0.5 to 1.5 V", "mirror compliance 2.2 V, comparator common mode 1.85 V"],
             ["GATE", "1.7 to 2.3 V", "follower output, at most VDDA - 0.2 V"],
             ["we_ota output", "0.5 V (slow, 1 uA) to 2.5 V (fast, 40 nA)",
              "folded output range, 0.4 V to VDDA - 0.4 V"],
             ["pstat_ota output current", "sinks I + 65 nA at DC",
              "class-A stage sinks 3 uA at the slow corner"]])
    s.table("From ground up, the counter-electrode side stacks as below, which "
            "already needs twice the core supply before any margin.",
            ["Part of the stack", "Voltage"],
            [["NMOS output stack of pstat_ota, below CE", "0.35 V"],
             ["CE below RE, the cell returning 65 nA through 10 Mohm", "0.65 V"],
             ["cell bias, WE above RE", "0.65 V"],
             ["mirror and its cascode above WE at 1 uA (3.0 V less 2.2 V)", "0.80 V"],
             ["sum, least VDDA", "2.45 V"]])
    s.para("The set-points (RE at 1.30 V, WE at 1.95 V) leave 0.25 to 0.3 V of "
           "margin on either side at 3.0 V. The ramp's 1 V span from V2 at 0.5 V must also "
           "stay inside the mirror's compliance and the comparator's PMOS common "
           "mode. The we_ota output at 1 uA measured "
           f"{', '.join(fmt(v) + ' V' for v in weo)} at {', '.join(c.corners)} "
           f"({EXTRACTED}, {c.run_name()}), inside its 0.4 V to VDDA - 0.4 V range. "
           "Only the level shifter's output stage and the counter run from VDDL.")


def counter(s, c):
    s.section("Period counter")
    s.para("The counter counts the 32 MHz clock over one or sixteen periods and "
           "then raises done and holds count. PULSE lasts only the reset time, "
           "shorter than a clock period, so it clocks a toggle flip-flop whose "
           "output is synchronised by two flip-flops, and each toggle edge ends a "
           "period. Counting runs from one pulse to the next (or the seventeenth), "
           "so a count never depends on when EN rose. A measurement starts with an "
           "rst_n pulse; done and count hold until the next one, and rst_n is held "
           "low whenever EN is low, so a restart after EN was low is always a "
           f"fresh measurement (finding S4 of \"{REVIEW}\").")
    rows = []
    first = c.f.signoff("channel", "first_1u_ratio", "typ")
    for lab in ("10n", "40n", "1u"):
        period = c.f.signoff("channel", f"period_{lab}_us", "typ")
        if period is None:
            rows.append([lab, "missing", "missing", "missing"])
            continue
        counts = period * 1e-6 * CLOCK_HZ
        rows.append([lab.replace("u", " uA").replace("n", " nA"), fmt(counts, 4),
                     fmt(100.0 / counts, 2) + "%", fmt(100.0 / (16 * counts), 2) + "%"])
    s.table(f"One count is one clock cycle, so the resolution is one cycle over the "
            f"count. The table gives it from the period at typ ({EXTRACTED}, "
            f"{c.run_name()}).",
            ["Current", "Cycles a period", "Resolution, 1 period", "Resolution, 16 periods"],
            rows)
    period_1u = c.f.signoff("channel", "period_1u_us", "typ")
    if None not in (first, period_1u):
        first_us = first * C_INT * DV_NOM / 1e-6 * 1e6
        s.para(f"At 1 uA the first pulse after EN comes {fmt(first_us)} us after EN "
               f"({fmt(first)} nominal periods), so a result is ready about "
               f"{fmt(first_us + period_1u)} us after EN for one period and "
               f"{fmt(first_us + 16 * period_1u)} us for sixteen, plus the "
               f"synchroniser's few clock cycles (calculated from the channel "
               f"bench at typ, {EXTRACTED}).")
    reasons = {row: c.pending_reason(row) for row in
               ("counter_bench", "counter_reset", "counter_routing",
                "counter_slack_slow", "counter_slack_fast")}
    if any(reasons.values()):
        s.para("The counter's own rows (" + ", ".join(k for k, v in reasons.items() if v)
               + ") are pending, so its bench, reset test and flow figures are not "
               "given here; the reasons are in section 3.")
        return
    figures = [("counter_tb", "failures", "self-checking bench failures", "RTL"),
               ("counter_tb", "latency_1u_1_us", "rst_n release to done, 1 uA, 1 period, us", "RTL"),
               ("counter_tb", "latency_1u_16_us", "rst_n release to done, 1 uA, 16 periods, us", "RTL"),
               ("counter_reset", "unknown_outputs", "outputs unknown after reset", "RTL and gate level"),
               ("counter_flow", "violations", "routed DRC violations", "routed counter"),
               ("counter_flow", "slack_slow_ns", "worst slack, slow library corner, ns", "routed counter"),
               ("counter_flow", "slack_fast_ns", "worst slack, fast library corner, ns", "routed counter"),
               ("counter_flow", "cells", "cells", "routed counter"),
               ("counter_flow", "cell_area_um2", "cell area, um2", "routed counter")]
    s.table(f"The counter's figures below come from its benches and flow in the "
            f"{c.run_name()}; the bench drives the counter from a behavioural model "
            f"of PULSE.", ["Figure", "Value", "View"],
            [[text, fmt(c.f.signoff(bench, name, "typ")), view]
             for bench, name, text, view in figures])


def model_section(s, c):
    s.section("Model")
    reason = c.pending_reason("model_agreement")
    if reason:
        s.para(f"The Verilog-A model's figures are pending: {reason}.")
        return
    names = [("agreement_pct", "1/T at 500 nA against the transistors", "%"),
             ("ratio", "mirror ratio", ""), ("c_pf", "ramp capacitance", "pF"),
             ("v_upper_v", "upper trip", "V"), ("v_lower_v", "lower trip", "V"),
             ("t_comp_ns", "comparator delay", "ns"), ("t_reset_ns", "reset time", "ns"),
             ("vcell_err_mv", "cell voltage error", "mV"),
             ("lin_fs_pct", "linearity, share of the 1 uA value", "%"),
             ("gain_err_pct", "gain error", "%"), ("period_1u_us", "period at 1 uA", "us")]
    s.table(f"The model takes its parameters from block runs at typ and is compared "
            f"with the transistors at 500 nA ({MODEL}, {c.run_name()}).",
            ["Figure", "typ", "Unit"],
            [[text, fmt(c.f.signoff("model", name, "typ"), 4), unit]
             for name, text, unit in names])
    s.para("The comparator's delays and the reset time are taken on one ramp of the "
           "core alone, charged by a known 500 nA, the current of the agreement row. "
           "The model's linearity at 40 nA and at full scale, to which no parameter "
           "is fitted, shows how it holds away from that current: the transistors give "
           f"{fmt(c.f.signoff('channel', 'lin_40n_pct', 'typ'))}% and "
           f"{fmt(c.f.signoff('channel', 'lin_fs_pct', 'typ'))}% at typ, the model "
           f"{fmt(c.f.signoff('model', 'lin_40n_pct', 'typ'))}% and "
           f"{fmt(c.f.signoff('model', 'lin_fs_pct', 'typ'))}%.")

    sweep = c.f.recorded("model_sweep", "", "lin_10n_pct", "typ")
    if sweep is not None:
        s.para(f"From 10 nA to 3 uA the model's 1/T lies up to {fmt(sweep)}% of reading "
               "from the line fitted through 40 nA to 1 uA, against "
               f"{fmt(c.f.signoff('channel', 'lin_10n_pct', 'typ'))}% on the "
               f"transistors at typ ({MODEL}, record `make model_sweep`; the points "
               "are in doc/records/model_sweep.csv and on the transfer plot).")

    rec = c.f.record("model_pvt")
    if rec is None:
        return
    columns = [("agreement_pct", 3), ("channel_period_500n_us", 5),
               ("model_period_500n_us", 5), ("lin_40n_pct", 3),
               ("gain_err_pct", 3), ("td_ns", 4)]
    rows = []
    for entry in rec.values():
        for corner, point, figures in entry["rows"]:
            cells = [point.replace("temp=", "").replace(" vdd=", " C, ") + " V"]
            for name, digits in columns:
                try:
                    cells.append(fmt(float(figures[name]), digits))
                except (KeyError, ValueError):
                    c.f.miss(f"{name} at {point} in record model_pvt")
                    cells.append("missing")
            rows.append(cells)
    if not rows:
        c.f.miss("rows of record model_pvt")
        return
    s.table("Across temperature and supply at the typical process, the model bench "
            "was run at each condition with its parameters from that condition's "
            f"block runs ({MODEL}, except the channel's period, which is the "
            "transistors'; record `make model_pvt`).",
            ["Condition", "Agreement (%)", "Channel T at 500 nA (us)",
             "Model T at 500 nA (us)", "Model lin. 40 nA (%)",
             "Model gain error (%)", "Model td (ns)"], rows)


def layout(s, c):
    s.section("Layout")
    run = c.f.run("core")
    path = c.f.file(os.path.join("doc", "core_layout.png"))
    if run is not None:
        checks = []
        for name in ("drc", "lvs"):
            check = run.check(name)
            if not check:
                c.f.miss(f"check {name} in the sign-off run of signoff/core.toml")
                continue
            items = "; ".join(i.get("text", "") for i in check.get("items", []) if i.get("text"))
            checks.append([name.upper(), check.get("status", "missing"), items or "no items"])
        figures = run.report.get("figures", {})
        for key, text, unit in (("core.area_um2", "area", "um2"),
                                ("core.wiring_fF", "extracted wiring capacitance", "fF")):
            if key in figures:
                checks.append([text, "", f"{fmt(figures[key], 4)} {unit}"])
            else:
                c.f.miss(f"{key} in the sign-off run of signoff/core.toml")
        s.table(f"The core is drawn by a gdstk script from the kit's PCells and "
                f"checked in the {c.run_name('core')} (SIGNOFF {run.verdict}).",
                ["Check or figure", "Status", "Result"], checks)
    if path is not None:
        s.image("Core layout", "core_layout.png")
        s.para("The picture is rendered from the drawn GDS by `make doc/core_layout.png`. "
               "The mirror's units are interdigitated as an ABBA array of strings with "
               "dummies at the ends, the comparator's input pair is a common-centroid "
               "row in its own well, and the four MIM units of the 15 pF capacitor "
               "sit side by side under the mirror.")


def runs(s, c):
    s.section("Runs")
    rows = []
    for name in CONFIGS:
        r = c.runs[name]
        rows.append([f"`signoff run {r.config}`", r.date if r.present else "not found",
                     f"SIGNOFF {r.verdict}" if r.present else ""])
    for label in sorted(c.f.records):
        rec = c.f.records[label]
        if rec is None:
            continue
        dates = sorted({b["date"] for b in rec.values()})
        misses = sum(len(b["misses"]) for b in rec.values())
        rows.append([f"`make {label}`", ", ".join(dates),
                     f"{misses} runs without figures" if misses else "every run printed its figures"])
    s.table("The datasheet was collected from the runs below.",
            ["Run", "Date", "Result"], rows)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def build(root):
    """(markdown text, plots, missing names) of the datasheet."""
    c = Context(root)
    s = Sheet()
    head(s, c)
    pins(s, c)
    conditions(s, c)
    characteristics(s, c)
    transfer(s, c, None)
    gain_error(s, c)
    power(s, c)
    stability(s, c, None)
    matching(s, c, None)
    noise(s, c)
    supply(s, c)
    startup(s, c)
    supply_choice(s, c)
    counter(s, c)
    model_section(s, c)
    layout(s, c)
    runs(s, c)
    return "\n".join(s.lines).rstrip() + "\n", c.plots, c.f.missing


def write(root, out_dir, text, plot_set):
    """The datasheet and its plots into out_dir (doc or a draft folder)."""
    plot_dir = os.path.join(out_dir, "plots")
    os.makedirs(plot_dir, exist_ok=True)
    for name, (function, args) in plot_set.items():
        function(os.path.join(plot_dir, name), *args)
    # a draft keeps the layout picture beside it, as doc/ does
    layout = os.path.join(root, "doc", "core_layout.png")
    if os.path.abspath(out_dir) != os.path.abspath(os.path.join(root, "doc")) \
            and os.path.isfile(layout):
        shutil.copyfile(layout, os.path.join(out_dir, "core_layout.png"))
    with open(os.path.join(out_dir, "datasheet.md"), "w") as f:
        f.write(text)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--root", default=ROOT, help="project root")
    a = p.parse_args(argv)
    try:
        text, plot_set, missing = build(a.root)
    except (SourceError, OSError, KeyError) as e:
        print(f"datasheet: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    if missing:
        draft = os.path.join(a.root, "build", "datasheet", "draft")
        write(a.root, draft, text, plot_set)
        print(f"datasheet: {len(missing)} figures missing; draft written to "
              f"{os.path.relpath(draft, a.root)}/datasheet.md:", file=sys.stderr)
        for name in missing:
            print(f"  missing: {name}", file=sys.stderr)
        return 1
    write(a.root, os.path.join(a.root, "doc"), text, plot_set)
    print("wrote doc/datasheet.md and doc/plots/"
          + ", doc/plots/".join(sorted(plot_set)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
