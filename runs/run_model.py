#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_model.py  model records for the datasheet: a full ramp and a long spectrum
# ------------------------------------------------------------------------------
"""Outside CI (make model-runs): at each corner, the model_sndr bench's block
runs on the nominal circuit and on SAMPLES fixed-seed mismatch samples (signoff
sim, into build/model_runs/CORNER), then with each sample's parameters the model
converts

- a ramp from 20 mV below code 0 to 20 mV above code 1023, 16 samples a code,
  for DNL and INL by code density (measure.linearity), and
- a -1 dBFS sine of 16,384 samples with 8,191 cycles (measure.spectrum).

The table goes to runs/model_runs.md, each record to build/model_runs/records.

    python3 runs/run_model.py [SAMPLES]
"""
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import linearity, record, spectrum  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
OUT = ROOT / "build/model_runs"
RAMP_HITS = 16
SINE_SAMPLES, SINE_CYCLES = 16384, 8191


def read_params(path):
    return {name: float(value) for name, value in (line.split() for line in path.read_text().splitlines())}


def span(params):
    """Inputs at code 0 and code 1024 (model/bench.py's transfer)."""
    from model.bench import transfer
    zero, top, _ = transfer(params)
    return zero, top


def vvp(image, params, out, samples, extra):
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+record={out}", f"+samples={samples}", *extra],
                          capture_output=True, text=True)
    if done.returncode != 0 or "ERROR" in done.stdout:
        raise RuntimeError(f"model run failed for {params}: {done.stdout[-500:]}")
    return record.load(out)


def main(argv):
    samples = int(argv[1]) if len(argv) > 1 else 5
    records = OUT / "records"
    records.mkdir(parents=True, exist_ok=True)
    image = OUT / "sar10_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model/sar10.sv"),
                    str(ROOT / "model/sar10_run.sv"), str(ROOT / "rtl/sar10_ctrl.sv")], check=True)
    for corner in CORNERS:
        for count in (0, samples):
            folder = OUT / f"{corner}_{count}"
            if not folder.exists():
                subprocess.run(["signoff", "sim", "signoff/sar10.toml", "model_sndr", "--corner", corner,
                                "--samples", str(count), "--out", str(folder)], cwd=ROOT, check=True)
    rows = []
    for params in sorted(OUT.glob("*/spec/model_sndr/*/params.txt")):
        run = params.parent.name
        values = read_params(params)
        zero, top = span(values)
        lsb = (top - zero) / 1024
        levels = np.linspace(zero - 0.02, top + 0.02, int(round((top - zero + 0.04) / lsb)) * RAMP_HITS)
        level_file = records / f"{run}.levels"
        level_file.write_text("".join(f"{v:.9f}\n" for v in levels))
        ramp = vvp(image, params, records / f"{run}.ramp", len(levels), [f"+levels={level_file}", "+ramp"])
        lin = linearity.measure(ramp.codes, 10)
        sine = vvp(image, params, records / f"{run}.sine", SINE_SAMPLES,
                   [f"+cycles={SINE_CYCLES}", f"+amplitude={10 ** (-1 / 20) * (top - zero) / 2:.9f}",
                    f"+centre={(top + zero) / 2:.9f}"])
        spec = spectrum.measure(sine.codes, 10, SINE_CYCLES)
        rows.append([run, f"{zero * 1e3:.2f}", f"{(top - zero):.5f}", f"{lin.dnl_max_lsb:.3f}", f"{lin.inl_max_lsb:.3f}",
                     str(lin.missing_codes), f"{spec.sndr_db:.2f}", f"{spec.sfdr_db:.2f}", f"{spec.enob:.2f}"])
        print(" ".join(rows[-1]), flush=True)
    with open(ROOT / "runs/model_runs.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["run", "code0_input_mv", "span_v", "dnl_max_lsb", "inl_max_lsb", "missing_codes",
                         "sndr_db", "sfdr_db", "enob"])
        writer.writerows(rows)


if __name__ == "__main__":
    main(sys.argv)
