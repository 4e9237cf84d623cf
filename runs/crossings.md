# Benches at the crossings of the specified ranges

Written by runs/run_crossings.py (`make crossings`) on 2026-12-25; do not edit.
Each block's shortest bench ran once at each corner below, sample 0 (no mismatch),
with the blocks that signoff/sar10.toml simulates (drawn blocks extracted, the rest
schematic). A bench that failed to run is shown with its exit code and its last lines;
a bench that ran and missed a row keeps its figures, and the row reads missed below.

| corner | process, supply, temperature, passives |
|---|---|
| ss_hv_cold | ss, 1.98 V, -20 C, resistors and capacitors high |
| ff_lv_hot | ff, 1.62 V, 85 C, resistors and capacitors low |
| ss_rc_low | ss, 1.62 V, -20 C, resistors and capacitors low |
| ff_rc_high | ff, 1.98 V, 85 C, resistors and capacitors high |

## sar10_bias: bias_settle

| corner | case | settle_ns | imir_ua | ibias_sleep_na |
|---|---|---|---|---|
| ss_hv_cold | ss_hv_cold | 254.5 | 1.85 | 0.001802 |
| ff_lv_hot | ff_lv_hot | 242.4 | 2.348 | 0.01093 |
| ss_rc_low | ss_rc_low | 329.4 | 2.406 | 0.001802 |
| ff_rc_high | ff_rc_high | 304 | 1.795 | 0.01093 |

Rows of this bench judged at these corners:

- ss_hv_cold: row bias_settle, met on the schematic: 254.52 ns (at most 1000) at ss_hv_cold
- ff_lv_hot: row bias_settle, met on the schematic: 242.356 ns (at most 1000) at ff_lv_hot
- ss_rc_low: row bias_settle, met on the schematic: 329.4 ns (at most 1000) at ss_rc_low
- ff_rc_high: row bias_settle, met on the schematic: 304.041 ns (at most 1000) at ff_rc_high

## sar10_refbuf: refbuf_loop

| corner | case | phase_margin_deg | gbw_mhz |
|---|---|---|---|
| ss_hv_cold | ss_hv_cold | 79.34 | 8.652 |
| ff_lv_hot | ff_lv_hot | 68.76 | 8.418 |
| ss_rc_low | ss_rc_low | 75.07 | 12.23 |
| ff_rc_high | ff_rc_high | 73.58 | 5.523 |

Rows of this bench judged at these corners:

- ss_hv_cold: row refbuf_phase_margin, met on the schematic: 79.3426 deg (at least 55) at ss_hv_cold
- ff_lv_hot: row refbuf_phase_margin, met on the schematic: 68.7629 deg (at least 55) at ff_lv_hot
- ss_rc_low: row refbuf_phase_margin, met on the schematic: 75.0749 deg (at least 55) at ss_rc_low
- ff_rc_high: row refbuf_phase_margin, met on the schematic: 73.5803 deg (at least 55) at ff_rc_high

## sar10_refbuf: refbuf_settle

| corner | case | error_lsb | error_300ns_lsb | dip_mv |
|---|---|---|---|---|
| ss_hv_cold | ss_hv_cold | 9.2e-05 | 0.0003648 | 470.2 |
| ff_lv_hot | ff_lv_hot | 0.0003844 | 0.0002479 | 462 |
| ss_rc_low | ss_rc_low | 0.0008747 | 0.0008159 | 451.4 |
| ff_rc_high | ff_rc_high | 3.9e-05 | 0.000442 | 476.4 |

Rows of this bench judged at these corners:

- ss_hv_cold: row refbuf_settle, met on the schematic: 9.19999e-05 LSB (at most 0.25) at ss_hv_cold
- ff_lv_hot: row refbuf_settle, met on the schematic: 0.00038445 LSB (at most 0.25) at ff_lv_hot
- ss_rc_low: row refbuf_settle, met on the schematic: 0.000874659 LSB (at most 0.25) at ss_rc_low
- ff_rc_high: row refbuf_settle, met on the schematic: 3.89961e-05 LSB (at most 0.25) at ff_rc_high

## sar10_smp: smp_track

| corner | case | error_lsb | attenuation |
|---|---|---|---|
| ss_hv_cold | ss_hv_cold | 0.01926 | 0.4334 |
| ff_lv_hot | ff_lv_hot | 0.005929 | 0.4231 |
| ss_rc_low | ss_rc_low | 0.008373 | 0.4244 |
| ff_rc_high | ff_rc_high | 0.01263 | 0.4323 |

Rows of this bench judged at these corners:

- ss_hv_cold: row smp_track, met on the schematic: 0.019264 LSB (at most 0.25) at ss_hv_cold
- ff_lv_hot: row smp_track, met on the schematic: 0.00592871 LSB (at most 0.25) at ff_lv_hot
- ss_rc_low: row smp_track, met on the schematic: 0.00837342 LSB (at most 0.25) at ss_rc_low
- ff_rc_high: row smp_track, met on the schematic: 0.0126274 LSB (at most 0.25) at ff_rc_high

## sar10_dac: ladder_step

| corner | case | step_lsb | gain | plate9_rise_mv | plate0_rise_mv |
|---|---|---|---|---|---|
| ss_hv_cold | ss_hv_cold | 0.9752 | 0.861 | 0.001629 | 0.00123 |
| ff_lv_hot | ff_lv_hot | 0.9832 | 0.8427 | -0.005074 | -0.002604 |
| ss_rc_low | ss_rc_low | 0.9921 | 0.842 | -0.04303 | -0.2549 |
| ff_rc_high | ff_rc_high | 0.9696 | 0.8615 | 2.991e-06 | 0.0003455 |

## sar10_comp: comp_delay

| corner | case | decision_ns | comp_errors |
|---|---|---|---|
| ss_hv_cold | ss_hv_cold_vcm_0.0 | 3.44 | 0 |
| ss_hv_cold | ss_hv_cold_vcm_0.25 | 3.666 | 0 |
| ss_hv_cold | ss_hv_cold_vcm_0.5 | 4.021 | 0 |
| ss_hv_cold | ss_hv_cold_vcm_0.75 | 4.486 | 0 |
| ss_hv_cold | ss_hv_cold_vcm_1.0 | 2.869 | 0 |
| ff_lv_hot | ff_lv_hot_vcm_0.0 | 3.537 | 0 |
| ff_lv_hot | ff_lv_hot_vcm_0.25 | 3.56 | 0 |
| ff_lv_hot | ff_lv_hot_vcm_0.5 | 3.764 | 0 |
| ff_lv_hot | ff_lv_hot_vcm_0.75 | 3.301 | 0 |
| ff_lv_hot | ff_lv_hot_vcm_1.0 | 2.68 | 0 |
| ss_rc_low | ss_rc_low_vcm_0.0 | 5.786 | 0 |
| ss_rc_low | ss_rc_low_vcm_0.25 | 6.268 | 0 |
| ss_rc_low | ss_rc_low_vcm_0.5 | 7.323 | 0 |
| ss_rc_low | ss_rc_low_vcm_0.75 | 5.786 | 0 |
| ss_rc_low | ss_rc_low_vcm_1.0 | 3.832 | 0 |
| ff_rc_high | ff_rc_high_vcm_0.0 | 2.43 | 0 |
| ff_rc_high | ff_rc_high_vcm_0.25 | 2.454 | 0 |
| ff_rc_high | ff_rc_high_vcm_0.5 | 2.579 | 0 |
| ff_rc_high | ff_rc_high_vcm_0.75 | 2.655 | 0 |
| ff_rc_high | ff_rc_high_vcm_1.0 | 2.284 | 0 |

Rows of this bench judged at these corners:

- ss_hv_cold: row comp_decision_1mV, met on the schematic: 4.48567 ns (at most 50) at ss_hv_cold vcm=0.75; 5 values from 2.8686 to 4.4857
- ff_lv_hot: row comp_decision_1mV, met on the schematic: 3.76416 ns (at most 50) at ff_lv_hot vcm=0.5; 5 values from 2.6805 to 3.7642
- ss_rc_low: row comp_decision_1mV, met on the schematic: 7.32304 ns (at most 50) at ss_rc_low vcm=0.5; 5 values from 3.8323 to 7.323
- ff_rc_high: row comp_decision_1mV, met on the schematic: 2.65521 ns (at most 50) at ff_rc_high vcm=0.75; 5 values from 2.2838 to 2.6552

## sar10_pwr: pd_current

| corner | case | ipd_na | analog_na | vsw_2 |
|---|---|---|---|---|
| ss_hv_cold | ss_hv_cold | 2.187 | 2.187 | 0.04011 |
| ff_lv_hot | ff_lv_hot | 2.564 | 2.564 | 0.02676 |
| ss_rc_low | ss_rc_low | 0.5085 | 0.5085 | 0.03298 |
| ff_rc_high | ff_rc_high | 1.529 | 1.529 | 0.03024 |

Rows of this bench judged at these corners:

- ss_hv_cold: row pd_current, met on the schematic: 2.1866 nA (at most 200) at ss_hv_cold
- ff_lv_hot: row pd_current, met on the schematic: 2.564 nA (at most 200) at ff_lv_hot
- ss_rc_low: row pd_current, met on the schematic: 0.5085 nA (at most 200) at ss_rc_low
- ff_rc_high: row pd_current, met on the schematic: 1.5286 nA (at most 200) at ff_rc_high
