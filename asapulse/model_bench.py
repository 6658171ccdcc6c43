# ==============================================================================
# model_bench.py  model bench: block runs, model, transistor comparison
# ==============================================================================
"""Command bench of the model. It works in $SIGNOFF_DIR at the corner that
signoff gives: block runs of the core and the channel at DC, and one ramp
of the core at 1 uA, set the parameters, OpenVAF compiles the model, and
the model and the whole channel on transistors run side by side at 40 nA,
500 nA and 1 uA. The timing is calibrated at 1 uA only, so 40 nA and
500 nA are comparisons at currents to which nothing is fitted. Prints
`name = number` lines on stdout; any failed run prints no figure and
exits 1."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys

import numpy as np

from . import fit
from .channel import COLUMNS, V2, analyse_run
from .errors import MeasurementError, MissingFileError
from .model import (SWEEP_LABELS, Parameters, agreement_figures, block_timing,
                    expected_period, lead_resistance, mirror_ratio, model_period,
                    next_shape, printed_values, settled, spread_pct, sweep_figures,
                    trip_points)
from .runlog import check_log
from .table import read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "asapulse_channel.va")
PLACEHOLDER = re.compile(r"\$([A-Z][A-Z0-9_]*)")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)

I_CAL = 1e-6             # current of every block run: ratio, RL, ramp, cell, A
I_RCT = 65e-9            # 0.65 V over the electrode's 10 Mohm Rct, A
COMPARE = {"40n": 40e-9, "500n": 500e-9, "1u": 1e-6}   # model against transistors
OPEN_BELOW = 0.05        # RL read this far below the upper trip, where it acts, V
BYPASS_ABOVE = 0.03      # the bypass read this far above the lower trip, V
STEADY_PERIODS = 3       # transistor runs: the first period and three steady ones
SHAPE_RUNS = 8           # model runs allowed to settle the shape constants
SWEEP_CURRENTS = {"40n": 40e-9, "100n": 100e-9, "250n": 250e-9,
                  "500n": 500e-9, "1u": 1e-6}


class SimulationError(MeasurementError):
    """ngspice or OpenVAF failed, or its log shows an error."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.10g}"


def label(current):
    """ngspice value and file label of a current, in nA."""
    return f"{current * 1e9:.6g}n"


def nominal_step(current):
    """Largest step of a transient at current, as in the channel bench."""
    return fit.C_INT / current / 5000


def transistor_stop(p, current):
    """End of a transistor run: EN at 2 us, then the first period and
    STEADY_PERIODS steady ones as the block parameters predict them, and a
    fifth of a period and 2 us beyond the last PULSE for the window's guard."""
    return 2e-6 + (STEADY_PERIODS + 1.2) * expected_period(p, current) + 2e-6


class Bench:
    """Decks of benches/ filled in and run in one folder."""

    def __init__(self, folder, header, netlist, vdd, vddl):
        self.folder = folder
        self.values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                       "SIGNOFF_DIR": folder, "ROOT": ROOT,
                       "CHANNEL_TOP": os.path.join(folder, "channel_top.spice"),
                       "MODEL_OSDI": os.path.join(folder, "asapulse_channel.osdi"),
                       "VDD": number(vdd), "VDDL": number(vddl)}

    def deck(self, name, **values):
        """Text of benches/NAME.sp with its $NAME placeholders filled."""
        with open(os.path.join(ROOT, "benches", f"{name}.sp")) as f:
            text = f.read()
        known = dict(self.values, **values)

        def fill(m):
            if m.group(1) not in known:
                raise SimulationError(f"{name}.sp: no value for ${m.group(1)}")
            return known[m.group(1)]
        return PLACEHOLDER.sub(fill, text)

    def start(self, name, tag=None, **values):
        """Write one deck and start ngspice on it; return the job."""
        tag = tag or name
        path = os.path.join(self.folder, f"{tag}.sp")
        with open(path, "w") as f:
            f.write(self.deck(name, **values))
        log = os.path.join(self.folder, f"{tag}.log")
        with open(log, "w") as out:
            proc = subprocess.Popen(["ngspice", "-b", path], cwd=self.folder,
                                    stdout=out, stderr=subprocess.STDOUT)
        return tag, log, proc

    def run(self, name, tag=None, **values):
        """Run one deck; return its log's path."""
        return self.finish(self.start(name, tag, **values))

    def run_together(self, runs):
        """Run several decks side by side, one ngspice thread each; runs is
        a list of (name, tag, values). Returns their logs' paths. When one
        fails, the others are stopped before the error is raised."""
        jobs = [self.start(name, tag, **values) for name, tag, values in runs]
        try:
            return [self.finish(job) for job in jobs]
        finally:
            for _, _, proc in jobs:
                if proc.poll() is None:
                    proc.kill()
                    proc.wait()

    def finish(self, job):
        """Wait for one job and check its exit and its log."""
        tag, log, proc = job
        code = proc.wait()
        if code != 0:
            raise SimulationError(f"{tag}: ngspice exit {code}, see {log}")
        check_log(log)
        with open(log, errors="replace") as f:
            for k, line in enumerate(f, start=1):
                if ERROR_LINE.match(line):
                    raise SimulationError(f"{log}:{k}: {line.strip()}")
        return log

    def table(self, name, columns):
        return read_table(os.path.join(self.folder, name), columns)

    def channel_top(self):
        """The channel's top levels without the leaf cells they include,
        which come from the netlist."""
        with open(os.path.join(ROOT, "ip", "ca_channel.sp")) as f:
            lines = [ln for ln in f if not ln.lower().startswith(".include")]
        if not any(ln.lower().startswith(".subckt ca_channel ") for ln in lines):
            raise MissingFileError("ip/ca_channel.sp: no subcircuit ca_channel")
        with open(self.values["CHANNEL_TOP"], "w") as f:
            f.writelines(lines)

    def compile_model(self):
        out = self.values["MODEL_OSDI"]
        log = os.path.join(self.folder, "openvaf.log")
        with open(log, "w") as f:
            code = subprocess.run(["openvaf", SOURCE, "-o", out], cwd=self.folder,
                                  stdout=f, stderr=subprocess.STDOUT).returncode
        if code != 0 or not os.path.isfile(out):
            raise SimulationError(f"OpenVAF exit {code}, see {log}")


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def block_parameters(bench):
    """Model parameters from the block runs at this corner, all at I_CAL."""
    log = bench.run("model_trips")
    trips = printed_values(log, ("upper_trip_v", "lower_trip_v"))
    v_upper, v_lower = trip_points(trips["upper_trip_v"], trips["lower_trip_v"])

    log = bench.run("model_ratio", WE_CURRENT=number(I_CAL),
                    RAMP_HOLD=number(0.5 * (v_upper + V2)))
    got = printed_values(log, ("we_current", "ramp_current", "out_high"))
    ratio = mirror_ratio(got["we_current"], got["ramp_current"], got["out_high"],
                         I_CAL)

    log = bench.run("model_lead", LEAD_CURRENT=number(I_CAL),
                    RAMP_OPEN=number(v_upper - OPEN_BELOW),
                    RAMP_BYPASS=number(v_lower + BYPASS_ABOVE))
    got = printed_values(log, ("open_v", "open_out", "bypass_v", "bypass_out"))
    rl, r_bypass = lead_resistance(got["open_v"], got["open_out"], got["bypass_v"],
                                   got["bypass_out"], I_CAL)

    log = bench.run("model_vcell", WE_CURRENT=number(I_CAL),
                    SENSOR_CURRENT=number(I_CAL - I_RCT))
    vcell_err = printed_values(log, ("vcell_err",))["vcell_err"]

    t_ramp = fit.C_INT * (v_upper - V2) / I_CAL
    bench.run("model_ramp", RAMP_CURRENT=number(I_CAL),
              TSTEP=number(nominal_step(I_CAL)), TSTOP=number(2e-6 + 1.3 * t_ramp))
    d = bench.table("ramp.txt", ("ramp", "cin", "out", "en", "vdda"))
    block = block_timing(d, "out", float(np.median(d["vdda"])), v_upper, v_lower,
                         I_CAL)
    return Parameters(ratio=ratio, c=block.c, rl=rl, r_bypass=r_bypass,
                      v_upper=v_upper, v_lower=v_lower, t_comp=block.t_comp,
                      t_lower=block.t_lower, t_reset=block.t_reset,
                      vcell_err=vcell_err), block


def shape(bench, p, target, vddl):
    """Set the model's shape constants on the block ramp at I_CAL; return the
    model's own timing of that ramp. The model starts from its defaults."""
    t_ramp = p.c * (p.v_upper - V2) / I_CAL
    for _ in range(SHAPE_RUNS):
        bench.run("model_block", MODEL_PARAMETERS=p.card(),
                  WE_CURRENT=number(I_CAL / p.ratio),
                  TSTEP=number(nominal_step(I_CAL)), TSTOP=number(2e-6 + 1.3 * t_ramp))
        d = bench.table("block.txt", ("ramp", "cin", "pulse", "en", "vdda", "vddl"))
        got = block_timing(d, "pulse", vddl, p.v_upper, p.v_lower, I_CAL, en_high=vddl)
        if settled(target, got):
            return got
        p.k_comp, p.k_lower, p.k_reset = next_shape(p.k_comp, p.k_lower, p.k_reset,
                                                    target, got)
    raise MeasurementError(
        f"the model's delays and reset time did not settle in {SHAPE_RUNS} runs "
        f"({got.t_comp * 1e9:.4g}, {got.t_lower * 1e9:.4g} and "
        f"{got.t_reset * 1e9:.4g} ns against {target.t_comp * 1e9:.4g}, "
        f"{target.t_lower * 1e9:.4g} and {target.t_reset * 1e9:.4g} ns)")


# ------------------------------------------------------------------------------
# Model and transistor runs
# ------------------------------------------------------------------------------

def model_periods(bench, p, currents, tag):
    """Steady period of the model at each current, by label."""
    labels = list(currents)
    bench.run("model_sweep", tag=tag, MODEL_PARAMETERS=p.card(),
              CURRENTS=" ".join(labels))
    out = {}
    for lab in labels:
        d = bench.table(f"mo_{lab}.txt", ("ramp", "pulse", "en", "vdda", "vddl"))
        out[lab] = model_period(d, lab)
    return out


def transistor_points(bench, p):
    """The whole channel on transistors at each comparison current, by
    label. The runs go side by side: each takes as many steps, about 90 s
    at typ, the 40 nA one included."""
    bench.run_together([
        ("model_channel", f"model_channel_{lab}",
         {"LABEL": lab, "WE_CURRENT": number(i), "SENSOR_CURRENT": number(i - I_RCT),
          "TSTEP": number(nominal_step(i)), "TSTOP": number(transistor_stop(p, i))})
        for lab, i in COMPARE.items()])
    return {lab: analyse_run(bench.table(f"ch_{lab}.txt", COLUMNS), lab, i,
                             min_periods=STEADY_PERIODS)
            for lab, i in COMPARE.items()}


def as_run(currents):
    """Labels and the values that ngspice reads from them."""
    return {label(i): float(label(i)[:-1]) * 1e-9 for i in currents}


def log_currents(points, low=10e-9, high=3e-6):
    """Labels and values of points log-spaced currents from low to high."""
    return as_run(np.geomspace(low, high, points))


def write_sweep(path, currents, periods):
    """CSV of 1/T against I, with the deviation from the line fitted from
    40 nA to 1 uA."""
    x = np.array([currents[lab] for lab in SWEEP_LABELS])
    a, b = fit.line_fit(x, [1.0 / periods[lab] for lab in SWEEP_LABELS])
    rows = sorted((currents[lab], periods[lab]) for lab in periods)
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["current_a", "period_s", "frequency_hz", "line_hz",
                    "deviation_pct_of_reading"])
        for i, period in rows:
            line = a + b * i
            w.writerow([f"{i:.6g}", f"{period:.8g}", f"{1.0 / period:.8g}",
                        f"{line:.8g}", f"{(1.0 / period / line - 1.0) * 100:.5g}"])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def measure(folder, env, sweep_points=0):
    """Figures of the model bench, as a dict."""
    vddl = float(env["SIGNOFF_VDDL"])
    bench = Bench(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                  float(env["SIGNOFF_VDD"]), vddl)
    bench.channel_top()

    p, target = block_parameters(bench)
    bench.compile_model()
    shape(bench, p, target, vddl)
    with open(os.path.join(folder, "asapulse_channel.mod"), "w") as f:
        f.write(f"* asapulse_channel at {env.get('SIGNOFF_CORNER')}, "
                f"{env.get('SIGNOFF_TEMP')} C, VDDA {env['SIGNOFF_VDD']} V, "
                "parameters from its block runs\n")
        f.write(f".model asapulse_channel asapulse_channel {p.card()}\n")

    figures = {
        "ratio": p.ratio, "ratio_err_pct": (p.ratio - 1.0) * 100.0, "c_pf": p.c * 1e12,
        "rl_kohm": p.rl * 1e-3, "r_bypass_ohm": p.r_bypass, "rl_c_ns": p.rl * p.c * 1e9,
        "v_upper_v": p.v_upper, "v_lower_v": p.v_lower,
        "t_comp_ns": p.t_comp * 1e9, "t_lower_ns": p.t_lower * 1e9,
        "t_reset_ns": p.t_reset * 1e9, "vcell_err_mv": p.vcell_err * 1e3,
        "k_comp": p.k_comp, "k_lower": p.k_lower, "k_reset": p.k_reset,
    }

    currents = dict(SWEEP_CURRENTS)
    if sweep_points:
        currents.update(log_currents(sweep_points))
    else:
        points = transistor_points(bench, p)
        runs = {lab: as_run([pt.iwe]) for lab, pt in points.items()}
        merged = {k: v for run in runs.values() for k, v in run.items()}
        periods = model_periods(bench, p, merged, "model_compare")
        for lab, pt in points.items():
            (run,) = runs[lab]
            figures.update(agreement_figures(lab, pt.iwe, pt.period, periods[run]))
            figures[f"channel_spread_{lab}_pct"] = spread_pct(pt.periods)

    periods = model_periods(bench, p, currents, "model_sweep")
    figures.update(sweep_figures(currents, periods))
    if sweep_points:
        labels = ("10n",) + SWEEP_LABELS
        figures["lin_10n_pct"] = fit.lin_reading_pct(
            [currents[lab] for lab in labels], [1.0 / periods[lab] for lab in labels])
        write_sweep(os.path.join(folder, "model_sweep.csv"), currents, periods)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", type=int, default=0, metavar="POINTS",
                        help="in place of the transistor run, the model at POINTS "
                             "log-spaced currents from 10 nA to 3 uA, written to "
                             "model_sweep.csv")
    args = parser.parse_args(argv)
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
            "SIGNOFF_VDDL")
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        print(f"model_bench: not set: {', '.join(missing)}", file=sys.stderr)
        return 2
    try:
        figures = measure(os.environ["SIGNOFF_DIR"], os.environ, args.sweep)
    except MeasurementError as e:
        print(f"model_bench: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model_bench: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
