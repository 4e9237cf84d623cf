import json
from pathlib import Path

import pytest

from to_xspice import event_top, evaluate, liberty_cells, table, to_xspice

CASES = Path(__file__).parent / "cases"
KIT = {
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfxtp_1": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
    "sky130_fd_sc_hd__buf_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
}
USED = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__conb_1"]


def liberty():
    return liberty_cells((CASES / "evt_cells.lib").read_text(), USED)


def view():
    design = json.loads((CASES / "ctrl_small.json").read_text())
    return to_xspice(design, KIT, liberty(), ["clk", "a", "y"]).splitlines()


def test_tables_put_the_first_input_lowest():
    assert table("!(A | !B_N)", ["A", "B_N"]) == "0010"
    assert table("(A0&!S) | (A1&S)", ["A0", "A1", "S"]) == "01010011"
    assert table("A B", ["A", "B"]) == "0001"
    assert table("A ^ B", ["A", "B"]) == "0110"


def test_a_function_naming_no_input_fails():
    with pytest.raises(ValueError):
        evaluate("A & C", {"A": 1, "B": 0})


def test_a_latch_is_refused():
    with pytest.raises(ValueError):
        liberty_cells((CASES / "evt_cells.lib").read_text(), ["sky130_fd_sc_hd__dlxtp_1"])


def test_cells_run_event_driven():
    lines = view()
    assert ".model lut_inv_1_y d_lut (table_values=\"10\" rise_delay=1e-10 fall_delay=1e-10 input_load=0)" in lines
    assert "a0y [e_a] e_na lut_inv_1_y" in lines
    assert "a1 e_na e_clk null null e_y0 null flop" in lines
    assert "a2hi e_y1 tie_high" in lines
    assert "abin [clk a] [e_clk e_a] bridge_in" in lines


def test_outputs_are_driven_by_kit_cells():
    lines = view()
    # a flip-flop's output through a bridge and a buffer of its drive
    assert "Xo_y0 a_y0 vss vss vdd vdd y0 sky130_fd_sc_hd__buf_1" in lines
    assert "about [e_y0] [a_y0] bridge_out" in lines
    # a combinational driver kept as it is, its unused output left open
    assert "Xo_y1 vss vss vdd vdd y1 Xo_y1_lo sky130_fd_sc_hd__conb_1" in lines


def test_input_loads_are_the_liberty_pin_capacitance():
    lines = view()
    assert "Cl_a a vss 2e-15" in lines
    assert "Cl_clk clk vss 1.7e-15" in lines


def test_top_view_changes_the_control_alone():
    top = ".subckt sar10 vdd vss\nXc a b sar10_comp\nXctl a b vdd_sw vss sar10_ctrl\n.ends sar10\n"
    assert event_top(top) == ".subckt sar10_evt vdd vss\nXc a b sar10_comp\nXctl a b vdd_sw vss sar10_ctrl_evt\n.ends sar10_evt\n"
    with pytest.raises(ValueError):
        event_top(top.replace("Xc a b sar10_comp", "Xd a b sar10_ctrl"))
