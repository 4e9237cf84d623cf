import pytest

from measure.convert import INPUTS, judge
from measure.frames import Conversion
from measure.waves import WaveError


def conversions(levels, gain=1000.0):
    return [Conversion(1e-5 * n, level, 1e-5 * n + 9.6e-6, round(gain * level)) for n, level in enumerate(levels)]


def test_first_conversion_is_left_out():
    levels = [0.9] + [0.02 + 0.12 * n for n in range(INPUTS)]
    used, line = judge(conversions(levels))
    assert [c.vin for c in used] == pytest.approx(levels[1:])
    assert line.slope == pytest.approx(1000.0, rel=1e-3)


def test_too_few_conversions_fail():
    with pytest.raises(WaveError):
        judge(conversions([0.02 + 0.12 * n for n in range(INPUTS)]))


def test_repeated_input_fails():
    levels = [0.02, 0.02] + [0.1 * n + 0.1 for n in range(INPUTS - 2)] + [0.1 * (INPUTS - 2)]
    with pytest.raises(WaveError):
        judge(conversions(levels))
