# ------------------------------------------------------------------------------
# convert.py  codes, line fit and full-scale input of the convert bench
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from measure import frames, linefit, waves

INPUTS = 8


def judge(found):
    """The line through the last eight conversions; the first one follows the wake."""
    if len(found) < INPUTS + 1:
        raise waves.WaveError(f"the record holds {len(found)} conversions, not {INPUTS} after the first")
    return fit(found[-INPUTS:])


def fit(used):
    """The least-squares line through eight conversions of distinct inputs."""
    if len(used) != INPUTS:
        raise waves.WaveError(f"{len(used)} conversions, not {INPUTS}")
    levels = sorted(conversion.vin for conversion in used)
    if min(b - a for a, b in zip(levels, levels[1:])) < 1e-3:
        raise waves.WaveError("two of the eight inputs are less than 1 mV apart")
    return used, linefit.fit([c.vin for c in used], [c.code for c in used])


def report(used, line):
    for number, conversion in enumerate(used):
        print(f"vin_{number} = {conversion.vin:.6f}")
        print(f"code_{number} = {conversion.code}")
        print(f"residual_{number}_lsb = {conversion.code - (line.slope * conversion.vin + line.intercept):.4f}")
    print(f"gain_lsb_per_v = {line.slope:.3f}")
    print(f"offset_lsb = {line.intercept:.4f}")
    print(f"full_scale_v = {line.full_scale:.5f}")
    print(f"code_error_lsb = {line.worst:.4f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = waves.load(folder / "convert.dat", needed=["vin", "zero", "eoc", *frames.BITS])
    report(*judge(frames.conversions(record, vdd)))


if __name__ == "__main__":
    sys.exit(main())
