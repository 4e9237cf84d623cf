sar10 smp_stress: sampler terminal voltages over whole frames at vin 0 and 1.0 V
* ------------------------------------------------------------------------------
* smp_stress.sp  oxide and drain stress of the sampler's devices in the converter
* ------------------------------------------------------------------------------
* The wake's frame (S at 3.75 us) samples 0 V; vin steps to 1.0 V in its hold,
* so the next frame (S at 13.75 us) starts with bh at vss from that hold and
* vin at 1.0 V; the run ends after the S of the third frame. Every node of the
* sampler that a device terminal touches is written at the raw time points
* (no linearize: a 1 ns peak of the bootstrapped gate falls between 10 ns
* points); measure/stress.py takes the terminal pairs from the netlist.

* device under test: the control event-driven, its output cells at transistor level
.include ../build/sar10_evt.spice
Xdut vdd 0 vin vref ibias clk pd en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 eoc sar10_evt
.include pins.sp

.param tpd = 0.5u

Vpd  pd   0 pwl(0 0 {tpow} {vdd} {tpd} {vdd} {tpd+1n} 0)
Ven  en   0 pwl(0 0 {tpow} {vdd})
Vvin vins 0 pwl(0 0 9.168u 0 9.169u 1.0)

* the sampler's ports as the converter wires them, and its inner nodes
.save v(vin) v(xdut.vdac) v(xdut.vcm) v(xdut.trk) v(xdut.hold) v(xdut.zero)
.save v(xdut.top) v(xdut.topr) v(xdut.vdd_sw)
.save v(xdut.xsmp.trki) v(xdut.xsmp.zeroi) v(xdut.xsmp.trkbr) v(xdut.xsmp.trkb)
.save v(xdut.xsmp.trkdr) v(xdut.xsmp.trkd) v(xdut.xsmp.bt) v(xdut.xsmp.bb)
.save v(xdut.xsmp.gate) v(xdut.xsmp.pg) v(xdut.xsmp.gx) v(xdut.xsmp.bh) v(xdut.xsmp.holdg) v(xdut.xsmp.hg)

.tran 10n 25u 0 5n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata smp_stress.dat v(vin) v(xdut.vdac) v(xdut.vcm) v(xdut.trk) v(xdut.hold) v(xdut.zero)
+ v(xdut.top) v(xdut.topr) v(xdut.vdd_sw)
+ v(xdut.xsmp.trki) v(xdut.xsmp.zeroi) v(xdut.xsmp.trkbr) v(xdut.xsmp.trkb)
+ v(xdut.xsmp.trkdr) v(xdut.xsmp.trkd) v(xdut.xsmp.bt) v(xdut.xsmp.bb)
+ v(xdut.xsmp.gate) v(xdut.xsmp.pg) v(xdut.xsmp.gx) v(xdut.xsmp.bh) v(xdut.xsmp.holdg) v(xdut.xsmp.hg)
quit
.endc

.end
