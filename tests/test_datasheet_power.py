# ==============================================================================
# test_datasheet_power.py  block supply currents from a synthetic run
# ==============================================================================
import os

import numpy as np
import pytest

from asapulse import datasheet_power
from asapulse.errors import MeasurementError, MissingColumnError
from synth import channel_run, write_table

CURRENTS = {"bias": 4e-6, "pstat_ota": 5e-6, "we_ota": 3e-6, "core": 12e-6,
            "ls_vdda": 0.0, "ls_vddl": 2e-9, "us_vdda": 3e-9, "us_vddl": 0.0}


def blocks_run(**override):
    """A 1 uA channel run with each block's meter at a known current."""
    d, period = channel_run(1e-6, n_periods=5.6)
    for name, value in {**CURRENTS, **override}.items():
        d[name] = np.full_like(d["time"], value)
    return d, period


def write_run(folder, d, log="ok\n"):
    write_table(os.path.join(folder, "blocks.txt"), d, datasheet_power.COLUMNS)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)


def test_known_currents_and_powers(tmp_path):
    d, period = blocks_run()
    write_run(str(tmp_path), d)
    f = datasheet_power.measure(str(tmp_path))
    assert f["bias_ua"] == pytest.approx(4.0, rel=1e-9)
    assert f["pstat_ota_ua"] == pytest.approx(5.0, rel=1e-9)
    assert f["we_ota_ua"] == pytest.approx(3.0, rel=1e-9)
    assert f["core_ua"] == pytest.approx(12.0, rel=1e-9)
    assert f["core_uw"] == pytest.approx(12.0 * 3.3, rel=1e-9)
    assert f["level_shifter_uw"] == pytest.approx(2e-3 * 1.2, rel=1e-9)
    assert f["up_shifter_uw"] == pytest.approx(3e-3 * 3.3, rel=1e-9)
    assert f["total_uw"] == pytest.approx(24.003 * 3.3 + 2e-3 * 1.2, rel=1e-9)
    assert f["period_us"] == pytest.approx(period * 1e6, rel=1e-6)


def test_level_shifter_drawing_vdda_refused(tmp_path):
    d, _ = blocks_run(ls_vdda=5e-9)
    write_run(str(tmp_path), d)
    with pytest.raises(MeasurementError, match="VDDA"):
        datasheet_power.measure(str(tmp_path))


def test_up_shifter_drawing_vddl_refused(tmp_path):
    d, _ = blocks_run(us_vddl=5e-9)
    write_run(str(tmp_path), d)
    with pytest.raises(MeasurementError, match="up-shifter draws 5 nA from VDDL"):
        datasheet_power.measure(str(tmp_path))


def test_block_returning_current_refused():
    d, _ = blocks_run(we_ota=-1e-6)
    with pytest.raises(MeasurementError, match="we_ota"):
        datasheet_power.figures(d)


def test_missing_block_column_refused(tmp_path):
    d, _ = blocks_run()
    columns = tuple(c for c in datasheet_power.COLUMNS if c != "core")
    write_table(os.path.join(str(tmp_path), "blocks.txt"), d, columns)
    with open(os.path.join(str(tmp_path), "run.log"), "w") as f:
        f.write("ok\n")
    with pytest.raises(MissingColumnError):
        datasheet_power.measure(str(tmp_path))


def test_failed_run_prints_nothing(tmp_path, capsys):
    d, _ = blocks_run()
    write_run(str(tmp_path), d, log="Warning: transient op started\n")
    assert datasheet_power.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
