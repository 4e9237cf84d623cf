comp_delay: sar10_comp decision time with 1 mV overdrive from the summing-node capacitance
* ------------------------------------------------------------------------------
* comp_delay.sp  comparator decision time, both polarities, at vcm
* ------------------------------------------------------------------------------
* Six evaluations, the overdrive alternating +1, -1, +1, ... mV (k = 0..5).
* decision_ns: slower polarity, clk falling edge at the cell's pin (50 %) to q
* at mid-supply; k = 0 only sets the latch state and is not timed.
* comp_errors: q wrong at the end of an evaluation or during the clk-high after it.

.param vcm = 0.5
.param od  = 0.5m                       $ half of the 1 mV overdrive
.param tck = 833.33n                    $ 1.2 MHz
.param tf0 = 416.67n                    $ first falling clk edge

* supplies: comparator alone on vddc, logic cells on vddl
vddc   vddc  0  {vdd}
vddl   vddl  0  {vdd}

* clock: pin through 100 Ohm, 1 ns edges
vclk   clkp  0  pulse({vdd} 0 {tf0} 1n 1n {tck/2-1n} {tck})
rclk   clkp  clk  100

* inputs: bench source, kit poly resistor, 3.5 pF of kit MIM each (17 units, near top and topr)
.param ts = 10n                         $ polarity flips 10 ns after each rising clk edge
vsp    srcp  0  pwl(0 {vcm+od}  {1*tck+ts} {vcm+od}  {1*tck+ts+1n} {vcm-od}
+                   {2*tck+ts} {vcm-od}  {2*tck+ts+1n} {vcm+od}
+                   {3*tck+ts} {vcm+od}  {3*tck+ts+1n} {vcm-od}
+                   {4*tck+ts} {vcm-od}  {4*tck+ts+1n} {vcm+od}
+                   {5*tck+ts} {vcm+od}  {5*tck+ts+1n} {vcm-od})
vsn    srcn  0  pwl(0 {vcm-od}  {1*tck+ts} {vcm-od}  {1*tck+ts+1n} {vcm+od}
+                   {2*tck+ts} {vcm+od}  {2*tck+ts+1n} {vcm-od}
+                   {3*tck+ts} {vcm-od}  {3*tck+ts+1n} {vcm+od}
+                   {4*tck+ts} {vcm+od}  {4*tck+ts+1n} {vcm-od}
+                   {5*tck+ts} {vcm-od}  {5*tck+ts+1n} {vcm+od})
xrp    srcp  inp  0  sky130_fd_pr__res_high_po w=0.35 l=12      $ ~11 kOhm: tau 43 ns, settled at the next edge
xrn    srcn  inn  0  sky130_fd_pr__res_high_po w=0.35 l=12
xcp1   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp2   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp3   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp4   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp5   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp6   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp7   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp8   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp9   inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp10  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp11  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp12  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp13  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp14  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp15  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp16  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp17  inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn1   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn2   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn3   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn4   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn5   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn6   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn7   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn8   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn9   inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn10  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn11  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn12  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn13  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn14  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn15  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn16  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn17  inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cen from a logic cell, high
xcen   0 0 0 vddl vddl cen  sky130_fd_sc_hd__inv_1

* device under test, q loaded by a logic input
xdut   inp inn clk cen q vddc 0  sar10_comp
xload  q 0 0 vddl vddl qload  sky130_fd_sc_hd__inv_1

* 5 ns step limit: the clock's and inputs' corners are breakpoints, and the
* steps through each decision follow the tolerances
.option reltol=1e-5 vntol=1e-8 klu
.tran 0.1n {6*tck} 0 5n

* decision times, clk edge k at tf0 + k*tck
.meas tran tn1 trig v(clk) val={vdd/2} fall=1 td={tf0+1*tck-5n} targ v(q) val={vdd/2} fall=1 td={tf0+1*tck-5n}
.meas tran tp2 trig v(clk) val={vdd/2} fall=1 td={tf0+2*tck-5n} targ v(q) val={vdd/2} rise=1 td={tf0+2*tck-5n}
.meas tran tn3 trig v(clk) val={vdd/2} fall=1 td={tf0+3*tck-5n} targ v(q) val={vdd/2} fall=1 td={tf0+3*tck-5n}
.meas tran tp4 trig v(clk) val={vdd/2} fall=1 td={tf0+4*tck-5n} targ v(q) val={vdd/2} rise=1 td={tf0+4*tck-5n}
.meas tran tn5 trig v(clk) val={vdd/2} fall=1 td={tf0+5*tck-5n} targ v(q) val={vdd/2} fall=1 td={tf0+5*tck-5n}
.meas tran decision_pos_ns param='max(tp2, tp4)*1e9'
.meas tran decision_neg_ns param='max(max(tn1, tn3), tn5)*1e9'
.meas tran decision_ns     param='max(decision_pos_ns, decision_neg_ns)'

* q at the end of each evaluation (e) and 300 ns into the clk-high after it (h)
.meas tran qe0 find v(q) at={tf0+0*tck+400n}
.meas tran qh0 find v(q) at={tf0+0*tck+717n}
.meas tran qe1 find v(q) at={tf0+1*tck+400n}
.meas tran qh1 find v(q) at={tf0+1*tck+717n}
.meas tran qe2 find v(q) at={tf0+2*tck+400n}
.meas tran qh2 find v(q) at={tf0+2*tck+717n}
.meas tran qe3 find v(q) at={tf0+3*tck+400n}
.meas tran qh3 find v(q) at={tf0+3*tck+717n}
.meas tran qe4 find v(q) at={tf0+4*tck+400n}
.meas tran qh4 find v(q) at={tf0+4*tck+717n}
.meas tran qe5 find v(q) at={tf0+5*tck+400n}
.meas tran comp_errors param='(qe0<vdd/2) + (qh0<vdd/2) + (qe1>vdd/2) + (qh1>vdd/2) + (qe2<vdd/2) + (qh2<vdd/2) + (qe3>vdd/2) + (qh3>vdd/2) + (qe4<vdd/2) + (qh4<vdd/2) + (qe5>vdd/2)'

* kickback on the inputs during evaluation 2 (+1 mV)
.meas tran vinp_max max v(inp) from={tf0+2*tck} to={tf0+2*tck+400n}
.meas tran vdif_min min par('v(inp)-v(inn)') from={tf0+2*tck} to={tf0+2*tck+400n}
.meas tran kick_cm_mv   param='(vinp_max-vcm-od)*1e3'
.meas tran kick_diff_uv param='(2*od-vdif_min)*1e6'

* supply of the comparator over two periods (one decision each way)
.meas tran ivdd avg i(vddc) from={2*tck} to={4*tck}
.meas tran comp_iavg_ua param='-ivdd*1e6'
.meas tran comp_power_uw param='-ivdd*vdd*1e6'

.end
