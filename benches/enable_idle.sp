sar10 enable_idle: enable raised after a long idle with the converter awake, input 0.98 V
* ------------------------------------------------------------------------------
* enable_idle.sp  first code after an idle, against the steady code
* ------------------------------------------------------------------------------
* pd falls with en low, so the converter wakes and idles, its comparator at
* rest, for 30 us; en then rises and the converter takes three frames.
* device under test: the control event-driven, its output cells at transistor level
.include ../build/sar10_evt.spice
Xdut vdd 0 vin vref ibias clk pd en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc sar10_evt
.include pins.sp

.param tpd = 0.5u
.param ten = 30.5u

Vpd  pd   0 pwl(0 0 {tpow} {vdd} {tpd} {vdd} {tpd+1n} 0)
Ven  en   0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
Vvin vins 0 0.98

* only what the post-processing reads
.save v(vin) v(en) v(pd) v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(xdut.zero)

.tran 10n 64u 0 20n uic

.control
run
let zero = v(xdut.zero)
linearize vin zero eoc d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en pd
set wr_singlescale
set wr_vecnames
wrdata enable_idle.dat vin zero eoc d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 en pd
quit
.endc

.end
