# ==============================================================================
# test_datasheet_psrr.py  currents per volt of VDDA from synthetic sweeps
# ==============================================================================
import os

import numpy as np
import pytest

from asapulse import datasheet_psrr as dp
from asapulse.errors import MeasurementError, OperatingPointError


def sweep(peak_hz=2e5, ramp_peak=240e-9, we_scale=0.9, f_lo=10.0, f_hi=1e6):
    """A single resonance of the RAMP current at peak_hz, 20 points a decade."""
    f = 10 ** np.arange(np.log10(f_lo), np.log10(f_hi) + 1e-9, 0.05)
    x = np.log10(f / peak_hz)
    ramp = ramp_peak * np.exp(-x ** 2)
    return np.column_stack([f, we_scale * ramp, ramp, np.full_like(f, 1.3e-3),
                            np.full_like(f, 1.3e-3), np.full_like(f, 0.05)])


def write(folder, sweeps, state=None, log="ok\n"):
    for label, d in sweeps.items():
        with open(os.path.join(folder, f"psrr_{label}.txt"), "w") as f:
            f.write(" ".join(dp.COLUMNS) + "\n")
            for row in d:
                f.write(" ".join(f"{v:.10e}" for v in row) + "\n")
    state = state or {"40n": (40e-9, 40.01e-9, 40.0e-9), "1u": (1e-6, 0.9999e-6, 1.0e-6)}
    with open(os.path.join(folder, "state.txt"), "w") as f:
        f.write("point inom iwe iramp\n")
        for label, (a, b, c) in state.items():
            f.write(f"{label} {a:g} {b:g} {c:g}\n")
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)


def test_peak_and_spots_known(tmp_path):
    write(str(tmp_path), {"40n": sweep(1e5, 20e-9), "1u": sweep(3.1623e5, 600e-9)})
    f = dp.measure(str(tmp_path))
    assert f["ramp_1u_peak_na_v"] == pytest.approx(600.0, rel=1e-3)
    assert f["ramp_1u_peak_khz"] == pytest.approx(316.23, rel=1e-3)
    assert f["we_1u_peak_na_v"] == pytest.approx(540.0, rel=1e-3)
    assert f["ramp_40n_peak_khz"] == pytest.approx(100.0, rel=1e-3)
    # one decade below the 100 kHz peak: exp(-1)
    assert f["ramp_40n_1k_na_v"] == pytest.approx(20.0 * np.exp(-4.0), rel=1e-3)
    assert f["ramp_40n_100k_na_v"] == pytest.approx(20.0, rel=1e-3)
    assert f["re_1u_100k_mv_v"] == pytest.approx(1.3, rel=1e-6)


def test_peak_in_either_half_of_the_band(tmp_path):
    for peak in (31.623, 7.9433e5):      # points of the 20-a-decade grid
        write(str(tmp_path), {"40n": sweep(peak, 10e-9), "1u": sweep(peak, 100e-9)})
        f = dp.measure(str(tmp_path))
        assert f["ramp_1u_peak_khz"] == pytest.approx(peak / 1e3, rel=1e-3)


def test_wrong_operating_point_refused(tmp_path):
    write(str(tmp_path), {"40n": sweep(), "1u": sweep()},
          state={"40n": (40e-9, 40e-9, -40e-9), "1u": (1e-6, 1e-6, 1e-6)})
    with pytest.raises(OperatingPointError, match="RAMP"):
        dp.measure(str(tmp_path))


def test_short_sweep_refused(tmp_path):
    write(str(tmp_path), {"40n": sweep(f_hi=1e5), "1u": sweep()})
    with pytest.raises(MeasurementError, match="spans"):
        dp.measure(str(tmp_path))


def test_missing_current_prints_nothing(tmp_path, capsys):
    write(str(tmp_path), {"1u": sweep()})
    assert dp.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_failed_operating_point_prints_nothing(tmp_path, capsys):
    write(str(tmp_path), {"40n": sweep(), "1u": sweep()},
          log="Warning: transient op started\n")
    assert dp.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
