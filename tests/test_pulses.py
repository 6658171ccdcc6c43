# ==============================================================================
# test_pulses.py  edges, periods, swing and count checks
# ==============================================================================
import numpy as np
import pytest

from asapulse.errors import (CountMismatchError, NoPulseError,
                             SinglePulseError, SwingError, TooFewPulsesError,
                             WaveformShapeError)
from asapulse.pulses import (matched_window, periods, pulse_edges,
                             pulse_widths, ramp_resets, schmitt_edges)

VDDL = 1.2


def train(period, width, n, t0=1e-6, dt=1e-9, top=VDDL):
    """Trapezoid pulses, 2 ns edges, rising through VDDL/2 at t0 + k period."""
    t = np.arange(0.0, t0 + n * period + 2 * width, dt)
    y = np.zeros_like(t)
    for k in range(n):
        r = t0 + k * period - 1e-9
        y = np.maximum(y, np.clip((t - r) / 2e-9, 0, 1)
                       * np.clip((r + 2e-9 + width - t) / 2e-9, 0, 1))
    return t, y * top


def test_period_of_known_train():
    t, y = train(period=1.234e-6, width=30e-9, n=5)
    rises, falls = pulse_edges(t, y, VDDL)
    assert len(rises) == 5
    assert rises[0] == pytest.approx(1e-6, abs=0.05e-9)
    assert periods(rises) == pytest.approx(np.full(4, 1.234e-6), rel=1e-6)
    assert pulse_widths(rises, falls) == pytest.approx(np.full(5, 30e-9), abs=0.1e-9)


def test_width_is_rise_to_fall_not_fall_to_rise():
    t, y = train(period=1e-6, width=100e-9, n=3)
    rises, falls = pulse_edges(t, y, VDDL)
    w = pulse_widths(rises, falls)
    assert w == pytest.approx(np.full(3, 100e-9), abs=0.1e-9)


def test_noise_near_middle_counts_once():
    t = np.linspace(0, 10e-6, 10001)
    y = np.where((t > 2e-6) & (t < 2.05e-6), VDDL, 0.0)
    # chatter around VDDL/2 before the pulse must not add edges
    y[1500:1510] = 0.55 * VDDL
    y[1505] = 0.45 * VDDL
    rises, _ = schmitt_edges(t, y, 0.1 * VDDL, 0.9 * VDDL)
    assert len(rises) == 1
    assert rises[0] == pytest.approx(2e-6, abs=2e-9)


def test_no_pulse():
    t, y = train(period=1e-6, width=30e-9, n=1)
    y[:] = 0.0
    y[len(y) // 2] = VDDL            # one sample high: full swing, no edge pair
    rises, _ = pulse_edges(t, y, VDDL)
    with pytest.raises((NoPulseError, SinglePulseError)):
        periods(rises)
    with pytest.raises(NoPulseError):
        periods(np.array([]))


def test_single_pulse():
    t, y = train(period=1e-6, width=30e-9, n=1)
    rises, _ = pulse_edges(t, y, VDDL)
    assert len(rises) == 1
    with pytest.raises(SinglePulseError):
        periods(rises)


def test_too_few_periods():
    t, y = train(period=1e-6, width=30e-9, n=3)
    rises, _ = pulse_edges(t, y, VDDL)
    with pytest.raises(TooFewPulsesError):
        periods(rises, min_periods=3)
    assert len(periods(rises, min_periods=2)) == 2


def test_swing_low_peak():
    t, y = train(period=1e-6, width=30e-9, n=4, top=0.85 * VDDL)
    with pytest.raises(SwingError, match="90%"):
        pulse_edges(t, y, VDDL)


def test_swing_high_floor():
    t, y = train(period=1e-6, width=30e-9, n=4)
    with pytest.raises(SwingError, match="10%"):
        pulse_edges(t, y + 0.15 * VDDL, VDDL)


def test_one_short_pulse_makes_a_count_mismatch():
    t, y = train(period=1e-6, width=30e-9, n=4)
    # the third pulse reaches only 70%: not counted, the reset still is
    m = (t > 2.9e-6) & (t < 3.1e-6)
    y[m] = np.minimum(y[m], 0.7 * VDDL)
    rises, _ = pulse_edges(t, y, VDDL)
    resets = 1e-6 + 5e-9 + np.arange(4) * 1e-6
    with pytest.raises(CountMismatchError):
        matched_window(rises, resets, 0.0, t[-1], 0.2e-6)


def test_window_keeps_pulse_with_its_reset():
    rises = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-6
    resets = rises + 10e-9
    # the last pair straddles t_stop - guard: both drop together
    r, s, stop = matched_window(rises, resets, 0.0, 4.0e-6 + 0.2e-6 + 5e-9, 0.2e-6)
    assert len(r) == len(s) == 3
    assert stop <= 4.0e-6


def ramp_wave(slow_fall=False):
    t = np.linspace(0, 9.9e-6, 99001)
    ph = (t % 2e-6) / 2e-6
    if slow_fall:
        return t, 1.5 - ph * 1.0        # falls slowly, jumps up
    return t, 0.5 + ph * 1.0            # rises slowly, jumps down


def test_ramp_resets():
    t, v = ramp_wave()
    s = ramp_resets(t, v, 1.5, 0.5)
    assert s == pytest.approx([2e-6, 4e-6, 6e-6, 8e-6], abs=0.2e-9)


def test_inverted_ramp_refused():
    t, v = ramp_wave(slow_fall=True)
    with pytest.raises(WaveformShapeError, match="slow fall"):
        ramp_resets(t, v, 1.5, 0.5)


def test_settled_from_takes_the_last_period_off():
    from asapulse.pulses import settled_from
    per = [10.0, 14.0, 15.0, 15.5, 15.0, 15.05, 15.0]
    assert settled_from(per, 15.0, 0.01) == 4          # 15.5 is 3.3% off
    assert settled_from(per[::-1], 15.0, 0.01) == 7    # the last one is off
    assert settled_from([15.0, 15.1], 15.0, 0.01) == 0
