# ------------------------------------------------------------------------------
# wake.py  time from power-down release to the first valid sample
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from measure import frames, waves


def first_valid(found, released, tolerance=1):
    """Seconds from released to the sampling instant of the first code within tolerance of steady state.

    The steady state is the last code. That conversion and every later one must lie within
    tolerance of it, and the last two must agree.
    """
    after = [conversion for conversion in found if conversion.sampled > released]
    if len(after) < 3:
        raise waves.WaveError(f"the record holds {len(after)} conversions after the release, too few to show a steady state")
    final = after[-1].code
    if abs(after[-2].code - final) > tolerance:
        raise waves.WaveError(f"the last two codes {after[-2].code} and {final} differ: no steady state")
    first = len(after) - 1
    while first > 0 and abs(after[first - 1].code - final) <= tolerance:
        first -= 1
    return after[first].sampled - released, after[first]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = waves.load(folder / "wake.dat", needed=["pd", "vin", "zero", "eoc", *frames.BITS])
    releases = waves.crossings(record["time"], record["pd"], vdd / 2, falling=True)
    if len(releases) != 1:
        raise waves.WaveError(f"pd falls {len(releases)} times in the record, not once")
    found = frames.conversions(record, vdd)
    delay, conversion = first_valid(found, releases[0])
    for number, each in enumerate(found):
        print(f"code_{number} = {each.code}")
    print(f"steady_code = {found[-1].code}")
    print(f"first_valid_code = {conversion.code}")
    # the code itself is presented one frame after its sampling edge, with eoc
    print(f"first_code_us = {(conversion.presented - releases[0]) * 1e6:.4f}")
    print(f"wake_us = {delay * 1e6:.4f}")


if __name__ == "__main__":
    sys.exit(main())
