# Model records: full ramp and long spectrum

Written by runs/run_model.py (4 mismatch samples a corner; `make model-runs`) on
2026-12-25. Source: the real-number model (model/sar10.sv), with each run's
parameters from its block runs (model_sndr's: ladder and comparator extracted, the other
blocks schematic; noise terms are .noise estimates). RUN is CORNER_SAMPLES/CORNER or
CORNER_sample_N; the two last rows move bit 9's weight of the nominal tt set. DNL and INL:
code density on a ramp of 16 samples a code, largest magnitude with its sign.
Spectrum: 16384 samples, 8191 cycles, -1 dBFS, rectangular window.

| run | code 0 input (mV) | span (V) | DNL max (LSB) | INL max (LSB) | missing codes | SNDR (dB) | SFDR (dB) | ENOB |
|---|---|---|---|---|---|---|---|---|
| ff_hot_0/ff_hot | -16.43 | 1.06330 | -0.375 | 0.262 | 0 | 59.57 | 86.02 | 9.60 |
| ff_hot_4/ff_hot_sample_1 | -13.35 | 1.06811 | 0.376 | -0.417 | 0 | 59.60 | 85.23 | 9.61 |
| ff_hot_4/ff_hot_sample_2 | -16.41 | 1.06257 | -0.375 | 0.253 | 0 | 59.58 | 84.57 | 9.60 |
| ff_hot_4/ff_hot_sample_3 | -14.35 | 1.06243 | -0.313 | 0.262 | 0 | 59.55 | 86.22 | 9.60 |
| ss_cold_0/ss_cold | -20.72 | 1.08049 | -0.375 | -0.368 | 0 | 60.29 | 82.84 | 9.72 |
| ss_cold_4/ss_cold_sample_1 | -18.66 | 1.08537 | -0.313 | -0.410 | 0 | 60.28 | 82.44 | 9.72 |
| ss_cold_4/ss_cold_sample_2 | -17.55 | 1.07973 | -0.375 | -0.375 | 0 | 60.29 | 83.08 | 9.72 |
| ss_cold_4/ss_cold_sample_3 | -21.78 | 1.07957 | -0.375 | -0.375 | 0 | 60.26 | 80.98 | 9.72 |
| ss_cold_4/ss_cold_sample_4 | -17.59 | 1.07865 | -0.437 | -0.379 | 0 | 60.27 | 83.32 | 9.72 |
| tt_0/tt | -19.69 | 1.07282 | -0.375 | -0.365 | 0 | 60.02 | 85.43 | 9.68 |
| tt_4/tt_sample_1 | -16.59 | 1.07768 | -0.437 | -0.383 | 0 | 60.02 | 85.76 | 9.68 |
| tt_4/tt_sample_2 | -17.58 | 1.07207 | -0.375 | -0.394 | 0 | 60.01 | 85.52 | 9.68 |
| tt_4/tt_sample_3 | -18.65 | 1.07194 | -0.375 | -0.344 | 0 | 60.01 | 85.57 | 9.68 |
| tt_4/tt_sample_4 | -15.53 | 1.07100 | 0.376 | -0.333 | 0 | 59.99 | 85.87 | 9.67 |
| tt, 511 to 512 step 0.1 LSB | -19.69 | 1.07202 | -0.937 | -0.677 | 0 | 58.99 | 69.32 | 9.51 |
| tt, 511 to 512 step 1.9 LSB | -19.69 | 1.07391 | 0.938 | -0.740 | 0 | 58.28 | 66.11 | 9.39 |

Sampled runs whose block runs gave no parameters (see their command.log under build/model_runs): ff_hot_sample_4.
