# ==============================================================================
# test_logic_path.py - the CLK to RSTL path cut from a made-up logic netlist
# ==============================================================================

from pathlib import Path

import pytest

import logic_path

CASES = Path(__file__).resolve().parent / "cases"
PINS = {
    "sg13g2_dlygate4sd3_1": ["X", "A", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"],
}


def cut():
    name, ports, cells = logic_path.read_subckt(CASES / "logic_path.spice")
    return name, ports, cells, logic_path.cut_path(cells, PINS, "CLK", "RSTL")


def test_path_holds_the_delay_cells_from_clk_to_rstl():
    _, _, _, (path, loads, nets) = cut()
    assert path == {"X_1_", "X_2_"}
    assert nets == {"CLK", "n1", "RSTL"}


def test_every_gate_on_the_path_is_a_load():
    _, _, _, (path, loads, _) = cut()
    # X_3_ loads RSTL, X_4_ and X_5_ load CLK, X_6_ only loads a load's output
    assert loads == {"X_3_", "X_4_", "X_5_"}


def test_undriven_load_inputs_are_tied_to_vss():
    name, _, cells, (path, loads, nets) = cut()
    text = logic_path.write_path(name, cells, PINS, path, loads, nets, "CLK", "RSTL")
    lines = text.splitlines()
    assert lines[1] == ".subckt sar_logic_path CLK RSTL VDD VSS"
    assert "X_4_ Q CLK VSS VSS VDD VSS sg13g2_dfrbpq_1" in lines
    assert "X_5_ nclk CLK VDD VSS sg13g2_inv_1" in lines
    assert not any(line.startswith(("X_6_", "X_7_")) for line in lines)
    assert lines[-1] == ".ends sar_logic_path"


def test_no_path_fails():
    _, _, cells, _ = cut()
    with pytest.raises(ValueError):
        logic_path.cut_path(cells, PINS, "D", "RSTL")


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        logic_path.split_pins("sg13g2_nokit_1", ["a", "b"], PINS)


def test_pin_count_must_agree():
    with pytest.raises(ValueError):
        logic_path.split_pins("sg13g2_inv_1", ["Y", "A", "VDD"], PINS)


def write_cells(folder):
    cells = folder / "cells.spice"
    cells.write_text("".join(f".subckt {cell} {' '.join(pins)}\n.ends {cell}\n" for cell, pins in PINS.items()))
    return cells


def test_command_writes_the_subcircuit(tmp_path):
    out = tmp_path / "path.spice"
    logic_path.main(["logic_path.py", str(CASES / "logic_path.spice"), str(write_cells(tmp_path)), "CLK", "RSTL", str(out)])
    text = out.read_text()
    assert ".subckt sar_logic_path CLK RSTL VDD VSS" in text
    assert text.count("sg13g2_dlygate4sd3_1") == 3


def test_command_refuses_a_port_that_is_not_there(tmp_path):
    with pytest.raises(ValueError):
        logic_path.main(["logic_path.py", str(CASES / "logic_path.spice"), str(write_cells(tmp_path)), "CLK", "NOPORT",
                         str(tmp_path / "x.spice")])
