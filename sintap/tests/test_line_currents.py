"""Tests of layout/currents.py (the drawn lines against the kit's DC limits) on small GDS files
made here, on hand-written inputs (tests/cases/currents), and on the project's own drawing."""

import importlib.util
import os
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "currents"
_spec = importlib.util.spec_from_file_location("currents", ROOT / "layout" / "currents.py")
currents = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(currents)
Line, Cuts = currents.Line, currents.Cuts

M1, V1, M2, M3 = (8, 0), (19, 0), (10, 0), (30, 0)
TECH = currents.read_tech(str(CASES / "tech.lef"))
FIGURES = currents.read_currents(str(CASES / "record.txt"))


def shapes(*rectangles):
    """{(layer, datatype): [polygons]} from (layer, x0, y0, x1, y1) tuples."""
    out = {}
    for layer, x0, y0, x1, y1 in rectangles:
        out.setdefault(layer, []).append(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return out


def one(drawing, line):
    return currents.judge("test", drawing, [line], FIGURES, TECH)[0]


# ---- known answers ----------------------------------------------------------------------------------
def test_width_of_a_bar_along_x_and_its_density():
    bar = shapes((M2, 0, 0, 20, 1.3))
    row = one(bar, Line("bar", "Metal2", (0, -1, 20, 2), "x", "i_tail_ma / 4"))
    assert row["size"] == "1.30 um"
    assert row["current"] == pytest.approx(2.0)
    assert row["density"] == pytest.approx(2.0 / 1.3)
    assert row["limit"] == pytest.approx(2.0) and row["ok"]


def test_a_bar_too_narrow_for_its_current_fails():
    row = one(shapes((M2, 0, 0, 20, 1.0)), Line("bar", "Metal2", (0, -1, 20, 2), "x", "i_buf_vcc_ma"))
    assert row["density"] == pytest.approx(2.5) and not row["ok"]


def test_the_narrowest_cross_section_is_the_width():
    necked = shapes((M2, 0, 0, 8, 3), (M2, 8, 1, 12, 1.6), (M2, 12, 0, 20, 3))
    assert one(necked, Line("neck", "Metal2", (0, -1, 20, 4), "x", "i_cp_ma"))["size"] == "0.60 um"
    # the same drawing turned a quarter: along y
    turned = shapes((M2, 0, 0, 3, 8), (M2, 1, 8, 1.6, 12), (M2, 0, 12, 3, 20))
    assert one(turned, Line("neck", "Metal2", (-1, 0, 4, 20), "y", "i_cp_ma"))["size"] == "0.60 um"


def test_the_box_past_the_metal_along_the_current_reads_a_gap_and_across_it_the_length():
    bar = shapes((M2, 0, 0, 20, 1.0))
    assert one(bar, Line("bar", "Metal2", (0, -1, 20, 2), "y", "i_cp_ma"))["size"] == "0.00 um"
    assert one(bar, Line("bar", "Metal2", (0, 0, 20, 1), "y", "i_cp_ma"))["size"] == "20.00 um"


def test_stacked_layers_add_their_widths_and_limits():
    drawing = shapes((M2, 0, 0, 20, 1.0), (M3, 0, 0, 20, 1.2), (M1, 0, 0, 20, 1.0))
    row = one(drawing, Line("strap", "Metal2+Metal3", (0, -1, 20, 2), "x", "i_buf_vcc_ma"))
    assert row["size"] == "2.20 um" and row["ok"]
    # Metal1 at 1 mA/um and Metal2 at 2: 1.0 + 2.0 = 3 mA, so 4 mA is over and 2.5 within
    assert not one(drawing, Line("mixed", "Metal1+Metal2", (0, -1, 20, 2), "x", "i_cp_ma"))["ok"]
    assert one(drawing, Line("mixed", "Metal1+Metal2", (0, -1, 20, 2), "x", "i_buf_vcc_ma"))["ok"]


def test_metal_of_another_layer_or_outside_the_box_does_not_count():
    drawing = shapes((M2, 0, 0, 20, 1.0), (M3, 0, 0, 20, 5.0), (M2, 0, 3, 20, 9))
    assert one(drawing, Line("bar", "Metal2", (0, -1, 20, 2), "x", "i_cp_ma"))["size"] == "1.00 um"


def test_a_gap_in_the_line_is_zero_width():
    drawing = shapes((M2, 0, 0, 9, 2), (M2, 11, 0, 20, 2))
    row = one(drawing, Line("broken", "Metal2", (0, -1, 20, 3), "x", "i_cp_ma"))
    assert row["size"] == "0.00 um" and not row["ok"]


def test_cuts_counted_once_each_and_judged_per_cut():
    cuts = [(V1, 0.5 * i, 0, 0.5 * i + 0.19, 0.19) for i in range(10)]
    drawing = shapes(*cuts, *cuts[:3], (V1, 30, 0, 30.19, 0.19))      # three drawn twice, one outside
    row = one(drawing, Cuts("vias", "Via1", (-0.1, -0.1, 6, 0.3), "i_cp_ma"))
    assert row["size"] == "10 cuts" and row["density"] == pytest.approx(0.4) and row["ok"]
    row = one(drawing, Cuts("vias", "Via1", (-0.1, -0.1, 6, 0.3), "i_tail_ma / 2 + 0.4"))
    assert row["density"] == pytest.approx(0.44) and not row["ok"]
    assert not one(drawing, Cuts("none", "Via1", (10, 10, 11, 11), "i_cp_ma"))["ok"]


def test_current_expressions():
    assert currents.current("i_tail_ma * 2**4 / 31", FIGURES) == pytest.approx(8.0 * 16 / 31)
    assert currents.current("-(i_cp_ma - i_tail_ma)", FIGURES) == pytest.approx(4.0)
    for bad in ("i_nothing_ma", "__import__('os')", "i_cp_ma +", "max(i_cp_ma, 1)"):
        with pytest.raises(currents.CurrentsError):
            currents.current(bad, FIGURES)


# ---- missing and garbled inputs --------------------------------------------------------------------
def test_the_record_is_read_at_its_corner():
    assert currents.read_currents(str(CASES / "record.txt"), "tt")["i_tail_ma"] == 6.0
    assert FIGURES["i_tail_ma"] == 8.0
    with pytest.raises(currents.CurrentsError, match="no line"):
        currents.read_currents(str(CASES / "record.txt"), "ss_cold")
    with pytest.raises(currents.CurrentsError, match="no currents record"):
        currents.read_currents(str(CASES / "missing.txt"))


def test_a_garbled_record_fails(tmp_path):
    for text in ("currents ff_hot: i_tail_ma=8.0, i_cp_ma=four\n",
                 "currents ff_hot: i_tail_ma=8.0 and 3 more\n"):
        path = tmp_path / "record.txt"
        path.write_text(text)
        with pytest.raises(currents.CurrentsError, match="unread figure"):
            currents.read_currents(str(path))


def test_a_missing_or_garbled_lef_fails(tmp_path):
    with pytest.raises(currents.CurrentsError, match="no such"):
        currents.read_tech(str(tmp_path / "none.lef"))
    garbled = tmp_path / "garbled.lef"
    garbled.write_text((CASES / "tech.lef").read_text().replace("AVERAGE 2 ;", "AVERAGE two ;"))
    with pytest.raises(currents.CurrentsError, match="not a number"):
        currents.read_tech(str(garbled))
    without = tmp_path / "without.lef"
    without.write_text("LAYER Metal2\n  TYPE ROUTING ;\nEND Metal2\n")
    with pytest.raises(currents.CurrentsError, match="no DC limit"):
        currents.judge("test", shapes((M2, 0, 0, 20, 2)), [Line("bar", "Metal2", (0, -1, 20, 3), "x", "i_cp_ma")],
                       FIGURES, currents.read_tech(str(without)))


def test_a_bad_line_declaration_fails():
    bar = shapes((M2, 0, 0, 20, 1.3))
    for line in (Line("bar", "Metal9", (0, -1, 20, 2), "x", "i_cp_ma"),
                 Line("bar", "Metal2", (20, -1, 0, 2), "x", "i_cp_ma"),
                 Line("bar", "Metal2", (0, -1, 20, 2), "z", "i_cp_ma")):
        with pytest.raises(currents.CurrentsError):
            one(bar, line)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(currents.CurrentsError, match="no layout"):
        currents.read_layout(str(tmp_path / "core.gds"))


def test_the_layout_is_flattened_with_its_references(tmp_path):
    child = gdstk.Cell("side")
    child.add(gdstk.rectangle((-5, 0), (-1, 1.5), layer=10))
    top = gdstk.Cell("block")
    top.add(gdstk.Reference(child), gdstk.Reference(child, rotation=3.141592653589793, x_reflection=True))
    library = gdstk.Library("block", unit=1e-6, precision=1e-9)
    library.add(top, child)
    library.write_gds(str(tmp_path / "block.gds"))
    drawing = currents.read_layout(str(tmp_path / "block.gds"), "block")
    row = one(drawing, Line("mirror", "Metal2", (1, -1, 5, 3), "x", "i_cp_ma"))
    assert row["size"] == "1.50 um"


# ---- the project's drawing -------------------------------------------------------------------------
def drawn():
    gds = ROOT / "build" / "gds"
    missing = [b for b in currents.BLOCKS if not (gds / f"{b}.gds").is_file()]
    if missing:
        pytest.fail(f"no layout of {', '.join(missing)} in build/gds: make layout first")
    return currents.rows_for(currents.BLOCKS, str(gds), currents.RECORD)


def test_every_listed_line_is_within_its_limit():
    over = [f"{r['block']} {r['line']}: {r['density']:.2f} {r['unit']} against {r['limit']:.2f}"
            for r in drawn() if not r["ok"]]
    assert not over, "over the kit's DC limit: " + "; ".join(over)


def test_the_datasheet_table_is_the_drawing_s():
    document = (ROOT / "doc" / "datasheet.md").read_text()
    assert document.count(currents.BEGIN) == 1 and document.count(currents.END) == 1
    committed = document.split(currents.BEGIN)[1].split(currents.END)[0].strip()
    assert committed == currents.table(drawn()), "doc/datasheet.md's line table is stale: python3 layout/currents.py table --datasheet doc/datasheet.md"
