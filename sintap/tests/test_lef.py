"""Tests of layout/lef.py (a drawn block's LEF abstract) on small GDS files made here."""

import importlib.util
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[2]
_spec = importlib.util.spec_from_file_location("lef", ROOT / "layout" / "lef.py")
lef = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lef)

M1, M2 = 8, 10


def write_block(path, name, labels, extra=()):
    """A block from x -2 to 8 and y -1 to 4: a Metal1 bar and a Metal2 bar, and labels."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((-2, 0), (3, 1), layer=M1))
    cell.add(gdstk.rectangle((2, 0.5), (8, 1.5), layer=M1))      # touches the first bar
    cell.add(gdstk.rectangle((0, 3), (5, 4), layer=M2))
    cell.add(gdstk.rectangle((0, -1), (1, -0.5), layer=1))        # Activ: sets the box, no metal
    for shape in extra:
        cell.add(shape)
    for text, layer, xy in labels:
        cell.add(gdstk.Label(text, xy, layer=layer, texttype=25))
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return str(path)


def test_size_origin_and_port(tmp_path):
    gds = write_block(tmp_path / "b.gds", "blk", [("A", M1, (-1.5, 0.5))])
    text = lef.lef_text("blk", gds)
    assert "SIZE 10.000 BY 5.000 ;" in text
    assert "ORIGIN 2.000 1.000 ;" in text
    pin = text[text.index("PIN A"):text.index("END A")]
    # the port is both touching Metal1 bars merged, in the drawing's own coordinates
    assert "LAYER Metal1" in pin and "8.000" in pin and "-2.000" in pin
    obs = text[text.index("  OBS"):]
    assert "LAYER Metal2" in obs and "LAYER Metal1" not in obs


def test_unlabelled_metal_goes_under_obs(tmp_path):
    gds = write_block(tmp_path / "b.gds", "blk", [("B", M2, (1, 3.5))])
    text = lef.lef_text("blk", gds)
    assert "LAYER Metal1" in text[text.index("  OBS"):]
    assert "PIN B" in text and "USE SIGNAL" in text


def test_supplies_by_name(tmp_path):
    gds = write_block(tmp_path / "b.gds", "blk", [("VSS", M1, (7, 1)), ("VCC", M2, (4, 3.5))])
    text = lef.lef_text("blk", gds)
    assert "USE GROUND" in text[text.index("PIN VSS"):text.index("END VSS")]
    assert "USE POWER" in text[text.index("PIN VCC"):text.index("END VCC")]


def test_label_off_metal_fails(tmp_path):
    gds = write_block(tmp_path / "b.gds", "blk", [("A", M2, (7, 0.7))])
    with pytest.raises(lef.LefError, match="lies on no Metal2"):
        lef.lef_text("blk", gds)


def test_a_block_port_without_label_fails(tmp_path):
    gds = write_block(tmp_path / "b.gds", "buffer", [("CP", M1, (0, 0.5))])
    with pytest.raises(lef.LefError, match="port CN has no label"):
        lef.lef_text("buffer", gds)


def test_missing_cell_and_file_fail(tmp_path):
    gds = write_block(tmp_path / "b.gds", "blk", [])
    with pytest.raises(lef.LefError, match="no cell other"):
        lef.lef_text("other", gds)
    with pytest.raises(OSError):
        lef.lef_text("blk", str(tmp_path / "missing.gds"))
