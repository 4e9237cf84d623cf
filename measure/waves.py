# ------------------------------------------------------------------------------
# waves.py  read ngspice wrdata tables and find edges
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, truncated or garbled."""


def load(path, needed=()):
    """{vector name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds fewer than two rows")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: a row is not numeric ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} names of the header")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path}: a value is not finite")
    waves = dict(zip(names, rows.T))
    time = waves.get(names[0])
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    waves["time"] = time
    absent = [name for name in needed if name.lower() not in waves]
    if absent:
        raise WaveError(f"{path} lacks {', '.join(absent)}")
    return waves


def crossings(time, value, level, falling=False):
    """Times at which value crosses level, rising (or falling), by linear interpolation."""
    above = value > level
    turns = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in turns:
        if above[index + 1] == falling:
            continue
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def at(time, value, when):
    """The value at time when, interpolated; outside the record is an error."""
    if not time[0] <= when <= time[-1] or math.isnan(when):
        raise WaveError(f"time {when:g} s lies outside the record")
    return float(np.interp(when, time, value))
