# ------------------------------------------------------------------------------
# enable.py  first code after en rises from idle, against the steady code
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from measure import frames, waves


def first_error(found, raised, tolerance=1):
    """The first conversion sampled after en rose, and its code less the steady code.

    The steady code is the last one, and the last two must agree within tolerance. A
    conversion sampled before en rose means the converter did not idle, which is an error.
    """
    early = [conversion for conversion in found if conversion.sampled <= raised]
    if early:
        raise waves.WaveError(f"{len(early)} conversions were sampled before en rose")
    if len(found) < 3:
        raise waves.WaveError(f"the record holds {len(found)} conversions after en rose, too few to show a steady state")
    final = found[-1].code
    if abs(found[-2].code - final) > tolerance:
        raise waves.WaveError(f"the last two codes {found[-2].code} and {final} differ: no steady state")
    return found[0], found[0].code - final


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = waves.load(folder / "enable_idle.dat", needed=["en", "vin", "zero", "eoc", *frames.BITS])
    rises = waves.crossings(record["time"], record["en"], vdd / 2)
    if len(rises) != 1:
        raise waves.WaveError(f"en rises {len(rises)} times in the record, not once")
    found = frames.conversions(record, vdd)
    first, error = first_error(found, rises[0])
    for number, each in enumerate(found):
        print(f"code_{number} = {each.code}")
    print(f"first_code = {first.code}")
    print(f"steady_code = {found[-1].code}")
    print(f"enable_to_sample_us = {(first.sampled - rises[0]) * 1e6:.4f}")
    print(f"first_code_error_lsb = {abs(error)}")


if __name__ == "__main__":
    sys.exit(main())
