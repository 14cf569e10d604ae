"""Tests of layout/irdrop.py (the tail DAC's IR-drop ladder) on hand-solvable networks and small LEF files."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
_spec = importlib.util.spec_from_file_location("irdrop", ROOT / "layout" / "irdrop.py")
irdrop = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(irdrop)

LAYERS = {"Metal2": "RESISTANCE RPERSQ 0.103 ;", "Via2": "RESISTANCE 20 ;", "Metal3": "RESISTANCE RPERSQ 0.103 ;",
          "Via1": "RESISTANCE 20 ;", "Metal4": "RESISTANCE RPERSQ 0.103 ;", "Via3": "#RESISTANCE 0.68 ;\n  RESISTANCE 20 ;",
          "Metal5": "RESISTANCE RPERSQ 0.103 ;", "Via4": "RESISTANCE 20 ;"}


def write_lef(path, layers):
    text = ""
    for name, body in layers.items():
        kind = "CUT" if name.startswith("Via") else "ROUTING"
        text += f"LAYER {name}\n  TYPE {kind} ;\n  {body}\nEND {name}\n\n"
    # a via definition names layers too, and its RESISTANCE is not a layer's
    text += "VIA Via1_XX DEFAULT\n  RESISTANCE 99 ;\n  LAYER Metal1 ;\n    RECT -0.1 -0.1 0.1 0.1 ;\nEND Via1_XX\n"
    path.write_text(text)
    return path


def test_a_two_step_ladder_solves_as_by_hand():
    # pin (node 0) -1 ohm- a -2 ohm- b, 1 mA out at a and at b: a carries 2 mA up, b 1 mA
    volts = irdrop.solve(3, [(0, 1, 1.0), (1, 2, 2.0)], {1: 1.0, 2: 1.0}, [0])
    assert volts == pytest.approx([0.0, 2.0, 4.0])


def test_a_bus_fed_at_both_ends_rises_most_in_its_middle():
    # two pins (0 and 4) and three equal sinks between them on 1 ohm segments
    volts = irdrop.solve(5, [(0, 1, 1.0), (1, 2, 1.0), (2, 3, 1.0), (3, 4, 1.0)], {1: 1.0, 2: 1.0, 3: 1.0}, [0, 4])
    assert volts == pytest.approx([0.0, 1.5, 2.0, 1.5, 0.0])


def test_the_lef_values_are_read_from_the_layer_sections(tmp_path):
    ohms = irdrop.read_resistances(write_lef(tmp_path / "tech.lef", LAYERS))
    assert ohms["Metal2"] == pytest.approx(0.103)
    assert ohms["Via1"] == pytest.approx(20.0)
    assert ohms["Via3"] == pytest.approx(20.0)


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(irdrop.IrDropError, match="no such technology LEF"):
        irdrop.read_resistances(tmp_path / "none.lef")


def test_a_garbled_sheet_resistance_fails(tmp_path):
    layers = dict(LAYERS, Metal3="RESISTANCE RPERSQ 0,103 ;")
    with pytest.raises(irdrop.IrDropError, match="'0,103' is not a number"):
        irdrop.read_resistances(write_lef(tmp_path / "tech.lef", layers))


def test_a_missing_via_resistance_fails(tmp_path):
    layers = dict(LAYERS, Via2="DCCURRENTDENSITY AVERAGE 0.4 ;")
    with pytest.raises(irdrop.IrDropError, match="no RESISTANCE for Via2"):
        irdrop.read_resistances(write_lef(tmp_path / "tech.lef", layers))
