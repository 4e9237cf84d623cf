#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# shield_trim.py  vdac shield trims from an extracted ladder
# ------------------------------------------------------------------------------
"""Design aid for layout/sar10_dac.tcl (TRIM): how much metal-3 to metal-2
capacitance each node n1..n8 should move from its vss shield to its vdac shield
so that every bit weight of the extracted ladder is binary.

Reads the extracted netlist that `signoff sim signoff/sar10_dac.toml ladder_step
--corner tt --samples 0 --out DIR` leaves in DIR/netlists/sar10_dac.spice, and the
unit capacitance that the same run printed (unit_ff). A charge solve of the
capacitances alone (wiring and MIM units; transistors left out) gives the bit
weights; a Newton step on the eight trims makes them binary. The step itself is
judged by the ladder_step bench, not here.

Usage: python3 runs/shield_trim.py DIR/netlists/sar10_dac.spice UNIT_FF
"""

import collections
import re
import sys

import numpy as np

NODES = [f"n{k}" for k in range(9)] + ["vdac"]
LOAD_F = 1.0e-12                        # sampler on vdac: gain only


def read_caps(path, unit_f):
    caps = collections.defaultdict(float)
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("C"):
            a, b, value = words[1], words[2], float(words[3])
        elif words[0].startswith("X") and "cap_mim" in line:
            a, b, value = words[1], words[2], unit_f
        else:
            continue
        if a != b:
            caps[tuple(sorted((a, b)))] += value
    return caps


def vdac(caps, code):
    """Charge solve: all nodes reset to 0, then plate k to 1 V where bit k is set."""
    index = {n: i for i, n in enumerate(NODES)}
    a = np.zeros((len(NODES), len(NODES)))
    rhs = np.zeros(len(NODES))
    a[index["vdac"], index["vdac"]] += LOAD_F
    for (p, q), c in caps.items():
        for x, y in ((p, q), (q, p)):
            if x not in index:
                continue
            a[index[x], index[x]] += c
            if y in index:
                a[index[x], index[y]] -= c
            else:
                plate = re.fullmatch(r"plate(\d)", y)
                if plate and (code >> int(plate.group(1))) & 1:
                    rhs[index[x]] += c
    return np.linalg.solve(a, rhs)[index["vdac"]]


def weight_errors(caps, trims):
    """Bit weights 0..8 against bit 9, in LSB, with the trims applied."""
    moved = dict(caps)
    for k, t in enumerate(trims, start=1):
        moved[tuple(sorted((f"n{k}", "vss")))] = moved.get(tuple(sorted((f"n{k}", "vss"))), 0) - t * 1e-15
        moved[tuple(sorted((f"n{k}", "vdac")))] = moved.get(tuple(sorted((f"n{k}", "vdac"))), 0) + t * 1e-15
    zero = vdac(moved, 0)
    w = np.array([vdac(moved, 1 << j) - zero for j in range(10)])
    return w[:9] / w[9] * 512 - 2.0 ** np.arange(9)


def main():
    caps = read_caps(sys.argv[1], float(sys.argv[2]) * 1e-15)
    trims = np.zeros(8)
    before = weight_errors(caps, trims)
    for _ in range(3):
        e0 = weight_errors(caps, trims)
        jac = np.zeros((9, 8))
        for k in range(8):
            step = trims.copy()
            step[k] += 1.0
            jac[:, k] = weight_errors(caps, step) - e0
        trims = trims - np.linalg.lstsq(jac, e0, rcond=None)[0]
    print("bit weight errors, bits 0..8 (LSB):", " ".join(f"{x:+.3f}" for x in before))
    print("trims n1..n8, vss to vdac (fF):   ", " ".join(f"{x:+.1f}" for x in trims))
    print("weight errors after the trims:     ", " ".join(f"{x:+.3f}" for x in weight_errors(caps, trims)))


if __name__ == "__main__":
    main()
