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

## sar10_dac: compensation across the bridges could not be drawn
The first cut's ladder carried ideal compensation capacitors across each bridge (ccomp0 to
ccomp8, up to 0.87 pF), meant to be drawn as metal 2 under each bridge's bottom plates split
between vss and the bridge's other node. A nodal analysis of that structure (bottom plates
on the upper nodes, 52 fF a unit of metal 3 over metal 2) needs split fractions above 1 and
below 0 at the upper bridges: the compensation exceeds the plate area. With the plates
turned onto the lower nodes it can be drawn, but the compensating metal 2's own capacitance
to substrate leaves 7 to 8 LSB that does not track, so a 10 % change of one layer pair
moves the 511 to 512 step by 0.7 to 0.85 LSB. Fix: the metal-2 shield under the plates on
node k is split between vdac (share z_k / z_9, z_k = 2^k / a_k) and vss. The vdac part then
cancels the plate capacitance exactly for any magnitude, with the same layer pair, and the
shield's own substrate capacitance lands on vdac (gain only). Schematic ladder_step with the
estimated split: 1.048 to 1.053 LSB at the three corners.

## sar10_smp: full-scale input under 1.01 V with the split shield
The split shield loads vdac: ladder_step at tt on the schematic gave an output gain of 0.874
against 0.910 before, which puts the full-scale input near 1.008 V at tt and lower at ff_hot,
under the project's 1.01 V row. Fix: Cc of 12 units (was 11) with Ch of 9 and 21 units on
topr; the summing node's attenuation of vin goes from about 2.2 to 2.33.
