import pytest

from measure import frames
from measure.waves import WaveError
from records import VDD, record


def test_codes_and_inputs_are_read():
    found = frames.conversions(record([(4e-6, 0.25, 256), (14e-6, 0.75, 767)]), VDD)
    assert [c.code for c in found] == [256, 767]
    assert [c.vin for c in found] == pytest.approx([0.25, 0.75])
    assert found[1].sampled == pytest.approx(14e-6, abs=1e-8)


def test_bit_order_is_msb_first():
    found = frames.conversions(record([(4e-6, 0.5, 0b1000000001)]), VDD)
    assert found[0].code == 513


def test_bit_between_levels_fails():
    with pytest.raises(WaveError):
        frames.conversions(record([(4e-6, 0.5, 512)], bit_level=0.9), VDD)


def test_moving_input_fails():
    waves = record([(4e-6, 0.5, 512)])
    waves["vin"] = waves["vin"] + 1e3 * waves["time"]
    with pytest.raises(WaveError):
        frames.conversions(waves, VDD)
