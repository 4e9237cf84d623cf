* ------------------------------------------------------------------------------
* sar10_refbuf.spice  reference buffer and class-AB vcm follower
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
xcr     vcmr vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                   ; 0.8 pF: 80 ns filter on the tap

* vcm follower bias
xvb     vbp  nb   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58    ; half mirror unit: 1 uA
xvpd    vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58    ; PMOS unit: 1 uA at 4/1
xvt     vt   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.8 l=1   ad=0.232 as=0.232 pd=2.18   ps=2.18    ; tail 0.5 uA: slow integrator

* vcm follower input pair and mirror
xv1     d1   vcm  vt   vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       ; low vt: tail headroom at ss_cold
xv2     gn   vcmr vt   vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xvfd    d1   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58    ; twin of xvip: gn balanced by design
xv3     d1   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=12  l=1   ad=3.48  as=3.48  pd=24.58  ps=24.58   ; pair side and float: 1.1 uA
xv4     gn   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=12  l=1   ad=3.48  as=3.48  pd=24.58  ps=24.58

* class-AB control: floating pair between the output gates
xvip    gp   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58    ; 1 uA through the float
xvcn    gp   vbn2 gn   vss  sky130_fd_pr__nfet_01v8 w=4   l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58    ; 0.5 uA, density of xvrn2
xvcp    gn   vbp2 gp   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; 0.5 uA, density of xvrp2

* class-AB control: replica stacks, 1 uA each
xvsp    vbn2 vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
xvrn2   vbn2 vbn2 r1   vss  sky130_fd_pr__nfet_01v8 w=8   l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58
xvrn1   r1   r1   vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58   ; xvno over 6
xvsn    vbp2 nb   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58
xvrp2   vbp2 vbp2 r2   vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvrp1   r2   r2   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58     ; xvpo over 6

* push-pull output, 8 uA at rest at tt
xvpo    vcm  gp   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 ; weak inversion: gm/Id near 1/(n Vt)
xvno    vcm  gn   vss  vss  sky130_fd_pr__nfet_01v8 w=48  l=1   ad=13.92 as=13.92 pd=96.58  ps=96.58

* gate coupling from vcm: class-AB drive at a kick
xvcc1   gn   vcm  sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                                   ; 5 pF: slow integrator, small windup
xvcc2   gp   vcm  sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* start-up window: st ramps after wake
xsr     st   pd   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58   ps=2.58    ; empties the timer in sleep
xsp     st   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58    ; 0.5 uA
xsc     st   vss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                   ; 1 pF: window 1 to 2 us after wake
xsip    stb  st   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.122 as=0.122 pd=1.42   ps=1.42
xsin    stb  st   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.122 as=0.122 pd=1.42   ps=1.42

* start-up: output gates near their replicas, strong tail
xsgn    gn   stb  r1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42   ps=1.42    ; weak: the pair still steers gn
xsgp    gp   st   r2   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; strong: charges xvcc2 in 0.1 us
xsb     vtb  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=32  l=1   ad=9.28  as=9.28  pd=64.58  ps=64.58   ; 8 uA more tail in the window
xsbs    vt   st   vtb  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
xpinp   pdn  pd   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58    ; local inverter on the switched rail
xpinn   pdn  pd   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58   ps=1.58
xpoff   n1   pdn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58    ; holds xm6 off while the rail decays
xpout   out  pd   vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58    ; L 0.5 um: off-leakage on vrp
xpvcm   vcm  pd   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends sar10_refbuf
