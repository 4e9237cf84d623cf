#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_convert.py  one conversion at tt, from the convert record
# ------------------------------------------------------------------------------
"""Plots doc/convert_tt.png from the record of `make convert`.

Usage: python3 doc/plot_convert.py [convert.dat] [doc/convert_tt.png]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import frames, waves  # noqa: E402

RECORD = ROOT / "build/signoff/sar10.sim.convert/spec/convert/tt/convert.dat"
PICTURE = ROOT / "doc/convert_tt.png"
VDD = 1.8
SHOWN_INPUT = 5          # 0.706 V, a code with bits of both values


def main():
    record = Path(sys.argv[1]) if len(sys.argv) > 1 else RECORD
    picture = Path(sys.argv[2]) if len(sys.argv) > 2 else PICTURE
    wave = waves.load(record, needed=["vin", "zero", "eoc", "vdac", "top", "topr", "vrp", "q",
                                      "b9", "b8", "b7", "clk", *frames.BITS])
    found = frames.conversions(wave, VDD)
    shown = found[-8 + SHOWN_INPUT]
    start = shown.sampled - 1.0e-6
    stop = shown.presented + 0.6e-6
    time = wave["time"]
    window = (time >= start) & (time <= stop)
    micro = (time[window] - shown.sampled) * 1e6

    figure, axes = plt.subplots(5, 1, figsize=(7.0, 7.5), sharex=True,
                                gridspec_kw={"height_ratios": [2, 2, 1, 1, 2]})
    axes[0].plot(micro, wave["vin"][window], label="vin")
    axes[0].plot(micro, wave["vdac"][window], label="vdac")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(micro, wave["top"][window], label="top")
    axes[1].plot(micro, wave["topr"][window], label="topr")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].plot(micro, wave["vrp"][window], label="vrp")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right", fontsize=8)
    axes[3].plot(micro, wave["q"][window], label="comparator q")
    axes[3].plot(micro, wave["zero"][window], label="zero", alpha=0.6)
    axes[3].set_ylabel("V")
    axes[3].legend(loc="upper right", fontsize=8)
    for offset, name in enumerate(["b9", "b8", "b7"]):
        axes[4].plot(micro, wave[name][window] / VDD + 1.2 * (2 - offset), label=name)
    axes[4].plot(micro, wave["eoc"][window] / VDD - 1.2, label="eoc")
    axes[4].set_yticks([])
    axes[4].legend(loc="upper right", fontsize=8, ncol=4)
    axes[4].set_xlabel("time from the sampling instant (us)")
    axes[0].set_title(f"sar10 at tt, ladder and comparator extracted: vin = {shown.vin:.3f} V, code {shown.code}", fontsize=10)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    print(f"{picture}: vin {shown.vin:.4f} V, code {shown.code}")


if __name__ == "__main__":
    main()
