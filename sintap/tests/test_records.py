"""Tests of sintap.records on hand-typed run folders (tests/cases/records)."""

from pathlib import Path

import pytest

from sintap import records

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "records"


def test_figures_take_the_last_number_and_skip_text():
    assert records.figures("a = 1\nb = x\na = 2.5e-3\n") == {"a": 2.5e-3}


def test_figures_drop_a_plot_prefix_but_not_a_garbled_name():
    assert records.figures("op1.isink_ua = 33.2\ntran2.b = 4\n") == {"isink_ua": 33.2, "b": 4.0}
    assert records.figures("op1.x.y = 1\n.z = 2\n") == {}


def test_table_lists_a_missing_figure_and_a_bound_missed():
    rows, misses = records.table(CASES / "top", "top", ["amp_v", "thr_loop_mv"], [records.parse_bound("amp_v:0.40:0.65")])
    assert len(rows) == 3
    assert any("ss_cold: thr_loop_mv not printed" in m for m in misses)
    assert any("ss_cold: amp_v = 0.66 outside 0.4..0.65" in m for m in misses)
    assert not any(m.startswith("tt") for m in misses)


def test_agree_within_and_without_a_figure():
    rows, misses = records.agree(CASES / "thr", CASES / "top", 10)
    assert any(r.startswith("tt") and "+8.0" in r for r in rows)
    assert misses == ["ss_cold: top gave no figure"]
    _, misses = records.agree(CASES / "thr", CASES / "top", 5)
    assert any("tt: closed loop 508.0 mV against thr 500.0 mV" in m for m in misses)


def test_no_runs_and_bad_bound_fail():
    with pytest.raises(records.RecordError):
        records.runs(CASES / "empty", "top")
    with pytest.raises(records.RecordError):
        records.runs(CASES / "nothing_here", "top")
    with pytest.raises(records.RecordError):
        records.parse_bound("amp_v:0.4")
    assert records.main(["table", str(CASES / "empty"), "top", "amp_v"]) == 2


def test_a_run_folder_of_no_corner_fails():
    with pytest.raises(records.RecordError):
        records.corner_of("nokit_corner")


def test_a_command_benchs_log_is_read():
    rows, misses = records.table(CASES / "cmd", "model", ["amp_err_pct", "fit_rp_ohm"], [records.parse_bound("amp_err_pct::10")])
    assert misses == []
    assert rows[1].split() == ["tt", "2.5", "318.6"]
