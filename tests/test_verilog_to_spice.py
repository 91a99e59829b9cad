# ==============================================================================
# test_verilog_to_spice.py - gate netlist to SPICE subcircuit
# ==============================================================================

from pathlib import Path

import pytest

import verilog_to_spice

CASES = Path(__file__).resolve().parent / "cases"


def converted(tmp_path, text):
    netlist = tmp_path / "logic.v"
    netlist.write_text(text)
    out = tmp_path / "logic.spice"
    verilog_to_spice.convert(netlist, CASES / "cells.spice", out)
    return out.read_text().splitlines()


def test_ports_pins_and_supplies(tmp_path):
    lines = converted(tmp_path, (CASES / "two_cells.v").read_text())
    assert lines[1] == ".subckt pair_logic A1 A0 Y Q VDD VSS"
    assert "X_2_ _1_ A0 A1 VDD VSS sg13g2_nand2_1" in lines
    assert "X_3_ Y _1_ VDD VSS sg13g2_inv_1" in lines
    assert "X_4_ Q VDD VSS sg13g2_tielo" in lines
    assert lines[-1] == ".ends pair_logic"


def test_ascending_bus_keeps_its_order(tmp_path):
    text = (CASES / "two_cells.v").read_text().replace("input [1:0] A;", "input [0:1] A;")
    assert converted(tmp_path, text)[1] == ".subckt pair_logic A0 A1 Y Q VDD VSS"


@pytest.mark.parametrize("change", [
    ("wire _1_;", "wire _1_;\n  assign Q = Y;"),
    (".B(A[1])", ".B(1'b0)"),
    (".B(A[1]), ", ""),
    ("sg13g2_inv_1 _3_", "sg13g2_nokit_1 _3_"),
])
def test_garbled_netlists_fail(tmp_path, change):
    text = (CASES / "two_cells.v").read_text().replace(*change)
    with pytest.raises(SystemExit):
        converted(tmp_path, text)
