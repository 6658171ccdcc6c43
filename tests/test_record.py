# ==============================================================================
# test_record.py  tables of recorded runs from signoff sim output
# ==============================================================================
from asapulse.record import parse, table

OUTPUT = """we_loop fast cdl=400p iwe=10n: pm_deg=84.188, fc_khz=5.8382
we_loop fast cdl=10n iwe=10n: pm_deg=48.57, fc_khz=0.32186
row we_phase_margin, met on the schematic: 48.56973 deg (at least 45) at fast cdl=10n iwe=10n
Not a sign-off. Schematic of bias; runs in build/x/spec
"""


def test_parse_points_and_figures():
    rows = parse(OUTPUT, "we_loop")
    assert rows == [("fast", "cdl=400p iwe=10n", {"pm_deg": "84.188", "fc_khz": "5.8382"}),
                    ("fast", "cdl=10n iwe=10n", {"pm_deg": "48.57", "fc_khz": "0.32186"})]
    assert parse(OUTPUT, "pstat_loop") == []


def test_run_without_figures_is_a_miss():
    failed = "core_tb slow: ngspice: error: the gate sweep reaches only some\nNot a sign-off.\n"
    lines, misses = table("core_tb", [("typ", ["signoff"], 0, "core_tb typ: lin_40n_pct=1.8\n"),
                                      ("slow", ["signoff"], 1, failed)])
    assert lines[2] == "| typ | nominal | 1.8 |"
    assert len(lines) == 3
    assert misses == ["- slow: exit 1, core_tb slow: ngspice: error: the gate sweep reaches only some"]


def test_model_record_writes_out_a_cut_line(tmp_path, monkeypatch):
    from asapulse import model_record
    folder = tmp_path / "out" / "spec" / "model_condition" / "typ_temp_0.0_vdd_3.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("a = 1\nb = 2\nc = 3\n")
    monkeypatch.setattr(model_record, "ROOT", str(tmp_path))
    text = "model_condition typ temp=0.0 vdd=3.0: a=1 and 2 more\nother line\n"
    got = model_record.whole(text, "out", "model_condition")
    assert got.splitlines()[0] == "model_condition typ temp=0.0 vdd=3.0: a=1, b=2, c=3"
    assert got.splitlines()[1] == "other line"


def test_model_record_keeps_a_cut_line_without_its_log(tmp_path, monkeypatch):
    from asapulse import model_record
    monkeypatch.setattr(model_record, "ROOT", str(tmp_path))
    text = "model_condition typ: a=1 and 2 more\n"
    assert model_record.whole(text, "out", "model_condition") == text
