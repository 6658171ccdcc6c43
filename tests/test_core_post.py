# ==============================================================================
# test_core_post.py  core bench figures from synthetic runs
# ==============================================================================
import os

import numpy as np
import pytest

from asapulse import core_post
from asapulse.channel import CURRENTS as LABELLED, FIT_LABELS
from asapulse.errors import FitError, MissingFileError
from synth import channel_run, write_table

COLUMNS = ("time", "ramp", "pulse", "en", "iwe", "vdda", "vddl")
CURRENTS = (10e-9, 40e-9, 100e-9, 250e-9, 500e-9, 1e-6)


def write_core(folder, currents=CURRENTS, **kw):
    for k, inom in enumerate(currents):
        d, _ = channel_run(inom, **kw)
        write_table(os.path.join(folder, f"core_{k}.txt"), d, COLUMNS)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write("ok\n")


def test_known_line(tmp_path):
    write_core(str(tmp_path))
    f = core_post.measure(str(tmp_path))
    ia = np.array(CURRENTS)
    ya = ia / (15e-12 + ia * 70e-9)           # d1 + w of the synthetic run
    i, y = ia[1:], ya[1:]                     # the five-point line from 40 nA
    b, a = np.polyfit(i, y, 1)
    assert f["lin_40n_pct"] == pytest.approx(abs(y[0] - a - b * i[0]) / (a + b * i[0]) * 100, abs=1e-4)
    assert f["gain_err_pct"] == pytest.approx((b * 15e-12 - 1) * 100, abs=1e-4)
    assert f["td_ns"] == pytest.approx(70.0, abs=0.5)
    # the stretch line from 10 nA, judged in % of each reading
    bs, as_ = np.polyfit(ia, ya, 1)
    line = as_ + bs * ia
    assert f["lin_10n_pct"] == pytest.approx(np.max(np.abs(ya - line) / line) * 100, abs=1e-4)
    assert [lab for lab, _ in LABELLED][1:] == list(FIT_LABELS)
    # a constant dead time is flat over the currents, and the five points'
    # dead times average to the intercept; 10 nA has none
    tds = [f[f"td_{lab}_ns"] for lab in FIT_LABELS]
    assert max(tds) - min(tds) < 1.0
    assert np.mean(tds) == pytest.approx(f["td_ns"], abs=1e-6)
    assert "td_10n_ns" not in f


def test_doubled_capacitor(tmp_path):
    write_core(str(tmp_path), c=30e-12)
    f = core_post.measure(str(tmp_path))
    assert f["gain_err_pct"] == pytest.approx(-50.0, abs=0.5)
    assert f["period_1u_us"] == pytest.approx(30.07, rel=1e-6)


def test_currents_out_of_order_refused(tmp_path):
    write_core(str(tmp_path), currents=(10e-9, 40e-9, 250e-9, 100e-9, 500e-9, 1e-6))
    with pytest.raises(FitError):
        core_post.measure(str(tmp_path))


def test_missing_run_refused(tmp_path, capsys):
    write_core(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "core_2.txt"))
    with pytest.raises(MissingFileError):
        core_post.measure(str(tmp_path))
    assert core_post.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
