# Sign-off cost: comparisons before and after each change

Each change of a deck or of its integration settings made to bring `make test` towards
200 CPU-minutes is listed here with the figures it gives before and after, at tt and at the
corner where its row is tightest. Every run named here was a `signoff sim` of one bench at
one corner on this machine (8 cores, AMD EPYC, 23 GB), ladder and comparator extracted, the
other blocks schematic, with other runs sharing the machine (load 5 to 10 on 8 cores). CPU
times are user + system seconds of the `signoff sim` process and its children from
`/usr/bin/time`; they grow by about a third when the machine is fully loaded, so they
compare changes, not machines. "Before" is the deck as it stood at f0ed07d (checked out
beside the work tree for the wake run), "after" the deck as committed.

## 1. Event-driven control

The synthesised control (117 kit cells, about 1,540 MOSFETs) runs as XSPICE event-driven
gates from the same Yosys netlist (rtl/to_xspice.py, build/sar10_ctrl_evt.spice), every
output port still driven by a kit cell at transistor level. convert, agreement,
enable_idle, smp_stress and wake at ss_cold and ff_hot use it; wake at tt (the conversion
run at tt that keeps the whole logic as transistors, through its reset) and active_power
and pd_current keep the kit cells.

convert at ff_hot, where full_scale_input is tightest (1.048 V against 1.01 V):

| input (V) | code, kit cells, 5 ns step (before) | code, event-driven, 5 ns step | code, event-driven, 20 ns step (after) |
|---|---|---|---|
| 0.02 | 35 | 35 | 35 |
| 0.157 | 167 | 167 | 167 |
| 0.294 | 299 | 299 | 299 |
| 0.431 | 430 | 431 | 431 |
| 0.569 | 563 | 563 | 563 |
| 0.706 | 695 | 695 | 695 |
| 0.843 | 827 | 827 | 827 |
| 0.98 | 958 | 958 | 958 |
| code_error_lsb | 0.4052 | 0.4729 | 0.4728 |
| full_scale_v | 1.0483 | 1.0481 | 1.0481 |
| offset_lsb | 15.935 | 16.15 | 16.15 |
| CPU (s) | 3,563 | 1,088 | 1,222 |

convert at tt, where convert_typical and convert_corners are tightest (0.5646 LSB in the CI
run of 466ae17; the kit-cell run below took the two decks of four inputs that the agreement
bench used, with the 20 ns step):

| input (V) | code, kit cells | code, event-driven, 20 ns step (after) |
|---|---|---|
| 0.02 | 37 | 37 |
| 0.157 | 168 | 168 |
| 0.294 | 299 | 299 |
| 0.431 | 430 | 430 |
| 0.569 | 561 | 561 |
| 0.706 | 692 | 692 |
| 0.843 | 822 | 822 |
| 0.98 | 953 | 952 |
| code_error_lsb | 0.5644 (CI run of 466ae17: 0.5646) | 0.6745 |
| full_scale_v | 1.0543 | 1.0548 |
| offset_lsb | 18.36 | 18.56 |
| CPU (s) | 4,212 (two decks) | 1,290 |

One input at each corner converts one code apart, each where the kit-cell run's residual
was large (0.431 V at ff_hot, -0.40 LSB; 0.98 V at tt): the event-driven control draws no
switching current from vdd_sw but its output buffers', and its edges come from the
buffers, so a decision taken within a few tenths of an LSB of its threshold can turn. Every
row stays met; the worst residual at tt grows by 0.11 LSB.

wake (figure wake_us; every corner gave 3.66 us in the CI run of 466ae17):

| corner | before: kit cells, 5 ns step | event-driven, 5 ns step | after |
|---|---|---|---|
| tt | codes 924, 924, 924, 924; 3.66 us; 1,934 s | codes 924 (x4); 3.66 us; 530 s with the 20 ns step | kit cells, 20 ns step: the CI run |
| ff_hot | CI: 3.66 us | codes 929 (x4); 3.66 us; 629 s | event-driven, 20 ns step: codes 929 (x4); 3.66 us; 545 s |

## 2. Step limit of the whole-converter decks and the model's front end: 5 ns to 20 ns

The step limit only caps the step in quiet stretches; the clock edges are breakpoints and
trtol = 1 still sets the step across the comparator's regeneration. A 25 us part of the
convert deck at ff_hot, event-driven: 15,892 time points before, 12,654 after, the same two
codes (35, 35) and the same sampled input (19.94 and 19.95 mV). convert at ff_hot: the table
above (identical codes and figures with either step). The model's front end at tt
(model_sndr):

| figure | 5 ns | 20 ns |
|---|---|---|
| p0 (mV) | -7.5681 | -7.5690 |
| p1 | -0.428361 | -0.428357 |
| a0 (uV) | 455.40 | 455.69 |
| a9 (mV) | 229.686 | 229.686 |
| kick (uV) | 14.71 | 14.60 |
| threshold (mV) | 0.8811 | 0.8804 |
| front-end fit residual (uV) | 27.8 | 28.1 |
| sndr_db | 60.067 | 60.049 |
| block runs (s) | 1,363 | 1,275 |

## 3. active_power over one frame

The window held frames 2 and 3 after the wake (35 us deck). The same run at tt with each
frame measured alone: 148.789 uW over both, 148.789 uW in frame 2 and 148.789 uW in frame 3.
After (one frame, 24.5 us deck, 20 ns step): 148.794 uW; CPU 1,453 s before, 890 s after.

## 4. The bridge-8 fault

The planted ladder fault (bridge 8 drawn with 22 of its 24 units) was aimed at the sndr
row, so that it reran model_sndr's block runs at three corners (about 20 CPU-minutes a
corner under load, mostly the front-end run). It is aimed now at model_ladder_dnl, whose
bench takes the ladder's bit weights from a 21 us run of the ladder alone with its sampler
load and converts a ramp through the model with an ideal front end.
