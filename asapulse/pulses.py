# ==============================================================================
# pulses.py  edges, pulses, resets and periods of a waveform
# ==============================================================================
"""Edges are found with two thresholds, so that noise near the middle of a
swing counts once; each edge's time is the interpolated crossing of the
middle level nearest before the far threshold is reached."""

import numpy as np

from .errors import (CountMismatchError, NoPulseError, SinglePulseError,
                     SwingError, TooFewPulsesError, WaveformShapeError)


def _crossing_time(t, y, i, level):
    """Time where y crosses level between samples i and i + 1."""
    y0, y1 = y[i], y[i + 1]
    if y1 == y0:
        return float(t[i])
    return float(t[i] + (level - y0) * (t[i + 1] - t[i]) / (y1 - y0))


def schmitt_edges(t, y, lo, hi, rising=True):
    """Times of the edges that pass from below lo to above hi (rising) or
    from above hi to below lo (falling), at the middle level."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not lo < hi:
        raise ValueError("lo must be below hi")
    if not rising:
        y, lo, hi = -y, -hi, -lo
    mid = 0.5 * (lo + hi)
    state = np.where(y <= lo, -1, np.where(y >= hi, 1, 0))
    idx = np.nonzero(state)[0]
    if idx.size < 2:
        return np.array([]), np.array([], int)
    s = state[idx]
    ups = idx[1:][(s[:-1] == -1) & (s[1:] == 1)]
    cross = np.nonzero((y[:-1] < mid) & (y[1:] >= mid))[0]
    times = []
    for j in ups:
        k = np.searchsorted(cross, j - 1, side="right") - 1
        times.append(_crossing_time(t, y, cross[k], mid))
    return np.array(times), ups


def check_swing(y, vddl, name="PULSE"):
    """PULSE must reach 90% of VDDL and fall below 10% of it."""
    ymax, ymin = float(np.max(y)), float(np.min(y))
    if ymax < 0.9 * vddl:
        raise SwingError(f"{name} peaks at {ymax:.4g} V, below 90% of VDDL "
                         f"({0.9 * vddl:.4g} V)")
    if ymin > 0.1 * vddl:
        raise SwingError(f"{name} never falls below {ymin:.4g} V, above 10% of "
                         f"VDDL ({0.1 * vddl:.4g} V)")


def pulse_edges(t, pulse, vddl):
    """Rising and falling edge times of PULSE at VDDL/2, full swing only."""
    check_swing(pulse, vddl)
    rises, _ = schmitt_edges(t, pulse, 0.1 * vddl, 0.9 * vddl, rising=True)
    falls, _ = schmitt_edges(t, pulse, 0.1 * vddl, 0.9 * vddl, rising=False)
    return rises, falls


def pulse_widths(rises, falls):
    """High time of each pulse: its rise to the next fall (NaN if none)."""
    out = np.full(len(rises), np.nan)
    for k, r in enumerate(rises):
        j = np.searchsorted(falls, r, side="right")
        if j < len(falls):
            out[k] = falls[j] - r
    return out


def ramp_resets(t, ramp, v1, v2, max_fall=1e-6):
    """Times where RAMP falls from near V1 to near V2. A fall slower than
    max_fall is no reset: the ramp runs the wrong way."""
    dv = v1 - v2
    if not dv > 0:
        raise ValueError("V1 must lie above V2")
    lo, hi = v2 + 0.25 * dv, v2 + 0.75 * dv
    times, ends = schmitt_edges(t, ramp, lo, hi, rising=False)
    t = np.asarray(t, float)
    ramp = np.asarray(ramp, float)
    for te, j in zip(times, ends):
        k = j - 1
        while k > 0 and ramp[k] < hi:
            k -= 1
        if t[j] - t[k] > max_fall:
            raise WaveformShapeError(
                f"RAMP takes {(t[j] - t[k]) * 1e6:.3g} us to fall from "
                f"{hi:.3g} V to {lo:.3g} V near t = {te * 1e6:.4g} us: a slow "
                "fall, not a reset (inverted ramp or swapped thresholds)")
    return times


def periods(rises, min_periods=1):
    """Periods between successive pulse rises."""
    n = len(rises)
    if n == 0:
        raise NoPulseError("no PULSE rising edge")
    if n == 1:
        raise SinglePulseError("a single PULSE rising edge: no period")
    if n - 1 < min_periods:
        raise TooFewPulsesError(
            f"{n - 1} periods, at least {min_periods} needed")
    return np.diff(np.asarray(rises, float))


def settled_from(per, ref, tolerance):
    """Index of the first period from which every later one lies within
    tolerance (a share) of ref; len(per) when the last one does not."""
    off = np.nonzero(np.abs(np.asarray(per, float) / ref - 1.0) > tolerance)[0]
    return int(off[-1]) + 1 if off.size else 0


def matched_window(rises, resets, t_start, t_stop, guard):
    """Pulse rises and resets in [t_start, stop), where stop lies at least
    guard before t_stop and no edge lies within guard before it; raises if
    their counts differ."""
    rises = np.asarray(rises, float)
    resets = np.asarray(resets, float)
    stop = t_stop - guard
    events = np.sort(np.concatenate([rises, resets]))
    while True:
        near = events[(events > stop - guard) & (events < stop)]
        if near.size == 0:
            break
        stop = near.min()
    r = rises[(rises >= t_start) & (rises < stop)]
    s = resets[(resets >= t_start) & (resets < stop)]
    if len(r) != len(s):
        raise CountMismatchError(
            f"{len(r)} PULSE rises but {len(s)} RAMP resets between "
            f"{t_start * 1e6:.4g} us and {stop * 1e6:.4g} us")
    return r, s, stop
