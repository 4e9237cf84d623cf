sar10 convert: eight held inputs from 2 to 98 % of 1.0 V
* ------------------------------------------------------------------------------
* convert.sp  whole converter from sleep, nine conversions
* ------------------------------------------------------------------------------
* The first conversion follows the wake; the next eight take the inputs below,
* each changed in the middle of the previous conversion.

* device under test: the control event-driven, its output cells at transistor level
.include ../build/sar10_evt.spice
Xdut vdd 0 vin vref ibias clk pd en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc sar10_evt
.include pins.sp

.param tpd = 0.5u

* power-down released at tpd, enable high from power-up
Vpd  pd  0 pwl(0 0 {tpow} {vdd} {tpd} {vdd} {tpd+1n} 0)
Ven  en  0 pwl(0 0 {tpow} {vdd})

* inputs: vin_low (twice), 0.157, 0.294, 0.431, 0.569, 0.706, 0.843 V, vin_high
.param vin_low  = 0.02
.param vin_high = 0.98
Vvin vins 0 pwl(0 {vin_low}
+ 19.167u {vin_low} 19.168u 0.157  29.167u 0.157 29.168u 0.294
+ 39.167u 0.294 39.168u 0.431  49.167u 0.431 49.168u 0.569
+ 59.167u 0.569 59.168u 0.706  69.167u 0.706 69.168u 0.843
+ 79.167u 0.843 79.168u {vin_high})

* only what the post-processing reads
.save v(vin) v(clk) v(pd) v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(xdut.zero) v(xdut.vdac) v(xdut.top) v(xdut.topr) v(xdut.vrp) v(xdut.vcm)
.save v(xdut.q) v(xdut.b9) v(xdut.b8) v(xdut.b7) v(xdut.vdd_sw)

.tran 10n 95u 0 20n uic

.control
run
let zero = v(xdut.zero)
let vdac = v(xdut.vdac)
let top  = v(xdut.top)
let topr = v(xdut.topr)
let vrp  = v(xdut.vrp)
let vcm  = v(xdut.vcm)
let q    = v(xdut.q)
let b9   = v(xdut.b9)
let b8   = v(xdut.b8)
let b7   = v(xdut.b7)
let vddsw = v(xdut.vdd_sw)
linearize vin zero eoc d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdac top topr vrp vcm q b9 b8 b7 clk pd vddsw
set wr_singlescale
set wr_vecnames
wrdata convert.dat vin zero eoc d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdac top topr vrp vcm q b9 b8 b7 clk pd vddsw
quit
.endc

.end
