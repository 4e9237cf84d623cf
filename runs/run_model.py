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

Two more parameter sets take the nominal tt ones with bit 9's weight moved so
that the ladder step from code 511 to 512 is 0.1 and 1.9 LSB, the ends of the
ladder_step row's range (LSB: the ladder's code 1023 less code 0, over 1023).

The table goes to runs/model_runs.md, each record to build/model_runs/records.

    python3 runs/run_model.py [SAMPLES]
"""
import subprocess
from datetime import date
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


def msb_variant(params, step):
    """The parameters with a9 set so that code 511 to 512 steps by `step` LSB."""
    below = sum(params[f"a{k}"] for k in range(9))
    moved = dict(params)
    moved["a9"] = below * (1023 + step) / (1023 - step)
    return moved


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
                                "--samples", str(count), "-j", "4", "--out", str(folder)], cwd=ROOT, check=True)
    variants = OUT / "variants"
    variants.mkdir(exist_ok=True)
    nominal = read_params(OUT / "tt_0/spec/model_sndr/tt/params.txt")
    # each sampled run holds the nominal circuit again: keep the first
    runs = [(p.parent.name, p) for p in sorted(OUT.glob("*/spec/model_sndr/*/params.txt"))
            if p.parts[-5].endswith("_0") or "sample" in p.parent.name]
    for step in (0.1, 1.9):
        path = variants / f"tt_msb_step_{step}.txt"
        path.write_text("".join(f"{name} {value:.9e}\n" for name, value in msb_variant(nominal, step).items()))
        runs.append((f"tt, 511 to 512 step {step} LSB", path))
    rows = []
    for run, params in runs:
        values = read_params(params)
        zero, top = span(values)
        lsb = (top - zero) / 1024
        levels = np.linspace(zero - 0.02, top + 0.02, int(round((top - zero + 0.04) / lsb)) * RAMP_HITS)
        name = run.replace(", ", "_").replace(" ", "_")
        level_file = records / f"{name}.levels"
        level_file.write_text("".join(f"{v:.9f}\n" for v in levels))
        ramp = vvp(image, params, records / f"{name}.ramp", len(levels), [f"+levels={level_file}", "+ramp"])
        lin = linearity.measure(ramp.codes, 10)
        sine = vvp(image, params, records / f"{name}.sine", SINE_SAMPLES,
                   [f"+cycles={SINE_CYCLES}", f"+amplitude={10 ** (-1 / 20) * (top - zero) / 2:.9f}",
                    f"+centre={(top + zero) / 2:.9f}"])
        spec = spectrum.measure(sine.codes, 10, SINE_CYCLES)
        rows.append([f"{params.parent.parent.parent.parent.name}/{run}" if params.name == "params.txt" else run, f"{zero * 1e3:.2f}", f"{(top - zero):.5f}", f"{lin.dnl_max_lsb:.3f}", f"{lin.inl_max_lsb:.3f}",
                     str(lin.missing_codes), f"{spec.sndr_db:.2f}", f"{spec.sfdr_db:.2f}", f"{spec.enob:.2f}"])
        print(" ".join(rows[-1]), flush=True)
    head = ["run", "code 0 input (mV)", "span (V)", "DNL max (LSB)", "INL max (LSB)", "missing codes",
            "SNDR (dB)", "SFDR (dB)", "ENOB"]
    lines = [
        "# Model records: full ramp and long spectrum",
        "",
        f"Written by runs/run_model.py ({samples} mismatch samples a corner; `make model-runs`) on",
        f"{date.today().isoformat()}. Source: the real-number model (model/sar10.sv), with each run's",
        "parameters from its block runs (model_sndr's: ladder and comparator extracted, the other",
        "blocks schematic; noise terms are .noise estimates). RUN is CORNER_SAMPLES/CORNER or",
        "CORNER_sample_N; the two last rows move bit 9's weight of the nominal tt set. DNL and INL:",
        f"code density on a ramp of {RAMP_HITS} samples a code, largest magnitude with its sign.",
        f"Spectrum: {SINE_SAMPLES} samples, {SINE_CYCLES} cycles, -1 dBFS, rectangular window.",
        "",
        "| " + " | ".join(head) + " |",
        "|" + "---|" * len(head),
    ]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    found = {run for run, _ in runs}
    missing = [f"{c}_sample_{n}" for c in CORNERS for n in range(1, samples + 1) if f"{c}_sample_{n}" not in found]
    lines += ["", "Sampled runs whose block runs gave no parameters (see their command.log under "
              "build/model_runs): " + (", ".join(missing) if missing else "none") + "."]
    (ROOT / "runs/model_runs.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
