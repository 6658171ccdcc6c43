# ==============================================================================
# test_mirror.py  mirror mismatch figures and their refusals
# ==============================================================================
import os
import shutil

import pytest

from asapulse import mirror_post
from asapulse.errors import OperatingPointError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(tmp_path, case, rows=None):
    if rows is None:
        shutil.copy(os.path.join(CASES, case), tmp_path / "mirror.txt")
    else:
        (tmp_path / "mirror.txt").write_text(rows)
    (tmp_path / "run.log").write_text("ok\n")
    return mirror_post.figures(mirror_post.read_points(str(tmp_path / "mirror.txt")))


def test_figures(tmp_path):
    f = run(tmp_path, "mirror_ok.txt")
    assert f["ratio_err_40n_pct"] == pytest.approx(1.0, abs=1e-9)
    assert f["ratio_err_1u_pct"] == pytest.approx(-1.0, abs=1e-9)
    assert f["vcell_err_mv"] == pytest.approx(10.0, abs=1e-9)


def test_vcell_worst_in_both_orders(tmp_path):
    head = "inom iwe iramp vcell out vdda\n"
    a = "4e-08 4e-08 4e-08 0.640 0 3.3\n"
    b = "1e-06 1e-06 1e-06 0.655 0 3.3\n"
    assert run(tmp_path, None, head + a + b)["vcell_err_mv"] == pytest.approx(10.0)
    assert run(tmp_path, None, head + b + a)["vcell_err_mv"] == pytest.approx(10.0)
    a = "4e-08 4e-08 4e-08 0.655 0 3.3\n"
    b = "1e-06 1e-06 1e-06 0.640 0 3.3\n"
    assert run(tmp_path, None, head + a + b)["vcell_err_mv"] == pytest.approx(10.0)


def test_comparator_high_refused(tmp_path):
    with pytest.raises(OperatingPointError):
        run(tmp_path, "mirror_out_high.txt")


def test_main_prints_nothing_on_fault(tmp_path, capsys):
    shutil.copy(os.path.join(CASES, "mirror_ok.txt"), tmp_path / "mirror.txt")
    shutil.copy(os.path.join(CASES, "transient_op.log"), tmp_path / "run.log")
    assert mirror_post.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
