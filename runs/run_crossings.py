#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_crossings.py  each block's shortest bench at the range crossings
# ------------------------------------------------------------------------------
"""Writes runs/crossings.md from `signoff sim` runs of runs/crossings.toml.

Run from the project root after `make build` (make crossings). Every bench runs once at
each crossing corner, on sample 0 (no mismatch), with what signoff/sar10.toml simulates
for each block (the drawn blocks extracted, the rest schematic).
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

CONFIG = "runs/crossings.toml"
OUT = Path("build/crossings")
REPORT = Path("runs/crossings.md")

CORNERS = {
    "ss_hv_cold": "ss, 1.98 V, -20 C, resistors and capacitors high",
    "ff_lv_hot": "ff, 1.62 V, 85 C, resistors and capacitors low",
    "ss_rc_low": "ss, 1.62 V, -20 C, resistors and capacitors low",
    "ff_rc_high": "ff, 1.98 V, 85 C, resistors and capacitors high",
}

# block, bench, figures shown
BENCHES = [
    ("sar10_bias", "bias_settle", ["settle_ns", "imir_ua", "ibias_sleep_na"]),
    ("sar10_refbuf", "refbuf_loop", ["phase_margin_deg", "gbw_mhz"]),
    ("sar10_refbuf", "refbuf_settle", ["error_lsb", "error_300ns_lsb", "dip_mv"]),
    ("sar10_smp", "smp_track", ["error_lsb", "attenuation"]),
    ("sar10_dac", "ladder_step", ["step_lsb", "gain", "plate9_rise_mv", "plate0_rise_mv"]),
    ("sar10_comp", "comp_delay", ["decision_ns", "comp_errors"]),
    ("sar10_pwr", "pd_current", ["ipd_na", "analog_na", "vsw_2"]),
]


def run(bench, corner):
    folder = OUT / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(folder)]
    done = subprocess.run(command, capture_output=True, text=True)
    return bench, corner, done.returncode, done.stdout + done.stderr, folder


FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


def figures(folder, bench):
    """Each case of the bench, from its run and post logs, as (label, {name: value})."""
    cases = []
    for case in sorted((folder / "spec" / bench).iterdir()):
        found = {}
        for log in ("run.log", "post.log"):
            path = case / log
            if path.exists():
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE.match(line.strip())
                    if match:
                        found[match.group(1)] = f"{float(match.group(2)):.4g}"
        cases.append((case.name, found))
    return cases


def rows(text):
    return [line for line in text.splitlines() if line.startswith("row ")]


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 3
    OUT.mkdir(parents=True, exist_ok=True)
    work = [(bench, corner) for _, bench, _ in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(jobs) as pool:
        results = {(b, c): (code, text, folder)
                   for b, c, code, text, folder in pool.map(lambda w: run(*w), work)}

    lines = [
        "# Benches at the crossings of the specified ranges",
        "",
        f"Written by runs/run_crossings.py (`make crossings`) on {date.today()}; do not edit.",
        "Each block's shortest bench ran once at each corner below, sample 0 (no mismatch),",
        "with the blocks that signoff/sar10.toml simulates (drawn blocks extracted, the rest",
        "schematic). A bench that failed to run is shown with its exit code and its last lines;",
        "a bench that ran and missed a row keeps its figures, and the row reads missed below.",
        "",
        "| corner | process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {name} | {text} |" for name, text in CORNERS.items()]
    failed = 0
    missed = 0
    for block, bench, shown in BENCHES:
        lines += ["", f"## {block}: {bench}", "", "| corner | case | " + " | ".join(shown) + " |",
                  "|---" * (len(shown) + 2) + "|"]
        verdicts = []
        for corner in CORNERS:
            code, text, folder = results[(bench, corner)]
            judged = rows(text)
            ran = code == 0 or (code == 1 and any(", missed " in line for line in judged))
            cases = figures(folder, bench) if ran else []
            if not cases:
                failed += 1
                tail = " / ".join(text.strip().splitlines()[-3:])
                lines.append(f"| {corner} | run failed (exit {code}): {tail} |" + " |" * len(shown))
                continue
            for label, found in cases:
                cells = [found.get(name, "not printed") for name in shown]
                lines.append(f"| {corner} | {label} | " + " | ".join(cells) + " |")
            missed += code != 0
            verdicts += [f"- {corner}: {line}" for line in judged]
        if verdicts:
            lines += ["", "Rows of this bench judged at these corners:", ""] + verdicts
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"{REPORT}: {len(work)} runs, {failed} failed to run, {missed} missed a row")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
