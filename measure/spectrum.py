# ------------------------------------------------------------------------------
# spectrum.py  SNDR, SFDR and ENOB from a coherent sine record
# ------------------------------------------------------------------------------
"""Dynamic figures of a converter from the codes of a coherently sampled sine.

Coherent sampling, rectangular window: the record holds exactly `cycles` whole
input cycles, cycles coprime with samples, so the sine falls in the single bin
`cycles` with no leakage and every sample meets a different input phase. No
window is applied and none is offered: a non-coherent record is refused.

Power of a bin k of the one-sided spectrum of N codes, in LSB squared (mean
square), such that the bins 1 .. N/2 add up to the variance of the codes:

    P[k] = 2 |X[k]|^2 / N^2   (0 < k < N/2),   P[N/2] = |X[N/2]|^2 / N^2

    signal      P[cycles]
    nad         sum of P over bins 1 .. N/2 but cycles (DC, bin 0, excluded)
    SNDR        10 log10(signal / nad)
    spur        the largest bin but DC and the signal, of any origin (a tie
                goes to the lower bin); spur_harmonic names its order 2 ..
                HARMONICS when a harmonic folds there, else 0
    SFDR        10 log10(signal / spur)
    THD         10 log10(sum of harmonics 2 .. HARMONICS / signal)
    ENOB        (SNDR - 1.76) / 6.02
    dBFS        relative to a full-scale sine of amplitude 2**bits / 2 LSB

Harmonic h of the signal falls in bin h * cycles modulo N, folded about N/2;
with cycles coprime with N no harmonic below the N-th folds onto DC or the signal.
"""
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy import fft

from measure import record

MIN_SAMPLES = 64
HARMONICS = 5


@dataclass
class Spectrum:
    power: np.ndarray
    cycles: int
    bits: int
    spur_bin: int
    spur_harmonic: int

    @property
    def signal(self):
        return float(self.power[self.cycles])

    @property
    def nad(self):
        """Noise and distortion power, LSB squared."""
        return float(self.power[1:].sum() - self.power[self.cycles])

    @property
    def sndr_db(self):
        return 10 * math.log10(self.signal / self.nad)

    @property
    def sfdr_db(self):
        return 10 * math.log10(self.signal / self.power[self.spur_bin])

    @property
    def thd_db(self):
        bins = {harmonic_bin(h, self.cycles, 2 * (len(self.power) - 1)) for h in range(2, HARMONICS + 1)}
        return 10 * math.log10(sum(self.power[b] for b in bins) / self.signal)

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02

    @property
    def full_scale(self):
        """Power of a full-scale sine, LSB squared."""
        return (2**self.bits / 2) ** 2 / 2

    @property
    def signal_dbfs(self):
        return 10 * math.log10(self.signal / self.full_scale)

    @property
    def nad_dbfs(self):
        return 10 * math.log10(self.nad / self.full_scale)

    @property
    def nad_lsb_rms(self):
        return math.sqrt(self.nad)


def harmonic_bin(order, cycles, samples):
    """Bin of harmonic order of a sine in bin cycles, aliased and folded into 0 .. samples/2."""
    where = order * cycles % samples
    return min(where, samples - where)


def measure(codes, bits, cycles):
    """Spectrum of a coherent sine of whole `cycles` periods in the codes."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("the codes must be one list of integers")
    samples = len(codes)
    if samples < MIN_SAMPLES or samples % 2:
        raise ValueError(f"{samples} codes: the record needs an even count of at least {MIN_SAMPLES}")
    if not 1 <= bits <= record.MAX_BITS:
        raise ValueError(f"bits = {bits} lies outside 1 .. {record.MAX_BITS}")
    top = 2**bits - 1
    if codes.min() < 0 or codes.max() > top:
        raise ValueError(f"a code lies outside 0 .. {top}")
    if not 0 < cycles < samples / 2 or math.gcd(cycles, samples) != 1:
        raise ValueError(f"cycles = {cycles} is not coprime with samples = {samples} below samples/2: "
                         "the record is not coherent")
    spectrum = fft.rfft(codes.astype(float))
    power = 2 * np.abs(spectrum) ** 2 / samples**2
    power[0] /= 2
    power[-1] /= 2
    others = power.copy()
    others[[0, cycles]] = 0.0
    spur = int(np.argmax(others))
    if power[spur] >= power[cycles]:
        raise ValueError(f"bin {spur} is larger than the signal bin {cycles}: "
                         "the record's cycles is wrong or the signal is lost")
    if power[1:].sum() - power[cycles] <= 0:
        raise ValueError("the record holds no noise nor distortion: a pure sine needs no converter")
    orders = [h for h in range(2, HARMONICS + 1) if harmonic_bin(h, cycles, samples) == spur]
    return Spectrum(power, cycles, bits, spur, orders[0] if orders else 0)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m measure.spectrum RECORD")
    try:
        found = record.load_kind(argv[1], "sine")
        result = measure(found.codes, found.bits, found.cycles)
    except ValueError as error:
        sys.exit(f"error: {error}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"thd_db = {result.thd_db:.3f}")
    print(f"enob = {result.enob:.3f}")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")
    print(f"nad_dbfs = {result.nad_dbfs:.3f}")
    print(f"nad_lsb_rms = {result.nad_lsb_rms:.4f}")
    print(f"spur_bin = {result.spur_bin}")
    print(f"spur_harmonic = {result.spur_harmonic}")
    print(f"fin_hz = {found.fin_hz:.3f}")


if __name__ == "__main__":
    main(sys.argv)
