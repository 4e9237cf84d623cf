import shutil
from pathlib import Path

import pytest

from measure.stress import devices, main, parse, read_record, stress
from measure.waves import WaveError

CASES = Path(__file__).parent / "cases"
BLOCK = ["--cell", "blk", "--path", "xdut.xb", "--record", "record.dat"]


def folder_with(tmp_path, record, cells=None):
    shutil.copy(CASES / "stress_run.sp", tmp_path / "run.sp")
    (tmp_path / "cells.spice").write_text(cells or (CASES / "stress_cells.spice").read_text())
    (tmp_path / "record.dat").write_text(record)
    return ["--folder", str(tmp_path), *BLOCK]


def netlist():
    return parse((CASES / "stress_cells.spice").read_text() + (CASES / "stress_run.sp").read_text())


def test_terminals_map_to_ports_and_inner_nodes():
    found = {device.name: device.nodes for device in devices(*netlist(), "blk", "xdut.xb")}
    assert found["xm1"] == {"d": "out", "g": "in", "s": None, "b": None}
    assert found["xm2"] == {"d": "out", "g": "in", "s": "xdut.vdd_sw", "b": "xdut.vdd_sw"}
    assert found["xlow.xm3"] == {"d": "xdut.xb.mid", "g": "in", "s": None, "b": None}


def test_known_peaks_of_both_signs():
    record = read_record(CASES / "stress_record.dat")
    table = {device.name: peaks for device, peaks in stress(record, devices(*netlist(), "blk", "xdut.xb"))}
    assert table["xm1"]["gd"] == pytest.approx((2.3, 1))           # in 1.9, out -0.4
    assert table["xm2"]["gs"] == pytest.approx((2.1, 3))           # in -0.3, vdd_sw 1.8
    assert table["xm2"]["ds"] == pytest.approx((2.2, 1))
    assert table["xlow.xm3"]["ds"] == pytest.approx((2.5, 2))


def test_figure_is_the_worst_pair(tmp_path, capsys):
    assert main(folder_with(tmp_path, (CASES / "stress_record.dat").read_text())) == 0
    out = capsys.readouterr().out
    assert "stress_v = 2.5000" in out.splitlines()
    assert "worst device xlow.xm3, drain-source" in out
    assert sum(" = " in line for line in out.splitlines()) == 1


def test_missing_node_fails(tmp_path, capsys):
    text = "\n".join(line.rsplit(None, 1)[0] for line in (CASES / "stress_record.dat").read_text().splitlines())
    assert main(folder_with(tmp_path, text + "\n")) == 1
    assert "lacks v(xdut.xb.mid)" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    (CASES / "stress_garbled.dat").read_text(),
    "",
    " time v(in)\n 0 0.1\n",
    " time v(in) v(out) v(xdut.vdd_sw) v(xdut.xb.mid)\n 0 0 1.8 1.8 0\n 1e-9 1.9 -0.4 1.8\n",
    " time v(in) v(out) v(xdut.vdd_sw) v(xdut.xb.mid)\n 0 0 1.8 1.8 0\n 1e-9 nan -0.4 1.8 0\n",
    " time v(in) v(out) v(xdut.vdd_sw) v(xdut.xb.mid)\n 1e-9 0 1.8 1.8 0\n 0 1.9 -0.4 1.8 0\n",
])
def test_garbled_record_fails(tmp_path, capsys, text):
    assert main(folder_with(tmp_path, text)) == 1
    assert capsys.readouterr().err.startswith("stress: ")


def test_unread_device_line_fails(tmp_path):
    cells = (CASES / "stress_cells.spice").read_text().replace(
        "XM1 out in vss vss sky130_fd_pr__nfet_01v8", "XM1 out in vss sky130_fd_pr__nfet_01v8")
    assert main(folder_with(tmp_path, (CASES / "stress_record.dat").read_text(), cells)) == 1
    with pytest.raises(WaveError):
        parse(cells)


def test_wrong_block_or_path_fails():
    with pytest.raises(WaveError):
        devices(*netlist(), "blk", "xdut.xc")
    with pytest.raises(WaveError):
        devices(*netlist(), "low", "xdut.xb")
