* ------------------------------------------------------------------------------
* pins.sp  sar10 with its bench sources and output loads
* ------------------------------------------------------------------------------
* Included by the whole-converter decks after their device under test, Xdut,
* which must be the deck's first kit instance (see top/sar10.spice). The decks
* add vin, pd, en and the analysis.

.param tclk = 833.333n
.param tpow = 100n

* supplies, ramped from zero at power-up
* The output loads have a supply of their own, so that i(Vvdd) is the
* converter's alone.
Vvdd  vdd  0 pwl(0 0 {tpow} {vdd})
Vload vddl 0 pwl(0 0 {tpow} {vdd})

* reference, bias and clock
* ibias comes from its own 1.8 V supply through a kit poly resistor (about
* 2 uA into the diode at tt), so it carries no current once the block opens
* its path in sleep. Each pin source has a 0 V ammeter at the pin.
Vref  vref 0 {vref}
Vibs  ibs  0 1.8
Xribs ibs  ibm  0 sky130_fd_pr__res_high_po w=0.35 l=591
Viib  ibm  ibias 0
Vclk  clks 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
Rclk  clks clkm 100
Viclk clkm clk  0

* input through its source impedance
Rvin  vins vinm 1k
Cvin  vinm 0    1p
Vivin vinm vin  0

* output loads: one kit inverter on each output
Xl9  d9  0 0 vddl vddl l9  sky130_fd_sc_hd__inv_1
Xl8  d8  0 0 vddl vddl l8  sky130_fd_sc_hd__inv_1
Xl7  d7  0 0 vddl vddl l7  sky130_fd_sc_hd__inv_1
Xl6  d6  0 0 vddl vddl l6  sky130_fd_sc_hd__inv_1
Xl5  d5  0 0 vddl vddl l5  sky130_fd_sc_hd__inv_1
Xl4  d4  0 0 vddl vddl l4  sky130_fd_sc_hd__inv_1
Xl3  d3  0 0 vddl vddl l3  sky130_fd_sc_hd__inv_1
Xl2  d2  0 0 vddl vddl l2  sky130_fd_sc_hd__inv_1
Xl1  d1  0 0 vddl vddl l1  sky130_fd_sc_hd__inv_1
Xl0  d0  0 0 vddl vddl l0  sky130_fd_sc_hd__inv_1
Xle  eoc 0 0 vddl vddl le  sky130_fd_sc_hd__inv_1

* KLU solves the 1,700-transistor matrix about a third faster than the default.
* trtol=1 (default 7) tightens the truncation-error step control, so that the
* comparator's latch is resolved in steps well under its 2 ns regeneration:
* with the default, steps of 1.5 ns across the latch took decisions of up to
* 6 mV the wrong way; with trtol=1 the comparator alone at vcm 0.47 V and
* reltol 1e-4 resolves 0.1 mV as a 50 ps-step run does. It costs about 1.6x time.
.option reltol=1e-4 trtol=1 klu
