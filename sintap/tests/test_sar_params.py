"""Tests of sintap.sar_params on hand-written model-bench logs (tests/cases/sar_params)."""

import shutil
from pathlib import Path

import pytest

from sintap import sar_params

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "sar_params"


def test_good_run_reads_every_corner_in_order():
    run = sar_params.read_run(CASES / "good")
    assert [c for c, _ in run] == ["tt", "ss_cold", "ff_hot"]
    tt, ss, ff = (f for _, f in run)
    assert tt["fit_i_b0_ma"] == 0.207 and tt["fit_i_b4_ma"] == 3.312
    assert tt["fit_rp_ohm"] == 306 and ss["fit_rp_ohm"] == 290 and ff["fit_rp_ohm"] == 320
    assert ss["fit_vt_mv"] == 20 and ff["fit_alim_v"] == 1.0
    assert list(tt) == list(sar_params.FITS)


def test_include_text(tmp_path):
    out = tmp_path / "model_params.svh"
    assert sar_params.main([str(CASES / "good"), "--out", str(out), "--corners", "ff_hot,tt"]) == 0
    text = out.read_text()
    assert text.startswith("// GENERATED FILE: do not edit by hand.")
    assert "PLACEHOLDERS, not a model run" in text  # tests/cases is no signoff run folder
    assert "localparam int MODEL_CORNERS = 2;" in text
    # case 0 is the first corner asked for, with its own values
    c0 = text.index("    0: begin")
    c1 = text.index("    1: begin")
    assert text.index('corner = "ff_hot"') > c0 and text.index('corner = "ff_hot"') < c1
    assert "fit_rp_ohm = 320.0;" in text[c0:c1] and "fit_rp_ohm = 306.0;" in text[c1:]


def test_missing_fit_line_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "model_params.svh"
    assert sar_params.main([str(CASES / "missing_fit"), "--out", str(out)]) == 2
    assert not out.exists()
    assert "ss_cold/command.log: no line 'fit_vt_mv = number'" in capsys.readouterr().err


def test_garbled_line_fails():
    with pytest.raises(sar_params.ParamError, match="ff_hot/command.log:7: fit_rp_ohm is not a number"):
        sar_params.read_run(CASES / "garbled")


def test_missing_corner_fails(tmp_path):
    shutil.copytree(CASES / "good", tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "model" / "ss_cold")
    with pytest.raises(sar_params.ParamError, match="ss_cold/command.log is missing"):
        sar_params.read_run(tmp_path / "run")
    assert sar_params.main([str(tmp_path / "run"), "--out", str(tmp_path / "x.svh")]) == 2


@pytest.mark.parametrize("bad", ["0", "-2.5", "0.0e3"])
def test_non_positive_value_fails(tmp_path, bad):
    log = tmp_path / "command.log"
    good = (CASES / "good" / "spec" / "model" / "tt" / "command.log").read_text()
    log.write_text(good.replace("fit_n_tap = 2.5", f"fit_n_tap = {bad}"))
    with pytest.raises(sar_params.ParamError, match="fit_n_tap = .* is not positive"):
        sar_params.read_fits(log)


def test_repeated_fit_with_another_value_fails(tmp_path):
    log = tmp_path / "command.log"
    good = (CASES / "good" / "spec" / "model" / "tt" / "command.log").read_text()
    log.write_text(good + "fit_rp_ohm = 612\n")
    with pytest.raises(sar_params.ParamError, match="fit_rp_ohm printed twice"):
        sar_params.read_fits(log)
