refbuf_loop: sar10_refbuf follower loop gain over the ladder load states
* ------------------------------------------------------------------------------
* refbuf_loop.sp  reference buffer loop gain, phase margin, GBW
* ------------------------------------------------------------------------------
* One buffer copy per ladder code, each with its own bias cell, ibias resistor
* and sar10_dac (bits static, rst low, sampler load on vdac). Code 683 gives
* the largest vrp load of the ladder (9.8 pF at tt), code 0 the smallest.
* The loop is broken at inn: 1 GH carries the DC feedback from out, 1 F
* injects the AC test signal, and T = -v(out)/v(inn).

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
vref    vref   0  {vref}
vpd     pd     0  0
vddl    vddl   0  {vdd}                 $ ladder drivers
vsrc    src    0  1.8                   $ ibias source supply
vtop    vtop   0  0.5                   $ summing node bias

* code 0: drivers off
vdda    vdda   0  {vdd}
xria    src    iba   0  sky130_fd_pr__res_high_po w=0.35 l=591    $ ~590 kOhm: 2 uA into the diode at tt
xbia    iba    nba   pd    vdda  0  sar10_bias
xbufa   vref   inna  outa  vcma  nba  pd  vdda  0  sar10_refbuf
lfa     outa   inna  1g
cia     inna   aca   1
vaca    aca    0     dc 0 ac 1
xdaca   0 0 0 0 0 0 0 0 0 0  0  outa  vdaca  vddl  0  sar10_dac
xsla    vdaca  vtop  0  smp_load

* code 683 (1010101011): largest load
vddb    vddb   0  {vdd}
xrib    src    ibb   0  sky130_fd_pr__res_high_po w=0.35 l=591
xbib    ibb    nbb   pd    vddb  0  sar10_bias
xbufb   vref   innb  outb  vcmb  nbb  pd  vddb  0  sar10_refbuf
lfb     outb   innb  1g
cib     innb   acb   1
vacb    acb    0     dc 0 ac 1
xdacb   vddl 0 vddl 0 vddl 0 vddl 0 vddl vddl  0  outb  vdacb  vddl  0  sar10_dac
xslb    vdacb  vtop  0  smp_load

* code 1023
vddc    vddc   0  {vdd}
xric    src    ibc   0  sky130_fd_pr__res_high_po w=0.35 l=591
xbic    ibc    nbc   pd    vddc  0  sar10_bias
xbufc   vref   innc  outc  vcmc  nbc  pd  vddc  0  sar10_refbuf
lfc     outc   innc  1g
cic     innc   acc   1
vacc    acc    0     dc 0 ac 1
xdacc   vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl  0  outc  vdacc  vddl  0  sar10_dac
xslc    vdacc  vtop  0  smp_load

.control
op
let ivdd_ua = -i(vdda) * 1e6
print ivdd_ua

ac dec 50 10 1g
let ta  = -v(outa) / v(inna)
let tb  = -v(outb) / v(innb)
let tc  = -v(outc) / v(innc)
let mga = db(ta)
let mgb = db(tb)
let mgc = db(tc)
let pha = 180 + cph(ta) * 180 / pi
let phb = 180 + cph(tb) * 180 / pi
let phc = 180 + cph(tc) * 180 / pi
meas ac ugf_code0    when mga=0
meas ac ugf_code683  when mgb=0
meas ac ugf_code1023 when mgc=0
meas ac pm_code0_deg    find pha at=ugf_code0
meas ac pm_code683_deg  find phb at=ugf_code683
meas ac pm_code1023_deg find phc at=ugf_code1023

* worst state
compose pms  values $&pm_code0_deg $&pm_code683_deg $&pm_code1023_deg
compose ugfs values $&ugf_code0 $&ugf_code683 $&ugf_code1023
let phase_margin_deg = vecmin(pms)
let gbw_mhz = vecmin(ugfs) / 1e6
print phase_margin_deg gbw_mhz
quit
.endc

.end
