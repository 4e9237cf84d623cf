# ladder_step with each layer pair's capacitance moved apart (design review R6)

Extracted layout of sar10_dac (build/gds/sar10_dac.gds from layout/sar10_dac.tcl at commit
1062576), ladder_step at tt, sample 0 (no mismatch). For each case a copy of Magic's tech
file, with one pair's area and fringe values scaled by 1.1 or 0.9 in every extraction
style, replaces the kit's in a shadow kit of links under build/layer_pairs/CASE/pdk;
signoff extracts and simulates through it. Commands, from the project root:

    make layout
    python3 runs/layer_pairs.py

which runs, for each case, `PDK_ROOT=build/layer_pairs/CASE/pdk signoff sim
signoff/sar10_dac.toml ladder_step --corner tt --samples 0 -j 1 --out
build/layer_pairs/CASE/run`, two at a time, and prints the table below.

The pairs: m3_m2 is metal 3 over metal 2 (area, and the fringe of either edge onto the
other); m3_sub, m2_sub and m1_sub are a metal over the substrate and the wells (area and
perimeter); m4_m3 and m2_m1 as m3_m2.

| case | step_lsb | change (LSB) | gain |
|---|---|---|---|
| nominal | 0.9734 | +0.0000 | 0.85267 |
| m3_m2_+10 | 0.8540 | -0.1194 | 0.84969 |
| m3_m2_-10 | 1.0943 | +0.1209 | 0.85566 |
| m3_sub_+10 | 0.9882 | +0.0148 | 0.85264 |
| m3_sub_-10 | 0.9694 | -0.0040 | 0.85270 |
| m2_sub_+10 | 0.9776 | +0.0042 | 0.85009 |
| m2_sub_-10 | 0.9746 | +0.0012 | 0.85526 |
| m4_m3_+10 | 0.9919 | +0.0185 | 0.85320 |
| m4_m3_-10 | 0.9727 | -0.0007 | 0.85213 |
| m1_sub_+10 | 0.9858 | +0.0124 | 0.85199 |
| m1_sub_-10 | 0.9765 | +0.0031 | 0.85335 |
| m2_m1_+10 | 0.9814 | +0.0080 | 0.85181 |
| m2_m1_-10 | 0.9763 | +0.0029 | 0.85353 |

Every case stays inside the 0.1 to 1.9 LSB of ladder_step_511_512; the widest is 0.854 to
1.094 LSB. Both signs of m1_sub, m2_m1 and m2_sub move the step the same way by up to
0.012 LSB, so changes of that size are the run's own scatter, not a pair's effect.

The split shield tracks only in part. Metal 3 over metal 2 moves the step by -0.12 LSB for
+10 % and +0.12 LSB for -10 %: the shield carries, besides its z_k / z_9 split, the vdac
trims of layout/sar10_dac.tcl (TRIM: n8 +33.5 fF, n7 +9.6 fF, n5 +3.6 fF), which cancel
wiring capacitance of other pairs (sheet edges to the grounded fence and ring, top-plate
fringe) and scale with metal 3 over metal 2 while what they cancel does not. About 1 LSB
of step error is cancelled that way; a tenth of it is the 0.12 LSB seen here.

The first drawn ladder, with the resets of n1..n8 at the top of the array and their routes
through the dummy ring, gave 0.9664 LSB nominal and -0.1456 / +0.1468 LSB for metal 3 over
metal 2 moved +10 / -10 % (same script, layout at commit 8e02489).
