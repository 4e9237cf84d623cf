# sar10: 10-bit, 100 kS/s C-2C SAR ADC on SKY130

sar10 is a 10-bit, 100 kS/s successive-approximation ADC for a wearable vital-signs
patch. It sleeps at a few nA behind a power-down header and gives a valid code within
4 us of wake. Its DAC is a voltage-mode C-2C bridge ladder of unit and double-unit
cap_mim_m3_1 capacitors, untrimmed, which drives a charge-summing sampler with
bottom-plate sampling, so every final comparator decision is taken near vcm. Every
analog block is hand-written SPICE on the sky130 kit's devices, and the conversion
control is synthesisable SystemVerilog mapped onto sky130_fd_sc_hd cells.

This is the first cut: the whole converter at transistor level on the schematic. No
block is drawn yet, and the model, the measurement code, the logic's own bench and flow
and the datasheet are still to come (see section 4).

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
| sar10_refbuf | cells/sar10_refbuf.spice | two-stage Miller op-amp with poly nulling resistor as vrp follower, vcm from a poly divider |
| sar10_smp | cells/sar10_smp.spice | bootstrapped NMOS input switch, Ch (9 units), Cc (11 units), matched topr side (20 units), vcm and bottom-plate switches |
| sar10_dac | cells/sar10_dac.spice | C-2C ladder with scaled top stages, PMOS and NMOS drivers, node reset switches, estimated plate parasitics and their compensation (typed out by cells/gen_sar10_dac.py) |
| sar10_comp | cells/sar10_comp.spice | double-tail latched comparator with NMOS and PMOS input pairs and an SR latch |
| sar10_ctrl | rtl/sar10_ctrl.sv | frame S, C0 to C10, N flip-flops with OR-gate memorisation, start-up count, eoc |
| sar10 | top/sar10.spice | the blocks wired, with the synthesised logic netlist |

A conversion takes 12 cycles of the 1.2 MHz clock. The sampling instant is the falling
clock edge inside S, where zero and rst open. The MSB trial is set on the rising edge
that ends S, and each later rising edge takes the comparator's decision. The code is
presented on d[9:0] with eoc high for one cycle. A frame that has started always
finishes, even if en falls during it. The full-scale input is G * vrp * Cc / Ch, where G
is the ladder's output gain into the sampler (about 0.865).

The plot below shows one conversion at tt from the convert run (schematic, vin =
0.706 V, code 688). Its generator is doc/plot_convert.py.

![Conversion at tt](doc/convert_tt.png)

## 2. Results

The table gives every row of the sign-off configuration with its figure at each corner.
All figures come from the sign-off run of 2026-12-24 (`signoff run
signoff/sar10.toml`), at transistor level on the schematic with estimated wire loads.
No figure comes from an extracted layout or from the model yet. The corners are tt
(1.8 V, 25 C), ss_cold (1.62 V, -20 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| convert_typical, worst code from the 8-point line | <= 1.5 LSB | 0.39 | | | met |
| convert_corners | <= 1.5 LSB | 0.39 | 0.86 | 0.01 | met |
| full_scale_input (project row, R2) | >= 1.01 V | 1.050 | 1.051 | 1.048 | met |
| ladder_step_511_512, 20 mismatch samples | 0.1 to 1.9 LSB | 0.963 to 1.092 | 0.977 to 1.105 | 0.955 to 1.085 | met |
| refbuf_phase_margin, worst ladder code | >= 55 deg | 77.2 | 82.4 | 72.1 | met |
| wake_to_valid_sample | <= 5 us | 3.66 | 3.66 | 3.66 | met |
| wake_stretch (stretch) | <= 2 us | 3.66 | 3.66 | 3.66 | missed, pending |
| comp_decision_1mV, vcm 0 to 1.0 V | <= 50 ns | | 1.80 to 6.32 | | met |
| pd_current, vin 0, 0.5 and 1.0 V | <= 200 nA | | | 3.0 | met |
| active_power | <= 200 uW | 123.2 | | | met |
| smp_track (project row, R4) | <= 0.25 LSB | | 0.111 | | met |
| refbuf_settle (project row, R8) | <= 0.25 LSB | | 0.0007 | | met |
| bias_settle (project row, start-up) | <= 1000 ns | 240 | 442 | 205 | met |
| sndr, sndr_stretch | >= 54 dB, 58 dB | | | | not built (model) |
| model_agreement | <= 1 LSB | | | | not built (model) |
| logic bench and flow rows | | | | | not built |

The bias_settle figures come from a `signoff sim` run of that bench on the same day; the
row was added after the sign-off run. In pd_current every logic cell is behind the
header, so the Liberty leakage term is zero and vdd_sw sits at 0.037 V. The reference
buffer's unity-gain frequency at the heaviest ladder code is 8.85 to 9.0 MHz at the three
corners.

## 3. Building and testing

On a fresh machine with the tools below, two commands are used:

```
make         # synthesise the logic, then convert the 8 inputs at tt and print the codes
make test    # build everything, pytest, signoff run on every configuration, print signoff/pending
```

`.ci/run` installs make, numpy and pytest and calls `make test`. The whole-converter runs
take about 30 minutes each on one thread, and the sign-off run starts them in parallel.

The project needs these tools on the path: ngspice, Yosys with read_slang, Icarus
Verilog, Python 3 and the sign-off command `signoff`. The kit is sky130A under
PDK_ROOT. `signoff` is the project's sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending.

## 4. Open items

Every row not met and every part not yet built stands in signoff/pending, which `make
test` prints. Design failures met on the way are kept in doc/failures.md, and the
findings of the design review with their tests in doc/design_review.rst.
