# convert on comparator mismatch sample 18, ff_hot

Written by runs/run_convert_sample.py ff_hot 18 on 2026-12-25; do not edit.
Whole converter at transistor level, the drawn blocks extracted, the convert bench with
0.0 and 1.0 V as its lowest and highest inputs. The reference run has no mismatch; the
sample run has the kit's mismatch at seed 18 in every device, and its comparator
carries the draws of that sample of the comp_offset row.

| input (V) | code, no mismatch | residual (LSB) | code, sample | residual (LSB) |
|---|---|---|---|---|
| -0.0000 | 0 | +5.215 | 0 | +3.035 |
| 0.1569 | 141 | -3.156 | 145 | -2.377 |
| 0.2939 | 272 | -2.503 | 277 | -1.635 |
| 0.4309 | 403 | -1.851 | 409 | -0.892 |
| 0.5689 | 536 | -0.149 | 543 | +0.893 |
| 0.7059 | 667 | +0.504 | 674 | +0.636 |
| 0.8429 | 798 | +1.157 | 805 | +0.379 |
| 0.9999 | 947 | +0.782 | 955 | -0.038 |

| figure | no mismatch | sample |
|---|---|---|
| gain_lsb_per_v | 951.4430 | 958.0880 |
| offset_lsb | -5.1684 | -2.9893 |
| full_scale_v | 1.0817 | 1.0719 |
| code_error_lsb | 5.2150 | 3.0346 |

The reference run's rows as signoff judged them (its table), with 0.0 and 1.0 V
among the inputs, so a code clipped at 0 or 1023 counts against the line:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: whole converter at transistor level converts 8 held inputs from 2 to 98 % of full scale; worst distance of a code from the least-squares line through all 8 | at most 1.5 | 5.215 | LSB | ff_hot vin_high=1.0 vin_low=0.0 | 5.215 | 5.215 | missed on the schematic |
| Main function at every corner: the same conversion of 8 held inputs (transistors) | at most 1.5 | 5.215 | LSB | ff_hot vin_high=1.0 vin_low=0.0 | 5.215 | 5.215 | missed on the schematic |
| Full-scale input G*vrp*Cc/Ch from the line fit of the convert bench (transistors, whole converter) | at least 1.01 | 1.0817 | V | ff_hot vin_high=1.0 vin_low=0.0 | 1.0817 | 1.0817 | met on the schematic |
