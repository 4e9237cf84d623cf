import numpy as np
import pytest

from measure.waves import WaveError, at, crossings, load


def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, value, 0.5) == pytest.approx([0.25])
    assert crossings(time, value, 0.5, falling=True) == pytest.approx([2.75])


def test_value_outside_record_fails():
    with pytest.raises(WaveError):
        at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_load_reads_header_and_columns(tmp_path):
    path = tmp_path / "ok.dat"
    path.write_text(" time vin zero\n 0 0.1 1.8\n 1e-9 0.2 1.8\n 2e-9 0.3 0\n")
    waves = load(path, needed=["vin", "zero"])
    assert waves["vin"] == pytest.approx([0.1, 0.2, 0.3])
    assert waves["time"][-1] == pytest.approx(2e-9)


@pytest.mark.parametrize("text", [
    "",
    " time vin\n 0 0.1\n",
    " time vin\n 0 0.1\n 1e-9 x\n 2e-9 0.3\n",
    " time vin\n 0 0.1\n 1e-9\n 2e-9 0.3\n",
    " time vin\n 0 0.1\n 0 0.2\n 1e-9 0.3\n",
    " time vin\n 0 0.1\n 1e-9 nan\n 2e-9 0.3\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(WaveError):
        load(path)


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(WaveError):
        load(tmp_path / "absent.dat")
    path = tmp_path / "short.dat"
    path.write_text(" time vin\n 0 0.1\n 1e-9 0.2\n 2e-9 0.3\n")
    with pytest.raises(WaveError):
        load(path, needed=["eoc"])
