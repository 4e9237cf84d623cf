#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_stress.py  terminal-pair stress of the analog blocks in the converter
# ------------------------------------------------------------------------------
"""Usage: python3 runs/run_stress.py [CORNER] [--report]   (default ff_hot)

The smp_stress bench through signoff (the sampler's row), and beside it the same deck
with the nodes of the ladder, the comparator, the power switch, the reference buffer
and the bias mirror saved in place of the sampler's, run by ngspice in a copy of
signoff's run folder: the netlist as simulated, ladder and comparator extracted,
control event-driven. measure.stress reads each block from its record; the figures
go to runs/stress.md. --report writes the record again from the runs in build/stress.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from datetime import date
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.stress import devices, parse  # noqa: E402  (the project's root, not runs/)

OUT = Path("build/stress")
REPORT = Path("runs/stress.md")
RECORD = "stress_blocks.dat"
SAMPLER = ("sar10_smp", "xdut.xsmp", "smp_stress.dat")
BLOCKS = [("sar10_dac", "xdut.xdac"), ("sar10_comp", "xdut.xcmp"), ("sar10_pwr", "xdut.xpwr"),
          ("sar10_refbuf", "xdut.xref"), ("sar10_bias", "xdut.xbias")]
WORST = re.compile(r"^worst device (\S+), ([\w-]+), (.*), at ([\d.]+) us$")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
DEVICE = re.compile(r"^device (\S+): (.*)$")


def block_deck(reference, folder):
    """signoff's deck of smp_stress with every node of BLOCKS saved in place of the sampler's."""
    shutil.copytree(reference, folder)
    for stale in ("smp_stress.dat", "run.log", "post.log"):
        (folder / stale).unlink(missing_ok=True)
    deck = (folder / "run.sp").read_text()
    found, top = parse((folder / "cells.spice").read_text() + "\n" + deck)
    nodes = sorted({node for cell, path in BLOCKS for device in devices(found, top, cell, path)
                    for node in device.nodes.values() if node})
    vectors = [f"v({node})" for node in nodes]
    rows = [" ".join(vectors[i:i + 8]) for i in range(0, len(vectors), 8)]
    saves = "\n".join(f".save {row}" for row in rows)
    write = f"wrdata {RECORD} " + "\n+ ".join(rows)
    deck, saved = re.subn(r"(?m)^\.save .*\n", "", deck)
    deck, written = re.subn(r"(?m)^wrdata smp_stress\.dat .*$", lambda _: write, deck)
    deck, placed = re.subn(r"(?m)^(\.tran .*)$", lambda match: f"{saves}\n{match.group(1)}", deck)
    if not saved or written != 1 or placed != 1:
        raise SystemExit(f"{folder}/run.sp: .save, wrdata or .tran line of smp_stress not found")
    (folder / "run.sp").write_text(deck)
    return len(nodes)


def simulate(corner):
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)
    command = ["signoff", "sim", "signoff/sar10.toml", "smp_stress", "--corner", corner, "-j", "1",
               "--out", str(OUT / "reference")]
    reference_run = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    # the reference deck appears before its simulation ends
    bench = OUT / "reference" / "spec" / "smp_stress"
    while reference_run.poll() is None and not list(bench.glob("*/run.sp")):
        time.sleep(5)
    decks = list(bench.glob("*/run.sp"))
    if not decks:
        raise SystemExit("signoff wrote no smp_stress deck:\n" + reference_run.stdout.read())
    time.sleep(2)
    blocks = OUT / "blocks"
    count = block_deck(decks[0].parent, blocks)
    shutil.copy(OUT / "reference" / "spice" / ".spiceinit", blocks / ".spiceinit")
    print(f"{count} nodes of {len(BLOCKS)} blocks saved in {blocks}/run.sp")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=blocks, capture_output=True, text=True,
                                env=environment)
    (blocks / "run.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0 or not (blocks / RECORD).is_file():
        raise SystemExit(f"ngspice failed on {blocks}/run.sp (exit {simulation.returncode})")

    text = reference_run.communicate()[0]
    (OUT / "reference.log").write_text(text)
    # signoff exits 1 when the row is missed; the record keeps the figure and the verdict
    if reference_run.returncode not in (0, 1) or "row smp_stress" not in text:
        raise SystemExit("reference run failed:\n" + text)


def measure(folder, cell, path, record):
    """(worst, [device lines], worst figure) of one block from measure.stress."""
    run = subprocess.run([sys.executable, "-m", "measure.stress", "--folder", str(folder), "--cell", cell,
                          "--path", path, "--record", record], capture_output=True, text=True)
    if run.returncode != 0:
        raise SystemExit(f"measure.stress failed on {cell}:\n{run.stderr}")
    lines = run.stdout.splitlines()
    worst = [WORST.match(line) for line in lines if WORST.match(line)]
    figure = [float(FIGURE.match(line).group(2)) for line in lines if FIGURE.match(line)]
    if len(worst) != 1 or len(figure) != 1:
        raise SystemExit(f"measure.stress printed no single worst line and figure for {cell}")
    return worst[0], [line for line in lines if DEVICE.match(line)], figure[0]


def pair_peaks(line):
    return max(float(value) for value in re.findall(r"v\w\w ([\d.]+) V", line))


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--short", "--untracked-files=no"], capture_output=True,
                           text=True).stdout.split("\n")
    changed = sorted(line[3:] for line in dirty if line.strip())
    return head, changed


def report(corner):
    folders = list((OUT / "reference" / "spec" / "smp_stress").glob(f"{corner}*/"))
    if len(folders) != 1:
        raise SystemExit(f"no single reference run for {corner} under {OUT}/reference")
    runs = [(SAMPLER[0], SAMPLER[1], folders[0], SAMPLER[2])]
    runs += [(cell, path, OUT / "blocks", RECORD) for cell, path in BLOCKS]
    head, changed = commit()
    vdd = re.search(r"(?m)^\.param vdd=([0-9.]+)", (folders[0] / "run.sp").read_text()).group(1)
    lines = [
        f"# Terminal-pair stress of the analog blocks, {corner}",
        "",
        f"Written by runs/run_stress.py {corner} on {date.today()}; do not edit. Commit {head}"
        + (f", with uncommitted changes to {', '.join(changed)}." if changed else "."),
        "",
        "Whole converter at transistor level, control event-driven (build/sar10_evt.spice, its",
        "output ports driven by kit cells), ladder (sar10_dac) and comparator (sar10_comp) from their",
        "extracted layouts (capacitance only), the other blocks schematic: benches/smp_stress.sp,",
        "pd released at 0.5 us with en high, vin 0 V for the wake's frame and 1.0 V for the next, 25 us,",
        f"vdd {vdd} V. The sampler's figure is the smp_stress row's run through signoff; the other blocks",
        "come from the same deck run by ngspice with their nodes saved instead. Each figure is the",
        "largest |v| over the raw time points of gate-source, gate-drain, gate-bulk and drain-source of",
        "any kit MOS device of the block (measure/stress.py), against the highest supply, 1.98 V.",
        "",
        "| Block | Instance | Worst (V) | Device | Pair | Nodes | At (us) | Devices over 1.98 V |",
        "|---|---|---|---|---|---|---|---|",
    ]
    details = []
    for cell, path, folder, record in runs:
        worst, device_lines, figure = measure(folder, cell, path, record)
        over = sum(pair_peaks(line) > 1.98 for line in device_lines)
        lines.append(f"| {cell} | {path} | {figure:.4f} | {worst.group(1)} | {worst.group(2)} | "
                     f"{worst.group(3)} | {worst.group(4)} | {over} of {len(device_lines)} |")
        ranked = sorted(device_lines, key=pair_peaks, reverse=True)[:5]
        details += ["", f"{cell}, the five devices with the largest pair:", "", "```", *ranked, "```"]
    lines += details
    REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def main():
    arguments = [word for word in sys.argv[1:] if not word.startswith("--")]
    corner = arguments[0] if arguments else "ff_hot"
    if "--report" not in sys.argv[1:]:
        simulate(corner)
    return report(corner)


if __name__ == "__main__":
    sys.exit(main())
