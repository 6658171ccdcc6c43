# ==============================================================================
# test_model.py  model parameters and figures from known signals
# ==============================================================================
import csv
import glob
import os
import re
from dataclasses import fields

import numpy as np
import pytest

from asapulse import model_bench
from asapulse.errors import (BadValueError, FitError, MeasurementError,
                             MissingFileError, OperatingPointError,
                             TooFewPulsesError, WaveformShapeError)
from asapulse.model import (Block, Parameters, agreement_figures, agreement_pct,
                            block_timing, expected_period, lead_resistance,
                            mirror_ratio, next_shape, printed_values, settled,
                            spread_pct, sweep_figures, trip_points)
from asapulse.channel import analyse_run
from synth import channel_run

EDGE = 0.5e-9                   # PULSE reaches VDDL/2 half its 1 ns edge late
TAU = 8e-9                      # discharge time constant of the synthetic reset


def with_lead(d, i, rl):
    """CIN of a synthetic run: I RL above the plate, except while PULSE is
    high, when the bypass shorts RL."""
    d["cin"] = d["ramp"] + i * rl * (d["pulse"] < 0.5 * np.median(d["vddl"]))
    return d


def one_ramp(c=15e-12, d1=120e-9, w=70e-9, i=500e-9, rl=0.0):
    """A synthetic ramp from V2 through V1 and its one reset; the decision
    comes d1 after the plate reaches V1."""
    d, period = channel_run(i, c=c, d1=d1, w=w, tau=TAU, n_periods=1.3, en_high=3.3)
    return with_lead(d, i, rl)


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def test_printed_values_read_each_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * trips\nramp_up             =  1.523035e+00\n"
                   "upper_trip_v = 1.5230350000e+00\nlower_trip_v = 5.3e-01\n")
    got = printed_values(str(log), ("upper_trip_v", "lower_trip_v"))
    assert got == {"upper_trip_v": 1.523035, "lower_trip_v": 0.53}


@pytest.mark.parametrize("text, error", [
    ("upper_trip_v = 1.5\n", MeasurementError),                 # one missing
    ("upper_trip_v = 1.5\nlower_trip_v = 1.5e\n", BadValueError),
    ("upper_trip_v = 1.5\nlower_trip_v = nan\n", BadValueError),
    ("upper_trip_v = 1.5\nupper_trip_v = 1.6\nlower_trip_v = 0.5\n", BadValueError),
])
def test_printed_values_refuse_a_bad_log(tmp_path, text, error):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(error):
        printed_values(str(log), ("upper_trip_v", "lower_trip_v"))


def test_printed_values_refuse_a_missing_log(tmp_path):
    with pytest.raises(MissingFileError):
        printed_values(str(tmp_path / "none.log"), ("upper_trip_v",))


# ------------------------------------------------------------------------------
# Trip points and ratio
# ------------------------------------------------------------------------------

def test_trip_points_pass_the_design():
    assert trip_points(1.523, 0.534) == (1.523, 0.534)


@pytest.mark.parametrize("upper, lower", [
    (0.534, 1.523),             # swapped
    (1.523, 0.499),             # lower trip below V2: the reset never ends
    (1.9, 0.534),               # far from V1
])
def test_trip_points_refuse_a_wrong_pair(upper, lower):
    with pytest.raises(WaveformShapeError):
        trip_points(upper, lower)


def test_mirror_ratio_is_ramp_over_we():
    assert mirror_ratio(500e-9, 510e-9, -1.65, 500e-9) == pytest.approx(1.02)
    assert mirror_ratio(510e-9, 500e-9, -1.65, 500e-9) == pytest.approx(500 / 510)


def test_lead_resistance_from_the_two_drops():
    # 10.3 kohm open, 140 ohm bypass: 10.3 mV and 138.1 uV at 1 uA
    r_par = 10.3e3 * 140.0 / (10.3e3 + 140.0)
    rl, r_by = lead_resistance(10.3e-3, -1.65, r_par * 1e-6, 1.65, 1e-6)
    assert rl == pytest.approx(10.3e3)
    assert r_by == pytest.approx(140.0)


@pytest.mark.parametrize("open_v, open_out, bypass_v, bypass_out, current, error", [
    (10.3e-3, 1.65, 1.4e-4, 1.65, 1e-6, OperatingPointError),     # switch not open
    (10.3e-3, -1.65, 1.4e-4, -1.65, 1e-6, OperatingPointError),   # left the reset
    (10.3e-3, -1.65, 10.3e-3, 1.65, 1e-6, WaveformShapeError),    # bypass off
    (-10.3e-3, -1.65, 1.4e-4, 1.65, 1e-6, WaveformShapeError),    # current reversed
    (10.3e-3, -1.65, 1.4e-4, 1.65, 0.0, BadValueError),
])
def test_lead_resistance_refuses_a_wrong_run(open_v, open_out, bypass_v, bypass_out,
                                             current, error):
    with pytest.raises(error):
        lead_resistance(open_v, open_out, bypass_v, bypass_out, current)


def test_mirror_ratio_refuses_out_high_and_a_missed_search():
    with pytest.raises(OperatingPointError):
        mirror_ratio(500e-9, 500e-9, 1.65, 500e-9)
    with pytest.raises(OperatingPointError):
        mirror_ratio(250e-9, 250e-9, -1.65, 500e-9)
    with pytest.raises(WaveformShapeError):
        mirror_ratio(500e-9, -500e-9, -1.65, 500e-9)


# ------------------------------------------------------------------------------
# Block timing
# ------------------------------------------------------------------------------

def test_block_timing_gives_known_c_delay_and_reset():
    b = block_timing(one_ramp(), "pulse", 1.2, 1.5, 0.52, 500e-9)
    assert b.c == pytest.approx(15e-12, rel=1e-4)
    assert b.t_comp == pytest.approx(120e-9 + EDGE, abs=0.2e-9)
    assert b.t_reset == pytest.approx(70e-9, abs=0.2e-9)
    # RAMP falls from its top to 20 mV above V2 in tau ln((top - V2) / 20 mV)
    top = 1.0 + 120e-9 * 500e-9 / 15e-12
    assert b.t_lower == pytest.approx(70e-9 + EDGE - TAU * np.log(top / 0.02), abs=0.2e-9)


def test_block_timing_reads_the_trips_on_cin():
    # CIN runs I RL above the plate, so it reaches the upper trip RL C
    # before the plate does: the comparator's delay counts from there
    rl = 10e3
    b = block_timing(one_ramp(i=1e-6, rl=rl), "pulse", 1.2, 1.5, 0.52, 1e-6)
    assert b.c == pytest.approx(15e-12, rel=1e-4)
    assert b.t_comp == pytest.approx(120e-9 + EDGE + rl * 15e-12, abs=0.2e-9)
    assert b.t_reset == pytest.approx(70e-9, abs=0.2e-9)
    plain = block_timing(one_ramp(i=1e-6), "pulse", 1.2, 1.5, 0.52, 1e-6)
    assert b.t_lower == pytest.approx(plain.t_lower, abs=0.2e-9)


def test_block_timing_needs_cin():
    d = one_ramp()
    del d["cin"]
    with pytest.raises(KeyError):
        block_timing(d, "pulse", 1.2, 1.5, 0.52, 500e-9)


def test_block_timing_catches_a_doubled_c_and_the_delay_order():
    b = block_timing(one_ramp(c=30e-12), "pulse", 1.2, 1.5, 0.52, 500e-9)
    assert b.c == pytest.approx(30e-12, rel=1e-4)
    short = block_timing(one_ramp(d1=60e-9, w=140e-9), "pulse", 1.2, 1.5, 0.52, 500e-9)
    assert short.t_comp == pytest.approx(60e-9 + EDGE, abs=0.2e-9)
    assert short.t_reset == pytest.approx(140e-9, abs=0.2e-9)


def test_block_timing_refuses_swapped_thresholds():
    d = one_ramp()
    with pytest.raises(WaveformShapeError):      # decision before the upper trip
        block_timing(d, "pulse", 1.2, 1.6, 0.52, 500e-9)
    with pytest.raises(WaveformShapeError):      # reset ends above this lower trip
        block_timing(d, "pulse", 1.2, 1.5, 0.49, 500e-9)


def test_block_timing_refuses_an_inverted_decision_and_a_second_one():
    d = one_ramp()
    d["pulse"] = 1.2 - d["pulse"]
    with pytest.raises(MeasurementError):
        block_timing(d, "pulse", 1.2, 1.5, 0.52, 500e-9)
    d, _ = channel_run(500e-9, d1=120e-9, w=70e-9, n_periods=2.5, en_high=3.3)
    d = with_lead(d, 500e-9, 0.0)
    with pytest.raises(TooFewPulsesError):
        block_timing(d, "pulse", 1.2, 1.5, 0.52, 500e-9)


def test_block_timing_refuses_a_ramp_not_held_at_v2():
    d = one_ramp()
    d["ramp"] = d["ramp"] + 0.05
    with pytest.raises(OperatingPointError):
        block_timing(d, "pulse", 1.2, 1.5, 0.52, 500e-9)


# ------------------------------------------------------------------------------
# Shape constants
# ------------------------------------------------------------------------------

TARGET = Block(c=15e-12, t_comp=120e-9, t_reset=70e-9, t_lower=45e-9)


def test_next_shape_moves_each_constant_the_right_way():
    slow = Block(c=15e-12, t_comp=240e-9, t_reset=140e-9, t_lower=90e-9)
    k_comp, k_lower, k_reset = next_shape(30.0, 4.0, 5.0, TARGET, slow)
    assert k_comp == pytest.approx(30.0 * 2 ** 1.5)
    assert k_lower == pytest.approx(4.0 * 2 ** 1.5)
    assert k_reset == pytest.approx(5.0 * 50.0 / 25.0)
    fast = Block(c=15e-12, t_comp=60e-9, t_reset=40e-9, t_lower=30e-9)
    k_comp, k_lower, k_reset = next_shape(30.0, 4.0, 5.0, TARGET, fast)
    assert k_comp == pytest.approx(30.0 / 2 ** 1.5)
    assert k_lower == pytest.approx(4.0 * (30.0 / 45.0) ** 1.5)
    assert k_reset == pytest.approx(5.0 * 10.0 / 25.0)


def test_next_shape_refuses_delays_out_of_order():
    with pytest.raises(FitError):           # block: lower delay past the reset
        next_shape(30.0, 4.0, 5.0, Block(15e-12, 120e-9, 70e-9, 75e-9), TARGET)
    with pytest.raises(WaveformShapeError):  # model: the same
        next_shape(30.0, 4.0, 5.0, TARGET, Block(15e-12, 120e-9, 70e-9, 75e-9))


def test_settled_within_one_percent_only():
    assert settled(TARGET, Block(15e-12, 120.9e-9, 69.5e-9, 45.3e-9))
    assert not settled(TARGET, Block(15e-12, 122e-9, 70e-9, 45e-9))
    assert not settled(TARGET, Block(15e-12, 120e-9, 68e-9, 45e-9))
    assert not settled(TARGET, Block(15e-12, 120e-9, 70e-9, 44e-9))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_agreement_is_on_frequency_against_the_transistors():
    assert agreement_pct(31.0e-6, 31.0e-6) == 0.0
    assert agreement_pct(30.0e-6, 31.0e-6) == pytest.approx(100.0 / 30.0)
    assert agreement_pct(31.0e-6, 30.0e-6) == pytest.approx(100.0 / 31.0)
    assert agreement_pct(62.0e-6, 31.0e-6) == pytest.approx(50.0)
    with pytest.raises(FitError):
        agreement_pct(0.0, 31.0e-6)


def test_agreement_figures_keep_the_locked_name_at_500n():
    f = agreement_figures("500n", 499.96e-9, 31.2e-6, 31.0e-6)
    assert f["agreement_pct"] == pytest.approx(agreement_pct(31.0e-6, 31.2e-6))
    assert f["channel_iwe_500n_na"] == pytest.approx(499.96)
    assert f["channel_period_500n_us"] == pytest.approx(31.2)
    assert f["model_period_500n_us"] == pytest.approx(31.0)
    for lab in ("40n", "1u"):
        g = agreement_figures(lab, 40e-9, 390e-6, 380e-6)
        assert g[f"agreement_{lab}_pct"] == pytest.approx(100.0 * 10 / 380)
        assert "agreement_pct" not in g


def test_expected_period_carries_the_cancellation():
    p = Parameters(1.0, 15e-12, 10e3, 140.0, 1.5, 0.53, 100e-9, 47e-9, 70e-9, 0.0)
    # C dV / I + t_comp + t_reset - RL C
    assert expected_period(p, 1e-6) == pytest.approx(15e-6 + 170e-9 - 150e-9)
    p.ratio = 1.01
    assert expected_period(p, 40e-9) == pytest.approx(15e-12 / 40.4e-9 + 20e-9)
    with pytest.raises(BadValueError):
        expected_period(p, 0.0)


def test_transistor_run_holds_the_first_and_three_steady_periods():
    # a channel whose period is what the block parameters predict, cut
    # where the bench cuts the transistor run, gives three steady periods
    p = Parameters(1.0, 15.16e-12, 10.3e3, 140.0, 1.524, 0.534, 200e-9, 47e-9,
                   70e-9, 0.0)
    for i in (40e-9, 1e-6):
        tp = expected_period(p, i)
        stop = model_bench.transistor_stop(p, i)
        d, period = channel_run(i, c=p.c, v1=p.v_upper, d1=p.t_comp - p.rl * p.c,
                                w=p.t_reset, n_periods=(stop - 2e-6) / tp)
        assert period == pytest.approx(tp, rel=1e-9)
        pt = analyse_run(d, "x", i, min_periods=model_bench.STEADY_PERIODS)
        assert len(pt.periods) == model_bench.STEADY_PERIODS
        assert pt.period == pytest.approx(tp, rel=1e-3)
        assert stop < 2e-6 + 4.5 * tp            # fewer periods than the channel bench


def test_spread_of_steady_periods():
    assert spread_pct([10.0, 10.1, 9.9]) == pytest.approx(2.0)
    with pytest.raises(TooFewPulsesError):
        spread_pct([10.0])


def test_sweep_figures_of_an_ideal_transfer():
    currents = dict(model_bench.SWEEP_CURRENTS)
    td = 150e-9
    periods = {lab: 15e-12 / i + td for lab, i in currents.items()}
    f = sweep_figures(currents, periods)
    assert f["td_ns"] == pytest.approx(150.0, rel=1e-9)
    assert f["period_1u_us"] == pytest.approx(15.15)
    y = np.array([1 / periods[lab] for lab in currents])
    x = np.array(list(currents.values()))
    b, a = np.polyfit(x, y, 1)
    assert f["gain_err_pct"] == pytest.approx((b * 15e-12 - 1) * 100, abs=1e-6)
    assert f["lin_40n_pct"] == pytest.approx(abs(y[0] - a - b * x[0]) / (a + b * x[0]) * 100,
                                             abs=1e-6)
    doubled = sweep_figures(currents, {lab: 2 * t for lab, t in periods.items()})
    assert doubled["gain_err_pct"] == pytest.approx(f["gain_err_pct"] / 2 - 50, abs=1e-6)


def test_sweep_figures_refuse_a_missing_current():
    currents = dict(model_bench.SWEEP_CURRENTS)
    periods = {lab: 15e-12 / i for lab, i in currents.items()}
    del periods["40n"]
    with pytest.raises(MeasurementError):
        sweep_figures(currents, periods)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_parameters_card_names_every_parameter():
    p = Parameters(1.001, 15.2e-12, 10.3e3, 140.0, 1.523, 0.534, 126e-9, 47e-9,
                   70e-9, 1.3e-4, 25.0, 5.5, 4.2)
    assert p.card() == ("ratio=1.001 c=1.52e-11 rl=10300 r_bypass=140 v_upper=1.523 "
                        "v_lower=0.534 t_comp=1.26e-07 t_lower=4.7e-08 t_reset=7e-08 "
                        "vcell_err=0.00013 k_comp=25 k_lower=5.5 k_reset=4.2")


def test_deck_refuses_an_unfilled_placeholder(tmp_path):
    bench = model_bench.Bench(str(tmp_path), "header.spice", "cells.spice", 3.3, 1.2)
    text = bench.deck("model_ratio", WE_CURRENT="5e-07", RAMP_HOLD="1.01")
    assert "$WE_CURRENT" not in text and "let itargets[0] = 5e-07" in text
    assert ".include header.spice" in text and "$&vgj" in text
    with pytest.raises(model_bench.SimulationError):
        bench.deck("model_ratio", WE_CURRENT="5e-07")


def test_log_currents_span_10n_to_3u():
    c = model_bench.log_currents(30)
    values = sorted(c.values())
    assert len(values) == 30
    assert values[0] == pytest.approx(10e-9) and values[-1] == pytest.approx(3e-6)
    assert all(float(lab[:-1]) * 1e-9 == v for lab, v in c.items())


def test_bench_without_signoff_says_so(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) == 2
    out = capsys.readouterr()
    assert out.out == "" and "SIGNOFF_DIR" in out.err


def test_parameters_are_the_models_own():
    with open(model_bench.SOURCE) as f:
        declared = set(re.findall(r"parameter\s+real\s+(\w+)", f.read()))
    assert {f.name for f in fields(Parameters)} <= declared


def test_sweep_csv_gives_the_deviation_from_the_fit_line(tmp_path):
    currents = dict(model_bench.SWEEP_CURRENTS, **model_bench.log_currents(4))
    periods = {lab: 15e-12 / i + 150e-9 for lab, i in currents.items()}
    path = tmp_path / "sweep.csv"
    model_bench.write_sweep(str(path), currents, periods)
    rows = list(csv.DictReader(path.open()))
    assert [float(r["current_a"]) for r in rows] == sorted(currents.values())
    x = np.array(list(model_bench.SWEEP_CURRENTS.values()))
    b, a = np.polyfit(x, [1 / periods[lab] for lab in model_bench.SWEEP_CURRENTS], 1)
    low = rows[0]                               # 10 nA, below the line
    want = (1 / periods["10n"] / (a + b * 10e-9) - 1) * 100
    assert float(low["deviation_pct_of_reading"]) == pytest.approx(want, rel=1e-4)
    assert float(low["deviation_pct_of_reading"]) < -3


# ------------------------------------------------------------------------------
# Model source and decks
# ------------------------------------------------------------------------------

def model_source():
    with open(model_bench.SOURCE) as f:
        return re.sub(r"//[^\n]*", "", f.read())


def test_model_is_continuous_time():
    # OpenVAF compiles these and gets them wrong
    code = model_source()
    for word in ("cross", "above", "timer", "transition", "idtmod", "absdelay",
                 "last_crossing", "slew"):
        assert not re.search(rf"\b{word}\s*\(", code), word


def test_model_comparator_sees_cin_through_the_lead():
    code = model_source()
    assert re.search(r"u\s*=\s*\(V\(cin,\s*vss\)", code)
    assert re.search(r"I\(cin,\s*ramp\)\s*<\+\s*V\(cin,\s*ramp\)\s*\*\s*"
                     r"\(1\.0\s*/\s*rl\s*\+\s*bypassed\s*/\s*r_bypass\)", code)
    assert re.search(r"I\(cin,\s*vss\)\s*<\+\s*-ratio\s*\*\s*i_we", code)
    assert re.search(r"I\(ramp,\s*vss\)\s*<\+\s*ddt\(c\s*\*", code)
    assert re.search(r"I\(ramp,\s*v2\)", code)


def test_block_runs_force_cin_not_the_plate():
    decks = glob.glob(os.path.join(model_bench.ROOT, "benches", "model_*.sp"))
    assert decks
    forced = []
    for path in decks:
        with open(path) as f:
            for line in f:
                m = re.match(r"\s*([IiRr]\w*)\s+(\S+)\s+(\S+)", line)
                if m and "xdut.ramp" in (m.group(2).lower(), m.group(3).lower()):
                    forced.append((os.path.basename(path), line.strip()))
    assert forced == []
    with open(os.path.join(model_bench.ROOT, "benches", "model_ramp.sp")) as f:
        assert re.search(r"^I\w*\s+0\s+xdut\.cin\s+\$RAMP_CURRENT", f.read(), re.M)
    with open(os.path.join(model_bench.ROOT, "benches", "model_lead.sp")) as f:
        assert re.search(r"^I\w*\s+0\s+xdut\.cin\s+\$LEAD_CURRENT", f.read(), re.M)


def test_lead_deck_takes_its_fields():
    bench = model_bench.Bench("/tmp", "header.spice", "cells.spice", 3.3, 1.2)
    text = bench.deck("model_lead", LEAD_CURRENT="1e-06", RAMP_OPEN="1.474",
                      RAMP_BYPASS="0.564")
    assert "dc vramp 0.4 1.474 0.01" in text and "dc vramp 1.6 0.564 -0.01" in text
    assert "set num_threads=1" in text


def test_every_model_deck_runs_on_one_thread():
    for path in glob.glob(os.path.join(model_bench.ROOT, "benches", "model_*.sp")):
        with open(path) as f:
            assert "set num_threads=1" in f.read(), path


def test_calibration_is_not_at_a_compared_current_but_1u():
    assert model_bench.I_CAL == 1e-6
    assert set(model_bench.COMPARE) == {"40n", "500n", "1u"}


def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that fails on a deck named bad*, sleeps on slow*,
    and otherwise prints one figure."""
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text('#!/bin/sh\ncase "$2" in\n  *bad*) echo "error: bad deck"; exit 3;;\n'
                    '  *slow*) sleep 30;;\nesac\necho "ok = 1"\n')
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    return model_bench.Bench(str(tmp_path), "header.spice", "cells.spice", 3.3, 1.2)


def test_runs_side_by_side_give_every_log(tmp_path, monkeypatch):
    bench = fake_ngspice(tmp_path, monkeypatch)
    logs = bench.run_together([("model_trips", f"run_{k}", {}) for k in range(3)])
    assert [os.path.basename(p) for p in logs] == ["run_0.log", "run_1.log", "run_2.log"]
    assert all(open(p).read() == "ok = 1\n" for p in logs)


def test_a_failed_run_stops_the_others(tmp_path, monkeypatch):
    import time
    bench = fake_ngspice(tmp_path, monkeypatch)
    t0 = time.monotonic()
    with pytest.raises(model_bench.SimulationError, match="bad"):
        bench.run_together([("model_trips", "bad", {}), ("model_trips", "slow", {})])
    assert time.monotonic() - t0 < 10
