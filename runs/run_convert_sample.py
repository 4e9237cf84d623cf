#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_convert_sample.py  convert on one mismatch sample of the comparator
# ------------------------------------------------------------------------------
"""Usage: python3 runs/run_convert_sample.py CORNER SEED [--report]   (make convert-sample)

The convert bench with 0.0 and 1.0 V among its inputs, once without mismatch and once
with the mismatch drawn at SEED. signoff runs a sample only for rows that have samples,
so the second run takes the deck of the first and switches the kit's mismatch on at that
seed, as signoff's own sample decks do. The comparator is the deck's first kit device, so
it carries the same draws as sample SEED of the comp_offset row; the other blocks carry
their own draws of that seed. Writes runs/convert_sample.md. The reference's rows are
recorded as signoff judged them, missed or met; --report writes the record again from the
runs already in build/convert_sample.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from datetime import date
from pathlib import Path

OUT = Path("build/convert_sample")
REPORT = Path("runs/convert_sample.md")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def sample_deck(reference, folder, seed):
    """The reference deck with the kit's mismatch switched on at the seed."""
    shutil.copytree(reference, folder)
    deck = (folder / "run.sp").read_text()
    deck, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", deck)
    deck, seeded = re.subn(r"(?m)^\.option seed=\d+\s*$", f".option seed={seed}", deck)
    if not switched or seeded != 1:
        raise SystemExit(f"{folder}/run.sp: mismatch switch or seed line not found")
    (folder / "run.sp").write_text(deck)
    for stale in ("convert.dat", "run.log", "post.log"):
        (folder / stale).unlink(missing_ok=True)


def simulate(corner, seed):
    """Runs the reference through signoff and the sample deck through ngspice."""
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    command = ["signoff", "sim", "signoff/sar10.toml", "convert", "--corner", corner,
               "--at", "vin_low=0.0", "--at", "vin_high=1.0", "-j", "1", "--out", str(OUT / "reference")]
    reference_run = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    # the reference deck appears before its simulation ends
    bench = OUT / "reference" / "spec" / "convert"
    while reference_run.poll() is None and not list(bench.glob("*/run.sp")):
        time.sleep(5)
    decks = list(bench.glob("*/run.sp"))
    if not decks:
        raise SystemExit("signoff wrote no convert deck:\n" + reference_run.stdout.read())
    time.sleep(2)
    sampled = OUT / f"seed_{seed}"
    sample_deck(decks[0].parent, sampled, seed)
    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=sampled, capture_output=True, text=True)
    (sampled / "run.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise SystemExit(f"ngspice failed on {sampled}/run.sp (exit {simulation.returncode})")
    vdd = re.search(r"(?m)^\.param vdd=([0-9.]+)", (sampled / "run.sp").read_text()).group(1)
    environment = dict(os.environ, SIGNOFF_DIR=str(sampled.resolve()), SIGNOFF_VDD=vdd)
    post = subprocess.run([sys.executable, "-m", "measure.convert"], env=environment, capture_output=True, text=True)
    (sampled / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise SystemExit(f"measure.convert failed on {sampled}:\n{post.stderr}")

    reference_text = reference_run.communicate()[0]
    judged = [line for line in reference_text.splitlines() if line.startswith("row ")]
    # signoff exits 1 when a row is missed; the record keeps the figures and the verdicts
    if reference_run.returncode not in (0, 1) or not judged:
        raise SystemExit("reference run failed:\n" + reference_text)


def report(corner, seed):
    """runs/convert_sample.md from the runs in build/convert_sample."""
    decks = list((OUT / "reference" / "spec" / "convert").glob(f"{corner}*/post.log"))
    if len(decks) != 1:
        raise SystemExit(f"no single reference post.log for {corner} under {OUT}/reference")
    reference = figures(decks[0].read_text())
    sample = figures((OUT / f"seed_{seed}" / "post.log").read_text())
    table = (OUT / "reference" / "spec" / "table.md").read_text().splitlines()
    verdicts = [line for line in table[2:] if line.startswith("|")]

    lines = [
        f"# convert on comparator mismatch sample {seed}, {corner}",
        "",
        f"Written by runs/run_convert_sample.py {corner} {seed} on {date.today()}; do not edit.",
        "Whole converter at transistor level with its control event-driven (benches/convert.sp),",
        "the drawn blocks extracted, the convert bench with",
        "0.0 and 1.0 V as its lowest and highest inputs. The reference run has no mismatch; the",
        f"sample run has the kit's mismatch at seed {seed} in every device, and its comparator",
        "carries the draws of that sample of the comp_offset row.",
        "",
        "| input (V) | code, no mismatch | residual (LSB) | code, sample | residual (LSB) |",
        "|---|---|---|---|---|",
    ]
    for number in range(8):
        lines.append(f"| {reference[f'vin_{number}']:.4f} | {reference[f'code_{number}']:.0f} | "
                     f"{reference[f'residual_{number}_lsb']:+.3f} | {sample[f'code_{number}']:.0f} | "
                     f"{sample[f'residual_{number}_lsb']:+.3f} |")
    lines += ["", "| figure | no mismatch | sample |", "|---|---|---|"]
    for name in ("gain_lsb_per_v", "offset_lsb", "full_scale_v", "code_error_lsb"):
        lines.append(f"| {name} | {reference[name]:.4f} | {sample[name]:.4f} |")
    lines += ["", "The reference run's rows as signoff judged them (its table), with 0.0 and 1.0 V",
              "among the inputs, so a code clipped at 0 or 1023 counts against the line:", ""]
    lines += table[:2] + verdicts
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def main():
    corner, seed = sys.argv[1], int(sys.argv[2])
    if "--report" not in sys.argv[3:]:
        simulate(corner, seed)
    return report(corner, seed)


if __name__ == "__main__":
    sys.exit(main())
