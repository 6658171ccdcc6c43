# ==============================================================================
# test_sim_run.py  make sim's summary of signoff's row lines
# ==============================================================================
from asapulse import sim_run

LINES = [
    "channel typ: lin_fs_pct=0.1, lin_10n_pct=6.5\n",
    "row linearity_full_scale, met: 0.1 % (at most 1.5) at typ\n",
    "row linearity_10n, missed: 6.5 % (at most 2) at typ\n",
    "row ramp_above_v2, missed: 0.49997 V (at least 0.5) at typ\n",
    "Not a sign-off. Extracted netlists; runs in build/x\n",
]


def test_rows_are_read_from_signoff_lines():
    rows = sim_run.rows_of(LINES)
    assert [r[0] for r in rows] == ["linearity_full_scale", "linearity_10n", "ramp_above_v2"]
    assert rows[1][1] == "missed"


def test_stretch_and_pending_misses_pass():
    lines, code = sim_run.summary(sim_run.rows_of(LINES), {"linearity_10n"},
                                  ["asapulse:spec:ramp_above_v2"])
    assert code == 0
    assert any("stretch row" in ln for ln in lines)
    assert any("in signoff/pending" in ln for ln in lines)


def test_a_miss_that_is_not_pending_fails():
    lines, code = sim_run.summary(sim_run.rows_of(LINES), {"linearity_10n"}, [])
    assert code == 1
    assert any("ramp_above_v2" in ln and "fails" in ln for ln in lines)


def test_pending_pattern_with_a_star():
    assert sim_run.is_pending("ramp_above_v2", ["asapulse:spec:ramp_*"])
    assert not sim_run.is_pending("ramp_above_v2", ["core:spec:*"])


def test_a_row_with_no_value_is_a_failed_simulation():
    rows = sim_run.rows_of(["row power, not measured: 1 of 1 runs gave no value\n"])
    _, code = sim_run.summary(rows, set(), ["asapulse:spec:power"])
    assert code == 1


def test_no_row_at_all_is_a_failed_simulation():
    _, code = sim_run.summary([], set(), [])
    assert code == 1


def test_the_configuration_has_the_stretch_row():
    assert "linearity_10n" in sim_run.stretch_rows()


def test_only_row_keys_are_patterns():
    got = sim_run.pending_rows({"asapulse:spec:x": "r", "dead_time_budget": "r",
                                "core:lvs": "r"})
    assert got == ["asapulse:spec:x"]
