import pytest

from measure.frames import Conversion
from measure.wake import first_valid
from measure.waves import WaveError


def conversions(codes, start=4e-6):
    return [Conversion(start + 1e-5 * n, 0.95, start + 1e-5 * n + 9.6e-6, code) for n, code in enumerate(codes)]


def test_first_code_within_one_lsb():
    delay, conversion = first_valid(conversions([700, 905, 927, 928, 928]), 0.5e-6)
    assert delay == pytest.approx(24e-6 - 0.5e-6)
    assert conversion.code == 927


def test_a_later_miss_moves_the_answer():
    delay, _ = first_valid(conversions([928, 905, 928, 928]), 0.5e-6)
    assert delay == pytest.approx(24e-6 - 0.5e-6)
    delay, _ = first_valid(conversions([905, 928, 928, 928]), 0.5e-6)
    assert delay == pytest.approx(14e-6 - 0.5e-6)


def test_no_steady_state_fails():
    with pytest.raises(WaveError):
        first_valid(conversions([900, 910, 920]), 0.5e-6)
    with pytest.raises(WaveError):
        first_valid(conversions([928, 928]), 0.5e-6)
