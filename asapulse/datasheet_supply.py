# ==============================================================================
# datasheet_supply.py  period at 1 uA against VDDA, held and stepped
# ==============================================================================
"""Post script of benches/supply.sp: reads supply_3.0.txt, supply_3.3.txt,
supply_3.6.txt, step.txt and run.log in the run folder. It prints the
steady period at each held VDDA and its slope. For the step it prints the
period's largest excursion from the period before the step, the time until
every period stays within TOLERANCE of that period, and the tail: what
remains at the end of the run of the deviation from the period that the
held runs give at the new VDDA, and the time constant of its decay, fitted
from the tail's largest deviation on its last side to the end."""

import os
import sys

import numpy as np

from .channel import COLUMNS as CHANNEL_COLUMNS
from .channel import analyse_run, steady_window
from .errors import MeasurementError, TooFewPulsesError, WaveformShapeError
from .pulses import settled_from
from .runlog import check_log, print_figures
from .table import read_table

COLUMNS = tuple(c for c in CHANNEL_COLUMNS)
LEVELS = (("3v0", "3.0", 3.0), ("3v3", "3.3", 3.3), ("3v6", "3.6", 3.6))
INOM = 1e-6
STEP = 0.1              # size of the VDDA step, V
TOLERANCE = 0.01        # settled: within this share of the period before the step
MIN_TAIL = 4            # periods in the tail's fit
SUPPLY_TOL = 2e-3       # held VDDA against its level, V


def held(tables):
    """Steady period at each held VDDA {label: table} and the slope."""
    f = {}
    period = {}
    for label, _, level in LEVELS:
        d = tables[label]
        vdda = float(np.median(d["vdda"]))
        if abs(vdda - level) > SUPPLY_TOL:
            raise MeasurementError(f"{label}: VDDA is {vdda:.4g} V, not {level} V")
        point = analyse_run(d, label, INOM)
        period[label] = point.period
        f[f"period_{label}_us"] = point.period * 1e6
    span = LEVELS[-1][2] - LEVELS[0][2]
    f["dc_pct_per_v"] = ((period["3v6"] - period["3v0"]) / period["3v3"]
                         / span * 100.0)
    return f


def step_edges(t, vdda, step=STEP):
    """Start of the VDDA step and its size, checked against step."""
    before, after = float(vdda[0]), float(vdda[-1])
    delta = after - before
    if abs(abs(delta) - step) > 0.05 * step:
        raise WaveformShapeError(f"VDDA moves by {delta * 1e3:.4g} mV, not "
                                 f"{step * 1e3:.4g} mV")
    moved = np.nonzero(np.abs(vdda - before) > 0.01 * step)[0]
    return float(t[moved[0]]), delta


def tail_periods(deviation, final, after):
    """Indices of the tail: from the largest deviation of the last run of
    periods on one side of the held runs' value, to the end."""
    rest = np.asarray(deviation, float)[after] - final
    side = np.sign(rest[-1])
    start = len(rest) - 1
    while start > 0 and np.sign(rest[start - 1]) == side:
        start -= 1
    peak = start + int(np.argmax(np.abs(rest[start:])))
    return np.asarray(after)[peak:]


def tail_time_constant(t, deviation, final):
    """Time constant of deviation(t) decaying toward final, from a line
    through log |deviation - final|."""
    rest = np.asarray(deviation, float) - final
    if np.any(rest == 0.0) or not (np.all(rest > 0) or np.all(rest < 0)):
        raise WaveformShapeError("the period's tail crosses the held runs' "
                                 "value: no single decay to fit")
    slope = np.polyfit(np.asarray(t, float), np.log(np.abs(rest)), 1)[0]
    if not slope < 0:
        raise WaveformShapeError("the period's tail does not decay toward "
                                 "the held runs' value")
    return -1.0 / slope


def stepped(d, dc_per_v, tolerance=TOLERANCE):
    """Excursion, settling and tail of the period across the VDDA step;
    dc_per_v is the held runs' slope, a share a volt."""
    t = d["time"]
    t_step, delta = step_edges(t, d["vdda"])
    w = steady_window(d, "step")
    ends = w.rises[1:]
    per = w.periods
    ref_periods = per[ends <= t_step]
    if len(ref_periods) < 2:
        raise TooFewPulsesError(f"{len(ref_periods)} periods before the step, "
                                "at least 2 needed")
    ref = float(np.mean(ref_periods))
    after = np.nonzero(ends > t_step)[0]
    if len(after) < 2 + MIN_TAIL:
        raise TooFewPulsesError(f"{len(after)} periods after the step, at "
                                f"least {2 + MIN_TAIL} needed")
    deviation = per / ref - 1.0
    first_good = settled_from(per, ref, tolerance)
    if first_good >= len(per):
        raise WaveformShapeError(f"the last period lies more than "
                                 f"{tolerance:.0%} from the one before the step")
    worst = deviation[after][int(np.argmax(np.abs(deviation[after])))]
    final = dc_per_v * delta
    tail = tail_periods(deviation, final, after)
    if len(tail) < MIN_TAIL:
        raise WaveformShapeError(f"{len(tail)} periods in the tail, at least "
                                 f"{MIN_TAIL} needed: the period has not turned "
                                 "back toward the held runs' value")
    return {
        "step_mv": delta * 1e3,
        "step_excursion_pct": float(worst) * 100.0,
        "step_settle_us": max(0.0, float(w.rises[first_good]) - t_step) * 1e6,
        "step_tail_pct": float(deviation[-1] - final) * 100.0,
        "step_tail_tau_us": tail_time_constant(ends[tail], deviation[tail], final) * 1e6,
        "step_end_us": float(ends[-1] - t_step) * 1e6,
    }


def measure(folder):
    """Figures of the run in folder, as a dict."""
    check_log(os.path.join(folder, "run.log"))
    tables = {label: read_table(os.path.join(folder, f"supply_{name}.txt"), COLUMNS)
              for label, name, _ in LEVELS}
    f = held(tables)
    f.update(stepped(read_table(os.path.join(folder, "step.txt"), COLUMNS),
                     f["dc_pct_per_v"] / 100.0))
    return f


def main(argv=None):
    return print_figures("datasheet_supply", measure,
                         sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
