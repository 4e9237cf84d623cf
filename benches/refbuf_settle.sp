refbuf_settle: vrp after the MSB trial with sar10_dac as load
* ------------------------------------------------------------------------------
* refbuf_settle.sp  vrp settling after the MSB step, real ladder
* ------------------------------------------------------------------------------
* rst falls at a falling clock edge (t0), b9 rises 417 ns later (t1), and vrp
* is read 300 ns and 417 ns after t1 against its value 5 us later.

.param t0   = 1u
.param t1   = {t0 + 416.67n}
.param tck  = 416.67n                   $ half clock period at 1.2 MHz
.options reltol=1e-5 vntol=1e-7 method=gear   $ sub-LSB accuracy, no trapezoidal ringing

* sampler load on vdac: Cc to top, Ch from top to vss, top biased at vcm
.subckt smp_load vdac vtop vss
xcc0    top  vdac  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc1    top  vdac  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc2    top  vdac  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc3    top  vdac  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc4    top  vdac  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc5    top  vdac  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc6    top  vdac  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc7    top  vdac  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc8    top  vdac  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc9    top  vdac  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc10   top  vdac  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc11   top  vdac  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch0    top  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch1    top  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch2    top  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch3    top  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch4    top  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch5    top  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch6    top  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch7    top  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch8    top  vss   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrt     vtop top   vss  sky130_fd_pr__res_high_po w=0.35 l=1000      $ ~1 MOhm
.ends smp_load

* supplies and reference
vdd     vdd    0  {vdd}
vref    vref   0  {vref}
vpd     pd     0  0
vsrc    src    0  1.8                   $ ibias source supply
vtop    vtop   0  0.5                   $ summing node bias

* bias and buffer
xri     src    ib    0  sky130_fd_pr__res_high_po w=0.35 l=591     $ ~590 kOhm: 2 uA into the diode at tt
xbias   ib     nb    pd    vdd   0  sar10_bias
xbuf    vref   vrp   vrp   vcm   nb   pd  vdd  0  sar10_refbuf

* ladder controls: logic outputs through 1 kOhm, 1 ns edges
vrst    rsts   0  pwl(0 {vdd}  {t0} {vdd}  {t0+1n} 0)
rrst    rsts   rst  1k
vmsb    msbs   0  pwl(0 0  {t1} 0  {t1+1n} {vdd})
rmsb    msbs   b9   1k
xdac    b9 0 0 0 0 0 0 0 0 0  rst  vrp  vdac  vdd  0  sar10_dac
xsl     vdac   vtop  0  smp_load

.tran 0.1n {t1 + 5.5u} 0 2n
.meas tran vrp_300   find v(vrp) at={t1 + 300n}
.meas tran vrp_417   find v(vrp) at={t1 + tck}
.meas tran vrp_final find v(vrp) at={t1 + 5.417u}
.meas tran vrp_dip   min  v(vrp) from={t1} to={t1 + 100n}
.meas tran error_lsb       param='abs(vrp_417 - vrp_final) * 1024 / 1.0'
.meas tran error_300ns_lsb param='abs(vrp_300 - vrp_final) * 1024 / 1.0'
.meas tran dip_mv          param='(vrp_final - vrp_dip) * 1000'

.end
