# convert on comparator mismatch sample 18, ff_hot

Written by runs/run_convert_sample.py ff_hot 18 on 2026-12-25; do not edit.
Whole converter at transistor level, the drawn blocks extracted, the convert bench with
0.0 and 1.0 V as its lowest and highest inputs. The reference run has no mismatch; the
sample run has the kit's mismatch at seed 18 in every device, and its comparator
carries the draws of that sample of the comp_offset row.

| input (V) | code, no mismatch | residual (LSB) | code, sample | residual (LSB) |
|---|---|---|---|---|
| -0.0000 | 15 | -0.646 | 17 | -0.323 |
| 0.1570 | 167 | +0.330 | 168 | -0.251 |
| 0.2940 | 299 | +0.541 | 300 | +0.042 |
| 0.4310 | 430 | -0.249 | 432 | +0.335 |
| 0.5690 | 563 | -0.000 | 565 | +0.666 |
| 0.7060 | 695 | +0.210 | 696 | -0.041 |
| 0.8430 | 827 | +0.421 | 828 | +0.253 |
| 1.0000 | 977 | -0.607 | 978 | -0.681 |

| figure | no mismatch | sample |
|---|---|---|
| gain_lsb_per_v | 961.9720 | 961.3720 |
| offset_lsb | 15.6503 | 17.3250 |
| full_scale_v | 1.0482 | 1.0471 |
| code_error_lsb | 0.6461 | 0.6806 |

The reference run's rows as signoff judged them (its table), with 0.0 and 1.0 V
among the inputs, so a code clipped at 0 or 1023 counts against the line:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Main function at typical: whole converter at transistor level converts 8 held inputs from 2 to 98 % of full scale; worst distance of a code from the least-squares line through all 8 | at most 1.5 | 0.6461 | LSB | ff_hot vin_high=1.0 vin_low=0.0 | 0.6461 | 0.6461 | met on the schematic |
| Main function at every corner: the same conversion of 8 held inputs (transistors) | at most 1.5 | 0.6461 | LSB | ff_hot vin_high=1.0 vin_low=0.0 | 0.6461 | 0.6461 | met on the schematic |
| Full-scale input G*vrp*Cc/Ch from the line fit of the convert bench (transistors, whole converter) | at least 1.01 | 1.0482 | V | ff_hot vin_high=1.0 vin_low=0.0 | 1.0482 | 1.0482 | met on the schematic |
