"""Synthetic whole-converter records with known conversions."""
import numpy as np

VDD = 1.8
FRAME = 10e-6
STEP = 10e-9


def record(samples, span=None, vdd=VDD, bit_level=None):
    """Waves in which each (sampling instant, vin, code) of samples is converted once."""
    stop = span or samples[-1][0] + FRAME + 1e-6
    time = np.arange(0.0, stop, STEP)
    zero = np.full_like(time, vdd)
    eoc = np.zeros_like(time)
    vin = np.zeros_like(time)
    bits = {f"d{bit}": np.zeros_like(time) for bit in range(10)}
    for sampled, level, code in samples:
        zero[(time >= sampled) & (time < sampled + 9.6e-6)] = 0.0
        vin[time >= sampled - 2e-6] = level
        start = sampled + 9.58e-6
        window = (time >= start) & (time < start + FRAME)
        eoc[(time >= start) & (time < start + 0.83e-6)] = vdd
        for bit in range(10):
            bits[f"d{bit}"][window] = vdd * ((code >> bit) & 1)
    if bit_level is not None:
        bits["d3"][:] = bit_level
    return {"time": time, "zero": zero, "eoc": eoc, "vin": vin, "pd": np.where(time < 0.5e-6, vdd, 0.0), **bits}
