from pathlib import Path

import pytest

from measure.leakage import analog_figure, leakage_amps, liberty_leakage, powered_cells
from measure.waves import WaveError

CASES = Path(__file__).parent / "cases"


def test_cells_on_the_always_on_supply_only():
    powered = powered_cells((CASES / "leak_netlist.spice").read_text(), "top", "vdd")
    assert powered == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__dfxtp_1": 1}


def test_leakage_sum_in_amps():
    cells, volts = liberty_leakage((CASES / "leak_cells.lib").read_text())
    assert volts == pytest.approx(2.0)
    assert cells["sky130_fd_sc_hd__dfxtp_1"] == pytest.approx(30e-9)
    powered = {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__dfxtp_1": 1}
    assert leakage_amps(powered, cells, volts) == pytest.approx((2 * 4e-9 + 30e-9) / 2.0)


def test_a_cell_absent_from_the_library_fails():
    cells, volts = liberty_leakage((CASES / "leak_cells.lib").read_text())
    with pytest.raises(WaveError):
        leakage_amps({"sky130_fd_sc_hd__nand2_1": 1}, cells, volts)


def test_garbled_inputs_fail():
    with pytest.raises(WaveError):
        liberty_leakage((CASES / "leak_cells.lib").read_text().replace("leakage_power_unit", "unit"))
    text = (CASES / "leak_netlist.spice").read_text()
    with pytest.raises(WaveError):
        powered_cells(text.replace("Xpass a y3 vdd vss blk", "Xpass a y3 vdd blk"), "top", "vdd")
    with pytest.raises(WaveError):
        powered_cells(text, "top", "vddx")
    with pytest.raises(WaveError):
        analog_figure("analog_na = 12\nanalog_na = 13\n")
    assert analog_figure("x = 1\n  analog_na = 12.5\n") == pytest.approx(12.5)
