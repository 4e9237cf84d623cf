# sar10: 10-bit, 100 kS/s C-2C SAR ADC on SKY130

sar10 is a 10-bit, 100 kS/s successive-approximation ADC for a wearable vital-signs
patch. It sleeps at a few nA behind a power-down header, takes its first valid sample
3.66 us after wake and presents that code with eoc 9.6 us later, at the end of the
conversion's frame, 13.25 us after wake (the wake bench in the run of section 2). Its DAC
is a voltage-mode C-2C bridge ladder of unit and double-unit cap_mim_m3_1 capacitors,
untrimmed, which drives a charge-summing sampler with bottom-plate sampling, so every
final comparator decision is taken near vcm. Every analog block is hand-written SPICE on
the sky130 kit's devices, and the conversion control is synthesisable SystemVerilog mapped
onto sky130_fd_sc_hd cells.

The whole converter runs at transistor level. The C-2C ladder with its drivers and node
resets (sar10_dac) and the comparator (sar10_comp) are drawn in Magic from the kit's device
generators, DRC and LVS clean, and every row that uses them is simulated on their extracted
netlists; the other analog blocks are schematics with estimated wire loads. A real-number
SystemVerilog model (model/sar10.sv) takes its parameters from block runs at each corner and
gives the SNDR row; Python measurement code (measure/) reads its records; the conversion
control has its own self-checking bench around the model and goes through the stock
OpenROAD flow (flow/). The datasheet is doc/datasheet.md.

The transistor benches simulate the control as Yosys maps rtl/sar10_ctrl.sv onto
sky130_fd_sc_hd (rtl/synth.tcl, build/sar10_ctrl.spice), in one of two views. In wake at tt,
active_power and pd_current every kit cell is at transistor level. In the other
whole-converter benches the same netlist runs as ngspice's event-driven XSPICE gates, each
cell's function taken from the kit's Liberty, while every output port of the control is
still driven by a kit cell at transistor level (rtl/to_xspice.py, build/sar10_ctrl_evt.spice
and build/sar10_evt.spice); the analog blocks are transistors either way. The OpenROAD flow
synthesises the same RTL with its own Yosys script for placement and routing, and the logic
bench and the model run the RTL itself in Icarus.

## 1. Block diagram

The figure below shows the blocks and the signals between them.

```
          vref                                   ibias
           |                                       |
     +-----v------+          nb             +------v-----+
     | sar10_     |<------------------------| sar10_bias |
     | refbuf     |                         +------------+
     +--+------+--+
    vrp |      | vcm
        |      +--------------------+
        v                           v
  +-----------+  vdac   +-------------------+  top, topr  +------------+  q
  | sar10_dac |-------->| sar10_smp         |------------>| sar10_comp |----+
  | C-2C      |         | Ch, Cc, topr side |             +------------+    |
  +-----^-----+         +---------^---------+                  ^ clk, cen   |
        | b[9:0], rst             | trk, hold, zero            |            |
        |                  +------+----------------------------+-----+      |
        +------------------| sar10_ctrl (sky130_fd_sc_hd cells)      |<-----+
                           +------------------------+----------------+
  vin ---> sar10_smp                                |
  pd  ---> sar10_pwr: vdd -> vdd_sw header,         +--> d[9:0], eoc
           sleep, rst_n, output clamps
```

| Block | File | Contents |
|---|---|---|
| sar10_pwr | cells/sar10_pwr.spice | long-channel PMOS header to vdd_sw, always-on pd buffer, output clamps, rst_n held until the rail is up |
| sar10_bias | cells/sar10_bias.spice | NMOS mirror from the ibias pin, path opened in sleep |
| sar10_refbuf | cells/sar10_refbuf.spice | two-stage Miller op-amp with poly nulling resistor as vrp follower; vcm from a poly divider through a flipped voltage follower with an NMOS source follower for the sourcing half, biased by a replica diode on the divider tap |
| sar10_smp | cells/sar10_smp.spice | bootstrapped NMOS input switch whose gate is boosted from the hold node bh, in a p-well on Cb's bottom plate inside a deep n-well, so that no terminal pair sees more than the supply; Ch (9 units), Cc (12 units), topr side of 16.5 units (balances the comparator's kickback) with a 15 fF designed offset capacitor, vcm and bottom-plate switches |
| sar10_dac | cells/sar10_dac.spice, layout/sar10_dac.tcl | C-2C ladder with scaled top stages, two CMOS transmission gates a driver with local non-overlapping gate signals, node reset switches; the plate parasitic is compensated by a metal-2 shield under the bridge plates split between vdac and vss (schematic estimate typed out by cells/gen_sar10_dac.py; drawn and extracted in layout) |
| sar10_comp | cells/sar10_comp.spice, layout/sar10_comp.tcl | double-tail latched comparator with NMOS (64 um) and PMOS (320 um, well on vdd) input pairs, sized for offset, and an SR latch |
| sar10_ctrl | rtl/sar10_ctrl.sv | frame S, C0 to C10, N flip-flops with OR-gate memorisation, start-up count, eoc; the comparator is clocked in every cycle but S while enabled; event-driven view by rtl/to_xspice.py |
| sar10 | top/sar10.spice | the blocks wired, with the synthesised logic netlist |

A conversion takes 12 cycles of the 1.2 MHz clock. The sampling instant is the falling
clock edge inside S, where zero and rst open. The MSB trial is set on the rising edge
that ends S, and each later rising edge takes the comparator's decision. The code is
presented on d[9:0] with eoc high for one cycle. A frame that has started always
finishes, even if en falls during it. The full-scale input is G * vrp * Cc / Ch, where G
is the ladder's output gain into the sampler (0.853 at tt on the extracted ladder, from
ladder_step in the run of section 2), less a designed offset of about +16 LSB: a 15 fF
capacitor from the hold gate lifts topr as the hold phase begins, so that a 0.0 V input
converts above code 0 at every corner and with the comparator's mismatch (shown by
runs/convert_sample.md on the sampler before its boost was taken from the hold node; not
repeated on the current one).

The plot below shows one conversion at tt from the convert run of `make test` in the CI
run of 2026-12-26 on commit 59908a9 (ladder and comparator extracted, the other blocks
schematic, the control event-driven; vin = 0.706 V, code 695). Its generator is
doc/plot_convert.py.

![Conversion at tt](doc/convert_tt.png)

## 2. Results

The table below gives every row of the three sign-off configurations with its figure at
each corner. It was printed by doc/results_table.py from the sign-off runs of `make test`
in the CI run of 2026-12-26 on commit 59908a9 (`.ci/run` on a clean clone). Wherever a
bench uses them, the ladder (sar10_dac) and the comparator (sar10_comp) are simulated from
their extracted layouts (capacitance only), and the other blocks from their schematics with
estimated wire loads; the Netlist column names the extracted subcircuits of each row's
bench, and "rest schematic" covers the other blocks, the logic netlist and any kit cell that
loads an output; for a whole-converter bench it also says how the control ran (kit cells at
transistor level, or event-driven). The rows sndr and sndr_stretch come from the real-number
model with each corner's block-run parameters, model_ladder_dnl from the model with the
extracted ladder's weights and an ideal front end (a ramp of 16 samples a code, so it
resolves 1/16 LSB), model_agreement compares the model with the transistor converter, and
the logic rows come from the control's own bench (RTL in Icarus) and flow
(OpenROAD); every other row is a transistor-level simulation. Every row is met and all
three configurations end in SIGNOFF PASS; the stretch rows gate nothing (sndr_stretch met,
wake_stretch missed, section 5). The corners are tt (1.8 V, 25 C), ss_cold
(1.62 V, -20 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). A range is over the
20 fixed-seed mismatch samples of a row that has them (ladder_step, comp_offset) or over a
bench's swept points (comp_decision_1mV over vcm 0 to 1.0 V, pd_current over vin).

| Configuration | Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|
| sar10 | ladder_step_511_512 | 0.1 to 1.9 LSB | 0.8789 to 1.061 | 0.8778 to 1.061 | 0.8834 to 1.065 | extracted | pass |
| sar10 | refbuf_phase_margin | >= 55 deg | 74.25 | 80.44 | 68.64 | extracted sar10_dac; rest schematic | pass |
| sar10 | wake_to_valid_sample | <= 5 us | 3.66 | 3.66 | 3.66 | extracted sar10_comp, sar10_dac; rest schematic; control kit cells at tt, event-driven at ss_cold, ff_hot | pass |
| sar10 | comp_decision_1mV | <= 50 ns |  | 3.929 to 7.758 |  | extracted sar10_comp; rest schematic | pass |
| sar10 | pd_current | <= 200 nA |  |  | 2.697 | extracted sar10_comp, sar10_dac; rest schematic; control kit cells | pass |
| sar10 | active_power | <= 200 uW | 149 |  |  | extracted sar10_comp, sar10_dac; rest schematic; control kit cells | pass |
| sar10 | sndr | >= 54 dB | 60.03 | 60.26 | 59.56 | model, from block runs on: extracted sar10_comp, sar10_dac; rest schematic | pass |
| sar10 | model_agreement | <= 1 LSB | 1 |  |  | model against transistors on: extracted sar10_comp, sar10_dac; rest schematic; control event-driven | pass |
| sar10 | convert_typical | <= 1.5 LSB | 0.4713 |  |  | extracted sar10_comp, sar10_dac; rest schematic; control event-driven | pass |
| sar10 | convert_corners | <= 1.5 LSB | 0.4713 | 0.4666 | 0.6472 | extracted sar10_comp, sar10_dac; rest schematic; control event-driven | pass |
| sar10 | logic_bench_failures | <= 0 | 0 |  |  | RTL of the control in Icarus, around the model | pass |
| sar10 | logic_reset_unknowns | <= 0 | 0 |  |  | RTL of the control in Icarus, around the model | pass |
| sar10 | logic_route_violations | <= 0 | 0 |  |  | the control through the OpenROAD flow | pass |
| sar10 | logic_slack_slow | >= 0 ns | 0.3274 |  |  | the control through the OpenROAD flow | pass |
| sar10 | logic_slack_fast | >= 0 ns | 0.1919 |  |  | the control through the OpenROAD flow | pass |
| sar10 | full_scale_input | >= 1.01 V | 1.051 | 1.06 | 1.041 | extracted sar10_comp, sar10_dac; rest schematic; control event-driven | pass |
| sar10 | smp_track | <= 0.25 LSB |  | 0.1714 |  | extracted sar10_comp, sar10_dac; rest schematic | pass |
| sar10 | refbuf_settle | <= 0.25 LSB |  | 0.000461 |  | extracted sar10_dac; rest schematic | pass |
| sar10 | bias_settle | <= 1000 ns | 243.8 | 443.3 | 209.3 | schematic | pass |
| sar10 | smp_stress | <= 1.98 V |  |  | 1.979 | extracted sar10_comp, sar10_dac; rest schematic; control event-driven | pass |
| sar10 | enable_idle | <= 1 LSB |  |  | 0 | extracted sar10_comp, sar10_dac; rest schematic; control event-driven | pass |
| sar10 | comp_offset | <= 4.5 mV | 0.2197 to 2.808 | 0.4248 to 2.271 | 0.05371 to 3.696 | extracted sar10_comp; rest schematic | pass |
| sar10 | comp_offset_cm | <= 1 mV | 0.01953 to 0.8789 | 0.01953 to 0.7715 | 0.009766 to 0.9668 | extracted sar10_comp; rest schematic | pass |
| sar10 | sndr_stretch (stretch) | >= 58 dB | 60.03 | 60.26 | 59.56 | model, from block runs on: extracted sar10_comp, sar10_dac; rest schematic | met (stretch, gates nothing) |
| sar10 | wake_stretch (stretch) | <= 2 us | 3.66 | 3.66 | 3.66 | extracted sar10_comp, sar10_dac; rest schematic; control kit cells at tt, event-driven at ss_cold, ff_hot | missed (stretch, gates nothing) |
| sar10_dac | model_ladder_dnl | <= 0.5 LSB | 0 | 0 | 0 | model, from block runs on: extracted | pass |
| sar10_comp | comp_decision_1mV | <= 50 ns |  | 3.93 to 7.76 |  | extracted sar10_comp; rest schematic | pass |
| sar10_comp | comp_errors | <= 0 | 0 | 0 | 0 | extracted sar10_comp; rest schematic | pass |

Areas from the same runs: sar10_dac 196,906.6 um2, sar10_comp 3,872.5 um2; the converter at least 221,321 um2 (section 3).

The convert rows judge the worst distance of a code from the least-squares line through
the 8 held inputs (0.02 to 0.98 V). The same runs give the converter's offset, +22.1, +20.4
and +23.2 LSB at tt, ss_cold and ff_hot: the designed +16 LSB of the offset capacitor and,
measured beyond it, +6.1, +4.4 and +7.2 LSB; and its gain, 953.3, 947.0 and 961.7 codes per
volt. In pd_current every logic cell is behind the header, so the Liberty leakage term is zero.
The reference buffer's unity-gain frequency at the heaviest ladder code is 8.42, 8.29 and
8.52 MHz at tt, ss_cold and ff_hot (refbuf_loop). Each block's shortest bench at the
crossings of the specification's ranges (ss at 1.98 V and -20 C, ff at 1.62 V and 85 C,
passives against transistors) met its rows there on the sampler as it stood before its
boost was taken from the hold node (runs/crossings.md, `make crossings`); that run has not
been repeated on the current sampler.

## 3. Layout

sar10_dac and sar10_comp are drawn by layout/sar10_dac.tcl and layout/sar10_comp.tcl, short
Magic Tcl scripts that place the kit's device generators and draw their own wires (`make
layout` writes build/gds/). Their own sign-off configurations, signoff/sar10_dac.toml and
signoff/sar10_comp.toml, run DRC, LVS, capacitance extraction, the rows of each block on its
extracted netlist and one planted layout or circuit fault each. The areas below are the
figures those runs print (CELL.area_um2).

| Block | Area | Layout |
|---|---|---|
| sar10_dac: C-2C ladder of 23 um MIM units in a 20 x 10 array with a ring of dummies, split metal-2 shield, drivers and resets | 196,907 um2 | doc/layout_sar10_dac.png |
| sar10_comp: comparator, input pairs as ABBA fingers with end dummies | 3,872.5 um2 | doc/layout_sar10_comp.png |

The reference buffer, the sampler, the bias and the power switch are not drawn. The
converter's area below, printed by doc/area.py from the sign-off runs of the CI run of
59908a9, adds the drawn blocks' figures, the routed logic's core area from the OpenROAD flow
(logic_flow) and the device
area of each undrawn block read from its schematic (W x L of each transistor finger, MIM
capacitor and poly resistor; a kit well diode adds none), which leaves out spacing, wells
and wiring. Its total is
therefore a lower bound until those blocks are drawn.

| Block | Area (um2) | Source |
|---|---:|---|
| sar10_dac | 196,906.6 | drawn: sar10_dac.area_um2 of its sign-off run (build/signoff/sar10_dac/report.json) |
| sar10_comp | 3,872.5 | drawn: sar10_comp.area_um2 of its sign-off run (build/signoff/sar10_comp/report.json) |
| sar10_ctrl | 4,057.6 | logic: core area of the routed block, OpenROAD flow (build/signoff/sar10/spec/logic_flow/tt/command.log) |
| sar10_refbuf | 9,962.1 | not drawn: device area of its 42 devices (schematic); a lower bound |
| sar10_smp | 3,989.7 | not drawn: device area of its 70 devices and 1 well diode of no area (schematic); a lower bound |
| sar10_bias | 6.2 | not drawn: device area of its 5 devices (schematic); a lower bound |
| sar10_pwr | 2,526.2 | not drawn: device area of its 46 devices (schematic); a lower bound |
| converter, at least | 221,320.9 | sum of the rows above; a lower bound while blocks are not drawn |

The plots are made by doc/plot_layout.py from the built GDS.

![sar10_dac layout](doc/layout_sar10_dac.png)

![sar10_comp layout](doc/layout_sar10_comp.png)

## 4. Building and testing

On a fresh machine with the tools below, two commands are used:

```
make         # synthesise the logic, draw the layouts, then convert the 8 inputs at tt and print the codes
make test    # build everything, pytest, signoff run on every configuration, print signoff/pending
```

`.ci/run` installs make, numpy, scipy and pytest, checks the tools and calls `make test`. The sign-off runs the
configurations signoff/sar10.toml (the converter), signoff/sar10_dac.toml and
signoff/sar10_comp.toml (the drawn blocks) side by side, the drawn blocks' at nice 5 and
one run at a time. The whole-converter runs are the longest path; in the run below the
agreement bench's transistor converter, its control event-driven, took 108 CPU-seconds a
conversion (0.00926 conversions a second). `.ci/run` on a clean clone of 59908a9 took 33.9
minutes on this machine's 8 cores and 262 CPU-minutes (user 15,605 s, system 124 s;
2026-12-26, the machine otherwise idle), every configuration SIGNOFF PASS: signoff printed
2,003 s for the converter's spec checks and 2 s for its planted fault, and beside them 700 s
of DRC, 1,161 s of spec checks and 494 s of planted faults for the drawn ladder. This is
within the 35 minutes of the sign-off budget on 8 cores, over its 200 CPU-minutes and over
the 30 minutes that CI aims at (listed in signoff/pending as ci_time).

Longer runs, outside CI, each writing a record under runs/:

```
make model-runs       # model ramp and long spectrum at each corner with mismatch samples: runs/model_runs.md
make flow             # the control through the OpenROAD flow alone, into build/flow
make crossings        # each block's shortest bench at the crossings of the ranges: runs/crossings.md
make convert-sample   # convert on the comparator's largest-offset sample: runs/convert_sample.md
python3 runs/layer_pairs.py   # ladder_step with each layer pair moved +-10 %: runs/layer_pairs.md
make vcm-kick         # vcm's residue 417 ns after the sampler's kick, three corners
```

The project needs these tools on the path: ngspice, Yosys with read_slang, Icarus
Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME,
Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`. The kit is
sky130A under PDK_ROOT. `signoff` is the project's sign-off. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending.

## 5. Open items

Every row not met and every part not yet built stands in signoff/pending, which `make
test` prints. Design failures met on the way are kept in doc/failures.md, and the
findings of the design review with their tests in doc/design_review.rst.
