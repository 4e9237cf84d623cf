# ------------------------------------------------------------------------------
# frames.py  conversions read from a whole-converter record
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from measure.waves import WaveError, at, crossings

BITS = [f"d{bit}" for bit in range(9, -1, -1)]
HOLD_CHECK = 100e-9
READ_DELAY = 200e-9


@dataclass
class Conversion:
    sampled: float
    vin: float
    presented: float
    code: int


def bit_value(level, vdd, name):
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
    raise WaveError(f"{name} sits at {level:.3f} V, between the logic levels")


def conversions(waves, vdd, frame=10e-6, settle_lsb=0.1, full_scale=1.0):
    """Every conversion of the record: its sampling instant, the input held then, and its code.

    The sampling instant is the falling edge of zero. A code is read 200 ns after the rising
    edge of eoc, and belongs to the sampling instant one frame less half a clock before it.
    """
    time = waves["time"]
    samples = crossings(time, waves["zero"], vdd / 2, falling=True)
    found = []
    for start in crossings(time, waves["eoc"], vdd / 2):
        owners = [when for when in samples if 0.5 * frame < start - when < 1.1 * frame]
        if len(owners) != 1:
            raise WaveError(f"the code presented at {start * 1e6:.3f} us has {len(owners)} sampling instants")
        sampled = owners[0]
        vin = at(time, waves["vin"], sampled)
        moved = abs(vin - at(time, waves["vin"], sampled - HOLD_CHECK))
        if moved > settle_lsb * full_scale / 1024:
            raise WaveError(f"vin moved by {moved * 1e3:.3f} mV in the 100 ns before the sampling instant at {sampled * 1e6:.3f} us")
        read = start + READ_DELAY
        code = 0
        for name in BITS:
            code = 2 * code + bit_value(at(time, waves[name], read), vdd, name)
        found.append(Conversion(sampled, vin, start, code))
    return found
