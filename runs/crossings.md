# Benches at the crossings of the specified ranges

Written by runs/run_crossings.py (`make crossings`) on 2026-12-25; do not edit.
Each block's shortest bench ran once at each corner below, sample 0 (no mismatch),
with the blocks that signoff/sar10.toml simulates (drawn blocks extracted, the rest
schematic). A bench that failed to run is shown with its exit code and its last lines.

| corner | process, supply, temperature, passives |
|---|---|
| ss_hv_cold | ss, 1.98 V, -20 C, resistors and capacitors high |
| ff_lv_hot | ff, 1.62 V, 85 C, resistors and capacitors low |
| ss_rc_low | ss, 1.62 V, -20 C, resistors and capacitors low |
| ff_rc_high | ff, 1.98 V, 85 C, resistors and capacitors high |

## sar10_bias: bias_settle

| corner | case | settle_ns | imir_ua | ibias_sleep_na |
|---|---|---|---|---|
| ss_hv_cold | ss_hv_cold | 250.76 | 1.8503 | 0.0018019 |
| ff_lv_hot | ff_lv_hot | 239.21 | 2.3483 | 0.010934 |
| ss_rc_low | ss_rc_low | 328.66 | 2.4057 | 0.0018019 |
| ff_rc_high | ff_rc_high | 299.42 | 1.7953 | 0.010934 |

Rows of this bench judged at these corners:

- ss_hv_cold: row bias_settle, met on the schematic: 250.764 ns (at most 1000) at ss_hv_cold
- ff_lv_hot: row bias_settle, met on the schematic: 239.209 ns (at most 1000) at ff_lv_hot
- ss_rc_low: row bias_settle, met on the schematic: 328.662 ns (at most 1000) at ss_rc_low
- ff_rc_high: row bias_settle, met on the schematic: 299.424 ns (at most 1000) at ff_rc_high

## sar10_refbuf: refbuf_loop

| corner | case | phase_margin_deg | gbw_mhz |
|---|---|---|---|
| ss_hv_cold | ss_hv_cold | 80.968 | 9.0842 |
| ff_lv_hot | ff_lv_hot | 71.041 | 8.8035 |
| ss_rc_low | ss_rc_low | 77.252 | 12.882 |
| ff_rc_high | ff_rc_high | 75.541 | 5.7344 |

Rows of this bench judged at these corners:

- ss_hv_cold: row refbuf_phase_margin, met on the schematic: 80.9677 deg (at least 55) at ss_hv_cold
- ff_lv_hot: row refbuf_phase_margin, met on the schematic: 71.041 deg (at least 55) at ff_lv_hot
- ss_rc_low: row refbuf_phase_margin, met on the schematic: 77.2517 deg (at least 55) at ss_rc_low
- ff_rc_high: row refbuf_phase_margin, met on the schematic: 75.5415 deg (at least 55) at ff_rc_high

## sar10_refbuf: refbuf_settle

| corner | case | error_lsb | error_300ns_lsb | dip_mv |
|---|---|---|---|---|
| ss_hv_cold | ss_hv_cold | 0.00028613 | 5.075e-05 | 475.43 |
| ff_lv_hot | ff_lv_hot | 0.00067735 | 0.00070725 | 467 |
| ss_rc_low | ss_rc_low | 0.0011212 | 0.0011819 | 458.84 |
| ff_rc_high | ff_rc_high | 0.00033864 | 0.0010056 | 479.63 |

Rows of this bench judged at these corners:

- ss_hv_cold: row refbuf_settle, met on the schematic: 0.000286129 LSB (at most 0.25) at ss_hv_cold
- ff_lv_hot: row refbuf_settle, met on the schematic: 0.000677351 LSB (at most 0.25) at ff_lv_hot
- ss_rc_low: row refbuf_settle, met on the schematic: 0.0011212 LSB (at most 0.25) at ss_rc_low
- ff_rc_high: row refbuf_settle, met on the schematic: 0.000338636 LSB (at most 0.25) at ff_rc_high

## sar10_smp: smp_track

| corner | case | error_lsb | attenuation |
|---|---|---|---|
| ss_hv_cold | ss_hv_cold | 0.081505 | 0.45787 |
| ff_lv_hot | ff_lv_hot | 0.10279 | 0.45604 |
| ss_rc_low | ss_rc_low | 0.1288 | 0.45609 |
| ff_rc_high | ff_rc_high | 0.06905 | 0.45783 |

Rows of this bench judged at these corners:

- ss_hv_cold: row smp_track, met on the schematic: 0.0815049 LSB (at most 0.25) at ss_hv_cold
- ff_lv_hot: row smp_track, met on the schematic: 0.102793 LSB (at most 0.25) at ff_lv_hot
- ss_rc_low: row smp_track, met on the schematic: 0.128803 LSB (at most 0.25) at ss_rc_low
- ff_rc_high: row smp_track, met on the schematic: 0.0690498 LSB (at most 0.25) at ff_rc_high

## sar10_dac: ladder_step

| corner | case | step_lsb | gain | plate9_rise_mv | plate0_rise_mv |
|---|---|---|---|---|---|
| ss_hv_cold | ss_hv_cold | 1.0511 | 0.87821 | -0.001229 | 0.00017971 |
| ff_lv_hot | ff_lv_hot | 1.0584 | 0.86284 | -0.00069881 | 0.00056818 |
| ss_rc_low | ss_rc_low | 1.0582 | 0.86199 | -0.025775 | -0.094884 |
| ff_rc_high | ff_rc_high | 1.046 | 0.87876 | -0.001439 | -0.00020555 |

## sar10_comp: comp_delay

| corner | case | decision_ns | comp_errors |
|---|---|---|---|
| ss_hv_cold | ss_hv_cold vcm=0.0 | 2.006 | 0 |
| ss_hv_cold | ss_hv_cold vcm=0.25 | 2.1961 | 0 |
| ss_hv_cold | ss_hv_cold vcm=0.5 | 2.628 | 0 |
| ss_hv_cold | ss_hv_cold vcm=0.75 | 3.3853 | 0 |
| ss_hv_cold | ss_hv_cold vcm=1.0 | 1.5975 | 0 |
| ff_lv_hot | ff_lv_hot vcm=0.0 | 1.7368 | 0 |
| ff_lv_hot | ff_lv_hot vcm=0.25 | 1.8655 | 0 |
| ff_lv_hot | ff_lv_hot vcm=0.5 | 2.1266 | 0 |
| ff_lv_hot | ff_lv_hot vcm=0.75 | 1.7527 | 0 |
| ff_lv_hot | ff_lv_hot vcm=1.0 | 1.13 | 0 |
| ss_rc_low | ss_rc_low vcm=0.0 | 2.6936 | 0 |
| ss_rc_low | ss_rc_low vcm=0.25 | 3.2016 | 0 |
| ss_rc_low | ss_rc_low vcm=0.5 | 5.1157 | 0 |
| ss_rc_low | ss_rc_low vcm=0.75 | 4.2561 | 0 |
| ss_rc_low | ss_rc_low vcm=1.0 | 1.6121 | 0 |
| ff_rc_high | ff_rc_high vcm=0.0 | 1.5149 | 0 |
| ff_rc_high | ff_rc_high vcm=0.25 | 1.5886 | 0 |
| ff_rc_high | ff_rc_high vcm=0.5 | 1.7102 | 0 |
| ff_rc_high | ff_rc_high vcm=0.75 | 1.6678 | 0 |
| ff_rc_high | ff_rc_high vcm=1.0 | 1.1891 | 0 |

Rows of this bench judged at these corners:

- ss_hv_cold: row comp_decision_1mV, met on the schematic: 3.38534 ns (at most 50) at ss_hv_cold vcm=0.75; 5 values from 1.5975 to 3.3853
- ff_lv_hot: row comp_decision_1mV, met on the schematic: 2.12656 ns (at most 50) at ff_lv_hot vcm=0.5; 5 values from 1.13 to 2.1266
- ss_rc_low: row comp_decision_1mV, met on the schematic: 5.11573 ns (at most 50) at ss_rc_low vcm=0.5; 5 values from 1.6121 to 5.1157
- ff_rc_high: row comp_decision_1mV, met on the schematic: 1.71016 ns (at most 50) at ff_rc_high vcm=0.5; 5 values from 1.1891 to 1.7102

## sar10_pwr: pd_current

| corner | case | ipd_na | analog_na | vsw_2 |
|---|---|---|---|---|
| ss_hv_cold | ss_hv_cold | not printed | 1.733 | 0.047767 |
| ff_lv_hot | ff_lv_hot | not printed | 1.8124 | 0.031226 |
| ss_rc_low | ss_rc_low | not printed | 0.96421 | 0.039983 |
| ff_rc_high | ff_rc_high | not printed | 1.508 | 0.034679 |

Rows of this bench judged at these corners:

- ss_hv_cold: row pd_current, met on the schematic: 1.733 nA (at most 200) at ss_hv_cold
- ff_lv_hot: row pd_current, met on the schematic: 1.8124 nA (at most 200) at ff_lv_hot
- ss_rc_low: row pd_current, met on the schematic: 0.9642 nA (at most 200) at ss_rc_low
- ff_rc_high: row pd_current, met on the schematic: 1.508 nA (at most 200) at ff_rc_high
