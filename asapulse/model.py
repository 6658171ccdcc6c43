# ==============================================================================
# model.py  channel model parameters from block runs
# ==============================================================================
"""Each parameter of model/asapulse_channel.va comes from a short run of one
block: the trip points from DC sweeps of the comparator's input CIN, the
ratio from the mirror at DC, the lead resistance RL and its bypass from a
known current into CIN at DC, the capacitance, the comparator's delays and
the reset time from one ramp of a known current into CIN on the core alone,
and the cell-voltage error from the loops at DC. The model's own three
shape constants are then set so that it gives the same delays and reset
time on that ramp. The model is then compared with the transistors at
currents other than the block ramp's."""

import math
import os
import re
from dataclasses import dataclass, fields

import numpy as np

from . import fit
from .channel import FIT_LABELS, LOWER_TRIP_MIN, V1, V2, steady_window
from .errors import (BadValueError, FitError, MeasurementError,
                     MissingFileError, OperatingPointError, TooFewPulsesError,
                     WaveformShapeError)
from .pulses import schmitt_edges

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Shape constants are settled when the model's delays and reset time are
# each within this share of the block's.
SHAPE_TOLERANCE = 0.01

SWEEP_LABELS = FIT_LABELS


@dataclass
class Parameters:
    """Values of the model's parameters, in SI units."""
    ratio: float
    c: float
    rl: float
    r_bypass: float
    v_upper: float
    v_lower: float
    t_comp: float
    t_lower: float
    t_reset: float
    vcell_err: float
    k_comp: float = 29.0
    k_lower: float = 5.5
    k_reset: float = 4.2

    def card(self):
        """The parameters as the .model line takes them."""
        return " ".join(f"{f.name}={getattr(self, f.name):.10g}" for f in fields(self))


@dataclass
class Block:
    """What one ramp of a known current and its reset give."""
    c: float             # ramp capacitance, F
    t_comp: float        # CIN through the upper trip to the decision, s
    t_reset: float       # decision to its end, s
    t_lower: float       # CIN through the lower trip to the decision's end, s


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def printed_values(path, names):
    """Values printed as `name = value` in an ngspice log, each exactly once."""
    if not os.path.isfile(path):
        raise MissingFileError(f"{path}: no such file")
    found = {}
    with open(path, errors="replace") as f:
        for line in f:
            m = PRINTED.match(line)
            if m and m.group(1) in names:
                if m.group(1) in found:
                    raise BadValueError(f"{path}: {m.group(1)} printed twice")
                found[m.group(1)] = m.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{path}: {name} not printed")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise BadValueError(f"{path}: {name} = {found[name]!r} is not a number")
        if not math.isfinite(values[name]):
            raise BadValueError(f"{path}: {name} = {found[name]}")
    return values


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def trip_points(upper, lower, v1=V1, v2=V2):
    """Check the DC trip points against the references they serve."""
    if not v2 < lower:
        raise WaveformShapeError(
            f"lower trip {lower:.5g} V is not above V2 = {v2} V: the reset "
            "would never end")
    if not lower < upper:
        raise WaveformShapeError(
            f"lower trip {lower:.5g} V is not below the upper trip {upper:.5g} V")
    if abs(upper - v1) > 0.25 * (v1 - v2) or abs(lower - v2) > 0.25 * (v1 - v2):
        raise WaveformShapeError(
            f"trip points {lower:.5g} and {upper:.5g} V are far from "
            f"V2 = {v2} V and V1 = {v1} V")
    return upper, lower


def mirror_ratio(we_current, ramp_current, out_high, target):
    """Current through RL into the plate over the WE pin current, with the
    reset switch and the bypass open: the mirror's copy into CIN."""
    if not out_high < 0:
        raise OperatingPointError("OUT is high with RAMP held: the reset switch "
                                  "takes part of the copy")
    if not (we_current > 0 and ramp_current > 0):
        raise WaveformShapeError(
            f"WE {we_current:.4g} A, RAMP {ramp_current:.4g} A: not both sourced")
    if abs(we_current / target - 1.0) > 0.05:
        raise OperatingPointError(
            f"WE current {we_current:.4g} A, not the {target:.4g} A searched for")
    return ramp_current / we_current


def lead_resistance(open_v, open_out, bypass_v, bypass_out, current):
    """RL and the bypass's on-resistance from V(CIN) - V(RAMP) at a known
    current into CIN, with the switch open (OUT low) and with the bypass on
    (OUT high, BYP high): RL = open_v / I and RL || R_bypass = bypass_v / I."""
    if not current > 0:
        raise BadValueError(f"lead current {current:.4g} A is not positive")
    if not open_out < 0:
        raise OperatingPointError("OUT is high with the switch open: the bypass "
                                  "shorts RL")
    if not bypass_out > 0:
        raise OperatingPointError("OUT is low with the bypass meant on: the "
                                  "comparator left the reset")
    if not open_v > bypass_v > 0:
        raise WaveformShapeError(
            f"V(CIN) - V(RAMP) is {open_v * 1e3:.4g} mV open and "
            f"{bypass_v * 1e3:.4g} mV bypassed: the bypass does not short RL")
    rl = open_v / current
    r_par = bypass_v / current
    return rl, 1.0 / (1.0 / r_par - 1.0 / rl)


def crossing(t, y, level, t_from, rising=True):
    """Time of the first crossing of level after t_from, interpolated."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    s = y - level if rising else level - y
    k = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > t_from))[0]
    if k.size == 0:
        raise WaveformShapeError(
            f"no {'rising' if rising else 'falling'} crossing of {level:.5g} "
            f"after t = {t_from * 1e6:.4g} us")
    i = k[0]
    return float(t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i]))


def block_timing(d, decision, high, v_upper, v_lower, i_ramp, v2=V2,
                 precharge_tol=LOWER_TRIP_MIN, en_high=None):
    """Capacitance, delay and reset time from one ramp and its reset.

    d holds time, ramp (the plate), cin (the comparator's input, RL above
    the plate), en and the decision column (OUT at VDDA or PULSE at VDDL,
    high during the reset); high is that column's supply, and en_high EN's
    (VDDA, the core's own EN, unless given: the model's EN is at VDDL, as
    the channel's pin is). The capacitance comes from the plate's slope,
    the delays from CIN's crossings of the trip points, which are the
    comparator's."""
    t, ramp, cin = d["time"], d["ramp"], d["cin"]
    level = float(np.median(d["vdda"])) if en_high is None else en_high
    rises, _ = schmitt_edges(t, d["en"], 0.1 * level, 0.9 * level, rising=True)
    if len(rises) != 1:
        raise WaveformShapeError(f"EN rises {len(rises)} times, not once")
    t_en = float(rises[0])

    # RAMP held at V2 up to EN
    held = ramp[t <= t_en]
    if held.size < 2 or np.max(np.abs(held - v2)) > precharge_tol:
        raise OperatingPointError(
            f"RAMP is not held at V2 = {v2} V within "
            f"{precharge_tol * 1e3:.3g} mV up to EN")

    # one decision and its end
    up, _ = schmitt_edges(t, d[decision], 0.1 * high, 0.9 * high, rising=True)
    down, _ = schmitt_edges(t, d[decision], 0.1 * high, 0.9 * high, rising=False)
    up = up[up > t_en]
    if len(up) != 1:
        raise TooFewPulsesError(f"{decision} rises {len(up)} times after EN, not once")
    down = down[down > up[0]]
    if len(down) == 0:
        raise TooFewPulsesError(f"{decision} does not fall after its rise")
    t_up, t_down = float(up[0]), float(down[0])

    # capacitance from the middle of the ramp
    lo, hi = v2 + 0.1, v_upper - 0.1
    m = (t > t_en) & (t < t_up) & (ramp > lo) & (ramp < hi)
    if np.count_nonzero(m) < 10:
        raise WaveformShapeError("fewer than 10 RAMP samples on the ramp")
    slope = np.polyfit(t[m], ramp[m], 1)[0]
    if not slope > 0:
        raise WaveformShapeError(f"RAMP falls ({slope:.3g} V/s) while it charges")

    # delay from CIN at the upper trip, reset to the end of the decision
    t_trip = crossing(t, cin, v_upper, t_en)
    if not t_trip < t_up:
        raise WaveformShapeError(
            f"{decision} rises {(t_trip - t_up) * 1e9:.4g} ns before CIN "
            f"reaches the upper trip {v_upper:.5g} V")
    if not float(np.interp(t_down, t, ramp)) < v_lower:
        raise WaveformShapeError(
            f"the reset ends with RAMP above the lower trip {v_lower:.5g} V")
    t_low = crossing(t, cin, v_lower, t_up, rising=False)
    return Block(c=i_ramp / slope, t_comp=t_up - t_trip, t_reset=t_down - t_up,
                 t_lower=t_down - t_low)


# ------------------------------------------------------------------------------
# Shape constants
# ------------------------------------------------------------------------------

def settled(target, got):
    """True when the model's delays and reset time match the block's."""
    return all(abs(getattr(got, name) / getattr(target, name) - 1.0) <= SHAPE_TOLERANCE
               for name in ("t_comp", "t_lower", "t_reset"))


def next_shape(k_comp, k_lower, k_reset, target, got):
    """Shape constants for the next model run.

    The stage's delay on a slow ramp grows as its time constant to the
    power 2/3, which the exponent 1.5 undoes; on the fast fall through the
    lower trip the power is nearer 1, where 1.5 still converges. The
    discharge, from the decision to the lower trip, scales as 1/k_reset."""
    if not (target.t_reset > target.t_lower > 0 and target.t_comp > 0):
        raise FitError(
            f"the block's lower-trip delay {target.t_lower * 1e9:.4g} ns is not "
            f"inside its reset time {target.t_reset * 1e9:.4g} ns")
    if not (got.t_comp > 0 and got.t_reset > got.t_lower > 0):
        raise WaveformShapeError("the model's decision and reset are out of order")
    k_comp = k_comp * (got.t_comp / target.t_comp) ** 1.5
    k_lower = k_lower * (got.t_lower / target.t_lower) ** 1.5
    k_reset = k_reset * (got.t_reset - got.t_lower) / (target.t_reset - target.t_lower)
    return k_comp, k_lower, k_reset


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

def model_period(d, label):
    """Mean steady period of one model run, as the channel bench takes it."""
    return steady_window(d, f"model {label}").period


def agreement_pct(period_model, period_transistors):
    """abs(1/T model - 1/T transistors) over 1/T transistors, in %."""
    if not (period_model > 0 and period_transistors > 0):
        raise FitError(f"periods {period_model} and {period_transistors} s")
    return abs(period_transistors / period_model - 1.0) * 100.0


def expected_period(p, current, v2=V2):
    """The period that the block parameters predict at a WE current:
    c (v_upper - V2) / (ratio I) + t_comp + t_reset - RL c."""
    if not current > 0:
        raise BadValueError(f"current {current:.4g} A is not positive")
    period = (p.c * (p.v_upper - v2) / (p.ratio * current) + p.t_comp + p.t_reset
              - p.rl * p.c)
    if not period > 0:
        raise FitError(f"block parameters predict a period of {period:.4g} s")
    return period


def agreement_figures(label, iwe, period_transistors, period_model):
    """Figures of one comparison, named by label; the 500 nA one keeps the
    names of the locked row model_agreement."""
    suffix = "" if label == "500n" else f"_{label}"
    return {
        f"channel_iwe_{label}_na": iwe * 1e9,
        f"channel_period_{label}_us": period_transistors * 1e6,
        f"model_period_{label}_us": period_model * 1e6,
        f"agreement{suffix}_pct": agreement_pct(period_model, period_transistors),
    }


def spread_pct(periods):
    """Largest less smallest steady period, in % of their mean."""
    per = np.asarray(periods, float)
    if per.size < 2 or not np.all(per > 0):
        raise TooFewPulsesError(f"{per.size} periods, at least 2 needed")
    return float((per.max() - per.min()) / per.mean() * 100.0)


def sweep_figures(currents, periods):
    """Transfer figures of the model, as the channel bench defines them,
    from the periods at the fit currents (by label)."""
    missing = [lab for lab in SWEEP_LABELS if lab not in periods]
    if missing:
        raise MeasurementError(f"no model run at {', '.join(missing)}")
    x = np.array([currents[lab] for lab in SWEEP_LABELS])
    if np.any(np.diff(x) <= 0):
        raise FitError("model currents do not rise with the labels")
    period = np.array([periods[lab] for lab in SWEEP_LABELS])
    y = 1.0 / period
    return {
        "lin_fs_pct": fit.lin_full_scale_pct(x, y),
        "lin_40n_pct": fit.lin_at_pct(x, y, SWEEP_LABELS.index("40n")),
        "gain_err_pct": fit.gain_err_pct(x, y),
        "period_1u_us": periods["1u"] * 1e6,
        "td_ns": fit.dead_time(x, period) * 1e9,
    }
