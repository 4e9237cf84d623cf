# sar10 design failures

Each entry names the block, what failed in which run, its cause and its fix.


## sar10_comp: decisions followed the previous state
comp_delay at tt, first cut: 9 of 11 checks wrong at vcm 0.5 V, and q did not follow the input at vcm 0, 0.25
and 1.0 V. Cause: the preamp nodes had only device capacitance and discharged in 0.3 ns, so the latch
fired with almost no preamp gain, and the NOR SR latch loaded outp and outn with gate capacitance that
depended on the stored state. Fix: 0.2 pF kit MIM on each preamp node, and equal inverters between the
latch outputs and a NAND SR latch.

## sar10_comp: bench tolerance as large as the overdrive
comp_delay at ss_cold vcm 0.25 V: all 11 checks wrong in one run and 2 wrong in a rerun whose only
difference was the start-up options. Cause: ngspice's default reltol (1e-3) allows 1.6 mV on a 1.62 V
node, more than the 1 mV overdrive. Fix: the bench sets reltol=1e-5, vntol=1e-8; a rerun at reltol=1e-6
moved each ss_cold decision time by under 2 % and changed no decision.

## sar10_comp: PMOS pair too weak in mid-range at ss_cold
comp_delay at ss_cold vcm 0.5 V: 24.3 ns (target 20 ns) with l = 0.3 um input pairs. Cause: at ss,
-20 C a pfet_01v8 w=8 l=0.3 carries 11 uA at vsg 1.12 V against 109 uA at l=0.15, while the NMOS pair
is still off at 0.5 V. Fix: both input pairs at l = 0.15 um, w = 8 um: 6.3 ns.

## sar10_refbuf: phase margin short of 60 degrees with the first nulling resistor
A 6 kOhm nulling resistor (res_high_po 0.69 x 12 um) gave 61.6 deg at ff_hot with 8 pF of
MIM on vrp and 55.2 deg with 3.9 kOhm (scratch AC sweeps, 4.3 pF fixed load inside the cell).
The zero sat far above the output pole. Fix: 0.69 x 22 um (~11 kOhm) puts the LHP zero near
the crossover; refbuf_loop with sar10_dac now gives 72.2 deg worst (ff_hot, code 683).

## bias_settle: false 3 us settling time from trapezoidal ringing
The first tt run printed settle_ns = 2999 ns although nb was flat after 150 ns. The
replica's drain current alternated by about 1 % from point to point (trapezoidal
integration of the junction charge), so it never stayed inside the 1 % band. Fix:
method=gear and reltol=1e-5 in the deck; the same options are used in refbuf_settle.

## sar10_refbuf: unity-gain frequency below 7 MHz at hot corners with high resistors
Outside the sign-off corners (ff 1.98 V 85 C and ss 1.62 V 85 C, res/cap high) the loop's
unity-gain frequency at the heaviest ladder code falls to 5.6 and 6.1 MHz. The resistor-fed
ibias drops about 17 %, gm/Id of the pair falls with kT/q and Cc is 11 % high. Settling
still holds (refbuf_settle error <= 0.002 LSB there). Not mended: a smaller Cc costs about
9 deg of phase margin for 1 MHz; a temperature-tracking ibias from the system is the fix.

## sar10_ctrl: first code after a wake wrong by 292 LSB
wake at tt, first cut: with vin at 0.95 V the first conversion after pd fell gave code 709
against 1001 for every later one, so wake_us was 13.66 us (one frame late). Cause: the logic
held trk high in reset and in idle, so the sampler's bootstrap capacitor, which charges only
while the switch is open, was still empty at the first S; the switch gate never rose above
vdd_sw and bh stopped short of vin. Fix: trk is high only in S of a running frame; in reset
and idle the switch is open (its capacitor charges) while zero and rst still hold top, topr
and the ladder at their reset levels.

## convert: comparator decisions taken the wrong way by the simulator's step control
convert at tt, first whole-converter runs: the 8 codes lay up to 20 LSB from their line (slope
1054 codes/V). A static scan of the ladder was linear within 0.2 LSB, but at the falling clock
edges top - topr of up to 6 mV gave the wrong decision. The latch regenerates in about 2 ns,
and with ngspice's default trtol (7), reltol 1e-4 and a 5 ns step limit the deck crossed the
whole regeneration in steps of about 1.5 ns, so the latch could settle either way. The
comparator alone at vcm 0.47 V with those options erred at 2 mV of input difference, and was
right at 0.1 mV with trtol = 1 as with a 50 ps step limit. Fix: the whole-converter decks set
trtol = 1 (about 1.6 times the run time). The same tt run then gave 0.39 LSB.

## sar10_smp: full-scale input 0.967 V with Cc/Ch = 10/9
The same convert run at tt put full scale at 0.967 V, under the 1.01 V of the project's row.
Cc/Ch had been set for a ladder output gain G near 0.95, but G into the sampler's load is
near 0.865 (ladder Thevenin capacitance against Cc in series with Ch). Fix: Cc of 11 units,
Ch of 9 and 20 units on topr. convert at tt then gave 1.050 V.

## sar10_dac: ring pieces of the drawn array left floating
First extraction of the drawn ladder (`signoff sim signoff/sar10_dac.toml ladder_step --corner
tt --samples 0`, extracted): step 1.96 LSB. The netlist held nets such as net_68_57_170_3_m3
with up to 9 fF to n1..n8: the reset routes and plate risers pass through gaps of the dummy
ring, where no metal-3 fill joins the cells, so ring pieces between two gaps, and the fills
under them, were tied to nothing. Fix: a metal-1 vss line under the bottom ring row and the
substrate tap strip above the top row, with a via stack into every ring cell.

## sar10_dac: extracted step 2.25 LSB with the plain z_k / z_9 shield split
Same bench, after the ring fix: step 2.2546 LSB at tt (sample 0), gain 0.854. The split
shield cancels only the metal-3 to metal-2 capacitance under the bridge plates; what does
not track stayed: plate-sheet edges to the grounded fence and ring, the reset routes through
the ring and top-plate fringe. A nodal solve of the extracted capacitances (MIM units at
1.072 pF, devices left out) gave 2.24 LSB and the vdac shield trims that make all ten bit
weights binary. Fix: vdac patches in one or two vss cells of each
node (n8 +36.8 fF, n7 +12.0 fF, n5 +4.9 fF, n1..n4 under 2 fF); the same bench then gave
0.966 LSB. The resets of n1..n8 then moved under their own sheets (their routes through
the ring had added 3.5 to 11 fF a node); with the trims redone (n8 +33.5, n7 +9.6, n5
+3.6 fF) the bench gave 0.973 LSB.
