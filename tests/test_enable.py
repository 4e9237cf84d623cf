import pytest

from measure.enable import first_error
from measure.frames import Conversion
from measure.waves import WaveError


def conversions(codes, start=33e-6):
    return [Conversion(start + 1e-5 * n, 0.98, start + 1e-5 * n + 9.6e-6, code) for n, code in enumerate(codes)]


def test_first_code_against_the_last():
    first, error = first_error(conversions([955, 958, 958]), 30.5e-6)
    assert first.code == 955
    assert error == -3
    _, error = first_error(conversions([961, 958, 957]), 30.5e-6)
    assert error == 4


def test_a_conversion_before_en_fails():
    with pytest.raises(WaveError):
        first_error(conversions([958, 958, 958], start=25e-6), 30.5e-6)


def test_no_steady_state_fails():
    with pytest.raises(WaveError):
        first_error(conversions([958, 950, 958]), 30.5e-6)
    with pytest.raises(WaveError):
        first_error(conversions([958, 958]), 30.5e-6)
