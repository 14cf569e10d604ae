"""Tests of layout/merge.py (parallel MOS devices merged with m) on hand-typed netlists."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "merge"
_spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(merge)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return dict(w.split("=", 1) for w in words[6:])


def test_parallel_fingers_become_one_device_with_their_mean_areas():
    text, counts = merge.merge((CASES / "parallel.spice").read_text())
    assert counts == {"mos_in": 6, "mos_out": 3, "dropped": 1}
    mos = [d for d in devices(text) if d[5] == "sg13_lv_nmos"]
    wide = [d for d in mos if params(d)["w"] == "10u" and d[1] != d[3]]
    assert len(wide) == 1
    d = wide[0]
    assert d[1:5] == ["TAIL", "G", "VSS", "VSS"]
    p = params(d)
    assert p["m"] == "3"
    # TAIL-side (drain) areas 1p, 1p (swapped finger), 3p; VSS-side 2p, 2p, 4p
    assert float(p["ad"]) == pytest.approx(5e-12 / 3)
    assert float(p["as"]) == pytest.approx(8e-12 / 3)
    assert float(p["pd"]) == pytest.approx(14e-6 / 3)
    assert float(p["ps"]) == pytest.approx(26e-6 / 3)


def test_other_widths_gate_dummies_and_passives_are_kept():
    text, _ = merge.merge((CASES / "parallel.spice").read_text())
    mos = [d for d in devices(text) if d[5] == "sg13_lv_nmos"]
    assert any(params(d)["w"] == "5u" and params(d)["m"] == "1" for d in mos)
    assert any(d[1:5] == ["VSS", "G", "VSS", "VSS"] for d in mos)
    assert "X6 TAIL VSS rppd l=7.4u w=2u" in text
    assert "C0 TAIL VSS 1.5f" in text and "C1 G VSS 0.25f" in text


def test_a_continued_instance_and_a_missing_subckt_fail(tmp_path):
    with pytest.raises(merge.MergeError):
        merge.merge((CASES / "continued.spice").read_text())
    with pytest.raises(merge.MergeError):
        merge.merge("X0 A B C D sg13_lv_nmos w=1u l=1u\n")
    assert merge.main(["merge", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
