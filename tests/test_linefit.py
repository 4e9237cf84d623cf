import math

import pytest

from measure.linefit import fit

# residuals orthogonal to a constant and to a centred ramp leave the line unmoved
CENTRED = [-3.0, -1.0, 1.0, 3.0]
EVEN = [1.0, -1.0, -1.0, 1.0]
ODD = [-1.0, 3.0, -3.0, 1.0]


def line_with(residual, slope=1000.0, intercept=5.0):
    inputs = [0.5 + 0.1 * x for x in CENTRED]
    return inputs, [slope * x + intercept + r for x, r in zip(inputs, residual)]


def test_known_line_and_worst_residual():
    line = fit(*line_with([e + 0.5 * o for e, o in zip(EVEN, ODD)]))
    assert line.slope == pytest.approx(1000.0)
    assert line.intercept == pytest.approx(5.0)
    assert line.worst == pytest.approx(2.5)


def test_full_scale_counts_the_offset():
    line = fit(*line_with([0.0] * 4, slope=1000.0, intercept=5.0))
    assert line.full_scale == pytest.approx((1024 - 5) / 1000)


def test_worst_found_in_either_order():
    for residual in ([e + 0.5 * o for e, o in zip(EVEN, ODD)], [e - 0.5 * o for e, o in zip(EVEN, ODD)]):
        inputs, codes = line_with(residual)
        assert fit(inputs, codes).worst == pytest.approx(2.5)
        assert fit(inputs[::-1], codes[::-1]).worst == pytest.approx(2.5)


@pytest.mark.parametrize("inputs, codes", [
    ([0.1, 0.2], [100, 200]),
    ([0.1, 0.2, 0.3], [100, 200]),
    ([0.1, math.nan, 0.3], [100, 200, 300]),
    ([0.1, 0.2, 0.3], [100, 200, math.inf]),
    ([0.2, 0.2, 0.2], [100, 200, 300]),
    ([0.1, 0.2, 0.3], [300, 200, 100]),
])
def test_garbled_input_fails(inputs, codes):
    with pytest.raises(ValueError):
        fit(inputs, codes)
