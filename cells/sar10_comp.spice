* ------------------------------------------------------------------------------
* sar10_comp.spice  double-tail comparator, complementary preamp, SR latch
* ------------------------------------------------------------------------------
* Evaluates while clk is low and cen is high, resets otherwise.
* q = 1 when v(inp) > v(inn); the SR latch holds q until the next evaluation.
* Preamp: NMOS pair discharges dna/dnb from vdd; PMOS pair charges dpa/dpb
* from vss, and dpb/dpa pull dna/dnb down, so either pair alone decides.
* Latch (Schinkel): dna/dnb hold outp/outn low until the preamp discharges.
* Junction areas: ad = as = 0.29 um * w, pd = ps = 2 * (w + 0.29 um).
* Offset sizing: input pairs, xca/xcb, xlpa/xlpb and xmra/xmrb (comp_offset).

.subckt sar10_comp inp inn clk cen q vdd vss

* clock gating: e = !clk & cen
xcinvp  cenb cen  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; logic inverter
xcinvn  cenb cen  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; logic inverter
xenp1   en1  clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; series pair
xenp2   e    cenb en1  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; series pair
xenn1   e    clk  vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; fast reset
xenn2   e    cenb vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; fast reset
xebp    eb   e    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; drives two PMOS tails
xebn    eb   e    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; drives two PMOS tails

* NMOS preamp: carries vcm 0.5 to 1.0 V
xtn     sn   e    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; clocked tail
xn1     dna  inp  sn   vss  sky130_fd_pr__nfet_01v8 w=64  l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6   ; input pair: l=0.15 for current at vcm 0.75 V, ss_cold; w=64 for offset
xn2     dnb  inn  sn   vss  sky130_fd_pr__nfet_01v8 w=64  l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6   ; input pair
xrna    dna  e    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; precharge to vdd
xrnb    dnb  e    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; precharge to vdd

* PMOS preamp: carries vcm 0 to 0.75 V
* sp is held at vss while the comparator rests (xrsp, with the drains' reset):
* a floating sp drifted by tens of mV after each swing of top and topr and
* reached them again unequally through the pair's capacitance while they float
* after their reset (smp_track 0.70 LSB at ff, 1.62 V, 85 C with the well on sp;
* 0.46 at ss, 1.62 V, -20 C with the well on vdd and sp floating; 0.006 and
* 0.008 with sp held). The pair's well is on vdd, so sp carries no well.
xtp     sp   eb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58   ; clocked tail
xp1     dpa  inp  sp   vdd  sky130_fd_pr__pfet_01v8 w=320 l=0.15 ad=92.8  as=92.8  pd=640.6 ps=640.6   ; input pair: l=0.15 gives 10x the current of l=0.3 at vcm 0.5 V, ss_cold; w=320 for offset; well on vdd (see above)
xp2     dpb  inn  sp   vdd  sky130_fd_pr__pfet_01v8 w=320 l=0.15 ad=92.8  as=92.8  pd=640.6 ps=640.6   ; input pair
xrpa    dpa  eb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; precharge to vss
xrpb    dpb  eb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; precharge to vss
xrsp    sp   eb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; sp to vss at rest: pair off, no current, no drift

* integration capacitors: set gain and noise (4kT/(C dV gm/Id))
xcdna   dna  vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                ; 0.2 pF: preamp gain before the latch fires, and noise
xcdnb   dnb  vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                ; 0.2 pF
xcdpa   dpa  vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                ; 0.2 pF: PMOS path alone at vcm 0
xcdpb   dpb  vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                ; 0.2 pF

* PMOS preamp into the shared nodes
xca     dna  dpb  vss  vss  sky130_fd_pr__nfet_01v8 w=32  l=0.15 ad=9.28  as=9.28  pd=64.58 ps=64.58   ; dpb rises first when inp > inn; w=32: second offset term
xcb     dnb  dpa  vss  vss  sky130_fd_pr__nfet_01v8 w=32  l=0.15 ad=9.28  as=9.28  pd=64.58 ps=64.58   ; dpa rises first when inp < inn

* latch stage
xtl     sl   eb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58   ; clocked tail
xlpa    outp outn sl   vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.3  ad=1.16  as=1.16  pd=8.58 ps=8.58   ; cross-coupled pair; l=0.3: weak against xmra, less offset
xlpb    outn outp sl   vdd  sky130_fd_pr__pfet_01v8 w=4   l=0.3  ad=1.16  as=1.16  pd=8.58 ps=8.58   ; cross-coupled pair
xlna    outp outn vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; cross-coupled pair
xlnb    outn outp vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; cross-coupled pair
xmra    outp dna  vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58   ; holds outp low until dna falls; w=8 for offset
xmrb    outn dnb  vss  vss  sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58   ; holds outn low until dnb falls

* output buffers: state-free equal loads on outp, outn
xbpp    sbn  outp vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; small: light load on the latch
xbpn    sbn  outp vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; small
xbnp    rbn  outn vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; equal to the outp buffer
xbnn    rbn  outn vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; equal to the outp buffer

* SR latch: q = nand(sbn, qb), qb = nand(rbn, q)
xsqp1   q    sbn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; drives the q load
xsqp2   q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; hold path
xsqn1   q    sbn  sq1  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; series pair
xsqn2   sq1  qb   vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; series pair
xsbp1   qb   rbn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   ; equal to the q gate
xsbp2   qb   q    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; hold path
xsbn1   qb   rbn  sb1  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; series pair
xsbn2   sb1  q    vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   ; series pair

.ends sar10_comp
