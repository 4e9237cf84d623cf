ladder_step: sar10_dac codes 0, 511, 512, 1023, each after a ladder reset
* ------------------------------------------------------------------------------
* ladder_step.sp  ladder step 511 to 512 in LSB, with its sampler load
* ------------------------------------------------------------------------------
* Four segments of tseg, one code each. In every segment rst is high with all
* bits 0, falls, and 417 ns later the code is applied; vdac is read 400 ns on,
* just before the bits return to 0. While rst is high a bench switch ties top
* to vcm, as the sampler does in the converter, so that each code starts from
* the same state; the 1 MOhm hold alone would need six of its 4 us time
* constants for that.


.param trise = 20n                      $ rst rises, bits already 0
.param tfall = 400n                     $ rst falls: 380 ns leave the nodes within 0.1 uV of reset (ss_cold)
.param tcode = {tfall+417n}             $ code applied
.param tread = {tcode+400n}             $ vdac read
.param tend  = {tcode+417n}             $ bits back to 0
.param tseg  = {tend+20n}

* supplies
vdd    vdd   0  {vdd}
vref   vsrc  0  {vref}
rref   vsrc  vrp  2                     $ reference buffer output, a few ohms

* reset: high at the start, then once per segment
vrst   rsts  0  pwl(0 {vdd}  {tfall} {vdd}  {tfall+1n} 0
+                   {1*tseg+trise} 0  {1*tseg+trise+1n} {vdd}  {1*tseg+tfall} {vdd}  {1*tseg+tfall+1n} 0
+                   {2*tseg+trise} 0  {2*tseg+trise+1n} {vdd}  {2*tseg+tfall} {vdd}  {2*tseg+tfall+1n} 0
+                   {3*tseg+trise} 0  {3*tseg+trise+1n} {vdd}  {3*tseg+tfall} {vdd}  {3*tseg+tfall+1n} 0)
rrst   rsts  rst  1k                    $ logic cell output

* bits 8..0: high for codes 511 and 1023 (segments 1 and 3)
vlow   lows  0  pwl(0 0
+                   {1*tseg+tcode} 0  {1*tseg+tcode+1n} {vdd}  {1*tseg+tend} {vdd}  {1*tseg+tend+1n} 0
+                   {3*tseg+tcode} 0  {3*tseg+tcode+1n} {vdd}  {3*tseg+tend} {vdd}  {3*tseg+tend+1n} 0)

* bit 9: high for codes 512 and 1023 (segments 2 and 3)
vmsb   msbs  0  pwl(0 0
+                   {2*tseg+tcode} 0  {2*tseg+tcode+1n} {vdd}  {2*tseg+tend} {vdd}  {2*tseg+tend+1n} 0
+                   {3*tseg+tcode} 0  {3*tseg+tcode+1n} {vdd}  {3*tseg+tend} {vdd}  {3*tseg+tend+1n} 0)

* one logic cell output per bit
rb9    msbs  b9  1k
rb8    lows  b8  1k
rb7    lows  b7  1k
rb6    lows  b6  1k
rb5    lows  b5  1k
rb4    lows  b4  1k
rb3    lows  b3  1k
rb2    lows  b2  1k
rb1    lows  b1  1k
rb0    lows  b0  1k

* device under test
xdac   b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 rst vrp vdac vdd 0 sar10_dac

* sampler load: Cc from vdac to top, Ch from top to vss, comparator input
xcc0   top vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc1   top vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc2   top vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc3   top vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc4   top vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc5   top vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc6   top vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc7   top vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc8   top vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc9   top vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc10  top vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc11  top vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch0   top 0    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch1   top 0    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch2   top 0    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch3   top 0    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch4   top 0    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch5   top 0    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch6   top 0    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch7   top 0    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xch8   top 0    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
ccomp  top 0    20f                     $ comparator input

* top held at vcm: 1 MOhm of kit poly, 4 us with the load
vcm    vcms  0  0.5
xrcm   vcms  top  0  sky130_fd_pr__res_high_po w=0.35 l=1000
srst   top   vcms  rst  0  swrst          $ bench reset of top while rst is high
.model swrst sw vt=0.8 vh=0.1 ron=100 roff=1e13

* lone unit: its own mismatch draw shows that the samples differ
vunit  unit  0  pwl(0 0  {4*tseg} 1)
xunit  unit  0  sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* reltol 1e-4, 20 ns step limit: step_lsb within 2e-3 LSB of a 0.5 ns, reltol 1e-5
* run on 14 samples (ngspice's 1e-3 at a 2 ns step limit: up to 1.5e-2 LSB off)
.option reltol=1e-4 klu
.tran 2n {4*tseg+400n} 0 20n

* codes
.meas tran v0    find v(vdac) at={0*tseg+tread}
.meas tran v511  find v(vdac) at={1*tseg+tread}
.meas tran v512  find v(vdac) at={2*tseg+tread}
.meas tran v1023 find v(vdac) at={3*tseg+tread}
.meas tran step_lsb param='(v512-v511)/((v1023-v0)/1023)'
.meas tran gain     param='(v1023-v0)/vref'

* settling: plates 20 ns after code 1023 is set and cleared, against 380 ns later
.meas tran p9r_20   find v(xdac.plate9) at={3*tseg+tcode+20n}
.meas tran p9r_end  find v(xdac.plate9) at={3*tseg+tread}
.meas tran p0r_20   find v(xdac.plate0) at={3*tseg+tcode+20n}
.meas tran p0r_end  find v(xdac.plate0) at={3*tseg+tread}
.meas tran p9f_20   find v(xdac.plate9) at={3*tseg+tend+20n}
.meas tran p9f_end  find v(xdac.plate9) at={3*tseg+tend+400n}
.meas tran p0f_20   find v(xdac.plate0) at={3*tseg+tend+20n}
.meas tran p0f_end  find v(xdac.plate0) at={3*tseg+tend+400n}
.meas tran plate9_rise_mv param='(p9r_20-p9r_end)*1e3'
.meas tran plate0_rise_mv param='(p0r_20-p0r_end)*1e3'
.meas tran plate9_fall_mv param='(p9f_20-p9f_end)*1e3'
.meas tran plate0_fall_mv param='(p0f_20-p0f_end)*1e3'

* unit capacitance from its charging current
.meas tran iunit find i(vunit) at={2*tseg}
.meas tran unit_ff param='-iunit*4*tseg*1e15'
.end
