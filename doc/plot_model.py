#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_model.py  the datasheet's model plots from runs/run_model.py's records
# ------------------------------------------------------------------------------
"""Write doc/model_linearity.png (DNL and INL) and doc/model_spectrum.png from one
run's records in build/model_runs/records (written by `make model-runs`).

    python3 doc/plot_model.py RUN        e.g. tt (the nominal circuit at tt)
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import linearity, record, spectrum  # noqa: E402

RECORDS = ROOT / "build/model_runs/records"


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    run = argv[1]
    ramp = record.load(RECORDS / f"{run}.ramp")
    lin = linearity.measure(ramp.codes, 10)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    codes = np.arange(1, 1 + len(lin.dnl))
    top.plot(codes, lin.dnl, lw=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(codes, lin.inl, lw=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"model, {run}: DNL {lin.dnl_max_lsb:+.2f} LSB, INL {lin.inl_max_lsb:+.2f} LSB (code density)",
                  fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/model_linearity.png", dpi=100)

    sine = record.load(RECORDS / f"{run}.sine")
    found = spectrum.measure(sine.codes, 10, sine.cycles)
    power = np.asarray(found.power, dtype=float)
    freq = np.arange(len(power)) * sine.fs_hz / sine.samples / 1e3
    fig, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(freq[1:], 10 * np.log10(power[1:] / power.max() + 1e-30) + found.signal_dbfs, lw=0.5)
    axis.plot(freq[sine.cycles], found.signal_dbfs, "o", ms=3)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-140, 5)
    axis.set_title(f"model, {run}: {sine.samples} samples, SNDR {found.sndr_db:.1f} dB, SFDR {found.sfdr_db:.1f} dB",
                   fontsize=9)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(ROOT / "doc/model_spectrum.png", dpi=100)


if __name__ == "__main__":
    main(sys.argv)
