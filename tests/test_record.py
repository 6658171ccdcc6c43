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
