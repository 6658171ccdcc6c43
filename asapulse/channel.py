# ==============================================================================
# channel.py  figures of the channel bench from its waveforms
# ==============================================================================
"""One run a current: EN rises, RAMP ramps from V2 to V1 and resets, and
PULSE carries one pulse a reset. The periods come from PULSE's rising
edges at VDDL/2, checked against the RAMP resets of the same window."""

from dataclasses import dataclass

import numpy as np

from . import fit
from .errors import (FitError, MeasurementError, OperatingPointError,
                     TooFewPulsesError, WaveformShapeError)
from .pulses import (matched_window, periods, pulse_edges, pulse_widths,
                     ramp_resets, schmitt_edges)

V1 = 1.5
V2 = 0.5
VCELL = 0.65
COLUMNS = ("time", "ramp", "pulse", "en", "vcell", "iwe", "ivdda", "ivddl",
           "vdda", "vddl")
CURRENTS = (("10n", 10e-9), ("40n", 40e-9), ("100n", 100e-9),
            ("250n", 250e-9), ("500n", 500e-9), ("1u", 1e-6))
FIT_LABELS = ("40n", "100n", "250n", "500n", "1u")

# The comparator's lower trip sits 20 to 30 mV above V2 by design. A first
# ramp that starts more than 15 mV from V2 is not the precharged one, and
# its period says nothing of the enable.
LOWER_TRIP_MIN = 0.015


@dataclass
class Point:
    """What one run at one current gives."""
    label: str
    inom: float
    iwe: float           # mean WE pin current over the steady periods, A
    period: float        # mean steady period, s
    periods: np.ndarray
    first_ratio: float   # (end of first reset - EN) / nominal period
    td: float            # T less (V1 - V2) over the ramp slope, s
    vcell_err: float     # largest abs(V_WE - V_RE - 0.65 V) after 1st period
    ramp_min: float      # lowest RAMP from the start of EN's edge, V
    power: float         # mean supply power over the steady periods, W
    weo: float           # mean we_ota output over the steady periods, V


def mean_over(t, y, t0, t1):
    """Time average of y over [t0, t1] by the trapezoid rule."""
    m = (t >= t0) & (t <= t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def _dead_times(t, ramp, rises, falls, v1, v2):
    """Per steady period: the period less (V1 - V2) over the ramp's slope,
    the part of T that does not scale with 1/I. Trip-point offsets cancel
    in it when the two thresholds move together; comparator delay, reset
    and release stay in it."""
    dv = v1 - v2
    out = []
    for k in range(len(rises) - 1):
        j = np.searchsorted(falls, rises[k], side="right")
        if j >= len(falls):
            break
        start, stop = falls[j], rises[k + 1]
        m = (t > start) & (t < stop) & (ramp > v2 + 0.2 * dv) & (ramp < v2 + 0.8 * dv)
        if np.count_nonzero(m) < 3:
            raise WaveformShapeError(
                f"fewer than 3 RAMP samples on the ramp before "
                f"t = {stop * 1e6:.4g} us")
        slope = np.polyfit(t[m], ramp[m], 1)[0]
        if not slope > 0:
            raise WaveformShapeError(
                f"RAMP falls ({slope:.3g} V/s) between resets near "
                f"t = {stop * 1e6:.4g} us")
        out.append((rises[k + 1] - rises[k]) - dv / slope)
    if not out:
        raise TooFewPulsesError("no whole period for the dead time")
    return np.array(out)


@dataclass
class Window:
    """Steady periods of one run, from PULSE, matched with RAMP resets."""
    t_en: float          # EN rising edge, s
    t_start: float       # last sample before EN leaves its low level, s
    rises: np.ndarray    # PULSE rises after EN, one a reset
    falls: np.ndarray    # every PULSE fall
    periods: np.ndarray
    period: float        # mean steady period, s


def steady_window(d, label, v1=V1, v2=V2, min_periods=3, guard=1e-6,
                  precharge_tol=LOWER_TRIP_MIN):
    """Check the run starts disabled with RAMP held at V2, then take its
    periods from PULSE, each matched with a RAMP reset."""
    t = d["time"]
    ramp, pulse, en = d["ramp"], d["pulse"], d["en"]
    vdda = float(np.median(d["vdda"]))
    vddl = float(np.median(d["vddl"]))
    if not (vdda > 0 and vddl > 0):
        raise MeasurementError(f"{label}: supplies {vdda} V, {vddl} V")

    # EN edge, at the VDDL levels of the channel's pin; the core's benches
    # drive its VDDA-level EN, which crosses the same levels
    en_rise, en_up = schmitt_edges(t, en, 0.1 * vddl, 0.9 * vddl, rising=True)
    if len(en_rise) != 1:
        raise WaveformShapeError(f"{label}: EN rises {len(en_rise)} times, not once")
    t_en = en_rise[0]

    # the run must start from the DC point: disabled, RAMP held at V2
    pre = (t <= t_en) & (en < 0.1 * vddl)
    if np.count_nonzero(pre) < 2:
        raise OperatingPointError(f"{label}: no samples before EN")
    ramp_en = float(np.interp(t_en, t, ramp))
    held = np.append(ramp[pre], ramp_en)
    if np.max(np.abs(held - v2)) > precharge_tol:
        raise OperatingPointError(
            f"{label}: RAMP spans {held.min():.4g} to {held.max():.4g} V "
            f"up to EN, not held at V2 = {v2} V within {precharge_tol * 1e3:.3g} mV")
    if np.max(pulse[pre]) > 0.1 * vddl:
        raise OperatingPointError(f"{label}: PULSE is not low before EN")

    rises, falls = pulse_edges(t, pulse, vddl)
    resets = ramp_resets(t, ramp, v1, v2)
    r, _, _ = matched_window(rises, resets, t_en, float(t[-1]), guard)
    try:
        per = periods(r, min_periods)
    except TooFewPulsesError as e:
        raise type(e)(f"{label}: {e}") from None
    period = float(per.mean())

    widths = pulse_widths(r, falls)
    if np.any(~np.isfinite(widths)) or np.any(widths >= 0.5 * period):
        raise WaveformShapeError(
            f"{label}: PULSE is high for {np.nanmax(widths) * 1e6:.4g} us of a "
            f"{period * 1e6:.4g} us period: inverted or stuck")
    return Window(t_en, float(t[pre][-1]), r, falls, per, period)


def analyse_run(d, label, inom, v1=V1, v2=V2, **window):
    """Reduce the table of one run (dict of arrays) to a Point."""
    w = steady_window(d, label, v1, v2, **window)
    t, ramp = d["time"], d["ramp"]
    t_en, r, falls, per, period = w.t_en, w.rises, w.falls, w.periods, w.period

    first_end = float(falls[np.searchsorted(falls, r[0], side="right")])
    t0, t1 = float(r[0]), float(r[-1])
    power = mean_over(t, d["vdda"] * d["ivdda"] + d["vddl"] * d["ivddl"], t0, t1)
    weo = mean_over(t, d["weo"], t0, t1) if "weo" in d else float("nan")
    after = t >= first_end
    return Point(
        label=label, inom=inom,
        iwe=mean_over(t, d["iwe"], t0, t1),
        period=period, periods=per,
        first_ratio=(first_end - t_en) / (fit.C_INT * (v1 - v2) / inom),
        td=float(np.mean(_dead_times(t, ramp, r, falls, v1, v2))),
        vcell_err=float(np.max(np.abs(d["vcell"][after] - VCELL))),
        ramp_min=float(np.min(ramp[t >= w.t_start])),
        power=power, weo=weo)


def worst_abs(values):
    """Largest magnitude among values."""
    v = np.asarray(values, float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasurementError("no finite value to pick the worst from")
    return float(np.max(np.abs(v)))


def by_label(points, labels):
    """Points by label, every one of labels present."""
    by = {p.label: p for p in points}
    missing = [lab for lab in labels if lab not in by]
    if missing:
        raise MeasurementError(f"no run at {', '.join(missing)}")
    return by


def line_figures(points):
    """Figures of the five-point line (40 nA to 1 uA) from its Points."""
    by = by_label(points, FIT_LABELS)
    fx = np.array([by[lab].iwe for lab in FIT_LABELS])
    fy = np.array([1.0 / by[lab].period for lab in FIT_LABELS])
    if np.any(np.diff(fx) <= 0):
        raise FitError("measured WE currents do not rise with the nominal ones")
    u = by["1u"]
    f = {
        "lin_fs_pct": fit.lin_full_scale_pct(fx, fy),
        "lin_40n_pct": fit.lin_at_pct(fx, fy, FIT_LABELS.index("40n")),
        "period_1u_us": u.period * 1e6,
        "gain_err_pct": fit.gain_err_pct(fx, fy),
        "vcell_err_mv": worst_abs([by[lab].vcell_err for lab in FIT_LABELS]) * 1e3,
        "first_40n_ratio": by["40n"].first_ratio,
        "first_1u_ratio": u.first_ratio,
        "power_uw": u.power * 1e6,
        "td_ns": fit.dead_time(fx, [by[lab].period for lab in FIT_LABELS]) * 1e9,
        "ramp_min_v": float(min(by[lab].ramp_min for lab in FIT_LABELS)),
    }
    if np.isfinite(u.weo):
        f["we_ota_out_1u_v"] = u.weo
    for lab in FIT_LABELS:
        f[f"period_{lab}_us"] = by[lab].period * 1e6
        f[f"iwe_{lab}_na"] = by[lab].iwe * 1e9
    return f


def figures(points):
    """Channel figures from the Points of every current, by label: the
    line's, and the stretch row's from 10 nA."""
    by = by_label(points, [lab for lab, _ in CURRENTS])
    ax = np.array([by[lab].iwe for lab, _ in CURRENTS])
    ay = np.array([1.0 / by[lab].period for lab, _ in CURRENTS])
    if np.any(np.diff(ax) <= 0):
        raise FitError("measured WE currents do not rise with the nominal ones")
    f = line_figures(points)
    f["lin_10n_pct"] = fit.lin_reading_pct(ax, ay)
    f["vcell_err_mv"] = worst_abs([p.vcell_err for p in points]) * 1e3
    f["ramp_min_v"] = float(min(p.ramp_min for p in points))
    if np.isfinite(by["10n"].weo):
        f["we_ota_out_10n_v"] = by["10n"].weo
    f["period_10n_us"] = by["10n"].period * 1e6
    f["iwe_10n_na"] = by["10n"].iwe * 1e9
    return f
