# ==============================================================================
# test_runlog.py  failed operating point found in the ngspice log
# ==============================================================================
import os

import pytest

from asapulse.errors import MissingFileError, OperatingPointError
from asapulse.runlog import check_log

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("name", ["transient_op.log", "transient_op_only.log"])
def test_transient_op_refused(name):
    with pytest.raises(OperatingPointError, match="operating point"):
        check_log(os.path.join(CASES, name))


def test_timestep_too_small_refused(tmp_path):
    p = tmp_path / "run.log"
    p.write_text('doAnalyses: TRAN:  Timestep too small; time = 4.8e-05\n'
                 'tran simulation(s) aborted\n')
    with pytest.raises(OperatingPointError):
        check_log(str(p))


def test_clean_log_passes(tmp_path):
    p = tmp_path / "run.log"
    p.write_text("Note: Starting dynamic gmin stepping\n"
                 "Note: Dynamic gmin stepping completed\n"
                 "No. of Data Rows : 5348\n")
    check_log(str(p))


def test_missing_log_refused(tmp_path):
    with pytest.raises(MissingFileError):
        check_log(str(tmp_path / "run.log"))
