"""Tests of sintap.gates on a hand-written gate netlist, cells and SPEF (tests/cases/gates)."""

import re
from pathlib import Path

import pytest

from sintap import gates

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "gates"


def read(name):
    return (CASES / name).read_text()


def build(verilog=None, cells=None, spef=None):
    return gates.build(verilog or read("small.v"), cells or read("cells.spice"),
                       read("small_spef.txt") if spef is None else spef)


def lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and not line.startswith("*")}


def test_pins_in_the_cells_order_with_wrapper_ports_and_supplies():
    text, info = build()
    x = lines(text)
    assert x[".subckt"] == ["sar_gates", "CLK", "EN", "DEC", "C4", "C3", "C2", "C1", "C0", "DONE", "FAIL", "VDDL", "VSS"]
    # flop written .RESET_B .D .Q .CLK in the netlist, Q CLK D RESET_B VDD VSS in the cell
    assert x["xcnt_0___DFF_PN0_"] == ["n_cnt_0_", "CLK", "DEC", "n_net", "VDDL", "VSS", "sg13g2_dfrbpq_1"]
    assert x["x_1_"] == ["C0", "n_cnt_0_", "VDDL", "VSS", "sg13g2_inv_1"]
    assert x["x_5_"] == ["C4", "EN", "VDDL", "VSS", "sg13g2_inv_1"]
    assert x["x_6_"][0] == "DONE" and x["x_7_"][0] == "FAIL"
    # the tie cell kept, the fill cell (no devices) skipped
    assert x["x_8_"] == ["n_net", "VDDL", "VSS", "sg13g2_tiehi"]
    assert not any("fill" in line for line in text.splitlines() if not line.startswith("*"))
    assert info["cells"] == 9 and info["skipped"] == 1
    assert info["transistors"] == 3 + 7 * 2 + 1


def test_routed_capacitance_in_farad_from_pf():
    text, info = build()
    caps = {m.group(1): float(m.group(2)) for m in re.finditer(r"^xc_\S+ (\S+) VSS cparasitic c=(\S+)$", text, re.M)}
    assert caps == pytest.approx({"n_cnt_0_": 1.25e-15, "n_net": 0.5e-15, "C0": 2.0e-15})
    assert info["wire_c_f"] == pytest.approx(3.75e-15)
    assert "routed wire capacitance from the flow's extraction" in text


def test_capacitance_unit_ff():
    spef = read("small_spef.txt").replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    _, info = build(spef=spef)
    assert info["wire_c_f"] == pytest.approx(3.75e-18)


def test_without_spef_no_capacitors():
    text, info = gates.build(read("small.v"), read("cells.spice"), None)
    assert "cparasitic" not in text and info["wire_c_f"] == 0


@pytest.mark.parametrize("change, says", [
    (("sg13g2_tiehi _8_", "sg13g2_tiehx _8_"), "not in the kit"),
    ((".A(en));\n sg13g2_inv_1 _6_", ".B(en));\n sg13g2_inv_1 _6_"), "not pins of"),
    (("output fail;", "output fail;\n assign fail = en;"), "assign"),
    ((".D(dec)", ".D(1'b0)"), "constant"),
    (("(.Y(fail), .A(en));", "(.Y(net), .A(en));"), "connected to no cell"),
    (("clk,\n", "clk, clk2,\n"), "port list"),
])
def test_garbled_netlist_fails(change, says):
    verilog = read("small.v").replace(*change)
    assert verilog != read("small.v")
    with pytest.raises(gates.GatesError, match=says):
        build(verilog=verilog)


@pytest.mark.parametrize("change, says", [
    (("*4 clk", "*4 clk_other"), "not a net of the gate netlist"),
    (("*D_NET *1 0.00125", "*D_NET *1 0.0O125"), "not a number"),
    (("*C_UNIT 1 PF\n", ""), "C_UNIT"),
    (("*D_NET *2 0.0005", "*D_NET *9 0.0005"), "not in the name map"),
])
def test_garbled_spef_fails(change, says):
    spef = read("small_spef.txt").replace(*change)
    assert spef != read("small_spef.txt")
    with pytest.raises(gates.GatesError, match=says):
        build(spef=spef)


def test_missing_input_fails(tmp_path):
    out = tmp_path / "g.sp"
    assert gates.main([str(CASES / "nothere.v"), str(CASES / "cells.spice"), "--out", str(out)]) == 1
    assert not out.exists()
    assert gates.main([str(CASES / "small.v"), str(CASES / "cells.spice"), "--spef", str(CASES / "small_spef.txt"),
                       "--out", str(out)]) == 0
    assert out.read_text().startswith("* sar_gates:")
