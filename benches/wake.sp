sar10 wake: power-down released with enable high, input 0.95 V
* ------------------------------------------------------------------------------
* wake.sp  whole converter from sleep, first valid sample
* ------------------------------------------------------------------------------
* device under test: the control as kit cells at transistor level, as at tt;
* benches/whole.py puts in the event-driven control at the other corners
.include ../top/sar10.spice
Xdut vdd 0 vin vref ibias clk pd en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc sar10
.include pins.sp

.param tpd = 0.5u

Vpd  pd   0 pwl(0 0 {tpow} {vdd} {tpd} {vdd} {tpd+1n} 0)
Ven  en   0 pwl(0 0 {tpow} {vdd})
Vvin vins 0 0.95

* only what the post-processing reads
.save v(vin) v(pd) v(eoc) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(xdut.zero) v(xdut.vrp) v(xdut.vcm) v(xdut.vdd_sw) v(xdut.rst_n)

.tran 10n 35u 0 20n uic

.control
run
let zero = v(xdut.zero)
let vrp  = v(xdut.vrp)
let vcm  = v(xdut.vcm)
let vddsw = v(xdut.vdd_sw)
let rstn = v(xdut.rst_n)
linearize vin zero eoc d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pd vrp vcm vddsw rstn
set wr_singlescale
set wr_vecnames
wrdata wake.dat vin zero eoc d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pd vrp vcm vddsw rstn
quit
.endc

.end
