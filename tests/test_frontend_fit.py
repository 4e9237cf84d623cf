# ------------------------------------------------------------------------------
# test_frontend_fit.py  the model's front-end fit on readings of known parameters
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from model import frontend


def readings(weights, c2, kick, inputs, p):
    """v = u + c2 u^2 at every trial of the front-end plan, for known parameters."""
    v = []
    for frame, vin in enumerate(inputs):
        base = p[0] + p[1] * vin + p[2] * vin * vin
        row = []
        for trial, code in enumerate(frontend.PLANS[frame]):
            u = base + (kick if trial > 0 else 0.0) + sum(w for k, w in enumerate(weights) if code >> k & 1)
            row.append(u + c2 * u * u)
        v.append(row)
    return np.array(v)


WEIGHTS = [0.000449 * 2 ** k * (1 + 0.01 * (k % 3 - 1)) for k in range(10)]
INPUTS = np.array(frontend.INPUTS)


@pytest.mark.parametrize("c2", [-0.0022, 0.0, 0.003])
def test_fit_recovers_known_parameters(c2):
    v = readings(WEIGHTS, c2, 15e-6, INPUTS, (-0.0076, -0.4284, 0.0001))
    found = frontend.fit(v, INPUTS)
    assert found["c2"] == pytest.approx(c2, abs=1e-4)
    assert found["kick"] == pytest.approx(15e-6, abs=2e-6)
    assert np.allclose(found["a"], WEIGHTS, rtol=2e-3, atol=2e-6)
    assert found["residual"] < 5e-6


def test_fit_tells_bit_weights_apart():
    # two weights swapped must come back swapped, not sorted
    swapped = list(WEIGHTS)
    swapped[3], swapped[4] = swapped[4], swapped[3]
    found = frontend.fit(readings(swapped, 0.0, 0.0, INPUTS, (0.0, -0.43, 0.0)), INPUTS)
    assert found["a"][3] > found["a"][4]


def test_kick_sign_is_kept():
    for kick in (20e-6, -20e-6):
        found = frontend.fit(readings(WEIGHTS, 0.0, kick, INPUTS, (0.0, -0.43, 0.0)), INPUTS)
        assert found["kick"] == pytest.approx(kick, abs=2e-6)


def test_curvature_beyond_the_search_fails():
    with pytest.raises(ValueError, match="bound"):
        frontend.fit(readings(WEIGHTS, 0.2, 0.0, INPUTS, (0.0, -0.43, 0.0)), INPUTS)
