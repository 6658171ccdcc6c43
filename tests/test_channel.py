# ==============================================================================
# test_channel.py  channel figures from synthetic runs of known period
# ==============================================================================
import os

import numpy as np
import pytest

from asapulse import channel_post
from asapulse.channel import CURRENTS, FIT_LABELS, Point, analyse_run, figures
from asapulse.errors import (CountMismatchError, MeasurementError,
                             MissingFileError, OperatingPointError,
                             SwingError, TooFewPulsesError)
from synth import channel_run, write_channel

CASES = os.path.join(os.path.dirname(__file__), "cases")
TD = 70e-9                      # d1 + w of the synthetic channel
EDGE = 0.5e-9                   # PULSE's fall reaches VDDL/2 half its 1 ns edge late


def expected_line(c=15e-12, td=TD):
    """Independent reduction of the ideal transfer 1/T = I/(C dV + I td)."""
    i = np.array([inom for lab, inom in CURRENTS if lab in FIT_LABELS])
    y = i / (c * 1.0 + i * td)
    b, a = np.polyfit(i, y, 1)
    dev = y - (a + b * i)
    return {
        "gain_err_pct": (b * 15e-12 - 1) * 100,
        "lin_fs_pct": np.max(np.abs(dev)) / (a + b * i[-1]) * 100,
        "lin_40n_pct": abs(dev[0]) / (a + b * i[0]) * 100,
    }


def test_good_run_gives_known_figures(tmp_path):
    per = write_channel(str(tmp_path), vcell_err=0.004, weo_by={"10n": 0.55, "1u": 1.3})
    f = channel_post.measure(str(tmp_path))
    for lab, _ in CURRENTS:
        assert f[f"period_{lab}_us"] == pytest.approx(per[lab] * 1e6, rel=1e-6)
    assert f["period_1u_us"] == pytest.approx(15.07, rel=1e-6)
    want = expected_line()
    for k, v in want.items():
        assert f[k] == pytest.approx(v, abs=1e-4)
    assert f["td_ns"] == pytest.approx(70.0, abs=0.5)
    # first period over the nominal C dV / I: (C dV / I + TD + EDGE) I / (C dV)
    assert f["first_1u_ratio"] == pytest.approx(1.0 + (TD + EDGE) * 1e-6 / 15e-12, abs=1e-6)
    assert f["first_40n_ratio"] == pytest.approx(1.0 + (TD + EDGE) * 40e-9 / 15e-12, abs=1e-6)
    assert f["power_uw"] == pytest.approx(3.3 * 31.0 + 1.2e-3, rel=1e-6)
    assert 3.9 < f["vcell_err_mv"] <= 4.0
    assert f["ramp_min_v"] == pytest.approx(0.5, abs=1e-6)
    assert f["we_ota_out_1u_v"] == pytest.approx(1.3, abs=1e-9)
    assert f["we_ota_out_10n_v"] == pytest.approx(0.55, abs=1e-9)


def test_first_period_ends_at_reset_end_not_start():
    # a 1 us reset: the first period ends at PULSE's fall, 16.0305 us after EN
    d, p = channel_run(1e-6, d1=30e-9, w=1e-6)
    pt = analyse_run(d, "1u", 1e-6)
    assert pt.first_ratio == pytest.approx(16.0305 / 15.0, abs=1e-6)
    assert pt.period == pytest.approx(p, rel=1e-6)


def test_first_period_counts_nominal_not_measured_periods():
    # C 12% high: steady periods are 1.12 nominal ones, and so is the first
    d, p = channel_run(1e-6, c=16.8e-12, d1=0.0, w=1e-9)
    pt = analyse_run(d, "1u", 1e-6)
    assert pt.first_ratio == pytest.approx(16.8015 / 15.0, abs=1e-6)
    assert pt.first_ratio > 1.1


def test_ramp_min_counts_the_release_by_en():
    # a 0.4 mV dip while EN is still on its way up, before its middle level
    d, _ = channel_run(1e-6)
    t = d["time"]
    near = (t > 2e-6 - 4e-9) & (t < 2e-6 - 2e-9)
    assert np.count_nonzero(near) > 0
    d["ramp"] = np.where(near, d["ramp"] - 0.4e-3, d["ramp"])
    pt = analyse_run(d, "1u", 1e-6)
    assert pt.ramp_min == pytest.approx(0.5 - 0.4e-3, abs=1e-9)


def test_first_ramp_away_from_v2_refused():
    # RAMP 20 mV above V2 at EN: beyond the smallest lower trip margin
    d, _ = channel_run(1e-6)
    d["ramp"] = d["ramp"] + 0.02
    with pytest.raises(OperatingPointError, match="not held at V2"):
        analyse_run(d, "1u", 1e-6)


def test_doubled_capacitor_fails_gain(tmp_path):
    write_channel(str(tmp_path), c=30e-12)
    f = channel_post.measure(str(tmp_path))
    assert f["gain_err_pct"] == pytest.approx(-50.0, abs=0.5)
    assert not -10.0 <= f["gain_err_pct"] <= 10.0
    assert f["period_1u_us"] == pytest.approx(30.07, rel=1e-6)


def test_swapped_thresholds_refused(tmp_path):
    write_channel(str(tmp_path), swap=True)
    with pytest.raises(OperatingPointError, match="not held at V2"):
        channel_post.measure(str(tmp_path))


def test_transient_op_refused(tmp_path, capsys):
    with open(os.path.join(CASES, "transient_op.log")) as f:
        log = f.read()
    write_channel(str(tmp_path), log=log)
    assert channel_post.main([str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert " = " not in out.out
    assert "OperatingPointError" in out.err


def test_missing_log_refused(tmp_path):
    write_channel(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "run.log"))
    with pytest.raises(MissingFileError):
        channel_post.measure(str(tmp_path))


def test_garbled_run_prints_nothing(tmp_path, capsys):
    write_channel(str(tmp_path))
    p = os.path.join(str(tmp_path), "ch_250n.txt")
    with open(p) as f:
        lines = f.readlines()
    with open(p, "w") as f:
        f.writelines(lines[: len(lines) // 2])
        f.write(lines[len(lines) // 2][:20] + "\n")
    assert channel_post.main([str(tmp_path)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "TruncatedError" in out.err


def test_pulse_without_swing_refused():
    d, _ = channel_run(1e-6)
    d["pulse"] = d["pulse"] * 0.85
    with pytest.raises(SwingError):
        analyse_run(d, "1u", 1e-6)


def test_inverted_pulse_refused():
    d, _ = channel_run(1e-6)
    d["pulse"] = 1.2 - d["pulse"]
    with pytest.raises(OperatingPointError, match="PULSE"):
        analyse_run(d, "1u", 1e-6)


def test_missing_pulse_is_count_mismatch():
    d, p = channel_run(1e-6)
    t = d["time"]
    second = (t > 2e-6 + 1.5 * p) & (t < 2e-6 + 2.5 * p)
    d["pulse"][second] = 0.0
    with pytest.raises(CountMismatchError):
        analyse_run(d, "1u", 1e-6)


def test_truncated_run_too_few_periods():
    d, _ = channel_run(1e-6, n_periods=2.5)
    with pytest.raises(TooFewPulsesError):
        analyse_run(d, "1u", 1e-6)


def points(vcell=None, ramp_min=None, period=None):
    """Points with every figure ideal unless given, by label."""
    out = []
    for lab, inom in CURRENTS:
        out.append(Point(
            label=lab, inom=inom, iwe=inom,
            period=(period or {}).get(lab, 15e-12 / inom),
            periods=np.array([15e-12 / inom]), first_ratio=1.0, td=0.0,
            vcell_err=(vcell or {}).get(lab, 0.001),
            ramp_min=(ramp_min or {}).get(lab, 0.51),
            power=1e-4, weo=1.0))
    return out


def test_vcell_worst_in_both_orders():
    assert figures(points(vcell={"40n": 0.012, "1u": 0.005}))["vcell_err_mv"] \
        == pytest.approx(12.0)
    assert figures(points(vcell={"40n": 0.005, "1u": 0.012}))["vcell_err_mv"] \
        == pytest.approx(12.0)


def test_ramp_min_in_both_orders():
    assert figures(points(ramp_min={"10n": 0.47, "1u": 0.49}))["ramp_min_v"] \
        == pytest.approx(0.47)
    assert figures(points(ramp_min={"10n": 0.49, "1u": 0.47}))["ramp_min_v"] \
        == pytest.approx(0.47)


def orthogonal_dev(x, i):
    """Deviation vector that leaves the line through x unchanged, 1 at i."""
    A = np.column_stack([np.ones_like(x), x])
    e = np.zeros_like(x)
    e[i] = 1.0
    d = e - A @ np.linalg.lstsq(A, e, rcond=None)[0]
    return d / d[i]


def test_lin_40n_negative_beyond_limit():
    x = np.array([inom for lab, inom in CURRENTS if lab in FIT_LABELS])
    line = x / 15e-12
    y = line + orthogonal_dev(x, 0) * (-0.046 * line[0])
    per = dict(zip(FIT_LABELS, 1.0 / y))
    f = figures(points(period=per))
    assert f["lin_40n_pct"] == pytest.approx(4.6, abs=1e-6)
    assert f["lin_40n_pct"] > 3.0
    assert f["gain_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_lin_10n_negative_beyond_limit():
    x = np.array([inom for _, inom in CURRENTS])
    line = x / 15e-12
    y = line + orthogonal_dev(x, 0) * (-0.03 * line[0])
    f = figures(points(period=dict(zip([lab for lab, _ in CURRENTS], 1.0 / y))))
    assert f["lin_10n_pct"] == pytest.approx(3.0, abs=1e-6)


def test_missing_current_refused():
    with pytest.raises(MeasurementError, match="100n"):
        figures([p for p in points() if p.label != "100n"])


def test_measured_we_current_of_each_run(tmp_path):
    # each run's mean WE pin current, not its nominal one: 3% high at 40 nA
    # only, and 2% low at 1 uA only
    pts = points()
    for p in pts:
        if p.label == "40n":
            p.iwe = 41.2e-9
        if p.label == "1u":
            p.iwe = 0.98e-6
    f = figures(pts)
    assert f["iwe_40n_na"] == pytest.approx(41.2, abs=1e-9)
    assert f["iwe_1u_na"] == pytest.approx(980.0, abs=1e-9)
    assert f["iwe_10n_na"] == pytest.approx(10.0, abs=1e-9)
    assert f["iwe_250n_na"] == pytest.approx(250.0, abs=1e-9)
