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
