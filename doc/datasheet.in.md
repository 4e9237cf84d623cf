# sar10 datasheet: 10-bit, 100 kS/s C-2C SAR ADC on SKY130

Each figure in this datasheet names the run that made it and whether it comes from the
real-number model, the schematic or an extracted layout. Noise of the clocked blocks is an
estimate from .noise (ngspice has no periodic noise analysis), and is marked so.

## 1. Description

sar10 is a 10-bit successive-approximation ADC for a wearable vital-signs patch. It converts
one single-ended input from 0 to about 1.05 V at 100 kS/s from a 1.2 MHz clock, sleeps
behind a power-down header, takes its first valid sample within 5 us of wake and presents
that code at the end of the conversion's frame (section 5). Its DAC is a voltage-mode C-2C
bridge ladder of unit and double-unit cap_mim_m3_1 capacitors, switched between the
buffered reference and ground by CMOS transmission-gate drivers, untrimmed. The ladder
output and the held input meet on a charge-summing node reset to vcm at the sampling
instant (bottom-plate sampling), so each final comparator decision is taken near vcm.

Blocks: sar10_pwr (power-down header, always-on pd buffer, output clamps, logic reset),
sar10_bias (mirror from the ibias pin), sar10_refbuf (two-stage Miller reference buffer with
nulling resistor, and the vcm generator), sar10_smp (bootstrapped input switch, hold and
coupling capacitors), sar10_dac (the C-2C ladder, its drivers and node resets; drawn),
sar10_comp (double-tail latched comparator with NMOS and PMOS input pairs; drawn) and
sar10_ctrl (the conversion control, SystemVerilog on sky130_fd_sc_hd cells).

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

## 2. Pins

The table lists the pins of the top cell sar10 (top/sar10.spice).

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one supply for analog blocks and logic |
| vin | input | analog input, 0 V to full scale (section 4) |
| vref | input | 1.0 V reference; only the buffer's input gate loads it |
| ibias | input | bias current, about 2 uA into an NMOS diode; no current in sleep |
| clk | input | 1.2 MHz conversion clock |
| pd | input | 1: sleep, every block off and d, eoc held low; 0: awake |
| en | input | 1 (with pd 0): convert back to back; 0: idle; a started frame finishes |
| d[9:0] | output | code, straight binary, valid while eoc is high |
| eoc | output | high for the one clock cycle in which d holds a new code |

## 3. Operating conditions

The converter is specified and simulated over these conditions.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 25 | 85 | C |
| Reference vref | | 1.0 | | V |
| Clock | | 1.2 | | MHz |
| Conversion rate (12 clock cycles a conversion) | | 100 | | kS/s |
| Input source impedance (benches) | | 1 kOhm with 1 pF | | |

Sign-off corners: tt (typical, 1.8 V, 25 C), ss_cold (slow, 1.62 V, -20 C, resistors and
capacitors high) and ff_hot (fast, 1.98 V, 85 C, resistors and capacitors low). The
crossings of these ranges (slow at 1.98 V and -20 C, fast at 1.62 V and 85 C, passives
against transistors) were each run once with every block's shortest bench
(runs/crossings.md), on the sampler as it stood before its boost was taken from the hold
node; they have not been run on the current sampler.

@ELECTRICAL@

## 5. Timing

A conversion takes twelve cycles of the 1.2 MHz clock: the sampling cycle S and the SAR
cycles C0 to C10.

| Event | Clock edge | Time from the start of S |
|---|---|---|
| Sampling instant: zero and rst open (summing node and ladder released) | falling edge in S | 417 ns |
| Input switch opens, hold switch closes, MSB trial set | rising edge ending S | 833 ns |
| Comparator decides (clk low, cen high) | falling edge of each of C0 to C9 | |
| Bit k taken, bit k - 1 set for its trial | rising edge ending C(9 - k) | |
| Code moved to d[9:0], eoc high for one cycle | rising edge ending C10 (the next S begins) | 10 us |

The frame is read by the control's own bench (logic_bench, around the model) at every half
clock period, and by the whole-converter benches at transistor level. The comparator also
decides in C10 and in idle cycles while enabled; those decisions are not used.

Wake: with en high, pd falling releases the header; the logic's reset is released once the
switched rail is up, then two cycles of its reset synchroniser (the enable synchroniser
fills in the same cycles) and one start-up cycle pass before the first S, whose sampling
instant is half a cycle later. @WAKE@

## 6. Transfer, linearity and spectrum (model)

The real-number model (model/sar10.sv) is the converter as equations around the control's
own RTL. Its parameters come from block runs at the corner of the bench (model/bench.py):
the ladder's weights at the comparator and the input transfer from a front-end run of the
analog blocks with the logic's signals from bench sources (extracted ladder and comparator),
the comparator's offset from the comp_offset method and, from threshold frames of the same
front end, where its decision turns on the summing nodes (its kickback on the unequal top and
topr moves it; the first table below gives the figure at each corner), the comparator's and
the sampler's noise from .noise (estimates), and the reference buffer's settling from the refbuf_settle
method. The model and the transistor converter are compared on the convert bench's eight
held inputs at tt (row model_agreement).

@MODEL@

## 7. Power and sleep current

@POWER@

## 8. Area and layout

@AREA@

## 9. Open items

Every row not met and every part not yet built stands in signoff/pending, which CI prints.
At this datasheet's run the list held:

@PENDING@
