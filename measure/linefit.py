# ------------------------------------------------------------------------------
# linefit.py  least-squares line through codes against input
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np


@dataclass
class Line:
    slope: float
    intercept: float
    worst: float

    @property
    def full_scale(self):
        """Input at which the line reaches code 1024."""
        return (1024 - self.intercept) / self.slope


def fit(inputs, codes):
    """Least-squares line code = slope * input + intercept, and the worst distance of a code from it."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.ndim != 1:
        raise ValueError("inputs and codes must be two lists of one length")
    if len(inputs) < 3:
        raise ValueError(f"a line through {len(inputs)} points says nothing of linearity")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise ValueError("an input or a code is not finite")
    if np.ptp(inputs) == 0:
        raise ValueError("every input is the same")
    slope, intercept = np.polyfit(inputs, codes, 1)
    if slope <= 0:
        raise ValueError(f"the codes fall as the input rises (slope {slope:g})")
    residual = codes - (slope * inputs + intercept)
    return Line(float(slope), float(intercept), float(np.max(np.abs(residual))))
