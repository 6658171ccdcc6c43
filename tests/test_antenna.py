# ==============================================================================
# test_antenna.py  antenna report from the kit's result database
# ==============================================================================
import os
import subprocess

import pytest

from asapulse.antenna import FINISHED, check_finished, main, read_report
from asapulse.errors import MeasurementError, MissingFileError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def item(rule, shape, multiplicity=1):
    return (f"  <item>\n   <category>'{rule}'</category>\n   <cell>bad</cell>\n"
            f"   <multiplicity>{multiplicity}</multiplicity>\n   <values>\n"
            f"    <value>{shape}</value>\n"
            f"    <value>[#ratio] float: 2308.5</value>\n   </values>\n  </item>\n")


def database(items):
    rules = ("Ant.a", "Ant.b_Metal1", "Ant.i")
    categories = "".join(f"  <category>\n   <name>{r}</name>\n"
                         f"   <description>7.1 {r}: rule</description>\n"
                         "  </category>\n" for r in rules)
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            f" <top-cell>bad</top-cell>\n <categories>\n{categories} </categories>\n"
            f" <items>\n{''.join(items)} </items>\n</report-database>\n")


THREE = [item("Ant.b_Metal1", "polygon: (50.4,0;50.4,0.5;50.53,0.5;50.53,0)"),
         item("Ant.a", "polygon: (0.4,-0.2;0.4,0;0.53,0;0.53,-0.2)"),
         item("Ant.a", "box: (0.4,0.5;30.4,5.7)")]


def run_folder(tmp_path, text, finished=True):
    (tmp_path / "bad_bad_antenna.lyrdb").write_text(text)
    log = "Running IHP-SG13G2 antenna checks\n" + (FINISHED + "\n" if finished else "")
    (tmp_path / "drc_run_1.log").write_text(log)
    return str(tmp_path)


def test_three_items_counted(tmp_path):
    found = read_report(os.path.join(run_folder(tmp_path, database(THREE)),
                                     "bad_bad_antenna.lyrdb"))
    assert [(rule, count) for rule, count, _, _ in found] == [
        ("Ant.a", 2), ("Ant.b_Metal1", 1)]
    assert found[0][2] == pytest.approx((0.4, -0.2))


def test_multiplicity_counted(tmp_path):
    path = tmp_path / "m.lyrdb"
    path.write_text(database([item("Ant.i", "polygon: (1,1;1,2;2,2;2,1)", 3)]))
    assert [count for _, count, _, _ in read_report(str(path))] == [3]


def test_last_line_and_exit(tmp_path, capsys):
    assert main([run_folder(tmp_path, database(THREE))]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "antenna violations = 3"


def test_clean_run_prints_zero(tmp_path, capsys):
    assert main([run_folder(tmp_path, database([]))]) == 0
    assert capsys.readouterr().out == "antenna violations = 0\n"


def test_garbled_refused(tmp_path):
    path = tmp_path / "g.lyrdb"
    path.write_text(database(THREE)[:-40])
    with pytest.raises(MeasurementError):
        read_report(str(path))


def test_other_xml_refused(tmp_path):
    path = tmp_path / "o.lyrdb"
    path.write_text("<netlist><items/></netlist>")
    with pytest.raises(MeasurementError):
        read_report(str(path))


def test_missing_refused(tmp_path, capsys):
    with pytest.raises(MissingFileError):
        read_report(str(tmp_path / "none.lyrdb"))
    assert main([str(tmp_path)]) == 1


def test_unfinished_run_refused(tmp_path):
    # the deck writes an empty database when it stops on an error
    folder = run_folder(tmp_path, database([]), finished=False)
    with pytest.raises(MeasurementError, match="did not finish"):
        check_finished(folder)
    assert main([folder]) == 1


def test_make_antenna_without_gds_fails():
    run = subprocess.run(["make", "-s", "antenna", "ANTENNA_CELL=nocell"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "build/layout/nocell.gds is missing" in run.stderr
