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
## sar10_comp: input-referred offset up to 23.6 mV
comp_offset at tt on the schematic, 20 samples, first sizes (first version of the bench): offsets
from -17.7 to 23.6 mV, sigma 9.4 mV at vcm 0.5 V, against a 4.5 mV limit. Cause: scratch runs with
2 mV on one gate at a time (tt, vcm 0.5 V, no mismatch) gave the PMOS pair a weight of 0.97 (w=8,
l=0.15: 7.4 mV sigma at the input), then xca/xcb 2.2 mV, the latch PMOS 2.0 mV and xmra/xmrb
1.3 mV. Fix: xp1/xp2 w=320, xn1/xn2 w=64, xca/xcb w=32, xlpa/xlpb w=4 l=0.3, xmra/xmrb w=8;
comp_offset at tt then gave 3.39 mV worst (schematic). Cost at tt, vcm 0.5 V (comp_delay,
schematic): 9.34 uW against 5.41 uW, and a common-mode kick of 68.5 mV against 1.25 mV on the
4.1 pF inputs during evaluation.

## comp_offset: the bisection found different thresholds on one sample
comp_offset at ss_cold on the schematic: 8 of 20 samples had search_errors = 1 (q did not
follow offset +- 50 uV), and sample 2 at vcm 0.65 V read 0.31 mV where a scan of the input in
50 uV steps switched near 0.02 mV. Cause: each run started from an operating point in reset,
where the tails sp and sn float on leakage and the SR latch sat at 0.75 V; Newton left sp
anywhere from 0.54 to 0.13 V from run to run, and the start of the evaluation with it. Fix:
each run evaluates once at the same input and resets for 417 ns, as in the converter, before
the evaluation that is read; sample 2 then reads 0.40 mV with the same result at a 0.1 ns and
a 0.2 ns step limit, and no sample has a search error.

## sar10_comp layout: the first extraction did not match the schematic
signoff extract on the first layout: 92 nets against 25. Causes: a one-finger device that the
kit's generator draws with its gate contact on one side only sits 0.155 um (nfet) or 0.18 um
(pfet) below its origin, with its diffusion contacts at +-0.22 um, not on the 0.48 um pitch of
a multi-finger device, so the gate stubs missed their pads; the PMOS pair's poly bars started
0.155 um from the diffusion, past the 0.13 um end of the fingers without a contact there; the
m4 strip to each MIM top plate stopped 0.095 um short of the plate. Fix: offsets and bar
heights taken from the generator's drawing, strips into the plates; LVS then matched.

## sar10_comp: offset change over the common mode 1.035 mV at ff_hot
comp_offset at ff_hot on the extracted comparator, 20 samples: sample 19 reads -0.66, -0.06 and
0.98 mV at vcm 0.35, 0.5 and 0.65 V, so offset_cm_mv = 1.035 against the 1 mV limit (tt 0.89 mV,
ss_cold 0.82 mV worst). Cause: the PMOS pair leads at 0.35 V and the NMOS pair takes a growing
share towards 0.65 V (weights 0.99 and 0.77 for the PMOS pair at ff_hot in the scratch sensitivity
runs), so the offset moves from one pair's towards a mix with the other's. Not mended: by the kit's
vth mismatch, halving it needs about four times the input-pair area; every code's last decision
is taken at vcm, so the change enters only decisions taken away from vcm.
With the comparator first in the converter's netlist and its bench loads at 17 units (as topr
now is), `signoff sim signoff/sar10.toml comp_offset --corner ff_hot --samples 20` gives 1.055 mV
for sample 19 (0.04 to 1.05 mV over the 20 samples); the row stays open.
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

## sar10_smp: convert offset of -24.6 LSB at ff_hot with the drawn ladder and comparator
`signoff sim signoff/sar10.toml convert` at each corner, extracted ladder and comparator, topr
at 21 units: offsets of -16, -7.3 and -24.6 LSB at tt, ss_cold and ff_hot; at ff_hot the
0.02 V input read code 0 and convert_corners gave 5.58 LSB. Cause: the comparator's kickback
(about 68 mV of common mode on its inputs while it decides, from the 320 um input PMOS) lands
on top and topr alike, but the two nodes had unequal capacitance: topr 21 units against top's
Ch on the driven bottom plate and Cc in series with the ladder, so each kick left a
differential step. A scratch deck of the comparator on the two summing nodes gave 2.67 mV at
21 units, 0.80 mV at 20 and -0.19 mV at 19.5. Fix: topr of 17 units, from converter runs at tt
with 19.5 and 18 units (offsets -10.2 and -4.2 LSB). Convert then gave 0.69 LSB at ss_cold and
1.32 LSB at ff_hot (offsets +5.8 and -9.0 LSB). The comparator benches' input loads follow at
17 units.
With the vcm drive and the comparator clocked in C10 as well, 17 units gave 1.008, 0.689 and
1.5075 LSB at tt, ss_cold and ff_hot (the last over the 1.5 LSB limit, offset -9.3 LSB). 16 units
gave 1.008, 0.926 and 1.422 LSB (offsets +9.7 at ss_cold, -3.3 at ff_hot); 16.5 units (one half unit of 10 x 5 um)
gave 0.825 LSB at tt and 1.007 LSB at ff_hot (offsets +1.9 and -6.4 LSB), and stays.

## sar10_refbuf: vcm 50 to 80 mV high at the sampling instant; then a low-vt follower
`signoff sim signoff/sar10.toml smp_track --corner ss_cold` on the passive vcm (2 x 200 kOhm,
10 pF, schematic): error_lsb 0.8206 with topr at 21 units. Cause: the divider recovers from the
sampler's kick of about 1.6 pC with a time constant near 1 us, so vcm at the falling edge in S
follows vin; benches/vcm_kick.sp on that cell (ss_cold) read 81.4 mV after a rising kick.
First fix: a class-AB follower of the divider tap with a PMOS input pair and a floating class-AB
control (smp_track 0.0412 LSB at ss_cold). It failed in its turn: a PMOS pair at vcm near
0.5 V has no tail headroom at ss_cold with pfet_01v8 (1.05 V at 1 uA), so the pair, the float
and the output PMOS were pfet_01v8_lvt, which the kit allowance (nfet_01v8, pfet_01v8) excludes.
Fix: no input pair. A replica diode (1 uA) stands with its source on the tap, a matched sink
takes its current back, and its gate vg drives an NMOS common-gate device (4 uA) from node x
to vcm and an NMOS source follower (4 uA at rest, exponential pull-up on a falling kick). A
PMOS source puts 6 uA into x, whose diode (2 uA) mirrors 4:1 into the vcm sink (8 uA at rest,
24 uA at most), so x is a low-impedance node and the loop has one slow pole, on vcm. Met on
the way: with the sink's gate on a bare x, x was an integrator that wound up on a falling kick
(20 to 35 mV left at 417 ns at tt); a vg coupled by the kick moved the tap and left a slow tail:
0.5 pF on vg and 2.5 pF on the tap. Runs on the schematic at this state: smp_track 0.1505 LSB
at ss_cold, 0.0032 at tt, 0.2614 at ff_hot (0.2531 in a scratch copy of the deck with an
ideal vcm, so the sampler's own); vcm_kick residue 0.672 mV at ss_cold, 0.407 at tt, 0.330
at ff_hot, vcm 8 to 16 mV above vrp/2. Still open: `wake --corner ss_cold` (ladder and
comparator extracted) gives 13.66 us, first code 910 against 903 later, with vcm at the first
sampling instant 0.3 mV from its later value; the same deck with the passive vcm gives 909
(vcm 35 mV low there), so that first-code error does not come from vcm.

## sar10_ctrl: first code after a wake 5 LSB off with the drawn comparator
`signoff sim signoff/sar10.toml wake --corner tt` with the extracted ladder and comparator:
codes 907, 903, 903, 903, so wake_to_valid_sample read 13.66 us (CI run of 2026-12-25: tt
and one more corner). A scratch copy of the deck with vcm forced by a source still gave 908.
Saving top and topr showed both nodes jump by about 100 mV at the first evaluation of a frame,
105 to 110 mV in the first frame against 92 to 95 mV later, with a differential part of
-5.0 against -2.9 mV. Cause: between evaluations the comparator's PMOS source node, with the
well of the 640 um input pair on it, decays below threshold for as long as the comparator idles;
it idled about 4 us before the first frame and 2 us between frames, so the first frame's kick
was larger. Fix: the comparator decides in every cycle but S while enabled, in C10 and in the
start-up cycle too (sar10_ctrl, cen), so every C0 follows one idle cycle. The same run then
gave codes 902, 902, 902, 902 and 3.66 us.

## sar10_comp: smp_track over 0.25 LSB at the crossings from the floating PMOS tail sp
runs/crossings.md (make crossings, 2026-12-25) gave smp_track 0.577 LSB at ff_lv_hot (ff,
1.62 V, 85 C, R and C low) against 0.25; the same bench with topr at 16.5 units gave 0.701
(`signoff sim runs/crossings.toml smp_track --corner ff_lv_hot`, ladder and comparator
extracted). Saving top, topr and the comparator's tails in a scratch copy of that deck showed
top and topr both rising by about 2 mV in the 823 ns between their release and the read in the
frame after a full-scale step, and staying within 2 uV in the frame with the long sampling
phase; the PMOS tail node sp, which floated while the comparator rested, rose from 294 to
324 mV in the same time, back towards 357 mV after top had been near 84 mV one cycle earlier
and had pulled it down through the pair. Cause: sp's slow drift reached top and topr through the
capacitance of the 640 um pair, unequally, since their own capacitances differ. The same node
was the cause of the first frame's larger kick after a wake (note above).
First fix: the pair's well on vdd instead of sp, to take the gate-to-well capacitance off sp.
smp_track at ff_lv_hot went to 0.163 LSB and comp_offset_cm at ff_hot from 1.055 to 0.898 mV,
but the crossings run after it gave 0.387 LSB at ss_hv_cold and 0.456 at ss_rc_low (0.019 and
0.008 before): with less capacitance on it, sp followed top's swings more and then discharged
through the pair after the hold began (791 to 668 mV in 400 ns at ss_rc_low).
Fix: sp is held at vss while the comparator rests (xrsp, 0.5/0.15 um, gate eb, with the drains'
reset), so the pair is off with no current and sp has one state at every release; the well stays
on vdd. Scratch copies of the crossing decks with that device added to the extracted comparator
gave 0.0062 LSB at ff_lv_hot and 0.0083 at ss_rc_low. Drawn in layout/sar10_comp.tcl right of
the PMOS singles' well; sar10_comp.toml: DRC and LVS clean (44 devices), comp_decision_1mV
7.76 ns at ss_cold, the planted fault caught.

## sar10_smp: a 0.0 V input below code 0 at ff_hot
runs/convert_sample.md (make convert-sample, ff_hot, comparator sample 18, topr at 17 units):
the converter's own offset was -5.2 LSB at ff_hot without mismatch and -3.0 LSB on sample 18,
so 0.0 V converted to code 0 and sat off the line through the other seven inputs by 5.2 and 3.0
LSB. The offset comes from the comparator's kickback and the switches' injection on top and
topr and moves with the corner (+1.9 LSB at tt and -6.4 LSB at ff_hot with topr at 16.5 units),
and the comparator's mismatch adds up to 3.7 mV (about 8 LSB) over the 20 comp_offset samples.
Fix: a designed offset of about +16 LSB, a 15 fF capacitor from the hold gate signal to topr,
which lifts topr once it floats, so that 0.0 V lands above code 0 at every corner and sample;
full scale loses the same 17 mV (limit 1.01 V).

## signoff/sar10.toml: comp_offset judged at tt only
The CI run of 2026-12-25 on 0ef69be printed comp_offset and comp_offset_cm from 20 samples at
tt alone: the two rows had samples but no corners, and a project row without corners runs
at tt. The offset figures at ss_cold and ff_hot (ff_hot: 3.70 and 0.967 mV on sample 18)
had come only from `signoff sim ... comp_offset --corner ...` runs, and the earlier pending
row on comp_offset_cm at ff_hot could not have been judged by CI. Fix: both rows list the
three corners.

## sar10_ctrl flow: zero and rst lost their falling-edge output budget
First flow run (make into /tmp/flowtry): the flow's 6_final.sdc kept only the rising-edge
late delay on zero and rst; the falling-edge one had gone, so a path launched on the rising edge
was allowed 0.6 T to these outputs instead of 0.1 T. Cause: in flow/constraint.sdc a
set_output_delay -min without -add_delay followed the -clock_fall -max line and replaced it.
Fix: -add_delay on every line after the first. The flow's SDC now holds all four delays, and
the slow corner's worst late path (run into /tmp/flowrun) is that budget: from the rising-edge
register resetting to rst, 79.99 ns of slack against the falling edge's 83 ns.

## model front end: ladder weights read far from the comparator's threshold
First front-end run (model/frontend.py at tt, three frames at 0.05, 0.5 and 0.95 V, each with
code 0 then bits 0 to 9 alone): the weights of a bit differed from frame to frame by up to
0.38 mV (bit 9: 229.60 mV at 0.05 V, 229.98 mV at 0.95 V), nearly one LSB at the comparator,
and the LSB's weight came out 4 % above half of bit 1's. Cause: two effects that a straight
sum of weights does not hold. The summing node's capacitance moves with its voltage (the
comparator's input gates and the reset switch's junctions), so a step read with top far from
topr is not the step near the threshold, where the converter decides; and the comparator's
first decision after S kicks top and topr once (15 uV), which the first bit read after code
0 took as its own. Fix: every frame reads code 0 twice (the kick), five frames mix single
bits and codes of several bits, and one least-squares fit over the 55 readings takes
v = u + c2 u^2 of a charge-linear u; the model decides on the same v. Its largest residual
is 27 uV (0.06 LSB at the comparator), c2 = -0.0022 /V at tt.

## model bench: a figure named error_lsb read as an ngspice error
First signoff run of model_sndr: the bench stopped after refbuf_settle with "ngspice exit 0:
error_lsb = 1.72483e-04". Cause: the error filter took any line starting with "error" as one
of ngspice's. Fix: only "Error:" or "Fatal:" lines (and failed measures) count.

## model agreement: the model converted 1 to 2 LSB low at tt
First agreement run (signoff sim agreement at tt, ladder and comparator extracted): model
codes 35, 167, 297, 428, 560, 690, 821, 952 against the transistor converter's 37, 168, 299,
430, 561, 692, 822, 953, max_code_diff_lsb 2 (limit 1). The model's v = v(top) - v(topr)
agreed with the transistor converter's within 0.06 mV at every trial of the eight
conversions, read 15 ns before each falling clock edge in the convert record. Cause: where
the decision turns. The comparator's offset from the comp_offset method (-0.06 mV) is taken
with equal sources on both inputs; on the summing nodes, whose capacitances differ, the
comparator's kickback during an evaluation (top and topr move by some 30 to 50 mV while clk
is low) turns the decision at v = +0.77 mV. A first guess, the power switch left out of the
front-end run, moved its figures by 14 uV only. Fix: four threshold frames after the fit
(model/frontend.py) find where q turns on the summing nodes, to a 117 uV bracket at tt; the
model adds that shift to the comparator's offset (vos_node). With it, the model's codes for
the same eight inputs were 37, 168, 299, 429, 561, 692, 823, 954 (max difference 1).

## model runs: a mismatch sample past the threshold frames' range (open)
make model-runs (4 mismatch samples a corner): ff_hot sample 4 stopped in the threshold
frames, "frame 0 does not turn once from keep to drop: q all 0": on that sample the decision
turns below the frames' lowest trial (about -2.8 mV at tt's LSB), the comparator's own offset
on the sample added to the -0.89 mV that the kickback gives at ff_hot. The nominal runs of
CI are not affected (the CI run of 59908a9 turns at +2.23, +2.27 and +2.19 mV at tt, ss_cold and
ff_hot; the -0.89 mV above is of the sampler before its boost was taken from the hold node). Not yet mended:
the frames could be centred on the comp_offset figure, which is known before they run. The
sample stays a listed miss in runs/model_runs.md and signoff/pending (model_threshold_range).

## sar10_smp: input switch oxide at vin + vdd while tracking
smp_stress at ff_hot (whole converter, `signoff sim`, the sampler as it stood at f0ed07d): 2.862 V gate-bulk on XMs and XMb9
at the S of the frame that samples 1.0 V, and 2.589 V gate-drain on XMs as trk rose with bh at vss.
Cause: the gate was boosted to vin + Vcb from the input side while bh still sat at vss, and both
devices had their bulk on vss for the whole tracking phase. Fix: Cb's bottom plate bb follows bh
through XMb9 (not vin), so the gate sits Vcb above bh as bh charges; XMs and XMb9 share a p-well on
bb in a deep n-well on bt. XMs then shows 1.858 V at most (gate-drain, gate-source, gate-bulk).

## sar10_smp: bb merged into bh moved the stress to the PMOS
Scratch run of the sampler with its neighbours' loads (ff_hot, vin 1.0 V): 2.569 V gate-drain on XMb3
as trk fell. Cause: with Cb's bottom plate on bh, bt stayed at vin + Vcb until XMbh closed, while
the gate was already at vss. Fix: a separate bb that XMb4 drops as trk falls, so bt and the gate
fall together.

## sar10_smp: rail overshoot at every edge once the boost was fixed
smp_stress at ff_hot after the bootstrap fix: 2.165 V. Cause: the control's
output buffers (kit buf_1 fed 0.1 ns edges) swing trk, hold and zero 0.1 V past the rails; the
sampler's own inverters kicked their loads past the rails; the NAND stack's floating node fell to
-0.2 V; bb and the gate floated for a moment as trk rose and Cb's pull dropped them 0.1 to 0.3 V
below vss; and bh, left floating through the wake, met the first S at 0.5 V (2.14 V gate-source).
Longer channels on the inverters made the kicks larger (2.035 V, scratch). Fix: 1 ns poly-MIM
filters on trk, zero and between the inverters; holdg from trkd alone, so bh is tied to vss
whenever trk is low; XMb4h and XMb11 hold bb and the gate until holdg falls.

## sar10_smp: ladder steps kick bh below vss under the bottom-plate switch's gate
smp_stress at ff_hot, one fix later: 2.214 V gate-drain on XMbh. Cause: the ladder's reset
in S (0.77 V in 0.5 ns) and its trials move top, and Ch carries the step to bh, which a 2 um
switch could not hold: bh fell to -0.34 V with the switch's gate near vdd. Fix: XMbh 16 um, its
gate driven to vdd - Vth through an NMOS (1.5 to 1.6 V at ff_hot); bh now dips 0.09 V at most.

## sar10_smp: deep n-well on vdd_sw stopped the converter in sleep
smp_stress at ff_hot with the well diodes on the cell's vdd (vdd_sw): "Timestep too small" at
0.34 us, while pd was high. Cause: both ends of the pw2dn diode float in
sleep (bb and the collapsed rail). The cell has no port on the always-on vdd. Fix: the deep n-well
on bt with the PMOS wells (bt >= bb always).

## sar10_smp: the kit's pw2dn model slowed tracking tenfold
smp_track at ss_cold did not finish within signoff's 30 minutes, twice (9 minutes before the
change). Cause: the kit's pw2dn diode between bb and bt
made ngspice take 5 to 10 times more steps while tracking (scratch runs to 7.2 us: 2,900 points in
the S of frame 2 with it, 290 without; the ps2dn diode alone adds none). Fix: the p-well junction,
which lies across Cb, stands as its capacitance (8 fF) until the cell is drawn; ps2dn stays a kit
diode.

## sar10_smp: Mb6 to bb lost to Mb5 at ss_cold
Scratch smp_track run at ss_cold: the gate stayed at 0.13 V through the second S. Cause: with Mb6
pulling pg to bb, and bb released as pg fell, Mb5's current lifted bb to 0.75 V and Mb6 lost its
drive, so Mb8 never turned on. Fix: Mb6 pulls pg to bh, which Ch holds.

## sar10_smp: the converter's offset rose 7 LSB with the stress fix
convert at ff_hot with the fixed sampler: offset 23.23 LSB, full_scale_v 1.0407, code_error_lsb
0.6472; the same tree with the sampler before the fix: 16.15 LSB, 1.0481, 0.4728 (both `signoff
sim ... convert --corner ff_hot`, control event-driven). Every code moved by +7. The sampled
difference top - topr in C0 is the same within 0.06 mV (0.1 LSB) in a scratch run of the sampler
alone with the comparator not clocked, so the shift comes with the comparator's decisions. Likely
cause, not shown by a run: bh now sits behind a 16 um switch, so top shows Ch to the comparator's
kickback at full weight where the 2 um switch let bh follow part of it, and topr's 16.5 units no
longer balance it. Not mended: the designed offset of about +16 LSB is now about +23 LSB, which
still puts 0.0 V above code 0 and costs full scale 7 mV; full_scale_input stays met at every
corner. Rebalancing topr (about -4 LSB a unit at tt) or the 15 fF offset capacitor would bring
it back, checked at every corner.

## wake at tt with the control as kit cells timed out in a full sign-off run
`.ci/run` on a copy of the work tree (8 cores, about 12 runs at once): the wake bench at tt,
whose control is the kit cells at transistor level, had not finished after the bench's 45
minutes; its ngspice had 28 minutes of CPU at 40 minutes of wall time. Cause: a 45 us
whole-converter run with the control's 1,540 MOSFETs takes about 30 CPU-minutes, and the
machine was oversubscribed (the drawn blocks' configurations ran two jobs each beside the
converter's eight). Fix: the deck is as long as its row needs (the wake's frame and two more,
35 us), the bench's limit is 90 minutes and the drawn blocks run one job each.
