# ==============================================================================
# datasheet.py  the datasheet, collected from the sign-off runs and records
# ==============================================================================
"""Writes doc/datasheet.md and doc/plots/*.png from the last sign-off runs
(build/signoff/asapulse, core, blocks and channel) and the records under
doc/records. It simulates nothing. A figure that a row of signoff/pending
covers is written as pending with that row's reason; any other figure that
cannot be found is named on stderr, the datasheet goes to a draft under
build/datasheet/draft instead, and the exit code is 1. The view of every
figure comes from the configuration that ran it (datasheet_views), never
from what signoff wrote about the run."""

import argparse
import csv
import glob
import math
import os
import re
import shutil
import sys

import numpy as np

from . import datasheet_plots as plots
from . import datasheet_top as top
from .datasheet_sources import (Figures, SignoffRun, SourceError, read_pending,
                                read_toml, read_wire_loads, subckt_ports)
from .datasheet_views import OTAS, Views, ViewError, drawn, parasitics, run_config
from .fit import C_INT, DV_NOM, line_fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGS = {"asapulse": "signoff/asapulse.toml", "core": "signoff/core.toml",
           "blocks": "signoff/blocks.toml", "channel": "signoff/channel.toml"}
CURRENTS = (("10n", 10e-9), ("40n", 40e-9), ("100n", 100e-9),
            ("250n", 250e-9), ("500n", 500e-9), ("1u", 1e-6))
FIT_LABELS = ("40n", "100n", "250n", "500n", "1u")
CLOCK_HZ = 32e6
LOOP_POINTS = {"pstat": [(c, i) for c in ("400p", "2n", "10n") for i in ("40n", "1u")],
               "we": [(c, i) for c in ("400p", "2n", "10n") for i in ("10n", "40n", "1u")]}
MARGIN_AGREEMENT = 0.5          # record against sign-off loop margin, degrees
PHASE_MARGIN_MIN = 45.0
REVIEW = "Design review of the CA channel"

# the view of the model's figures; every other view comes from the
# configuration (datasheet_views)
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


def and_list(words):
    """'a, b and c'."""
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def current_text(amps):
    """A current in nA below 1 uA, else in uA."""
    return f"{fmt(amps * 1e9)} nA" if amps < 0.9995e-6 else f"{fmt(amps * 1e6)} uA"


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

def config_corners(root, config):
    """Corner names of a configuration and of the files it includes."""
    names, todo = [], [config]
    while todo:
        path = os.path.join(root, todo.pop())
        if not os.path.isfile(path):
            continue
        t = read_toml(path)
        names += [k["name"] for k in t.get("corner", [])]
        inc = t.get("include", [])
        todo += [inc] if isinstance(inc, str) else list(inc)
    return names


class Context:
    """The sources, the figures and the views of one datasheet."""

    def __init__(self, root):
        self.root = root
        self.runs = {name: SignoffRun(os.path.join(root, "build", "signoff", name), config,
                                      config_corners(root, config))
                     for name, config in CONFIGS.items()}
        self.pending = read_pending(os.path.join(root, "signoff", "pending"))
        self.f = Figures(root, self.runs, self.pending)
        self.limits = read_toml(os.path.join(root, "signoff", "asapulse.limits.toml"))
        self.config = read_toml(os.path.join(root, "signoff", "asapulse.toml"))
        self.core_limits = read_toml(os.path.join(root, "signoff", "core.limits.toml"))
        self.core_config = read_toml(os.path.join(root, "signoff", "core.toml"))
        self.blocks = read_toml(os.path.join(root, "signoff", "blocks.toml"))
        self.channel = read_toml(os.path.join(root, "signoff", "channel.toml"))
        self.corners = [c["name"] for c in self.limits["corner"]]
        self.plots = {}              # name: (function, args)
        self.views = Views(root)
        self.low_10n = {}            # corner: channel's 10 nA point from its 40 nA to 1 uA line, %

    def core_crossings(self):
        """The corners that signoff/core.toml adds to the locked ones, as
        (name, 'ss, 3.0 V, 85 C, bcs passives')."""
        out = []
        for k in self.core_config.get("corner", []):
            passives = k.get("res", "typ")
            out.append((k["name"], f"{k['process']}, {k['vdd']:.1f} V, {k['temp']} C, "
                                   f"{passives} passives"))
        return out

    def pending_reason(self, row, config="asapulse"):
        return self.pending.get(f"{config}:spec:{row}")

    def all_rows(self):
        """Rows of the limits, the project's rows, the core's, the drawn
        blocks' and the drawn top's, in order."""
        rows = [dict(r, config="asapulse") for r in self.limits.get("spec", [])]
        rows += [dict(r, config="asapulse") for r in self.config.get("spec", [])]
        rows += [dict(r, config="core") for r in self.core_limits.get("spec", [])]
        rows += [dict(r, config="core") for r in self.core_config.get("spec", [])]
        rows += [dict(r, config="blocks") for r in self.blocks.get("spec", [])]
        rows += [dict(r, config="channel") for r in self.channel.get("spec", [])]
        return rows

    def rows_on(self, figure, config="asapulse"):
        """Rows of a configuration that judge a figure (bench.name)."""
        return [r for r in self.all_rows()
                if r["config"] == config and r["figure"] == figure]

    def view(self, bench, config="asapulse", named=()):
        """The view of a bench of a sign-off configuration, from the
        configuration's layouts (see datasheet_views); named are the blocks
        that set the figure, named when they stay on the schematic."""
        return self.view_of(CONFIGS[config], bench, named, f"in {CONFIGS[config]}")

    def view_of(self, config, bench, named, where):
        """The view of bench in config, or 'missing' with the reason noted."""
        try:
            got = self.views.bench(config, bench, named)
        except ViewError as e:
            self.f.miss(f"the view of bench {bench} {where} ({e})")
            return "missing"
        if got is None:
            self.f.miss(f"the view of bench {bench} {where} (it names no deck "
                        "and no cells)")
            return "missing"
        return got

    def off(self, bench, config="asapulse"):
        """Blocks of a sign-off bench that stay on their schematic."""
        try:
            return self.views.off(CONFIGS[config], bench)
        except ViewError:
            return []

    def record_config(self, label, bench):
        """The configuration that a record's run of bench names, or None."""
        rec = self.f.record(label)
        if rec is None:
            return None
        entry = rec.get(bench, rec.get(""))
        if entry is None:
            self.f.miss(f"bench {bench} in record {label}")
            return None
        try:
            return run_config(entry["run"])
        except ViewError as e:
            self.f.miss(f"the view of bench {bench} of record {label} ({e})")
            return None

    def record_view(self, label, bench, named=()):
        """The view of a record's bench, from the layouts of the
        configuration that the record's run names, through its includes."""
        config = self.record_config(label, bench)
        if config is None:
            return "missing"
        return self.view_of(config, bench, named, f"of record {label}")

    def record_off(self, label, bench):
        """Blocks of a record's bench that stay on their schematic."""
        config = self.record_config(label, bench)
        try:
            return [] if config is None else self.views.off(config, bench)
        except ViewError:
            return []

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
        "oscillator. A lead resistor RL between the comparator's input and the "
        "capacitor's plate trips every ramp RL C early and so cancels the dead time "
        "td, T = C (V1 - V2) / I + td - RL C, and 1/T tracks the current from 40 nA "
        "to 1 uA. A level shifter hands one pulse a period to a 1.2 V period "
        "counter on a 32 MHz clock, and an up-shifter brings EN from the same 1.2 V "
        "domain up to VDDA.")
    s.para(views_text(c))


def views_text(c):
    """The paragraph that explains the views, from the configuration."""
    config = CONFIGS["asapulse"]
    try:
        data = c.views.config(config)
        cells = c.views.blocks(config, "channel")
    except ViewError as e:
        c.f.miss(f"the views of {config} ({e})")
        return "The views are missing."
    on = [b for b in cells if b in drawn(data)]
    off = [b for b in cells if b not in on]
    channel = c.view("channel")
    loops = c.view("we_loop", named=OTAS)
    text = ("Every figure names its view and its run. A block is simulated from its "
            "extracted netlist when the configuration that runs its bench gives it "
            f"a layout (`{config}` for the sign-off run, and for a record the "
            "configuration that its run names), and from its schematic otherwise. ")
    if not off:
        text += (f"Every block of the channel ({and_list(cells)}) is drawn. The runs of "
                 f"`{config}` simulate each block from its own extracted netlist "
                 f"({parasitics(data, cells[0]) if cells else 'capacitance only'}) and "
                 "the nets between the blocks with the estimated capacitors of "
                 f"`wire_loads` in `ca_channel` ({wire_loads(c)}): their figures are "
                 f"labelled \"{channel}\". ")
    elif not on:
        text += ("No block of the channel is drawn yet, so every channel figure is "
                 f"on the schematic (\"{channel}\"). ")
    else:
        named = and_list(BLOCK_TEXT.get(b, b) for b in on)
        text += (f"{named[0].upper() + named[1:]} "
                 f"{'is' if len(on) == 1 else 'are'} drawn and simulated from "
                 f"{'its' if len(on) == 1 else 'their'} extracted netlist, "
                 f"{parasitics(data, on[0])}, while {and_list(off)} "
                 + ("has no layout yet and runs from its schematic"
                    if len(off) == 1 else "have no layout yet and run from their schematics")
                 + " with the kit's models and "
                 f"junction areas. The channel's figures are therefore labelled "
                 f"\"{channel}\"")
        if loops != channel:
            text += (f", and the loop and noise figures, which the OTAs set, "
                     f"\"{loops}\"")
        text += (": until every block has a layout, no channel figure is on "
                 "extracted blocks alone. ")
    drawn_top = c.view("channel_top", "channel")
    text += (f"The drawn top, every block placed and every net between the blocks "
             f"drawn, is signed off in `{CONFIGS['channel']}`, which simulates it from "
             f"its own extraction whole: its figures are labelled \"{drawn_top}\", and "
             f"there the nets between the blocks carry "
             "their drawn capacitance and every coupling that the extraction finds "
             "(the section \"Wire loads between the blocks\" sets them beside the "
             "estimates). ")
    if not off:
        text += ("ngspice's cshunt still gives every node 10 fF: it lands only on "
                 "extracted nodes, on top of their extracted capacitance, in both "
                 "views, and is kept as a margin and as the floor of node capacitance "
                 "that the comparator's regenerative stage needs to converge. ")
    else:
        text += ("The extracted nodes also carry the 10 fF of estimated wire load that "
                 "every node receives, kept as a margin. ")
    text += ("\"Model\" marks figures of the "
             "Verilog-A model, and the counter's figures name their RTL or routed "
             "view.")
    return text


# what each block's picture shows, from its layout script's floorplan
BLOCK_PICTURES = {
    "bias": ("one NMOS row over the VSS rail and one PMOS row under the VDDA rail, "
             "each diode between its copies (XN1 beside the IBIAS diode, the VBN "
             "diode between XN4 and XN5, the VBP diode between XP2 and XP3) and "
             "shorted dummies at the ends of both rows, with the bias lines on "
             "Metal2 tracks between the rows."),
    "pstat_ota": ("one column of devices beside the 41 um Ahuja MIM, bottom up the "
                  "folding sinks, the NMOS cascodes, the input pair as a "
                  "common-centroid DABBAD row in its own well on the tail node, the "
                  "PMOS cascodes, the PMOS mirror and the row of VBP sources; "
                  "the sinks' and the mirror's rows have dummies at both ends, and "
                  "OUT is the MIM's top plate, which both output drains reach "
                  "directly."),
    "we_ota": ("the 80 pF of Cz as sixteen 57.5 um MIM units joined on TopMetal1 "
               "under a strip of one NMOS row and one PMOS row, with the five rhigh "
               "units of Rz stacked at its left beside the output stage; the input "
               "pair, the mirror and the folding sources are ABBA rows of half "
               "units with dummies at the ends, and GATE leaves the top edge above "
               "its diode."),
    "level_shifter": ("the thick-oxide inverter at the left inside ThickGateOx and "
                      "the thin-oxide inverter at the right outside it, each PMOS "
                      "in a well of its own on VDDL, with the VSS rail at the "
                      "bottom, VDDL above the devices and a VDDA rail at the top for "
                      "the level above to strap."),
    "up_shifter": ("every device thick oxide under one ThickGateOx, the NMOS over the "
                   "VSS rail with their gates up and the PMOS under the VDDA rail with "
                   "their gates down, and a VDDL rail on Metal2 across the block "
                   "between them. From the left, the latch's halves XN2 under XP2 and "
                   "XN1 under XP1, then the output inverter XNO under XPO and the "
                   "VDDL-off detector's XNS under XU, each pair on one poly gate, the "
                   "reset XNR beside them and the detector's two diodes on one active "
                   "right of the NWell; X and Y run on two tracks over the VDDL rail, "
                   "IN enters on Metal2 at the left edge and OUT leaves at the right."),
}

def wire_loads(c):
    """The estimated wire capacitors between the blocks, the subcircuit
    wire_loads of ip/ca_channel.sp, in words."""
    try:
        loads = read_wire_loads(os.path.join(c.root, "ip", "ca_channel.sp"))
    except (SourceError, OSError) as e:
        c.f.miss(f"the wire loads of ca_channel in ip/ca_channel.sp ({e})")
        return "none found"
    return and_list(f"{net} {value * 1e15:g} fF" for net, value in loads)


BLOCK_TEXT = {"core": "the core (mirror, integrator with its lead resistor, comparator "
                      "and its local bias)"}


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
        "EN": ("digital input, VDDL",
               "high runs the converter; low, or VDDL off, holds RAMP at V2; it "
               "draws no current at DC and sinks the up-shifter's latch node, "
               "tens of uA for a few ns, at each falling edge"),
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


# benches whose view is not a configuration's drawn blocks
FIXED_VIEW = {"model": MODEL, "counter_tb": "RTL", "counter_reset": "RTL and gate level",
              "counter_flow": "routed counter"}
LOOP_BENCHES = ("pstat_loop", "we_loop")


def row_view(c, bench, config):
    """The view of a row's bench."""
    if bench in FIXED_VIEW:
        return FIXED_VIEW[bench]
    view = c.view(bench, config, OTAS if bench in LOOP_BENCHES else ())
    if bench == "channel_counter":
        view += ", counter RTL in d_cosim"
    return view


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g} {unit}".strip()
    if lo is not None:
        return f"at least {lo:g} {unit}".strip()
    return f"at most {hi:g} {unit}".strip()


def digits_for(row, values, digits=3):
    """More figures where a value lies within 1% of its bound, and as many
    as it takes (up to 9) for a value that misses its bound not to print
    as the bound itself."""
    lo, hi = row.get("min"), row.get("max")
    for bound in (lo, hi):
        if bound and any(abs(v - bound) < 0.01 * abs(bound) for v in values):
            digits = 5
    missed = [(v, lo) for v in values if lo is not None and v < lo] + \
             [(v, hi) for v in values if hi is not None and v > hi]
    while digits < 9 and any(fmt(v, digits) == fmt(b, digits) for v, b in missed):
        digits += 1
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
        reason = c.pending_reason(name, row["config"])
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
            # the typ column holds the worst point at typ: the lowest for a
            # row with a lower bound, the highest for one with an upper bound alone
            upper = row.get("min") is None
            typ_text = fmt((max if upper else min)(at_typ), d) if at_typ else ""
            condition = ", ".join(f"{k} {', '.join(v)}" for k, v in row["at"].items()) \
                + f" (typ column: {'highest' if upper else 'lowest'} at typ)"
        else:
            typ_text = fmt(corner_of["typ"], d) if "typ" in corner_of else ""
            if row.get("corners") == ["typ"]:
                lo_text = hi_text = ""
                condition = "typ only"
            else:
                lo_text = fmt(min(values), d) if values else ""
                hi_text = fmt(max(values), d) if values else ""
                condition = "typ, slow, fast"
                if row["config"] == "core" and c.core_crossings():
                    condition += " and " + "; ".join(t for _, t in c.core_crossings())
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
        view = row_view(c, bench, row["config"]) if values else ""
        rows.append([f"{row.get('about', name)} ({name})", condition, lo_text, typ_text,
                     hi_text, limit_text(row), status, view])
    s.table(f"The table below holds every row of the specification, the project's "
            f"own rows, the drawn core's row, the rows of each drawn block alone and "
            f"those of the drawn top extracted whole, each with its least, typical "
            f"and greatest value over the corners or samples that the row names, "
            f"from the {c.run_name('asapulse')}, the {c.run_name('core')}, the "
            f"{c.run_name('blocks')} and the {c.run_name('channel')}.",
            ["Characteristic", "Condition", "Min", "Typ", "Max", "Limit", "Status", "View"],
            rows)
    if notes:
        s.lines += ["The pending rows stand in the pending list with these reasons:", ""]
        s.lines += [f"- {n}" for n in notes] + [""]

    # other figures of the channel bench
    other = []
    for figure, text, unit in (("td_ns", "remaining dead time td - RL C, the intercept of T "
                                "against 1/I from 40 nA to 1 uA", "ns"),
                               ("we_ota_out_1u_v", "we_ota output at 1 uA (the V-I NMOS's gate)", "V"),
                               ("we_ota_out_10n_v", "we_ota output at 10 nA", "V"),
                               ("ramp_min_v", "lowest RAMP (the capacitor's plate) after EN", "V"),
                               ("first_1u_ratio", "first period after EN at 1 uA, in nominal periods", "")):
        vals = [c.f.signoff("channel", figure, corner) for corner in c.corners]
        other.append([text, *[fmt(v, 5 if figure == "ramp_min_v" else 3) for v in vals], unit])
    s.table(f"The channel bench also prints the figures below ({c.view('channel')}, "
            f"{c.run_name()}).",
            ["Figure", *c.corners, "Unit"], other)


def transfer(s, c, plot_dir):
    s.section("Transfer function")
    view = c.view("channel")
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
            f"period at each current of the channel bench ({view}, "
            f"{c.run_name()}).", ["Current", *c.corners], rows)

    model = None
    model_reason = c.pending_reason("model_agreement")
    if model_reason is None:
        model = read_model_sweep(c)
    if len(corners) == len(c.corners):
        c.plots["transfer.png"] = (plots.transfer, (
            corners, None if model is None else model[:4],
            f"{view}: {c.run_name()}" + ("; model: record make model_sweep" if model else "")))
    s.image("1/T against WE current", "plots/transfer.png")
    for corner, (i, period, (a, b)) in corners.items():
        c.low_10n[corner] = (1.0 / period[0] / (a + b * i[0]) - 1.0) * 100.0
    low = list(c.low_10n.values())
    text = ("The plot shows 1/T against the measured WE pin current at the three "
            "corners, and below it each point's deviation from that corner's "
            "least-squares line through the five currents from 40 nA to 1 uA, in % "
            "of reading. What RL C leaves of the dead time, td - RL C, bends the "
            "curve at the low end")
    text += (f": the 10 nA point, outside the fitted range, lies {span(low)}% of "
             "reading from the line." if low else ".")
    if model is None:
        text += (" The model's curve from 10 nA to 3 uA is not drawn: "
                 f"{model_reason or 'missing'}.")
    else:
        text += (f" The grey line is the model at {model[3]} from 10 nA to 3 uA, with "
                 "its deviation from its own line through the same five currents "
                 f"({MODEL}, record `make model_sweep`).")
    s.para(text)


def read_model_sweep(c):
    """(current A, period s, line, corner, deviation % of reading) of the
    model's sweep CSV and its record, or None. The line is fitted through
    the five fit currents alone, 40 nA to 1 uA, as model_bench.write_sweep
    fits it; the CSV's own deviation column must agree with it."""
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
        written = np.array([float(r["deviation_pct_of_reading"]) for r in rows])
    except (KeyError, ValueError):
        c.f.miss("current_a, period_s and deviation_pct_of_reading columns of "
                 "doc/records/model_sweep.csv")
        return None
    order = np.argsort(i)
    i, period, written = i[order], period[order], written[order]
    fit = []
    for lab, inom in CURRENTS:
        if lab in FIT_LABELS:
            k = np.nonzero(np.abs(i / inom - 1.0) < 1e-3)[0]
            if k.size == 0:
                c.f.miss(f"the model sweep's point at {lab}A in doc/records/model_sweep.csv")
                return None
            fit.append(int(k[0]))
    a, b = line_fit(i[fit], 1.0 / period[fit])
    deviation = (1.0 / period / (a + b * i) - 1.0) * 100.0
    if np.any(np.abs(deviation - written) > 0.01 + 1e-3 * np.abs(deviation)):
        c.f.miss("agreement of the deviation column of doc/records/model_sweep.csv "
                 "with the line through the five fit currents from 40 nA to 1 uA")
        return None
    return i, period, (a, b), m.group(1), deviation


def judged(c, figure, values, config="asapulse"):
    """'row (limit, status)' of every row that judges a figure, against the
    values shown beside it: a list, or {corner: value}, of which a row with
    its own corners takes those alone; 'no row' when none does."""
    out = []
    for row in c.rows_on(figure, config):
        if isinstance(values, dict):
            got = [v for k, v in values.items() if k in row.get("corners", values)]
        else:
            got = list(values)
        got = [v for v in got if v is not None]
        if not got:
            status = "missing"
        elif meets(row, got):
            status = "met"
        elif row.get("stretch"):
            status = "unmet, stretch row (gates nothing)"
        else:
            status = "unmet, pending" if c.pending_reason(row["name"], config) else "unmet"
        out.append(f"{row['name']} ({limit_text(row)}, {status})")
    return "; ".join(out) or "no row"


def dead_time(s, c):
    s.section("Dead time")
    view = c.view("channel")
    core_view = c.view("core_tb", "core")
    cmp_view = c.view("comparator_mc")
    rl = c.f.signoff("model", "rl_kohm", "typ") if not c.pending_reason("model_agreement") \
        else None
    rl_c = c.f.signoff("model", "rl_c_ns", "typ") if rl is not None else None
    td_typ = c.f.signoff("channel", "td_ns", "typ")
    text = ("The comparator's delay at the upper trip, the reset and its release add "
            "a dead time td to every period, which alone would bend the transfer, "
            "1/T = I / (C dV + I td). Section 6 of \"CA channel architecture\" "
            "budgets td at 90 ns. The channel cancels the dead time rather than only "
            "shortening it (section 14.2 of the same document): a lead resistor RL "
            "(rppd and rsil in series) sits between CIN, the mirror's output and the comparator's "
            "input, and RAMP, the plate of the "
            "15 pF capacitor where the reset switch is. The comparator sees the "
            "plate's voltage plus I RL, so every ramp trips RL C early, "
            "T = C dV / I + td - RL C, and what bends the transfer is the remaining "
            "td - RL C. A bypass switch driven with the reset shorts RL while the "
            "comparator looks for the lower trip, so that the reset ends on the "
            "plate's own voltage whatever current the mirror carries, an overload or "
            f"a shorted electrode included (finding E1 of \"{REVIEW}\"). Each ramp's "
            "start is read on the plate.")
    if None not in (rl, rl_c, td_typ):
        text += (f" At typ the model bench's block runs give RL = {fmt(rl)} kohm and "
                 f"RL C = {fmt(rl_c)} ns, and the channel leaves {fmt(td_typ)} ns, so "
                 f"the dead time that RL C cancels is about {fmt(rl_c + td_typ)} ns "
                 f"(their sum, calculated; {MODEL} and {view}, {c.run_name()}).")
    elif c.pending_reason("model_agreement"):
        text += " RL and RL C from the model bench's block runs are pending with the model."
    s.para(text)

    rows = []
    for figure, text in (
            ("td_ns", "remaining dead time td - RL C, intercept of T against 1/I "
             "from 40 nA to 1 uA, ns"),
            ("lin_40n_pct", "1/T from its line at 40 nA, share of reading, %"),
            ("lin_10n_pct", "1/T from its line from 10 nA to 1 uA, share of reading, %")):
        vals = {corner: c.f.signoff("channel", figure, corner) for corner in c.corners}
        rows.append([text, *[fmt(v) for v in vals.values()],
                     judged(c, f"channel.{figure}", vals)])
    s.table(f"The channel's remaining dead time and the linearity that it sets are "
            f"below at every corner, with the rows that judge them ({view}, "
            f"{c.run_name()}).",
            ["Figure", *c.corners, "Rows (limit, status at these corners)"], rows)

    rows, spread = [], {corner: [] for corner in c.corners}
    for lab in FIT_LABELS:
        cells = [lab.replace("u", " uA").replace("n", " nA")]
        for corner in c.corners:
            v = c.f.signoff("core_tb", f"td_{lab}_ns", corner, config="core")
            spread[corner].append(v)
            cells.append(fmt(v))
        rows.append(cells)
    rows.append(["intercept of T against 1/I",
                 *[fmt(c.f.signoff("core_tb", "td_ns", corner, config="core"))
                   for corner in c.corners]])
    rows.append(["largest less smallest, 40 nA to 1 uA (calculated)",
                 *[fmt(max(v) - min(v)) if None not in v else "missing"
                   for v in spread.values()]])
    s.table(f"The cancellation holds as far as td holds still over the currents. The "
            f"core bench gives td - RL C at each current, the period less the 1/I "
            f"part of the line fitted to T against 1/I from 40 nA to 1 uA, in ns "
            f"({core_view}, {c.run_name('core')}).",
            ["Current", *c.corners], rows)

    crossings = c.core_crossings()
    names = [*c.corners, *[n for n, _ in crossings]]
    vals = {corner: c.f.signoff("core_tb", "lin_10n_pct", corner, config="core")
            for corner in names}
    tds = {corner: c.f.signoff("core_tb", "td_ns", corner, config="core") for corner in names}
    rows = [["1/T from its line from 10 nA to 1 uA, share of reading, %",
             *[fmt(v) for v in vals.values()], judged(c, "core_tb.lin_10n_pct", vals, "core")],
            ["remaining dead time, intercept from 40 nA to 1 uA, ns",
             *[fmt(v) for v in tds.values()], "no row"]]
    s.table(f"td grows about 1800 ppm/K, and RL C spreads with the resistors' and "
            f"the MIM's corners, so the cancellation is decided at the crossings of "
            f"the ranges where the two part most: slow transistors hot with fast "
            f"passives, and fast transistors cold with slow passives. RL is therefore "
            f"rppd with a fifth of it in rsil (+3100 ppm/K), so that RL C grows with "
            f"temperature too (note on holding the dead time over temperature). The "
            f"core bench with 10 nA added gives the stretch row's figure at the locked "
            f"corners and at those two crossings, "
            + "; ".join(f"{n}: {t}" for n, t in crossings)
            + f" ({core_view}, {c.run_name('core')}); the crossings record "
            f"(`make crossings`) gives it at five more.",
            ["Figure", *names, "Rows (limit, status at these corners)"], rows)

    rows = []
    for figure, text in (
            ("period_1u_us", "free-running period at 1 uA, us"),
            ("period_3u_us", "free-running period at the 3 uA overload, us"),
            ("reset_1u_ns", "reset, OUT high, at 1 uA, ns"),
            ("reset_3u_ns", "reset, OUT high, at the 3 uA overload, ns")):
        got = c.f.samples("comparator_mc", figure) or []
        rows.append([text, fmt(min(got)) if got else "missing",
                     fmt(float(np.mean(got))) if got else "missing",
                     fmt(max(got)) if got else "missing",
                     judged(c, f"comparator_mc.{figure}", got)])
    intro = ("The reset must end on the plate's voltage even when the mirror carries "
             "more than full scale")
    if rl is not None:
        intro += (f": at 3 uA RL alone would hold CIN {fmt(3e-6 * rl * 1e3 * 1e3)} mV "
                  "above the plate through the reset (3 uA times RL at typ, calculated)")
    s.table(intro + f". The core's 30 fixed-seed mismatch samples at typ give the "
            f"figures below ({cmp_view}, {c.run_name()}).",
            ["Figure", "Min", "Mean", "Max", "Rows (limit, status over the samples)"], rows)


def gain_error(s, c):
    s.section("Gain error")
    view = c.view("channel")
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
            f"1.0 V, less 1; it is {fmt(gain)}% at typ ({view}, "
            f"{c.run_name()}) against the specification's -10 to +10%. The parts "
            f"below multiply to it (finding C5 of \"{REVIEW}\").",
            ["Part", "Share at typ", "Taken from"],
            [["Span: each ramp starts at V2 on the plate and ends when CIN reaches "
              f"the upper trip, {fmt(trip)} mV above V1 on average; the I RL by which "
              "CIN leads the plate is counted in the dead time", f"{fmt(span_part * 100)}%",
              "mean of comparator_mc's 30 upper trips"],
             [f"Remaining dead time td - RL C = {fmt(td)} ns, fitted from 40 nA to 1 uA",
              f"{fmt(dead_part * 100)}%", "five-point fit of I / (C dV + I (td - RL C))"],
             ["Capacitor and mirror: the MIM's value, RAMP's wiring and the "
              "devices on it, and the mirror's ratio", f"{fmt(rest * 100)}%",
              "the rest of the measured gain error"],
             ["Measured", f"{fmt(gain)}%", "channel.gain_err_pct at typ"]])
    s.para("The upper trip's offset does not cancel, because the reset switch "
           "holds the plate at V2 through the comparator's delay and every ramp starts "
           f"there. Its spread over the samples (sigma {fmt(float(np.std(trips, ddof=1)))} mV) "
           "moves the gain with mismatch. The MIM moves with its wcs and bcs "
           "values at the slow and fast corners, which is why the gain row is held "
           "at typ alone. The note \"Gain error of the channel\" gives how each part "
           "was taken.")


def power(s, c):
    s.section("Power")
    blocks = (("bias", "bias (IBIAS included)"), ("pstat_ota", "pstat_ota"),
              ("we_ota", "we_ota"), ("core", "core (mirror 2I included)"),
              ("level_shifter", "level_shifter (VDDL)"), ("up_shifter", "up_shifter"),
              ("total", "total"))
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
            f"({c.view('we_loop', named=OTAS)}, {c.run_name()}).",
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
    views = "; ".join(sorted({c.record_view(f"loop_curves_{corner}", f"loop_curves_{loop}", OTAS)
                              for corner in c.corners for loop in ("pstat", "we")}))
    if curves and None not in [v for m in margins.values() for v in m]:
        c.plots["loops.png"] = (plots.loops, (curves, margins,
                                f"{views}: records make loop_curves; margins: {c.run_name()}"))
    s.image("Loop gains", "plots/loops.png")
    s.para("The plot shows the loop gain and phase of a few points of each loop, "
           "typ in thick lines and slow and fast in thin dashed and dotted ones "
           f"({views}; records `make loop_curves`, one target a corner). The legend gives "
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
    view = c.record_view("we_fixture", "we_fixture", OTAS)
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
        f"{c.view('mirror_mc')}: mirror_mc, 30 samples, {c.run_name()}"))
    s.image("Mismatch spread", "plots/mismatch.png")
    s.para(f"The plot shows the 30 fixed-seed mismatch samples of mirror_mc at typ "
           f"({c.view('mirror_mc')}, {c.run_name()}): the integrated-to-sensor current ratio "
           f"from 1 at 40 nA and 1 uA, with RAMP held at 1.0 V, and the cell "
           f"voltage's error. Red lines are the specification's limits, dashed ones "
           f"the ratio's mean and 3 sigma. The mirror's two 8/30 um devices are built of 10 um "
           f"units in series, each its own instance with its own draw. The "
           f"comparator's lower trip point lies {span(trips or [])} mV above V2 over "
           f"the same 30 samples ({c.view('comparator_mc')}), and the lead resistor is "
           f"bypassed during the reset, so the reset toward V2 always ends.")


def noise(s, c):
    s.section("Noise")
    rows = []
    views = {c.record_view(f"noise_{corner}", "noise", OTAS) for corner in c.corners}
    otas_off = [b for b in OTAS if any(b in c.record_off(f"noise_{corner}", "noise")
                                       for corner in c.corners)]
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
            f"({'; '.join(sorted(views))}; records `make noise`, one target a "
            f"corner). The current "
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
    s.para("Nearly all of the front end's noise comes from the two OTAs"
           + (", which these runs simulate on their schematics" if otas_off else "")
           + ": their input noise moves V_WE - V_RE, which drives a current through Cdl "
           "within the WE loop's bandwidth, and the mirror copies it onto the "
           f"capacitor. At typ the shares of the current noise that one period "
           f"sees are {shares[0]} at 40 nA and {shares[1]} at 1 uA. The comparator "
           f"and kT/C add at most {fmt(max_jitter, 2)}% of T, against at least "
           f"{fmt(min_current, 2)}% of reading from the front end. The kit's models can give "
           "a fully-on switch negative thermal noise, so the post script refuses "
           "a run in which any device's noise is negative or NaN; none was.")


def corner_record_rows(c, bench, figures):
    """Rows [text, one value a corner, unit] of the records BENCH_CORNER,
    for figures given as (name, text, unit, digits)."""
    return [[text, *[fmt(c.f.recorded(f"{bench}_{corner}", bench, figure, corner), digits)
                     for corner in c.corners], unit]
            for figure, text, unit, digits in figures]


def supply(s, c):
    s.section("Supply sensitivity")
    s.para("The mirror's sources sit on VDDA, so its current follows the source-gate "
           "voltage VDDA - GATE. we_ota therefore hands its output to the mirror as "
           "a current: its folded output, referred to VSS, sets the current of a "
           "V-I NMOS into a PMOS diode from VDDA whose gate is GATE, and the "
           "mirror's cascode bias is a PMOS diode from VDDA as well, with its "
           "capacitor returned to VDDA. A step of VDDA moves GATE and the cascode "
           "gates with it, and the mirror's current stays where the WE loop set it.")
    ways = {"step_up_pct": ("typ", "slow"), "step_down_pct": ("typ", "fast")}
    rows = []
    for figure, text in (("step_up_pct", "step up by 100 mV"),
                         ("step_down_pct", "step down by 100 mV"),
                         ("step_dev_pct", "largest of either (row supply_step)")):
        cells = [text]
        for corner in c.corners:
            if corner in ways.get(figure, c.corners):
                cells.append(fmt(c.f.signoff("supply_step", figure, corner), 3))
            else:
                cells.append("not run (outside 3.0 to 3.6 V)")
        rows.append(cells)
    s.table(f"At 1 uA into 2 nF, VDDA steps by 100 mV in 1 us during a ramp, toward "
            f"3.3 V at slow and fast and both ways at typ. The table gives the "
            f"deviation, in % of the last period before the step, of the period "
            f"furthest from it among those running at the step or starting within "
            f"100 us after it ({c.view('supply_step')}, {c.run_name()}).",
            ["Step", *c.corners], rows)
    views = {c.record_view(f"supply_{corner}", "supply") for corner in c.corners}
    rows = corner_record_rows(c, "supply", (
            ("period_3v0_us", "period at 1 uA, VDDA 3.0 V", "us", 5),
            ("period_3v3_us", "period at 1 uA, VDDA 3.3 V", "us", 5),
            ("period_3v6_us", "period at 1 uA, VDDA 3.6 V", "us", 5),
            ("dc_pct_per_v", "period's slope against VDDA", "%/V", 3),
            ("step_mv", "VDDA step in 1 us", "mV", 3),
            ("step_excursion_pct", "largest period change after the step", "%", 3),
            ("step_settle_us", "step to every period within 1% of the one before", "us", 3),
            ("step_tail_pct", "remaining change at the end of the run", "%", 3),
            ("step_end_us", "end of the run after the step", "us", 3),
            ("step_tail_tau_us", "time constant of the remaining change", "us", 3)))
    s.table(f"The period at 1 uA was also taken with VDDA held at 3.0, 3.3 and 3.6 V at "
            f"each corner's process and temperature, and across a 100 mV step of "
            f"VDDA in 1 us toward 3.3 V during a ramp, 67.5 us after EN rises, "
            f"run on for some twenty periods "
            f"({', '.join(sorted(views))}; records `make supply`, one target a "
            f"corner). The change is taken from the mean of the periods before the "
            f"step, the remaining change from the period that the held "
            f"runs give at the new VDDA, and its time constant is fitted from its "
            f"largest value on the side where it ends to the end of the run.",
            ["Figure", *c.corners, "Unit"], rows)
    psrr(s, c)


def psrr(s, c):
    views = {c.record_view(f"psrr_{corner}", "psrr") for corner in c.corners}
    rows = corner_record_rows(c, "psrr", (
            ("ramp_1u_10_na_v", "RAMP current at 10 Hz, 1 uA", "nA/V", 3),
            ("ramp_1u_1k_na_v", "RAMP current at 1 kHz, 1 uA", "nA/V", 3),
            ("ramp_1u_100k_na_v", "RAMP current at 100 kHz, 1 uA", "nA/V", 3),
            ("ramp_1u_peak_na_v", "largest RAMP current, 1 uA", "nA/V", 3),
            ("ramp_1u_peak_khz", "its frequency", "kHz", 3),
            ("we_1u_peak_na_v", "largest WE pin current, 1 uA", "nA/V", 3),
            ("ramp_40n_1k_na_v", "RAMP current at 1 kHz, 40 nA", "nA/V", 3),
            ("ramp_40n_100k_na_v", "RAMP current at 100 kHz, 40 nA", "nA/V", 3),
            ("ramp_40n_peak_na_v", "largest RAMP current, 40 nA", "nA/V", 3),
            ("we_40n_peak_na_v", "largest WE pin current, 40 nA", "nA/V", 3),
            ("re_1u_100k_mv_v", "RE's movement at 100 kHz, 1 uA", "mV/V", 3)))
    s.table(f"Small-signal currents per volt of VDDA from 10 Hz to 1 MHz, at 40 nA "
            f"and 1 uA into 2 nF with both loops closed: the WE pin current, and "
            f"the RAMP current with RAMP held at 1.0 V and EN high "
            f"({', '.join(sorted(views))}; records `make psrr`, one target a corner).",
            ["Figure", *c.corners, "Unit"], rows)
    path = c.f.file(os.path.join("doc", "records", "psrr.csv"))
    curves = {}
    if path is not None:
        with open(path, newline="") as f:
            for r in csv.DictReader(f):
                curves.setdefault((r["iwe"], r["corner"]), []).append(
                    (float(r["frequency_hz"]), float(r["we_na_v"]), float(r["ramp_na_v"])))
        if not curves:
            c.f.miss("curves in doc/records/psrr.csv")
    if curves:
        c.plots["psrr.png"] = (plots.psrr, ({k: np.array(v) for k, v in curves.items()},
                               f"{'; '.join(sorted(views))}: records make psrr"))
    s.image("Currents against VDDA", "plots/psrr.png")
    s.para("Up to a few kHz the WE loop holds the mirror's current and little of "
           "VDDA reaches the ramp. Above the WE loop's crossing the disturbance "
           "that remains comes mostly through the potentiostat: RE, and with it "
           "the solution and the WE, moves with VDDA by the figure in the table, "
           "and the WE loop answers that movement by charging Cdl through the "
           "mirror, whose copy reaches the ramp.")


def startup(s, c):
    s.section("Start-up")
    rows = []
    for figure, text, unit in (("settle_us", "supplies settled to period within 1% for good", "us"),
                               ("final_period_us", "period at the end of the run", "us"),
                               ("vcell_err_mv", "cell voltage error over the last periods", "mV")):
        rows.append([text, *[fmt(c.f.signoff("startup", figure, corner)) for corner in c.corners],
                     unit])
    s.table(f"Supplies, set-points, thresholds and IBIAS ramp from zero over 10 us "
            f"with EN tied high, at 1 uA and 2 nF ({c.view('startup')}, {c.run_name()}).",
            ["Figure", *c.corners, "Unit"], rows)


FAULTS = (("overload", "iovl=2u", "3 uA into WE"),
          ("open", "open=1.0", "WE lead open, the pad kept on the pin"),
          ("short", "short=1.0 tstop=1.5m", "WE shorted to CE through 10 ohm"))
OSCILLATING_MV = 10.0           # WE's swing at the end of an open lead, above which it oscillates


def electrode_faults(s, c):
    s.section("Electrode faults")
    views = {c.record_view(label, "electrode_fault") for label, _, _ in FAULTS}
    rows = []
    for label, point, text in FAULTS:
        for corner in c.corners:
            cells = [fmt(c.f.recorded(label, "electrode_fault", name, corner, point), digits)
                     for name, digits in (("pulses_during", 3), ("we_min_during_v", 3),
                                          ("we_max_during_v", 3), ("iwe_max_during_ua", 3),
                                          ("recover_us", 3), ("period_after_us", 4))]
            rows.append([text, corner, *cells])
    s.table(f"The channel runs at 1 uA into 2 nF from EN, the fault lasts from 100 us "
            f"to 200 us, and the run goes on to 1 ms (1.5 ms for the short, whose "
            f"double layer relaxes slowly). The table gives the pulses during the "
            f"fault's 100 us (about 6.4 at 1 uA), WE's range and the largest pin "
            f"current during it, and the time after the fault until every period "
            f"is within 1% of the one before it ({', '.join(sorted(views))}; records "
            f"`make overload`, `make open`, `make short`).",
            ["Fault", "Corner", "Pulses during", "WE lowest (V)", "WE highest (V)",
             "Pin current peak (uA)", "Back within 1% after (us)", "Period after (us)"],
            rows)
    opened = {name: [c.f.recorded("open", "electrode_fault", name, k, "open=1.0")
                     for k in c.corners]
              for name in ("we_max_during_v", "iwe_end_during_na", "we_swing_end_mv",
                           "pulses_during")}
    if any(v is None for values in opened.values() for v in values):
        return
    vdda = {corner["name"]: corner["vdd"] for corner in c.limits["corner"]}
    above = [k for k, v in zip(c.corners, opened["we_max_during_v"]) if v > vdda[k]]
    swinging = [k for k, v in zip(c.corners, opened["we_swing_end_mv"]) if v > OSCILLATING_MV]
    stopped = all(p == 0 for p in opened["pulses_during"])
    s.para("An overload and a shorted electrode read as a high rate, never as a "
           "stalled reset: the bypass of RL ends every reset on the plate's own "
           "voltage. An open WE lead leaves only the 2 pF pad on WE, below the "
           "least capacitance that the WE loop needs for its margin (section 8). "
           "The mirror's current then charges the pad, WE rises to "
           f"{span(opened['we_max_during_v'])} V, and "
           + ("the WE loop turns the mirror off: over the fault's last 20 us the "
              f"pin current is {span(opened['iwe_end_during_na'])} nA and WE moves by "
              f"{span(opened['we_swing_end_mv'])} mV, so the loop rests at cut-off and "
              "does not oscillate. " if not swinging else
              f"the WE loop oscillates at {and_list(swinging)}, WE swinging by "
              f"{span(opened['we_swing_end_mv'])} mV over the fault's last 20 us. ")
           + ("The ramp stops and PULSE gives no pulse while the lead is open, at "
              "every corner, so the counter's overflow, or a done that never comes, "
              "is the only sign of the fault. " if stopped else
              "PULSE keeps pulsing at some corner while the lead is open, so the "
              "counter cannot tell the fault from a reading. ")
           + ("WE stays below VDDA at every corner. " if not above else
              f"WE rises above VDDA at {and_list(above)}. ")
           + "The channel recovers once the lead is reconnected, in the time the "
           "table gives.")


def supply_choice(s, c):
    s.section("Why the analog path runs from 3.3 V")
    weo_1u = [c.f.signoff("channel", "we_ota_out_1u_v", corner) for corner in c.corners]
    weo_10n = [c.f.signoff("channel", "we_ota_out_10n_v", corner) for corner in c.corners]
    low = c.f.signoff("channel", "we_ota_out_10n_v", "fast")
    high = c.f.signoff("channel", "we_ota_out_1u_v", "slow")
    s.table("The analog path uses thick-oxide sg13_hv devices from VDDA, because "
            "the cell bias, the mirror's compliance and the counter electrode's "
            "swing do not fit in the 1.2 V core supply together. The budget below "
            "holds at the slow corner, 3.0 V and 0 C, where headroom is least, "
            "except for we_ota's output, whose bottom lies at the fast corner and "
            "10 nA; the cell model puts CE about 650 mV below RE.",
            ["Node", "Range", "Limit it must respect"],
            [["WE", "1.95 V", "mirror compliance, about 2.2 V at 1 uA"],
             ["RE", "1.30 V", "PMOS pair common mode, about 1.85 V"],
             ["CE", "0.6 to 0.7 V DC", "NMOS output stack, about 0.35 V"],
             ["RAMP", "0.5 to 1.5 V", "mirror compliance 2.2 V, comparator common mode 1.85 V"],
             ["GATE", "one Vsg of the gate diode, at 3 I, below VDDA",
              "none of its own: the diode runs at the mirror's current density, "
              "so GATE is the mirror's own Vsg below VDDA"],
             ["we_ota output, the V-I NMOS's gate",
              f"{fmt(low)} V (fast, 10 nA) to {fmt(high)} V (slow, 1 uA)",
              "folded output, at least 0.45 V (row we_ota_out_10n), at most VDDA - 0.4 V"],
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
           "mode. The we_ota output measured "
           f"{', '.join(fmt(v) + ' V' for v in weo_10n)} at 10 nA and "
           f"{', '.join(fmt(v) + ' V' for v in weo_1u)} at 1 uA at {', '.join(c.corners)} "
           f"({c.view('channel')}, {c.run_name()}). At 10 nA the V-I NMOS carries "
           "30 nA, and its output cascode keeps its source at about 0.32 V and "
           "needs some 0.14 V more at ff and 85 C, which the row we_ota_out_10n "
           "holds at 0.45 V. Only the level shifter's output stage, the up-shifter's "
           "input inverter and the counter run from VDDL.")


def counter(s, c):
    s.section("Period counter")
    resets = c.f.samples("comparator_mc", "reset_1u_ns")
    reset = float(np.mean(resets)) if resets else None
    s.para("The counter counts the 32 MHz clock over one or sixteen periods and "
           "then raises done and holds count. PULSE lasts the reset, "
           f"{fmt(reset)} ns at 1 uA on average over comparator_mc's 30 samples "
           f"({c.view('comparator_mc')}, {c.run_name()}), or "
           f"{fmt(None if reset is None else reset * 1e-9 * CLOCK_HZ, 2)} clock "
           "periods. It clocks a toggle flip-flop whose "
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
            f"count. The table gives it from the period at typ ({c.view('channel')}, "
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
               f"bench at typ, {c.view('channel')}).")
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


MODEL_COMPARE = (("40n", "agreement_40n_pct"), ("500n", "agreement_pct"),
                 ("1u", "agreement_1u_pct"))
MODEL_PVT = (("agreement_40n_pct", "Agreement 40 nA (%)", 3),
             ("agreement_pct", "Agreement 500 nA (%)", 3),
             ("agreement_1u_pct", "Agreement 1 uA (%)", 3),
             ("lin_40n_pct", "Model lin. 40 nA (%)", 3),
             ("gain_err_pct", "Model gain error (%)", 3),
             ("td_ns", "Model td - RL C (ns)", 3),
             ("rl_c_ns", "RL C (ns)", 4))


def model_section(s, c):
    s.section("Model")
    reason = c.pending_reason("model_agreement")
    if reason:
        s.para(f"The Verilog-A model's figures are pending: {reason}.")
        return
    view = c.view("model")
    s.para("The Verilog-A model's timing is calibrated on one ramp of the core at "
           "1 uA into CIN: the comparator's delays at both trips, the reset time and "
           "the ramp capacitance come from it. The mirror ratio, the lead resistor RL "
           "and its bypass, the trip points and the cell voltage come from block runs "
           "at 1 uA too. The model bench then runs the model and the whole channel "
           "on transistors side by side at 40 nA, 500 nA and 1 uA, each at the "
           "channel's measured WE current. Nothing is fitted at 40 nA or 500 nA, so "
           "those two test the model away from its calibration; 1 uA is the current "
           f"of the block runs. The block runs and the transistor channel are "
           f"simulated on the view \"{view}\".")
    rows = []
    for lab, figure in MODEL_COMPARE:
        value = c.f.signoff("model", figure, "typ")
        rows.append([lab.replace("u", " uA").replace("n", " nA"),
                     fmt(c.f.signoff("model", f"channel_iwe_{lab}_na", "typ"), 4),
                     fmt(c.f.signoff("model", f"channel_period_{lab}_us", "typ"), 5),
                     fmt(c.f.signoff("model", f"model_period_{lab}_us", "typ"), 5),
                     fmt(value, 3), judged(c, f"model.{figure}", [value])])
    s.table(f"The agreement is abs(1/T of the model - 1/T of the transistors) over 1/T "
            f"of the transistors, at typ ({MODEL}, against the {view}; {c.run_name()}).",
            ["Current", "WE current (nA)", "Transistors T (us)", "Model T (us)",
             "Agreement (%)", "Rows (limit, status)"], rows)
    names = [("ratio", "mirror ratio, CIN current over WE pin current", ""),
             ("c_pf", "ramp capacitance C", "pF"),
             ("rl_kohm", "lead resistor RL, CIN to the plate", "kohm"),
             ("r_bypass_ohm", "RL's bypass switch, on", "ohm"),
             ("rl_c_ns", "RL C, the time by which each ramp trips early", "ns"),
             ("v_upper_v", "upper trip", "V"), ("v_lower_v", "lower trip", "V"),
             ("t_comp_ns", "comparator delay at the upper trip", "ns"),
             ("t_lower_ns", "comparator delay at the lower trip", "ns"),
             ("t_reset_ns", "reset time", "ns"),
             ("vcell_err_mv", "cell voltage error", "mV")]
    s.table(f"The parameters at typ, from the block runs at 1 uA ({view}, "
            f"{c.run_name()}):",
            ["Parameter", "typ", "Unit"],
            [[text, fmt(c.f.signoff("model", name, "typ"), 4), unit]
             for name, text, unit in names])
    rows = []
    for figure, text, unit, digits in (
            ("lin_40n_pct", "linearity at 40 nA, share of reading", "%", 3),
            ("lin_fs_pct", "linearity, share of the 1 uA value", "%", 3),
            ("gain_err_pct", "gain error", "%", 3),
            ("td_ns", "remaining dead time td - RL C", "ns", 3),
            ("period_1u_us", "period at 1 uA", "us", 4)):
        model = c.f.signoff("model", figure, "typ")
        rows.append([text, fmt(model, digits),
                     fmt(c.f.signoff("channel", figure, "typ"), digits), unit,
                     judged(c, f"model.{figure}", [model])])
    s.table(f"The model's own transfer figures at typ, from its five-point sweep from "
            f"40 nA to 1 uA, set beside the transistors' ({MODEL} and {c.view('channel')}, "
            f"{c.run_name()}):",
            ["Figure", "Model", "Transistors", "Unit", "Rows on the model (limit, status)"],
            rows)
    s.para("The model leaves out: the loops, since it holds WE with a 1 ohm resistor "
           "at a fixed 1.95 V and takes V_WE - V_RE as a constant, so it shows no "
           "potentiostat or WE loop, no settling and no loop stability; the supply, "
           "on which it depends only through EN's threshold at half of VDDL, so the "
           "supply figures of this datasheet are the transistors' alone; the "
           "mirror's compliance, so its mirror copies the WE current whatever the "
           "voltages; and the open lead: with WE held by its resistor it cannot show "
           "what the channel does when the electrode is cut, which the record "
           "`make open` holds on the transistors.")
    model_sweep(s, c)
    model_pvt(s, c)


def model_sweep(s, c):
    """The model from 10 nA to 3 uA, each figure under the definition that
    produced it."""
    sweep = read_model_sweep(c)
    if sweep is None:
        return
    i, period, _, corner, deviation = sweep
    if corner not in c.corners:
        c.f.miss(f"corner {corner} of record model_sweep among the sign-off corners")
        return
    stretch = c.f.recorded("model_sweep", "", "lin_10n_pct", corner)
    channel = c.f.signoff("channel", "lin_10n_pct", corner)
    low, high = deviation[0], deviation[-1]
    rows = [r["name"] for r in c.rows_on("channel.lin_10n_pct")]
    s.para(f"On the stretch row's definition, the largest deviation of 1/T from the "
           f"least-squares line fitted from 10 nA to 1 uA (10 nA and the five fit "
           f"currents), in % of each reading, the model gives {fmt(stretch)}% at "
           f"{corner} (model_sweep.lin_10n_pct), against {fmt(channel)}% on the "
           f"transistors (channel.lin_10n_pct"
           + (f", judged by {and_list(rows)}" if rows else "")
           + f"; {MODEL}, record `make model_sweep`, and {c.view('channel')}, "
           f"{c.run_name()}).")
    transistors = c.low_10n.get(corner)
    s.para(f"On the line through the five fit currents from 40 nA to 1 uA, the "
           f"definition of the record's points and of the transfer plot, the model's "
           f"1/T lies {fmt(low)}% of reading from the line at {current_text(i[0])} "
           f"and {fmt(high)}% at {current_text(i[-1])}"
           + (f"; the transistors' 10 nA point lies {fmt(transistors)}% from their own "
              "such line" if transistors is not None else "")
           + f" ({MODEL}, record `make model_sweep`, points in "
           "doc/records/model_sweep.csv).")


def model_pvt(s, c):
    rec = c.f.record("model_pvt")
    if rec is None:
        return
    rows = []
    for entry in rec.values():
        for corner, point, figures in entry["rows"]:
            cells = [point.replace("temp=", "").replace(" vdd=", " C, ") + " V"]
            for name, _, digits in MODEL_PVT:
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
            f"block runs at 1 uA ({MODEL}; the agreement is against the transistors "
            "at the same condition; record `make model_pvt`).",
            ["Condition", *[title for _, title, _ in MODEL_PVT]], rows)


def drawn_rows(c, config, cells):
    """[cell, DRC, LVS, area, wiring] of each drawn cell of a sign-off run."""
    run = c.f.run(config)
    if run is None:
        return []
    items = {}
    for name in ("drc", "lvs"):
        check = run.check(name)
        if not check:
            c.f.miss(f"check {name} in the sign-off run of {CONFIGS[config]}")
        items[name] = {i.get("name"): i for i in check.get("items", [])}
    figures = run.report.get("figures", {})
    rows = []
    for cell in cells:
        row = [cell]
        for name in ("drc", "lvs"):
            item = items[name].get(cell)
            if item is None:
                c.f.miss(f"{name} of {cell} in the sign-off run of {CONFIGS[config]}")
                row.append("missing")
            else:
                row.append(f"{item.get('status', 'missing')}: {item.get('text', '')}")
        for key, digits in ((f"{cell}.area_um2", 4), (f"{cell}.wiring_fF", 3)):
            if key in figures:
                row.append(fmt(figures[key], digits))
            else:
                c.f.miss(f"{key} in the sign-off run of {CONFIGS[config]}")
                row.append("missing")
        rows.append(row)
    return rows


def layout(s, c):
    s.section("Layout")
    header = ["Cell", "DRC", "LVS", "Area (um2)", "Extracted wiring (fF)"]
    rows = drawn_rows(c, "channel", ["ca_channel"])
    if rows:
        s.table(f"The channel's top `ca_channel` is drawn by a gdstk script that places "
                f"every block and draws every net between them, and is checked in the "
                f"{c.run_name('channel')} (SIGNOFF {c.runs['channel'].verdict}).",
                header, rows)
    top.top_layout(s, c)
    blocks = c.blocks.get("library", {}).get("cells", [])
    if not blocks:
        c.f.miss(f"the cells of {CONFIGS['blocks']}")
    named = and_list(blocks)
    for config, cells, what in (("core", ["core"], "The core is"),
                                ("blocks", blocks, named[:1].upper() + named[1:] + " are")):
        run = c.runs[config]
        rows = drawn_rows(c, config, cells)
        if rows:
            s.table(f"{what} drawn by gdstk scripts from the kit's PCells and checked "
                    f"in the {c.run_name(config)} (SIGNOFF {run.verdict}).", header, rows)
    if c.f.file(os.path.join("doc", "core_layout.png")) is not None:
        s.image("Core layout", "core_layout.png")
        s.para("The picture is rendered from the drawn GDS by `make doc/core_layout.png`. "
               "The mirror's units are interdigitated as an ABBA array of strings with "
               "dummies at the ends, the comparator's input pair is a common-centroid "
               "row in its own well, and the four MIM units of the 15 pF capacitor "
               "sit side by side under the mirror.")
    for block in blocks:
        if block not in BLOCK_PICTURES:
            c.f.miss(f"the words on {block}'s layout picture (BLOCK_PICTURES)")
        elif c.f.file(os.path.join("doc", f"{block}_layout.png")) is not None:
            s.image(f"{block} layout", f"{block}_layout.png")
            s.para(f"{block}, rendered from its drawn GDS by `make doc/{block}_layout.png`: "
                   + BLOCK_PICTURES[block])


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
    dead_time(s, c)
    gain_error(s, c)
    power(s, c)
    stability(s, c, None)
    matching(s, c, None)
    noise(s, c)
    supply(s, c)
    startup(s, c)
    electrode_faults(s, c)
    supply_choice(s, c)
    counter(s, c)
    model_section(s, c)
    layout(s, c)
    top.wire_loads_section(s, c)
    top.views_section(s, c)
    runs(s, c)
    return "\n".join(s.lines).rstrip() + "\n", c.plots, c.f.missing


def write(root, out_dir, text, plot_set):
    """The datasheet and its plots into out_dir (doc or a draft folder)."""
    plot_dir = os.path.join(out_dir, "plots")
    os.makedirs(plot_dir, exist_ok=True)
    for name, (function, args) in plot_set.items():
        function(os.path.join(plot_dir, name), *args)
    # a draft keeps the layout pictures beside it, as doc/ does
    if os.path.abspath(out_dir) != os.path.abspath(os.path.join(root, "doc")):
        for layout in glob.glob(os.path.join(root, "doc", "*_layout.png")):
            shutil.copyfile(layout, os.path.join(out_dir, os.path.basename(layout)))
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
