* ------------------------------------------------------------------------------
* sar10_refbuf.spice  reference buffer and flipped-follower vcm drive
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

* vcm divider
xrd1    out  vcmr vss  sky130_fd_pr__res_high_po w=0.35 l=200                                            ; 200 kOhm: 2.5 uA from vrp
xrd2    vcmr vss  vss  sky130_fd_pr__res_high_po w=0.35 l=200
xcr     vcmr vss  sky130_fd_pr__cap_mim_m3_1 w=35 l=35                                                   ; 2.5 pF: holds the tap under a kick

* vcm drive bias
xvb     vbp  nb   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58    ; half mirror unit: 1 uA
xvpd    vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58    ; PMOS unit: 1 uA at 4/1

* gate replica on the tap
xrp     vg   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58    ; 1 uA into the diode
xrd     vg   vg   vcmr vss  sky130_fd_pr__nfet_01v8 w=4   l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58    ; weak inversion, source on the tap
xcg     vg   vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                   ; 0.5 pF: vg still under a kick
xrs     vcmr nb   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58    ; takes the diode current back

* flipped follower, mirror-closed
xfp     x    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=24  l=1   ad=6.96  as=6.96  pd=48.58  ps=48.58   ; 6 uA into x
xf1a    x    vg   vcm  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58   ; four replica units: 4 uA
xf1b    x    vg   vcm  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58
xfd     x    x    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=2   ad=0.145 as=0.145 pd=1.58   ps=1.58    ; 2 uA; long: x above vcm at ff_hot
xf2a    vcm  x    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=2   ad=0.145 as=0.145 pd=1.58   ps=1.58    ; mirror of 4: 8 uA sink
xf2b    vcm  x    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=2   ad=0.145 as=0.145 pd=1.58   ps=1.58
xf2c    vcm  x    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=2   ad=0.145 as=0.145 pd=1.58   ps=1.58
xf2d    vcm  x    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=2   ad=0.145 as=0.145 pd=1.58   ps=1.58
xcx     x    vcm  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                   ; 0.2 pF: x follows a kick

* source follower: sourcing half of class AB
xs1a    vdd  vg   vcm  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58   ; four replica units: 4 uA at rest
xs1b    vdd  vg   vcm  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58

* vcm decoupling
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
