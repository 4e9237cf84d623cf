# ------------------------------------------------------------------------------
# linearity.py  DNL and INL from a ramp record by code density (histogram)
# ------------------------------------------------------------------------------
"""DNL and INL of a converter from the codes of a linear ramp (or slow triangle)
that overdrives both ends of the range.

The end codes 0 and 2**bits - 1 collect the overdrive and are dropped; the inner
codes 1 .. 2**bits - 2 are measured. A code's width is its share of the hits:

    DNL[k] = h[k] / mean(h over the inner codes) - 1      (LSB; a missing code is -1)
    INL[k] = DNL[1] + ... + DNL[k]                        (LSB)

INL[k] is the distance of the upper transition of code k (between k and k + 1)
from the end-point line, the line through the first transition (0 to 1)
and the last one (2**bits - 2 to 2**bits - 1). The sum of DNL over the inner
codes is zero, so INL of the last inner code is zero; the first transition,
which has no code of its own in the array, sits on the line by construction.

A worst value is the signed value of largest magnitude (a tie goes to the lower
code), with its code; the command prints the largest and smallest beside it.

The method needs MIN_HITS hits per inner code on average: at h hits a code, a
width is known to about 1/h LSB, which the result gives as hits_per_code.
"""
import sys
from dataclasses import dataclass

import numpy as np

from measure import record

MIN_HITS = 4


@dataclass
class Linearity:
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    hits_per_code: float
    missing_codes: int

    def _worst(self, values):
        index = int(np.argmax(np.abs(values)))
        return float(values[index]), int(self.codes[index])

    @property
    def dnl_max_lsb(self):
        """DNL of largest magnitude, signed."""
        return self._worst(self.dnl)[0]

    @property
    def dnl_max_code(self):
        return self._worst(self.dnl)[1]

    @property
    def inl_max_lsb(self):
        """INL of largest magnitude, signed."""
        return self._worst(self.inl)[0]

    @property
    def inl_max_code(self):
        return self._worst(self.inl)[1]


def measure(codes, bits):
    """Linearity of the inner codes from the codes of an overdriven ramp."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("the codes must be one list of integers")
    if not 2 <= bits <= record.MAX_BITS:
        raise ValueError(f"bits = {bits} lies outside 2 .. {record.MAX_BITS}")
    top = 2**bits - 1
    if len(codes) and (codes.min() < 0 or codes.max() > top):
        raise ValueError(f"a code lies outside 0 .. {top}")
    hits = np.bincount(codes, minlength=top + 1)
    if hits[0] == 0 or hits[top] == 0:
        ends = [str(code) for code in (0, top) if hits[code] == 0]
        raise ValueError(f"the ramp never reaches code {' nor '.join(ends)}: it must overdrive both ends")
    inner = hits[1:top].astype(float)
    mean = inner.mean()
    if mean < MIN_HITS:
        raise ValueError(f"{mean:.2f} hits per inner code, fewer than {MIN_HITS}: the record is too short")
    dnl = inner / mean - 1
    inl = np.cumsum(dnl)
    inl[-1] = 0.0  # zero by construction; drop the rounding of the sum
    return Linearity(np.arange(1, top), dnl, inl, float(mean), int(np.count_nonzero(inner == 0)))


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m measure.linearity RECORD")
    try:
        found = record.load_kind(argv[1], "ramp")
        result = measure(found.codes, found.bits)
    except ValueError as error:
        sys.exit(f"error: {error}")
    print(f"dnl_max_lsb = {result.dnl_max_lsb:.4f}")
    print(f"dnl_max_code = {result.dnl_max_code}")
    print(f"dnl_high_lsb = {result.dnl.max():.4f}")
    print(f"dnl_low_lsb = {result.dnl.min():.4f}")
    print(f"inl_max_lsb = {result.inl_max_lsb:.4f}")
    print(f"inl_max_code = {result.inl_max_code}")
    print(f"inl_high_lsb = {result.inl.max():.4f}")
    print(f"inl_low_lsb = {result.inl.min():.4f}")
    print(f"missing_codes = {result.missing_codes}")
    print(f"hits_per_code = {result.hits_per_code:.2f}")


if __name__ == "__main__":
    main(sys.argv)
