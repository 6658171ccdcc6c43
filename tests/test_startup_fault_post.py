# ==============================================================================
# test_startup_fault_post.py  power-up and electrode fault figures
# ==============================================================================
import os

import numpy as np
import pytest

from asapulse import fault_post, startup_post
from asapulse.errors import MissingFileError, TooFewPulsesError, WaveformShapeError
from synth import write_table


def pulse_train(rises, t_stop, vddl=1.2, width=50e-9, edge=1e-9):
    """Time grid and PULSE of rises at the given times."""
    t = np.unique(np.concatenate(
        [np.linspace(0.0, t_stop, 20000)]
        + [np.arange(r - 2e-9, r + width + 3e-9, 0.5e-9) for r in rises]))
    p = np.zeros_like(t)
    for r in rises:
        p = np.maximum(p, np.clip((t - r) / edge, 0, 1) * np.clip((r + width - t) / edge + 1, 0, 1))
    return t, p * vddl


def write_startup(folder, rises, t_stop, vcell=0.652):
    t, pulse = pulse_train(rises, t_stop)
    d = {"time": t, "ramp": np.full_like(t, 0.5), "pulse": pulse,
         "vcell": np.full_like(t, vcell), "vdda": np.clip(t / 10e-6, 0, 1) * 3.3,
         "vddl": np.clip(t / 10e-6, 0, 1) * 1.2}
    write_table(os.path.join(folder, "startup.txt"), d, startup_post.COLUMNS)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write("ok\n")


def settling_rises(t0=20e-6, n_fast=5, fast=8e-6, n_slow=10, slow=15e-6):
    """Periods of 8 us, then 15 us ones: settled from the first 15 us one."""
    rises = [t0]
    for k in range(n_fast):
        rises.append(rises[-1] + fast)
    first_good = rises[-1]
    for k in range(n_slow):
        rises.append(rises[-1] + slow)
    return rises, first_good


def test_startup_known_settling(tmp_path):
    rises, first_good = settling_rises()
    write_startup(str(tmp_path), rises, rises[-1] + 5e-6)
    f = startup_post.measure(str(tmp_path))
    t_supply = 9.9e-6                              # 99% of the 10 us ramp
    assert f["settle_us"] == pytest.approx((first_good - t_supply) * 1e6, abs=0.05)
    assert f["final_period_us"] == pytest.approx(15.0, rel=1e-6)
    assert f["vcell_err_mv"] == pytest.approx(2.0, abs=1e-6)


def test_startup_not_settled_refused(tmp_path):
    rises = [20e-6]
    for k in range(12):
        rises.append(rises[-1] + 8e-6 + k * 1e-6)      # still lengthening
    write_startup(str(tmp_path), rises, rises[-1] + 5e-6)
    with pytest.raises(WaveformShapeError):
        startup_post.measure(str(tmp_path))


def test_startup_too_few_settled_periods(tmp_path):
    rises, _ = settling_rises(n_slow=4)
    write_startup(str(tmp_path), rises, rises[-1] + 5e-6)
    with pytest.raises(TooFewPulsesError):
        startup_post.measure(str(tmp_path))


def write_fault(folder, rises, t_stop, we_dip=0.0, ripple=0.0, iwe_end=3e-6):
    """ripple: WE's peak-to-peak swing at 1 MHz during the fault; iwe_end:
    the pin current over the fault's last 22 us (3 uA before that)."""
    t, pulse = pulse_train(rises, t_stop)
    fault = (t >= fault_post.FAULT_ON) & (t < fault_post.FAULT_OFF)
    end = (t >= fault_post.FAULT_OFF - 22e-6) & fault
    we = np.where(fault, 1.95 - we_dip + 0.5 * ripple * np.sin(2e6 * np.pi * t), 1.95)
    d = {"time": t, "ramp": np.full_like(t, 0.5), "pulse": pulse,
         "vcell": np.full_like(t, 0.65), "we": we,
         "ce": np.full_like(t, 0.65),
         "iwe": np.where(end, iwe_end, np.where(fault, 3e-6, 1e-6)),
         "vdda": np.full_like(t, 3.3), "vddl": np.full_like(t, 1.2)}
    write_table(os.path.join(folder, "fault.txt"), d, fault_post.COLUMNS)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write("ok\n")


def fault_rises(recover=40e-6):
    """15 us before, 5 us during, 7.5 us until recover after removal, then 15 us."""
    rises = list(np.arange(17e-6, 100e-6, 15e-6))
    rises += list(np.arange(102e-6, 200e-6, 5e-6))
    r = rises[-1]
    while r + 7.5e-6 < 200e-6 + recover:
        r += 7.5e-6
        rises.append(r)
    rises += list(np.arange(r + 15e-6, 500e-6, 15e-6))
    return rises, r


def test_fault_known_recovery(tmp_path):
    rises, back = fault_rises()
    write_fault(str(tmp_path), rises, 500e-6, we_dip=0.3)
    f = fault_post.measure(str(tmp_path))
    assert f["period_before_us"] == pytest.approx(15.0, rel=1e-6)
    assert f["recover_us"] == pytest.approx((back - 200e-6) * 1e6, abs=0.01)
    assert f["period_after_us"] == pytest.approx(15.0, rel=1e-6)
    assert f["we_min_during_v"] == pytest.approx(1.65)
    assert f["iwe_max_during_ua"] == pytest.approx(3.0)
    assert f["pulses_during"] == sum(1 for r in rises if 100e-6 <= r < 200e-6)
    assert f["iwe_end_during_na"] == pytest.approx(3000.0, rel=1e-3)
    assert f["we_swing_end_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("ripple, iwe_end", [(0.4, 0.2e-9), (0.0, 2e-6)])
def test_fault_end_state(tmp_path, ripple, iwe_end):
    rises, _ = fault_rises()
    write_fault(str(tmp_path), rises, 500e-6, ripple=ripple, iwe_end=iwe_end)
    f = fault_post.measure(str(tmp_path))
    assert f["we_swing_end_mv"] == pytest.approx(ripple * 1e3, rel=0.02)
    assert f["iwe_end_during_na"] == pytest.approx(iwe_end * 1e9, rel=0.02)


def test_fault_never_recovers_refused(tmp_path):
    rises = list(np.arange(17e-6, 100e-6, 15e-6)) + list(np.arange(102e-6, 500e-6, 5e-6))
    write_fault(str(tmp_path), rises, 500e-6)
    with pytest.raises(WaveformShapeError):
        fault_post.measure(str(tmp_path))


def test_missing_tables_refused(tmp_path):
    with open(os.path.join(str(tmp_path), "run.log"), "w") as f:
        f.write("ok\n")
    with pytest.raises(MissingFileError):
        startup_post.measure(str(tmp_path))
    with pytest.raises(MissingFileError):
        fault_post.measure(str(tmp_path))
