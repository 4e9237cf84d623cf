import json
from pathlib import Path

import pytest

from to_spice import declared_ports, to_spice

CASES = Path(__file__).parent / "cases"
KIT = {
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfxtp_1": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
}


def design():
    return json.loads((CASES / "ctrl_small.json").read_text())


def test_ports_in_declared_order_highest_bit_first():
    order = declared_ports(CASES / "ctrl_small.sv")
    assert order == ["clk", "a", "y"]
    text = to_spice(design(), "sar10_ctrl", KIT, order)
    assert text.splitlines()[0] == ".subckt sar10_ctrl clk a y1 y0 vdd vss"


def test_cells_take_the_kit_port_order_and_supplies():
    lines = to_spice(design(), "sar10_ctrl", KIT, ["clk", "a", "y"]).splitlines()
    assert "a vss vss vdd vdd na sky130_fd_sc_hd__inv_1" in "\n".join(lines)
    assert "clk na vss vss vdd vdd y0 sky130_fd_sc_hd__dfxtp_1" in "\n".join(lines)
    tie = [line for line in lines if "conb_1" in line][0].split()
    assert tie[1:6] == ["vss", "vss", "vdd", "vdd", "y1"]
    assert tie[6].endswith("_lo")


def test_a_constant_input_fails():
    broken = design()
    broken["modules"]["sar10_ctrl"]["cells"]["$abc$1"]["connections"]["A"] = ["0"]
    with pytest.raises(ValueError):
        to_spice(broken, "sar10_ctrl", KIT, ["clk", "a", "y"])


def test_an_unknown_cell_or_port_list_fails():
    with pytest.raises(ValueError):
        to_spice(design(), "sar10_ctrl", {k: v for k, v in KIT.items() if "inv" not in k}, ["clk", "a", "y"])
    with pytest.raises(ValueError):
        to_spice(design(), "sar10_ctrl", KIT, ["clk", "y"])
