* ------------------------------------------------------------------------------
* sar10_smp.spice  bootstrapped sampler with charge-summing node
* ------------------------------------------------------------------------------
.subckt sar10_smp vin vdac vcm trk hold zero top topr vdd vss

* input filters
* The control's output cells overshoot their rail by about 0.1 V for some
* 50 ps at ff_hot (smp_stress); 1 ns low-pass filters keep that off the gates
* here. A gate driven at more than about 2 V/ns kicks the node its
* channel holds past the rail by more than the 4 mV that vdd_sw leaves below
* 1.98 V at ff_hot, so each inverter below also drives its loads through one.
XRt   trk   trki  vss sky130_fd_pr__res_high_po w=0.35 l=20                                                   ; 20 kOhm
XCt   trki  vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                          ; 50 fF: 1 ns with Rt
XRz   zero  zeroi vss sky130_fd_pr__res_high_po w=0.35 l=20                                                   ; 20 kOhm
XCz   zeroi vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                          ; 50 fF: 1 ns with Rz

* control inverters
XMi1p trkbr trki  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi1n trkbr trki  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRb   trkbr trkb  vss sky130_fd_pr__res_high_po w=0.35 l=20                                                   ; 20 kOhm
XCtb  trkb  vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                          ; 50 fF: 1 ns with Rb
XMi2p trkdr trkb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMi2n trkdr trkb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRd   trkdr trkd  vss sky130_fd_pr__res_high_po w=0.35 l=20                                                   ; 20 kOhm
XCtd  trkd  vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                          ; 50 fF: 1 ns with Rd

* bootstrap
* Cb is charged to vdd in hold and then placed between bb and the switch gate;
* bb follows bh, not vin, so the gate sits Vcb above bh while bh charges from
* vss and no oxide of XMs sees more than Vcb; once bh has settled, Vgs is Vcb
* over the input range. XMb4 drops bb at once when trk falls, so bt and the
* gate fall together. As trk rises, bb and the gate are held at vss until
* holdg falls with pg, when Mb8 takes the gate: left floating, Cb's pull on
* bt kicked them 40 to 120 mV below vss. The PMOS wells sit on bt.
XCb   bt    bb    sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                        ; 0.2 pF: ten times the gate load
XMb3  bt    gate  vdd   bt  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58         ; recharges Cb in hold
XMb4  bb    trkb  vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58         ; drops bb as trk falls
XMb4h bb    holdg vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42         ; holds bb until Mb8 turns on
XMb5  pg    gate  bt    bt  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42         ; holds Mb8 off in hold
XMb6  pg    trkd  bh    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42         ; Mb8 gate to bh, which holds it against Mb5
XMb8  gate  pg    bt    bt  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMb9  bb    gate  bh    bb  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26         ; bb follows bh; in the p-well on bb
XMb7  gate  vdd   gx    vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26         ; keeps Vds of Mb10 below vdd
XMb10 gx    trkb  vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26         ; opens the switch as trk falls
XMb11 gx    holdg vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42         ; holds the gate until Mb8 turns on

* input switch
* 2/0.15 um at Vgs near vdd: under 2 kOhm at ss_cold with vin at 1.0 V.
* XMs and XMb9 share a p-well on bb, isolated by a deep n-well whose n-well
* ring joins the PMOS wells on bt: gate-bulk is Vcb while tracking, not
* vin + Vcb, and bb <= bh <= vin and bb < bt keep every junction reverse.
* The p-well to deep n-well junction lies across Cb; the kit's pw2dn model
* there made ngspice step ten times finer while tracking (smp_track at ss_cold
* ran past 30 minutes), so it stands as its capacitance until the cell is drawn.
XMs   bh    gate  vin   bb  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XDps  vss   bt    sky130_fd_pr__model__parasitic__diode_ps2dn area=42 perim=26                                ; deep n-well 6 x 7 um (estimate)
Cwpw  bb    bt    8f                                                                                          ; p-well 4 x 5 um at Vcb (kit pw2dn, estimate)

* bottom-plate switch
* Closes once trkd has fallen inside this cell (break before make), and stays
* closed whenever trk is low, idle included: bh left floating from the wake
* put 2.1 V across XMs's gate-source in the first S (smp_stress, ff_hot). The
* hold input is therefore not used.
* Each ladder step kicks bh below vss through Ch (0.1 V at C1, 0.3 V as the
* ladder resets in S, with a 2 um switch at vdd): the switch is wide and its
* gate rises only to vdd - Vth through an NMOS, so gate-drain stays below
* 1.98 V; its Vgs of about 0.9 V at ss_cold still drops bh in a few ns.
XMh3p holdg trkd  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMh3n holdg trkd  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMhu  vdd   holdg hg    vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58          ; hg to vdd - Vth
XMhd  hg    trkd  vss   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMbh  bh    hg    vss   vss sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58        ; 60 Ohm at ff_hot against the kicks

* reset to vcm
* Equal switches on top and topr, so their charge injection is common mode.
XMz   top   zeroi vcm   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58          ; ~1 kOhm: 4 ns with 4.1 pF
XMzr  topr  zeroi vcm   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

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
* comparator's PMOS tail floated, +2 to +3.5 LSB since it is held, about 7 LSB
* more with the 16 um bottom-plate switch; convert runs, doc/failures.md) and
* the comparator's mismatch (to 3.7 mV, about 8 LSB)
* would otherwise put a 0.0 V input below code 0; full scale loses 16 LSB.
XCo   topr holdg sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6                                                    ; 15 fF

* estimated wire loads
* Bottom plates of Ch and Cc over substrate (about 1 % of 1.85 and 2.47 pF)
* and the summing-node routes.
Cwbh  bh   vss  20f
Cwtop top  vss  10f
Cwtr  topr vss  10f

.ends sar10_smp
