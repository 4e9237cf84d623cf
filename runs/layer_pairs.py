#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layer_pairs.py  extracted ladder step with one layer pair moved
# ------------------------------------------------------------------------------
"""Extracted ladder_step at tt, sample 0, with each layer pair's capacitance
moved +10 % and -10 % apart from the others.

For each case a shadow kit is laid under build/layer_pairs/CASE/pdk: links to the
installed kit everywhere but Magic's tech file, which is a copy with one pair's
area and fringe values scaled. signoff then extracts and simulates through that
kit (PDK_ROOT points at the shadow), so the extraction is signoff's own.

Run from the project root after `make layout`:  python3 runs/layer_pairs.py
It prints a Markdown table of step_lsb and gain per case.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OUT = Path("build/layer_pairs")
JOBS = 2

# a pair: the (keyword, layers) heads of the tech-file lines whose last number
# is that pair's capacitance per area or per edge length
PAIRS = {
    "m3_m2": [("defaultoverlap", "allm3 metal3 allm2 metal2"),
              ("defaultsideoverlap", "allm3 metal3 allm2 metal2"),
              ("defaultsideoverlap", "allm2 metal2 allm3 metal3")],
    "m3_sub": [("defaultareacap", "allm3 metal3"),
               ("defaultperimeter", "allm3 metal3"),
               ("defaultoverlap", "allm3 metal3 nwell,pwell well"),
               ("defaultsideoverlap", "allm3 metal3 nwell,pwell well")],
    "m2_sub": [("defaultareacap", "allm2 metal2"),
               ("defaultperimeter", "allm2 metal2"),
               ("defaultoverlap", "allm2 metal2 nwell,pwell well"),
               ("defaultsideoverlap", "allm2 metal2 nwell,pwell well")],
    "m4_m3": [("defaultoverlap", "allm4 metal4 allm3 metal3"),
              ("defaultsideoverlap", "allm4 metal4 allm3 metal3"),
              ("defaultsideoverlap", "allm3 metal3 allm4 metal4")],
    "m1_sub": [("defaultareacap", "allm1 metal1"),
               ("defaultperimeter", "allm1 metal1"),
               ("defaultoverlap", "allm1 metal1 nwell,pwell well"),
               ("defaultsideoverlap", "allm1 metal1 nwell,pwell well")],
    "m2_m1": [("defaultoverlap", "allm2 metal2 allm1 metal1"),
              ("defaultsideoverlap", "allm2 metal2 allm1 metal1"),
              ("defaultsideoverlap", "allm1 metal1 allm2 metal2")],
}


def scaled_tech(text, heads, factor):
    """The tech file with the last number of every matching line scaled."""
    count = 0
    lines = []
    for line in text.splitlines(keepends=True):
        words = line.split()
        if len(words) >= 3:
            head = (words[0], " ".join(words[1:-1]))
            if head in heads:
                value = float(words[-1]) * factor
                line = re.sub(r"[-0-9.eE]+(\s*)$", f"{value:.4f}\\1", line)
                count += 1
        lines.append(line)
    return "".join(lines), count


def shadow_kit(case, heads, factor):
    """A kit folder of links with one scaled tech file; returns its root."""
    root = (OUT / case / "pdk").resolve()
    magic = root / "sky130A" / "libs.tech" / "magic"
    magic.mkdir(parents=True, exist_ok=True)
    for entry in KIT.iterdir():
        if entry.name != "sky130A" and not (root / entry.name).exists():
            (root / entry.name).symlink_to(entry)
    for entry in (KIT / "sky130A").iterdir():
        if entry.name != "libs.tech" and not (root / "sky130A" / entry.name).exists():
            (root / "sky130A" / entry.name).symlink_to(entry)
    for entry in (KIT / "sky130A" / "libs.tech").iterdir():
        if entry.name != "magic" and not (root / "sky130A" / "libs.tech" / entry.name).exists():
            (root / "sky130A" / "libs.tech" / entry.name).symlink_to(entry)
    for entry in (KIT / "sky130A" / "libs.tech" / "magic").iterdir():
        target = magic / entry.name
        if entry.name == "sky130A.tech":
            text, count = scaled_tech(entry.read_text(), heads, factor)
            if heads and count == 0:
                sys.exit(f"{case}: no tech-file line matched")
            target.write_text(text)
        elif not target.exists():
            target.symlink_to(entry)
    return root


def run(case, heads, factor):
    root = shadow_kit(case, heads, factor)
    env = dict(os.environ, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    out = OUT / case / "run"
    cmd = ["signoff", "sim", "signoff/sar10_dac.toml", "ladder_step", "--corner", "tt",
           "--samples", "0", "-j", "1", "--out", str(out)]
    log = subprocess.run(cmd, env=env, capture_output=True, text=True)
    (OUT / case / "sim.log").write_text(log.stdout + log.stderr)
    figures = dict(re.findall(r"(step_lsb|gain)=([-0-9.eE+]+)", log.stdout))
    if log.returncode or len(figures) < 2:
        return case, None, None
    return case, float(figures["step_lsb"]), float(figures["gain"])


def main():
    cases = [("nominal", [], 1.0)]
    for pair, heads in PAIRS.items():
        for sign, factor in (("+10", 1.1), ("-10", 0.9)):
            cases.append((f"{pair}_{sign}", heads, factor))
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda c: run(*c), cases))
    nominal = results[0][1]
    print("| case | step_lsb | change (LSB) | gain |")
    print("|---|---|---|---|")
    failed = False
    for case, step, gain in results:
        if step is None:
            print(f"| {case} | failed | | |")
            failed = True
            continue
        print(f"| {case} | {step:.4f} | {step - nominal:+.4f} | {gain:.5f} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
