# ==============================================================================
# test_fit.py  line, linearity by magnitude, gain
# ==============================================================================
import numpy as np
import pytest

from asapulse import fit
from asapulse.errors import FitError

X = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
# orthogonal to 1 and X: the line through X, Y is exactly 10 + 2 X
SHAPE = np.array([-2.0, 1.0, 2.0, 1.0, -2.0])


def test_line_recovered():
    a, b = fit.line_fit(X, 10 + 2 * X + 0.3 * SHAPE)
    assert a == pytest.approx(10.0, abs=1e-12)
    assert b == pytest.approx(2.0, abs=1e-12)


def test_negative_deviation_beyond_limit_is_positive_figure():
    # at X = 1 the line is 12; the reading is 4.6% low
    k = 0.046 * 12 / 2
    y = 10 + 2 * X + k * SHAPE
    lin = fit.lin_at_pct(X, y, 0)
    assert lin == pytest.approx(4.6, abs=1e-9)
    assert lin > 3.0                 # fails the 3% max of linearity_40n
    # largest deviation 0.552 against the line at X = 5 (20)
    assert fit.lin_full_scale_pct(X, y) == pytest.approx(2.76, abs=1e-9)


def test_reading_worst_negative_in_both_orders():
    # the first point reads 4.6% low; the same points listed backwards
    k = 0.046 * 12 / 2
    y = 10 + 2 * X + k * SHAPE
    assert fit.lin_reading_pct(X, y) == pytest.approx(4.6, abs=1e-9)
    xr, yr = X[::-1].copy(), y[::-1].copy()
    assert fit.lin_reading_pct(xr, yr) == pytest.approx(4.6, abs=1e-9)
    assert fit.lin_full_scale_pct(xr, yr) == pytest.approx(2.76, abs=1e-9)
    assert fit.lin_at_pct(xr, yr, 4) == pytest.approx(4.6, abs=1e-9)


def test_reading_worst_picks_larger_magnitude():
    # one positive and one negative deviation of unequal size, both orders
    for sign in (1.0, -1.0):
        y = 10 + 2 * X + sign * 0.1 * SHAPE
        # deviations +-0.2 at X = 1 (12) and X = 5 (20); +-0.1, +-0.2 inside
        want = max(0.2 / 12, 0.1 / 14, 0.2 / 16, 0.1 / 18, 0.2 / 20) * 100
        assert fit.lin_reading_pct(X, y) == pytest.approx(want, abs=1e-9)


def test_gain():
    i = np.array([40e-9, 100e-9, 250e-9, 500e-9, 1e-6])
    assert fit.gain_err_pct(i, i / 15e-12) == pytest.approx(0.0, abs=1e-9)
    assert fit.gain_err_pct(i, i / 30e-12) == pytest.approx(-50.0, abs=1e-9)
    assert fit.gain_err_pct(i, i / 7.5e-12) == pytest.approx(100.0, abs=1e-9)


def test_fit_refusals():
    with pytest.raises(FitError):
        fit.line_fit([1.0], [1.0])
    with pytest.raises(FitError):
        fit.line_fit([1.0, 1.0], [1.0, 2.0])
    with pytest.raises(FitError):
        fit.line_fit([1.0, 2.0], [1.0, np.nan])


def test_dead_time_is_intercept_not_offset():
    i = np.array([40e-9, 100e-9, 250e-9, 500e-9, 1e-6])
    assert fit.dead_time(i, 15e-12 / i + 50e-9) == pytest.approx(50e-9, abs=1e-15)
    # a 2% larger swing moves the gain, not the dead time
    t = 15.3e-12 / i + 50e-9
    assert fit.dead_time(i, t) == pytest.approx(50e-9, abs=1e-15)
    y = 1 / (15.3e-12 / i)
    assert fit.gain_err_pct(i, y) == pytest.approx(100 * (15 / 15.3 - 1), abs=1e-9)


def test_dead_times_show_a_current_dependent_part():
    i = np.array([40e-9, 100e-9, 250e-9, 500e-9, 1e-6])
    td = np.array([150e-9, 150e-9, 150e-9, 150e-9, 110e-9])
    period = 15e-12 / i + td
    got = fit.dead_times(i, period)
    assert np.mean(got) == pytest.approx(fit.dead_time(i, period), abs=1e-15)
    assert got[-1] < min(got[:-1]) - 20e-9


def test_dead_times_refuse_a_zero_current():
    with pytest.raises(FitError):
        fit.dead_times([0.0, 1e-6], [1.0, 15e-6])
