"""The datasheet plots' readers: known logs in, known points out; a missing or garbled figure must fail."""

import pytest

from sintap import plots


def tune_log(skip=None, garble=None):
    lines = [f"vtune_v{k} = {0.2 + 0.25 * k}" for k in range(5)]
    for bank in range(4):
        for k in range(5):
            name = f"fosc_b{bank}_v{k}"
            value = "nan?" if name == garble else f"{2.5 - 0.1 * bank + 0.01 * k}"
            if name != skip:
                lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def test_tune_curves_keep_bank_and_point_order():
    curves = plots.tune_curves(tune_log())
    assert curves[0][0] == pytest.approx((0.2, 2.5))
    assert curves[3][4] == pytest.approx((1.2, 2.2 + 0.04))
    # bank 1 is below bank 0 and above bank 2 at every point
    assert all(curves[1][k][1] < curves[0][k][1] and curves[1][k][1] > curves[2][k][1] for k in range(5))


def test_tune_curves_fail_on_a_missing_point():
    with pytest.raises(plots.PlotError):
        plots.tune_curves(tune_log(skip="fosc_b2_v3"))


def test_tune_curves_fail_on_a_garbled_point():
    with pytest.raises(plots.PlotError):
        plots.tune_curves(tune_log(garble="fosc_b1_v0"))


def test_thr_samples_group_by_supply(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "threshold,tt vdd=1.4 vddl=1.08 sample 1,495.5,mV,schematic\n"
                    "threshold,tt vdd=1.6 vddl=1.32 sample 1,521.5,mV,schematic\n"
                    "threshold,tt vdd=1.4 vddl=1.08 sample 2,490.0,mV,schematic\n"
                    "power,tt,8.6,mW,schematic\n")
    groups = plots.thr_samples(path)
    assert groups == {(1.4, 1.08): [495.5, 490.0], (1.6, 1.32): [521.5]}


def test_thr_samples_fail_on_an_unread_place_or_none(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\nthreshold,tt sample 1,495.5,mV,schematic\n")
    with pytest.raises(plots.PlotError):
        plots.thr_samples(bad)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\npower,tt,8.6,mW,schematic\n")
    with pytest.raises(plots.PlotError):
        plots.thr_samples(empty)


# ---- committed records: tables, the model's curves, the phase-noise terms -----------------------

from pathlib import Path

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "plots"


def test_record_tables_read_each_bench_and_leave_out_dashes():
    tables = plots.record_tables((CASES / "record.txt").read_text())
    assert tables["model"]["tt"]["sar_step1_tran_v"] == pytest.approx(0.65501)
    assert tables["model"]["ss_cold"]["fmodel_b0_t250"] == pytest.approx(2.4467)
    assert tables["tune"]["ss_cold"]["fosc_b0_v0"] == pytest.approx(2.42814)
    assert "fmodel_b0_t250" not in tables["model"]["tt"]
    with pytest.raises(plots.PlotError):
        plots.figure(tables, "model", "tt", "fmodel_b0_t250")
    assert plots.record_status((CASES / "record.txt").read_text()) == 0


def test_record_tables_fail_on_a_garbled_cell_a_cut_table_or_none():
    with pytest.raises(plots.PlotError):
        plots.record_tables((CASES / "garbled.txt").read_text())
    text = (CASES / "record.txt").read_text()
    with pytest.raises(plots.PlotError):
        plots.record_tables(text[:text.rindex("misses: 0")])
    with pytest.raises(plots.PlotError):
        plots.record_tables("model tt: amp_err_pct=1.3\n")
    with pytest.raises(plots.PlotError):
        plots.record_status("# a record without its status line\n")


def curves_tables(skip=None, step_code=None):
    """{bench: {run: {figure: value}}} as record_tables returns it, for one corner (tt)."""
    model = {f"amodel_c{c}_v": 0.03 * c for c in range(32)}
    for step, (code, amp) in enumerate(((16, 0.65), (8, 0.28), (12, 0.48), (14, 0.57), (13, 0.52)), 1):
        model[f"sar_step{step}_code"] = code if step != 3 or step_code is None else step_code
        model[f"sar_step{step}_tran_v"] = amp
    for bank in range(4):
        for mv in plots.FINE_MV:
            model[f"fmodel_b{bank}_t{mv}"] = 2.5 - 0.1 * bank + 0.0002 * (mv - 200)
    tune = {f"vtune_v{k}": 0.2 + 0.25 * k for k in range(5)}
    for bank in range(4):
        for k in range(5):
            # the transistors 1 % below the model at bank 2, point 4; 0.5 % above it elsewhere
            f_model = 2.5 - 0.1 * bank + 0.0002 * 250 * k
            tune[f"fosc_b{bank}_v{k}"] = f_model / (1.01 if (bank, k) == (2, 4) else 0.995)
    for table in (model, tune):
        table.pop(skip, None)
    return {"model": {"tt": model}, "tune": {"tt": tune}}


def test_model_amplitudes_keep_codes_in_order_with_the_sar_points():
    model, tran = plots.model_amplitudes(curves_tables(), "tt")
    assert len(model) == 32 and model[31] == pytest.approx(0.93) and model[1] < model[2]
    assert tran[0] == (16, 0.65) and tran[4] == (13, 0.52)


def test_model_amplitudes_fail_on_a_missing_code_or_a_code_that_is_not_one():
    with pytest.raises(plots.PlotError):
        plots.model_amplitudes(curves_tables(skip="amodel_c7_v"), "tt")
    with pytest.raises(plots.PlotError):
        plots.model_amplitudes(curves_tables(step_code=12.5), "tt")
    with pytest.raises(plots.PlotError):
        plots.model_amplitudes(curves_tables(step_code=32), "tt")


def test_freq_differences_sign_and_size():
    model, tune = plots.model_frequencies(curves_tables(), "tt")
    assert len(model[0]) == 21 and model[3][0] == pytest.approx((0.2, 2.2))
    rows = plots.freq_differences(model, tune)
    assert len(rows) == 20
    worst = max(rows, key=lambda r: abs(r[4]))
    # the model 1 % above the transistors there; elsewhere 0.5 % below
    assert (worst[0], worst[1]) == (2, 1.2) and worst[4] == pytest.approx(1.0, abs=1e-9)
    assert all(r[4] == pytest.approx(-0.5, abs=1e-9) for r in rows if r is not worst)


def test_model_frequencies_fail_on_a_missing_point():
    with pytest.raises(plots.PlotError):
        plots.model_frequencies(curves_tables(skip="fmodel_b1_t650"), "tt")
    with pytest.raises(plots.PlotError):
        plots.model_frequencies(curves_tables(skip="fosc_b3_v0"), "tt")


def test_pn_terms_known_answer():
    points = plots.pn_points((CASES / "pn.txt").read_text())
    temps = plots.corner_temps(CASES / "limits.toml")
    assert temps["tt"] == pytest.approx(300.0) and temps["ss_cold"] == pytest.approx(233.15)
    terms = plots.pn_terms(points["tt"], temps["tt"], [1e5, 1e6, 1e7])
    assert terms["tank"][1] == pytest.approx(-127.015, abs=0.005)
    assert terms["fm"][1] == pytest.approx(-133.010, abs=0.005)
    assert terms["total"][1] == pytest.approx(-126.041, abs=0.005)
    # a decade closer: the tank's term (inside f0 / 2Q) and the FM term both rise by 20 dB
    assert terms["tank"][0] - terms["tank"][1] == pytest.approx(20.0, abs=0.01)
    assert terms["fm"][0] - terms["fm"][1] == pytest.approx(20.0, abs=1e-9)


def test_pn_terms_fail_on_figures_that_do_not_give_the_record():
    text = (CASES / "pn.txt").read_text()
    points = plots.pn_points(text.replace("pn_fm_dbc=-133.01", "pn_fm_dbc=-130.01"))
    with pytest.raises(plots.PlotError):
        plots.pn_terms(points["tt"], 300.0, [1e6])
    # the amplitude a factor 2 off: the record's tank term is no longer given
    points = plots.pn_points(text.replace("amp_v=0.6,", "amp_v=1.2,"))
    with pytest.raises(plots.PlotError):
        plots.pn_terms(points["tt"], 300.0, [1e6])


def test_pn_points_fail_on_a_garbled_cut_or_missing_line():
    text = (CASES / "pn.txt").read_text()
    with pytest.raises(plots.PlotError):
        plots.pn_points(text.replace("q_loaded=10", "q_loaded=ten"))
    with pytest.raises(plots.PlotError):
        plots.pn_points(text.replace(", pn_1m_dbc=-126.04", " and 3 more"))
    with pytest.raises(plots.PlotError):
        plots.pn_terms(plots.pn_points(text.replace("kvco_mhz_per_v=100, ", ""))["tt"], 300.0, [1e6])
    with pytest.raises(plots.PlotError):
        plots.pn_points("# no pn line\n")


def test_a_record_whose_run_failed_is_not_drawn(tmp_path):
    failed = tmp_path / "failed.txt"
    failed.write_text((CASES / "record.txt").read_text().replace("exit status: 0", "exit status: 1"))
    with pytest.raises(plots.PlotError):
        plots._record(failed)
    assert plots.record_tables(plots._record(CASES / "record.txt"))["tune"]["tt"]["vtune_v0"] == pytest.approx(0.2)
