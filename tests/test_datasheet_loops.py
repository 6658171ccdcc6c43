# ==============================================================================
# test_datasheet_loops.py  phase margins of known loop gains, and the CSV
# ==============================================================================
import csv
import math
import os

import numpy as np
import pytest

from asapulse import datasheet_curves, datasheet_loops
from asapulse.errors import MeasurementError, MissingColumnError

F = np.logspace(0, 8, 8 * 40 + 1)


def integrator_with_pole(fc, fp):
    """Loop gain (fc / jf) / (1 + jf / fp): unity near fc, margin
    90 - atan(fc / fp) degrees."""
    s = 1j * F
    lg = (fc / s) / (1 + s / fp)
    return np.abs(lg), np.degrees(np.unwrap(np.angle(lg)))


def write_curve(path, magnitude, phase):
    with open(path, "w") as out:
        out.write(" ".join(datasheet_loops.COLUMNS) + "\n")
        for row in zip(F, magnitude, phase):
            out.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def test_known_margin():
    mag, ph = integrator_with_pole(10e3, 30e3)
    pm, fc = datasheet_loops.margin(F, mag, ph)
    fc_exact = 30e3 * math.sqrt((math.sqrt(1 + 4 * (10e3 / 30e3) ** 2) - 1) / 2)
    assert fc == pytest.approx(fc_exact, rel=0.01)
    assert pm == pytest.approx(90 - math.degrees(math.atan(fc_exact / 30e3)), abs=0.2)


def test_worst_of_two_crossings_in_both_orders():
    # a gain that crosses unity twice, the later crossing with less margin
    mag = np.where(F < 1e3, 2.0, np.where(F < 1e4, 0.5, np.where(F < 1e5, 2.0, 0.5)))
    for first, second in ((-100.0, -150.0), (-150.0, -100.0)):
        ph = np.where(F < 3e4, first, second)
        pm, fc = datasheet_loops.margin(F, mag, ph)
        assert pm == pytest.approx(30.0, abs=1e-9)
        assert fc == pytest.approx(1e3 if first == -150.0 else 1e5, rel=0.1)


def test_no_crossing_refused():
    with pytest.raises(MeasurementError, match="never crosses"):
        datasheet_loops.margin(F, np.full_like(F, 0.5), np.full_like(F, -90.0))


def test_run_folder_figures(tmp_path):
    write_curve(os.path.join(str(tmp_path), "curve_400p_1u.txt"),
                *integrator_with_pole(100e3, 300e3))
    write_curve(os.path.join(str(tmp_path), "curve_10n_40n.txt"),
                *integrator_with_pole(1e3, 100e3))
    with open(os.path.join(str(tmp_path), "run.log"), "w") as f:
        f.write("ok\n")
    f = datasheet_loops.measure(str(tmp_path))
    assert set(f) == {"pm_400p_1u_deg", "fc_400p_1u_khz", "pm_10n_40n_deg", "fc_10n_40n_khz"}
    assert f["pm_10n_40n_deg"] > f["pm_400p_1u_deg"]
    assert f["fc_10n_40n_khz"] == pytest.approx(1.0, rel=0.01)


def test_garbled_curve_refused(tmp_path):
    path = os.path.join(str(tmp_path), "curve_2n_1u.txt")
    with open(path, "w") as out:
        out.write("frequency gain_db phase_deg\n1 2 3\n")
    with pytest.raises(MissingColumnError):
        datasheet_loops.read_curve(path)


def test_curves_collected_and_missing_refused(tmp_path, monkeypatch):
    root = str(tmp_path)
    for corner in datasheet_curves.CORNERS:
        for loop, cdl, iwe in datasheet_curves.POINTS:
            path = datasheet_curves.curve_path(root, corner, loop, cdl, iwe)
            os.makedirs(os.path.dirname(path), exist_ok=True)
            write_curve(path, *integrator_with_pole(10e3, 1e6))
    rows = datasheet_curves.collect(root)
    per_curve = len([f for f in F[::datasheet_curves.STRIDE] if f >= datasheet_curves.F_MIN])
    assert len(rows) == per_curve * len(datasheet_curves.CORNERS) * len(datasheet_curves.POINTS)
    first = rows[0]
    assert first[:4] == ("typ", "pstat", "400p", "40n")
    assert float(first[4]) == pytest.approx(10.0, rel=1e-3)
    assert float(first[5]) == pytest.approx(20 * math.log10(1e3), abs=0.01)

    os.remove(datasheet_curves.curve_path(root, "slow", "we", "10n", "10n"))
    with pytest.raises(MeasurementError, match="slow we cdl=10n iwe=10n"):
        datasheet_curves.collect(root)
    monkeypatch.setattr(datasheet_curves, "ROOT", root)
    out = os.path.join(root, "curves.csv")
    assert datasheet_curves.main([out]) == 1
    assert not os.path.exists(out)
