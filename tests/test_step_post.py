# ==============================================================================
# test_step_post.py  period deviation across a VDDA step, synthetic runs
# ==============================================================================
import os

import numpy as np
import pytest

from asapulse import step_post as sp
from asapulse.errors import TooFewPulsesError, WaveformShapeError
from synth import step_run, write_table

BASE = 15.0e-6
T_EN = 2e-6


def periods_with(before, disturbed, n_after=9):
    """Periods before the step, the disturbed ones from the one running at
    the step on, then steady ones at BASE."""
    return np.array(list(before) + list(disturbed) + [BASE] * n_after)


def step_at(per, k, share=0.5):
    """A step start inside period k (0 is the first period after EN)."""
    return T_EN + per[:k].sum() + share * per[k]


def test_deviation_from_the_last_period_before_the_step():
    # the mean before the step is BASE, the last period 0.2% longer
    per = periods_with([BASE * 0.998, BASE, BASE * 1.002], [BASE * 1.008, BASE * 0.999])
    d = step_run(per, step_at(per, 3), 0.1)
    share, delta = sp.deviation(d, "up")
    # periods from PULSE rises: the first rise ends the first period
    assert share == pytest.approx(1.008 / 1.002 - 1, abs=2e-5)
    assert delta == pytest.approx(0.1, abs=1e-4)


def test_sign_and_worst_kept_in_either_order():
    a = periods_with([BASE] * 3, [BASE * 1.004, BASE * 0.991])
    b = periods_with([BASE] * 3, [BASE * 0.991, BASE * 1.004])
    for per in (a, b):
        share, _ = sp.deviation(step_run(per, step_at(per, 3), -0.1), "down")
        assert share == pytest.approx(-0.009, abs=2e-5)


def test_only_periods_that_start_within_the_window_count():
    # a late 3% period starts after the 100 us window and is left out;
    # one that starts just inside the window is counted
    per = periods_with([BASE] * 3, [BASE * 1.002] + [BASE] * 7 + [BASE * 1.03], n_after=3)
    t_step = step_at(per, 3)
    late = T_EN + per[:11].sum()                 # start of the 3% period
    assert late - t_step > sp.WINDOW
    share, _ = sp.deviation(step_run(per, t_step, 0.1), "up")
    assert share == pytest.approx(0.002, abs=2e-5)
    share, _ = sp.deviation(step_run(per, t_step, 0.1), "up",
                            window=late - t_step + 1e-6)
    assert share == pytest.approx(0.03, abs=2e-5)


def test_run_that_ends_inside_the_window_refused():
    per = periods_with([BASE] * 3, [BASE * 1.002], n_after=3)
    with pytest.raises(TooFewPulsesError, match="before every period"):
        sp.deviation(step_run(per, step_at(per, 3), 0.1), "up")


def test_step_before_the_first_whole_period_refused():
    per = periods_with([], [BASE * 1.002])
    with pytest.raises(TooFewPulsesError, match="no whole period"):
        sp.deviation(step_run(per, step_at(per, 0), 0.1), "up")


def test_ways_toward_3v3():
    assert sp.ways_for(3.0) == ("up",)
    assert sp.ways_for(3.6) == ("down",)
    assert sp.ways_for(3.3) == ("up", "down")


def write_run(folder, way, per, delta, vdda):
    d = step_run(per, step_at(per, 3), delta, vdda=vdda)
    write_table(os.path.join(folder, f"step_{way}.txt"), d, sp.COLUMNS)


def log_ok(folder):
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write("ok\n")


@pytest.mark.parametrize("up, down", [(1.006, 0.996), (1.003, 0.993)])
def test_both_ways_at_3v3_worst_of_both(tmp_path, up, down):
    folder = str(tmp_path)
    log_ok(folder)
    write_run(folder, "up", periods_with([BASE] * 3, [BASE * up]), 0.1, 3.3)
    write_run(folder, "down", periods_with([BASE] * 3, [BASE * down]), -0.1, 3.3)
    f = sp.measure(folder)
    assert f["step_up_pct"] == pytest.approx((up - 1) * 100, abs=2e-3)
    assert f["step_down_pct"] == pytest.approx((down - 1) * 100, abs=2e-3)
    assert f["step_dev_pct"] == pytest.approx(max(abs(up - 1), abs(down - 1)) * 100, abs=2e-3)


def test_missing_way_at_3v3_prints_nothing(tmp_path, capsys):
    folder = str(tmp_path)
    log_ok(folder)
    write_run(folder, "up", periods_with([BASE] * 3, [BASE * 1.003]), 0.1, 3.3)
    assert sp.main([folder]) == 1
    assert capsys.readouterr().out == ""


def test_step_the_wrong_way_refused(tmp_path):
    folder = str(tmp_path)
    log_ok(folder)
    write_run(folder, "up", periods_with([BASE] * 3, [BASE * 1.003]), -0.1, 3.0)
    with pytest.raises(WaveformShapeError, match="moves by -100"):
        sp.measure(folder)


def test_no_run_prints_nothing(tmp_path, capsys):
    log_ok(str(tmp_path))
    assert sp.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
