# ==============================================================================
# test_datasheet_supply.py  period against VDDA from synthetic runs
# ==============================================================================
import math
import os

import numpy as np
import pytest

from asapulse import datasheet_supply as ds
from asapulse.errors import TooFewPulsesError, WaveformShapeError
from synth import channel_run, step_run, write_table

I = 1e-6


def held_run(vdda, td):
    d, period = channel_run(I, d1=td - 40e-9, n_periods=4.6, vdda=vdda)
    return d, period


def tail_periods(base, final_share, excursion, tail0, tau, n_before=4, n_after=14):
    """Periods before the step, one disturbed period, then a tail decaying
    toward base x (1 + final_share) with time constant tau."""
    before = [base] * n_before
    after = [base * (1 + excursion)]
    t = 0.0
    for k in range(n_after):
        t += base
        after.append(base * (1 + final_share + tail0 * math.exp(-t / tau)))
    return np.array(before + after)


def test_held_slope(tmp_path):
    tables = {}
    tds = {"3v0": 200e-9, "3v3": 170e-9, "3v6": 140e-9}
    periods = {}
    for label, _, level in ds.LEVELS:
        tables[label], periods[label] = held_run(level, tds[label])
    f = ds.held(tables)
    want = (periods["3v6"] - periods["3v0"]) / periods["3v3"] / 0.6 * 100
    assert f["dc_pct_per_v"] == pytest.approx(want, rel=1e-4)
    assert f["dc_pct_per_v"] < 0
    assert f["period_3v3_us"] == pytest.approx(periods["3v3"] * 1e6, rel=1e-6)


def test_held_run_at_wrong_supply_refused():
    tables = {label: held_run(3.3, 170e-9)[0] for label, _, _ in ds.LEVELS}
    with pytest.raises(Exception, match="VDDA"):
        ds.held(tables)


def test_step_excursion_settling_and_tail():
    base = 15.1e-6
    per = tail_periods(base, -0.0005, 0.09, -0.002, 200e-6)
    t_step = 2e-6 + per[:4].sum() + 0.5 * base
    d = step_run(per, t_step, -0.1)
    f = ds.stepped(d, dc_per_v=0.005)             # -0.1 V: final share -0.05%
    assert f["step_mv"] == pytest.approx(-100.0, abs=0.01)
    assert f["step_excursion_pct"] == pytest.approx(9.0, abs=0.01)
    # the disturbed period is the fifth; the sixth starts inside 1%. The
    # step's start is found 1 mV in, on a 12.5 ns grid: within 25 ns
    assert f["step_settle_us"] == pytest.approx((per[:5].sum() + 2e-6 - t_step) * 1e6, abs=0.025)
    assert f["step_tail_tau_us"] == pytest.approx(200.0, rel=0.02)
    assert f["step_tail_pct"] == pytest.approx(-0.2 * math.exp(-14 * base / 200e-6), rel=0.02)


def test_step_excursion_sign_kept():
    base = 15.1e-6
    per = tail_periods(base, 0.0005, -0.07, 0.002, 300e-6)
    t_step = 2e-6 + per[:4].sum() + 0.5 * base
    f = ds.stepped(step_run(per, t_step, 0.1), dc_per_v=0.005)
    assert f["step_excursion_pct"] == pytest.approx(-7.0, abs=0.01)
    assert f["step_mv"] == pytest.approx(100.0, abs=0.01)


def test_tail_that_grows_refused():
    base = 15.1e-6
    per = tail_periods(base, -0.0005, 0.05, -0.002, -300e-6)
    t_step = 2e-6 + per[:4].sum() + 0.5 * base
    with pytest.raises(WaveformShapeError, match="not turned back"):
        ds.stepped(step_run(per, t_step, -0.1), dc_per_v=0.005)


def test_tail_fit_refuses_a_growing_or_crossing_tail():
    t = np.arange(6) * 15e-6
    with pytest.raises(WaveformShapeError, match="does not decay"):
        ds.tail_time_constant(t, -0.001 * np.exp(t / 300e-6), 0.0)
    with pytest.raises(WaveformShapeError, match="crosses"):
        ds.tail_time_constant(t, np.array([-2, -1, 0.5, -0.5, -0.3, -0.2]) * 1e-3, 0.0)


def test_step_of_wrong_size_refused():
    base = 15.1e-6
    per = tail_periods(base, 0.0, 0.05, -0.002, 200e-6)
    t_step = 2e-6 + per[:4].sum() + 0.5 * base
    with pytest.raises(WaveformShapeError, match="not 100"):
        ds.stepped(step_run(per, t_step, -0.2), dc_per_v=0.005)


def test_too_few_periods_after_step_refused():
    base = 15.1e-6
    per = tail_periods(base, 0.0, 0.05, -0.002, 200e-6, n_after=3)
    t_step = 2e-6 + per[:4].sum() + 0.5 * base
    with pytest.raises(TooFewPulsesError):
        ds.stepped(step_run(per, t_step, -0.1), dc_per_v=0.005)


def test_missing_file_prints_nothing(tmp_path, capsys):
    with open(os.path.join(str(tmp_path), "run.log"), "w") as f:
        f.write("ok\n")
    d, _ = held_run(3.0, 170e-9)
    write_table(os.path.join(str(tmp_path), "supply_3.0.txt"), d, ds.COLUMNS)
    assert ds.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_tail_fitted_from_its_peak_after_an_overshoot():
    # two disturbed periods, one that overshoots back, then a tail that
    # peaks on the other side and decays with 500 us
    base = 14.16e-6
    tau = 500e-6
    before = [base] * 4
    disturbed = [base * 1.06, base * 1.093, base * 1.0077, base * (1 - 0.0024)]
    tail = [base * (1 - 0.004 * math.exp(-k * base / tau)) for k in range(14)]
    per = np.array(before + disturbed + tail)
    t_step = 2e-6 + per[:4].sum() + 0.5 * base
    f = ds.stepped(step_run(per, t_step, -0.1), dc_per_v=0.0)
    assert f["step_excursion_pct"] == pytest.approx(9.3, abs=0.01)
    assert f["step_tail_tau_us"] == pytest.approx(500.0, rel=0.02)
    # every period within 1% from the one that starts after the second
    assert f["step_settle_us"] == pytest.approx((per[:6].sum() + 2e-6 - t_step) * 1e6, abs=0.025)
