# ==============================================================================
# fit.py  least-squares line, linearity and gain of 1/T
# ==============================================================================
"""The transfer is 1/T against the WE pin current I, and the dead time is
the intercept of T against 1/I. Deviations are taken
from the least-squares line and are judged by magnitude: a reading low by
4.6% is a 4.6% error, as is one high by 4.6%."""

import numpy as np

from .errors import FitError

C_INT = 15e-12      # integrating capacitor, F
DV_NOM = 1.0        # V1 - V2, V


def line_fit(x, y):
    """Intercept a and slope b of the least-squares line y = a + b x."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.shape != y.shape or x.size < 2:
        raise FitError(f"{x.size} points, at least 2 needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("NaN or infinity among the points")
    xm, ym = x.mean(), y.mean()
    sxx = float(np.sum((x - xm) ** 2))
    if sxx <= 0.0:
        raise FitError("all points at one current")
    b = float(np.sum((x - xm) * (y - ym)) / sxx)
    return float(ym - b * xm), b


def deviations(x, y, a, b):
    """Measured minus line, and the line's value, at each point."""
    x = np.asarray(x, float)
    line = a + b * x
    if np.any(line <= 0.0):
        raise FitError("the line is not positive at every point")
    return np.asarray(y, float) - line, line


def lin_full_scale_pct(x, y):
    """Largest deviation from the line, in % of the line at the largest x."""
    a, b = line_fit(x, y)
    dev, line = deviations(x, y, a, b)
    return float(np.max(np.abs(dev)) / line[int(np.argmax(x))] * 100.0)


def lin_at_pct(x, y, i):
    """Deviation at point i from the line through all, in % of reading."""
    a, b = line_fit(x, y)
    dev, line = deviations(x, y, a, b)
    return float(abs(dev[i]) / line[i] * 100.0)


def lin_reading_pct(x, y):
    """Largest deviation from the line, each in % of its own reading."""
    a, b = line_fit(x, y)
    dev, line = deviations(x, y, a, b)
    return float(np.max(np.abs(dev) / line) * 100.0)


def gain_err_pct(x, y, c=C_INT, dv=DV_NOM):
    """Fitted slope of 1/T against I, times C (V1 - V2), less 1, in %."""
    _, b = line_fit(x, y)
    return (b * c * dv - 1.0) * 100.0


def dead_time(i, period):
    """Intercept td of the line T = C dV / I + td, fitted against 1/I."""
    i = np.asarray(i, float)
    if np.any(i <= 0.0):
        raise FitError("a current that is not positive")
    td, _ = line_fit(1.0 / i, period)
    return td


def dead_times(i, period):
    """Dead time at each point: the period less the fitted line's 1/I part,
    T - b / I, where T = td + b / I is fitted against 1/I over all points.
    Their mean is the intercept td, and their spread shows how flat the
    dead time is over the currents."""
    i = np.asarray(i, float)
    if np.any(i <= 0.0):
        raise FitError("a current that is not positive")
    _, b = line_fit(1.0 / i, period)
    return np.asarray(period, float) - b / i
