* ------------------------------------------------------------------------------
* sar10_refbuf.spice  two-stage Miller reference buffer with vcm divider
* ------------------------------------------------------------------------------
* Junction areas: ad = as = 0.29 um * w, pd = ps = 2 * (w + 0.29 um).

.subckt sar10_refbuf inp inn out vcm nb pd vdd vss

* input pair and tail
xm1     n3   inn  tail vss  sky130_fd_pr__nfet_01v8 w=40  l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58   ; weak inversion: gm/Id ~24
xm2     n1   inp  tail vss  sky130_fd_pr__nfet_01v8 w=40  l=1   ad=11.6  as=11.6  pd=80.58  ps=80.58   ; inp: gate only on vref
xm5     tail nb   vss  vss  sky130_fd_pr__nfet_01v8 w=20  l=1   ad=5.8   as=5.8   pd=40.58  ps=40.58   ; 5 mirror units: 10 uA

* mirror load
xm3     n3   n3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58   ; short L: mirror pole far above GBW
xm4     n1   n3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8   l=0.5 ad=2.32  as=2.32  pd=16.58  ps=16.58

* output stage
xm6     out  n1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=70  l=0.5 ad=20.3  as=20.3  pd=140.58 ps=140.58  ; density of xm4: no systematic offset
xm7     out  nb   vss  vss  sky130_fd_pr__nfet_01v8 w=88  l=1   ad=25.52 as=25.52 pd=176.58 ps=176.58  ; 22 mirror units: 44 uA

* compensation
xrz     n1   nz   vss  sky130_fd_pr__res_high_po w=0.69 l=22                                             ; ~11 kOhm: LHP zero near GBW, PM > 65 deg to 16 pF
xcc     nz   out  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   ; 1.8 pF: unity gain 8.7 MHz at the heaviest code, tt

* fixed load on vrp
xcf1    out  vss  sky130_fd_pr__cap_mim_m3_1 w=23 l=23                                                   ; 4 ladder units: MSB dip < 0.35 V
xcf2    out  vss  sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcf3    out  vss  sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcf4    out  vss  sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* vcm divider and decoupling
xrd1    out  vcm  vss  sky130_fd_pr__res_high_po w=0.35 l=200                                            ; 200 kOhm: 2.5 uA from vrp
xrd2    vcm  vss  vss  sky130_fd_pr__res_high_po w=0.35 l=200
xcd1    vcm  vss  sky130_fd_pr__cap_mim_m3_1 w=35 l=35                                                   ; 10 pF in all: sampler reset kick
xcd2    vcm  vss  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcd3    vcm  vss  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcd4    vcm  vss  sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* power-down
xpinp   pdn  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58    ; local inverter on the switched rail
xpinn   pdn  pd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58
xpoff   n1   pdn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58    ; holds xm6 off while the rail decays
xpout   out  pd   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58    ; L 0.5 um: off-leakage on vrp
xpvcm   vcm  pd   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends sar10_refbuf
