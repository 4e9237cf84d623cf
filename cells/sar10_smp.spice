* ------------------------------------------------------------------------------
* sar10_smp.spice  bootstrapped sampler with charge-summing node
* ------------------------------------------------------------------------------
.subckt sar10_smp vin vdac vcm trk hold zero top topr vdd vss

* control inverters
XMi1p trkb  trk   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi1n trkb  trk   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi2p trkd  trkb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi2n trkd  trkb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bootstrap
* Cb is charged to vdd while the switch is open and is then placed between
* vin and the switch gate, so Vgs stays near vdd over the whole input range.
* The PMOS wells sit on the boosted node bt, the highest voltage here.
XCb   bt    bb    sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                        ; 0.2 pF: ten times the gate load
XMb3  bt    gate  vdd   bt  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58         ; recharges Cb while open
XMb4  bb    trkb  vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMb5  pg    gate  bt    bt  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42         ; holds Mb8 off while open
XMb6  pg    trkd  bb    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42         ; Mb8 gate to bb, not vss: |Vgs| <= vdd
XMb8  gate  pg    bt    bt  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMb9  bb    gate  vin   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMb7  gate  vdd   gx    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26         ; keeps Vds of Mb10 below vdd
XMb10 gx    trkb  vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* input switch
* 2/0.15 um at Vgs near vdd: under 2 kOhm at ss_cold with vin at 1.0 V.
XMs   bh    gate  vin   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* bottom-plate switch
* Closes only once trk has fallen inside this cell (break before make).
XMh1p holdn hold  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMh2p holdn trkb  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMh1n holdn hold  hx    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMh2n hx    trkb  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMh3p holdg holdn vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMh3n holdg holdn vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbh  bh    holdg vss   vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58          ; 1.85 pF to vss in a few ns

* reset to vcm
* Equal switches on top and topr, so their charge injection is common mode.
XMz   top   zero  vcm   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58          ; ~1 kOhm: 4 ns with 4.1 pF
XMzr  topr  zero  vcm   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* hold capacitor Ch, 9 units of 10x10 um
* Bottom plates on the driven node bh, top plates on the summing node.
XCh0  top  bh   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh1  top  bh   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh2  top  bh   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh3  top  bh   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh4  top  bh   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh5  top  bh   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh6  top  bh   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh7  top  bh   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCh8  top  bh   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* coupling capacitor Cc, 12 units
* Full scale is G * vrp * Cc/Ch. The split shield under the ladder's bridges
* loads vdac, and the ladder's output gain G into this load is near 0.83, so
* Cc/Ch = 12/9 keeps full scale near 1.1 V, above 1.01 V at every corner.
XCc0  top  vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc1  top  vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc2  top  vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc3  top  vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc4  top  vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc5  top  vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc6  top  vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc7  top  vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc8  top  vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc9  top  vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc10 top  vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc11 top  vdac sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* matched side on topr, 16.5 units to vss
* The comparator's kickback lands on top and topr alike; 16.5 units give topr about
* the capacitance top shows through Ch, Cc and the ladder, so the kick adds little
* offset (convert at tt, extracted: -16 LSB at 21 units, +1.9 LSB at 16.5).
XCr0  topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr1  topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr2  topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr3  topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr4  topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr5  topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr6  topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr7  topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr8  topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr9  topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr10 topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr11 topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr12 topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr13 topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr14 topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr15 topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCr16 topr vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=5                                                        ; half unit

* designed offset on topr
* holdg rises from vss to vdd as the hold phase begins, after zero has let topr
* float, and lifts topr by about 15 fF * vdd / 3.9 pF = 6.9 mV at 1.8 V, about
* +16 LSB at vin; it falls in the next S while zero holds topr at vcm. The
* converter's own offset (kickback and injection: -6.4 LSB at ff_hot while the
* comparator's PMOS tail floated, +2 to +3.5 LSB since it is held; convert
* runs, doc/failures.md) and the comparator's mismatch (to 3.7 mV, about 8 LSB)
* would otherwise put a 0.0 V input below code 0; full scale loses 16 LSB.
XCo   topr holdg sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6                                                    ; 15 fF

* estimated wire loads
* Bottom plates of Ch and Cc over substrate (about 1 % of 1.85 and 2.47 pF)
* and the summing-node routes.
Cwbh  bh   vss  20f
Cwtop top  vss  10f
Cwtr  topr vss  10f

.ends sar10_smp
