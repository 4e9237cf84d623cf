sar10 vcm_kick: vcm after the sampler's charge kick, both directions
* ------------------------------------------------------------------------------
* vcm_kick.sp  vcm residue at the sampling instant after a kick
* ------------------------------------------------------------------------------
* Two frames of 10 us. At S of frame A the bottom plate bh steps from vss to
* vin = 0.98 V, so Ch (9 units) pushes its charge into vcm through the reset
* switches. At S of frame B the ladder output falls from 0.735 V to vss, so
* Cc (12 units) pulls the same charge out of vcm. vcm is read 417 ns after
* each S begins, at the falling clock edge where zero falls, against its value
* just before that S.
* A first reset sets top and topr to vcm, as the end of a conversion leaves them.

.param tclk = 833.333n
.param ta   = {5.5*tclk}                 $ S starts at a rising clock edge
.param tb   = {ta + 12*tclk}
.param vhi  = 0.98
.param vdh  = 0.735                     $ 12 x 0.735 = 9 x 0.98 units x V
.param tr   = 1n
.param tr0  = 2u                      $ first reset of top and topr ends
.options reltol=1e-5 vntol=1e-7 method=gear   $ sub-mV residue, no trapezoidal ringing

* supplies, reference and bias; the buffer has a supply of its own
Vvdd  vdd  0 {vdd}
Vvdr  vddr 0 {vdd}
Vref  vref 0 {vref}
Vibs  ibs  0 1.8
Xribs ibs  ibias 0 sky130_fd_pr__res_high_po w=0.35 l=591   $ ~590 kOhm: 2 uA into the diode at tt
Vpd   pd   0 0

* device under test and the summing nodes as its load
Xbias ibias nb pd vdd 0 sar10_bias
Xdut  vref vrp vrp vcm nb pd vddr 0 sar10_refbuf
Xsmp  vin vdac vcm trk hold zero top topr vdd 0 sar10_smp
Xcmp  topr top clk cen q vdd 0 sar10_comp

* input through its source impedance
Vvin  vins 0 pwl(0 {vhi} {ta+2*tclk} {vhi} {ta+2*tclk+tr} 0)
Rvin  vins vin 1k
Cvin  vin  0   1p

* ladder output: reset at S, 0.735 V in the conversion before frame B
Vdac  vdacs 0 pwl(0 0 {ta+6*tclk} 0 {ta+6*tclk+tr} {vdh} {tb} {vdh} {tb+tr} 0)
Rdac  vdacs vdac 1k

* clock; the comparator only loads top and topr
Vclk  clks 0 pulse(0 {vdd} {tclk/2} {tr} {tr} {tclk/2-tr} {tclk})
Rclk  clks clk 100
Vcen  cen  0 0

* frame controls through 1 kOhm, as from logic cells
Vtrk  trks 0 pwl(0 0 {ta} 0 {ta+tr} {vdd} {ta+tclk} {vdd} {ta+tclk+tr} 0
+ {tb} 0 {tb+tr} {vdd} {tb+tclk} {vdd} {tb+tclk+tr} 0)
Rtrk  trks trk 1k
Vhold holds 0 pwl(0 {vdd} {ta} {vdd} {ta+tr} 0 {ta+tclk} 0 {ta+tclk+tr} {vdd}
+ {tb} {vdd} {tb+tr} 0 {tb+tclk} 0 {tb+tclk+tr} {vdd})
Rhold holds hold 1k
Vzero zeros 0 pwl(0 {vdd} {tr0} {vdd} {tr0+tr} 0 {ta} 0 {ta+tr} {vdd} {ta+0.5*tclk} {vdd} {ta+0.5*tclk+tr} 0
+ {tb} 0 {tb+tr} {vdd} {tb+0.5*tclk} {vdd} {tb+0.5*tclk+tr} 0)
Rzero zeros zero 1k

.save v(vcm) v(vrp) v(xdut.vcmr) v(xdut.x) v(xdut.vg) v(xsmp.bh) v(zero) i(Vvdr)
.tran 1n {tb + 2u} 0 2n

* rest value, kick and residue at the sampling instant
.meas tran vcm_a0      find v(vcm) at={ta-10n}
.meas tran vcm_a1      find v(vcm) at={ta+0.5*tclk}
.meas tran vcm_b0      find v(vcm) at={tb-10n}
.meas tran vcm_b1      find v(vcm) at={tb+0.5*tclk}
.meas tran vcm_max     max  v(vcm) from={ta} to={ta+0.5*tclk}
.meas tran vcm_min     min  v(vcm) from={tb} to={tb+0.5*tclk}
.meas tran kick_up_mv   param='(vcm_max-vcm_a0)*1000'
.meas tran kick_dn_mv   param='(vcm_b0-vcm_min)*1000'
.meas tran residue_up_mv param='(vcm_a1-vcm_a0)*1000'
.meas tran residue_dn_mv param='(vcm_b1-vcm_b0)*1000'
.meas tran residue_mv   param='max(abs(residue_up_mv), abs(residue_dn_mv))'

* slope over the last 20 ns before sampling
.meas tran vcm_a2      find v(vcm) at={ta+0.5*tclk-20n}
.meas tran vcm_b2      find v(vcm) at={tb+0.5*tclk-20n}
.meas tran slope_mv_us param='max(abs(vcm_a1-vcm_a2), abs(vcm_b1-vcm_b2))/20e-9*1e-3'

* rest value against vrp/2; drain room of the common-gate device
.meas tran vcm_v       param='vcm_a0'
.meas tran vrp_a0      find v(vrp) at={ta-10n}
.meas tran vcm_err_mv  param='(vcm_a0-vrp_a0/2)*1000'
.meas tran x_a0        find v(xdut.x) at={ta-10n}
.meas tran x_head_mv   param='(x_a0-vcm_a0)*1000'
.meas tran vg_a0       find v(xdut.vg) at={ta-10n}
.meas tran ibuf_ua     avg par('-1e6*i(Vvdr)') from={ta-1u} to={ta-10n}

.end
