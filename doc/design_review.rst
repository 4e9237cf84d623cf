.. ------------------------------------------------------------------------------
.. design_review.rst  findings of the plan review and their tests
.. ------------------------------------------------------------------------------

sar10 design review
===================

1. Findings
-----------

Before design, reviewers who had no part in the plan of sar10 worked concrete
cases through it and reported only faults they could show. The plan was fixed before the first circuit. The table below gives each
finding with its failing case, its severity, the fix and the test or run that
covers it. Where the covering test is not built yet, the row says so and the
item stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 27 9 27 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ladder_step_511_512 with 20 mismatch samples. With a 17.5 um unit and
       2.8 %/sqrt(um2) MIM mismatch, the step sigma is 0.9 LSB and 20 of 20
       samples pass with a probability below 0.1 %.
     - serious
     - Top four shunts at 3, 4, 6 and 8 units, every capacitor a 23 um unit or
       a repeat of it (sar10_dac).
     - Locked row ladder_step_511_512, 20 samples a corner, schematic. See
       section 2 for the kit's mismatch figure.
   * - R2
     - convert with the 0.98 V input at tt and ff_hot. The ladder output gain
       of 0.95 to 0.97 puts code 1023 below 1.0 V, so the 8-point residual is
       3 to 11 LSB.
     - serious
     - Full-scale input G x vrp x Cc/Ch of at least 1.01 V at every corner;
       Cc/Ch = 11/9 in sar10_smp, because G into the sampler's load is near
       0.865, not 0.95 (10/9 gave 0.967 V at tt).
     - Project row full_scale_input from the convert line fit, at every corner,
       with 0.98 V among the 8 inputs.
   * - R3
     - Direct comparison of the held input with vdac. The comparator threshold
       moves from the PMOS to the NMOS pair's offset over the input range,
       7 LSB sigma, 47 to 52 dB SNDR.
     - serious
     - Charge-summing input with bottom-plate sampling, so every final
       decision is taken at vcm (sar10_smp, nodes top and topr).
     - Project rows comp_offset and comp_offset_cm (20 samples a corner,
       extracted comparator) and the convert run on the comparator's
       largest-offset sample (runs/convert_sample.md).
   * - R4
     - ss_cold, input 0.8 to 1.0 V. A plain transmission gate has a dead band
       (83 kOhm to 1.4 MOhm) and a signal-dependent channel charge of 1.4 to
       9 LSB.
     - serious
     - NMOS switch with a bootstrapped gate; bh is tied to vss after S and the
       summing node makes the injected charge signal-independent.
     - Project row smp_track at ss_cold (full-scale steps between frames,
       section 3, case 1).
   * - R5
     - Ladder reset released on the same rising edge that sets b9, at ss_cold
       and ff_hot: 11 to 90 LSB of MSB weight lost.
     - serious
     - rst and zero open on the falling clock edge inside S, 417 ns before the
       MSB trial (sar10_ctrl).
     - convert at every corner with the synthesised logic driving the real
       ladder drivers; ladder_step.
   * - R6
     - ladder_step at ss_cold and ff_hot. The plate parasitic is +336 Cp/Cu LSB;
       a compensation built from MIM units moves by 13 % at the cap corners
       while Cp stays, 0.9 LSB of step shift.
     - serious
     - Compensation from the same layer pair as the plate parasitic; no
       MIM-only compensation. The layer rule is refined by section 3, case 2.
     - The locked ladder_step_511_512 row on the extracted ladder at every
       corner (signoff/sar10_dac.toml and signoff/sar10.toml) and the
       layer-pair run (runs/layer_pairs.md). The first cut's record with ideal
       compensation moved by 1 fF is runs/ladder_step_compensation.md.
   * - R7
     - pd_current at ff_hot with vin at 1.0 V. vin forward-biases a sampler
       drain into an n-well on vdd_sw, which rises to 0.72 V and half powers
       the logic.
     - moderate
     - No p+ diffusion reachable from a pin sits in a well on vdd_sw; the
       bootstrapped sampler has only an NMOS on vin.
     - pd_current with vin at 0, 0.5 and 1.0 V and the clock running; it prints
       vdd_sw and every pin's current.
   * - R8
     - MSB trial at ss_cold with a 5 MHz buffer: linear settling alone takes
       336 of the 417 ns.
     - moderate
     - Buffer unity-gain frequency of at least 7 MHz, fixed capacitance on vrp,
       110 uW budget.
     - Project row refbuf_settle at ss_cold; refbuf_loop for the phase margin
       with that load.
   * - R9
     - Noise budget of the plan sums to 56.3 dB with distortion, below the
       58 dB stretch.
     - moderate
     - Terms referred to vin through the summing node, comparator 0.2 LSB
       (0.15 for the stretch), distortion 0.2, buffer 0.04.
     - model_sndr at each corner from .noise estimates (rows sndr and
       sndr_stretch, every sign-off run: 60.03, 60.26 and 59.56 dB at tt,
       ss_cold and ff_hot in the CI run of 59908a9, comparator 0.06 to 0.11
       LSB rms and sampler 0.10 to 0.14 LSB rms at vin), and model runs with
       the MSB step at 0.1 and 1.9 LSB in runs/model_runs.md (make
       model-runs).

2. Kit mismatch figure
----------------------

The kit's model files installed here give cap_mim_m3_1 a mismatch of
sw_mm_cmim = 4.7e-3 over the square root of the area in um2 (0.47 %), not the
2.8 % on which R1 rests. The ladder keeps the R1 sizing, so the step sigma on
the schematic is about 0.03 LSB (ladder_step at tt and ss_cold, 20 samples).
The R1 sizing stays because the silicon figure is not known here, and the
larger units cost area but no limit.

3. Cases of the second review
-----------------------------

A second reading of the plan raised three more cases. Each one held for the plan
and is handled as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The sampler check looked at top after the reset had opened, so a sample
       carrying charge from the previous frame still looked settled. Near
       Nyquist the input moves by almost full scale between samples.
     - smp_track steps the input by full scale between consecutive frames and
       compares top minus topr, once bh is tied to vss, with a run whose
       sampling phase is much longer.
     - Project row smp_track at ss_cold (limit 0.25 LSB).
   * - 2
     - Without a shield, the plate parasitic is metal 3 to substrate, a layer
       pair that cannot form a capacitor between two ladder nodes. A 10 %
       oxide difference between the compensation's metals and the plate's
       leaves 0.33 LSB from the n7 to n8 bridge alone.
     - A metal-2 shield under the bridge plates, split between vdac and vss
       (section 4), so that the plate capacitance and its correction are the
       same metal-3 over metal-2 pair.
     - Layer-pair run of the extracted ladder_step (runs/layer_pairs.md):
       0.854 to 1.094 LSB with each pair moved by +-10 %.
   * - 3
     - en falls during the second conversion of a burst. Read as an immediate
       stop, the code is lost; read as finishing the frame, d and eoc are never
       shown because no S follows.
     - A started frame always finishes, and d and eoc then present its code for
       one clock cycle even with en low.
     - tests/test_ctrl_frame.py (Icarus bench of the control logic).

4. Review of the first cut
--------------------------

The first cut was reviewed against the specification once it converted at every
corner. The table gives each finding, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 14 30 9 25 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Drivers
     - The specification switches each plate between reference and ground with
       CMOS transmission gates; the first cut had a PMOS switch to vrp and an
       NMOS switch to vss, driven from one inverter, so both conducted at each
       edge and drew a crowbar pulse from vrp.
     - serious
     - Two transmission gates a driver (vrp side PMOS 12 um and NMOS 4 um, vss
       side NMOS 1 um and PMOS 0.5 um, per unit of shunt), with gate signals
       from a local NOR pair and inverter chains, so that one pair closes only
       after the other's NMOS gate has fallen (sar10_dac).
     - ladder_step (plate settling at 20 ns), refbuf_settle at ss_cold,
       convert_corners and active_power at tt.
   * - Compensation structure
     - ccomp0 to ccomp8 were ideal capacitors of up to 0.87 pF labelled as
       wire loads. Drawn as metal 2 under the plates tied to the bridge's other
       node, the needed compensation exceeds the plate area at the upper
       bridges, and with the plates turned it leaves 7 to 8 LSB that does not
       track (doc/failures.md).
     - serious
     - Split shield: under the plates on node k, the share z_k / z_9 of a
       metal-2 shield is tied to vdac and the rest to vss; parasitic and
       correction are the same layer pair on the same plates. Drawn in
       layout/sar10_dac.tcl, with small vdac trims from the extraction.
     - ladder_step_511_512 on the extracted ladder at every corner, 20 samples.
   * - Memory
     - A whole-converter run kept every node: 2.7 GB resident for convert on the
       schematic, more with extracted blocks, and several in parallel in CI.
     - moderate
     - The whole-converter decks save only what they measure or write.
     - convert, wake, active_power and pd_current runs (1.25 GB each for
       convert at every corner).
   * - Layer-pair run
     - The sign-off corners move the MIM but not the extracted wire
       capacitance, so no row shows whether the correction tracks the plate
       parasitic.
     - serious
     - Recorded run of the extracted ladder_step at tt with each layer pair's
       capacitance moved +10 % and -10 % apart from the others.
     - runs/layer_pairs.md: 0.854 to 1.094 LSB (metal 3 over metal 2), every
       other pair within 0.019 LSB of the nominal 0.973 LSB.

5. Review of the changed ladder
-------------------------------

The split shield, the drivers and the larger coupling capacitor were reviewed
before layout by one reviewer who had no part in them and received only the
specification and the changed plan. The reviewer used nodal analyses of the
ladder and single-device ngspice decks.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - Split by area, the shield ignores the fringe of the plate edges onto
       metal 2 and of metal 2 onto the plates. Read off the Magic tech file,
       the step lands at 3.4 to 4.0 LSB (shield only under the plates) or -0.6
       to -1.0 LSB (shield beyond the plates, cut at the area share). A node's
       capacitance to vdac moves the step by 0.019 to 0.050 LSB per fF.
     - serious
     - Whole units of shield on vdac at n5 to n8, patches inside the plates at
       n1 to n4, shields past the plate edges, a grounded metal-3 fence between
       driver plates and ladder sheets, and vdac trims from a charge solve of
       the extracted ladder (runs/shield_trim.py).
     - Extracted ladder_step: 0.973 LSB at tt without mismatch; the row's
       20 samples 0.880 to 1.066 LSB at the three corners; layer-pair run.
   * - 2
     - The drivers' logic leaks about 74 nA to 1 uA at ff 85 C with 1.98 V,
       against the 200 nA power-down limit.
     - serious
     - None needed: the ladder and its drivers run from vdd_sw behind the
       power-down header, and vrp collapses with the reference buffer in sleep.
     - pd_current at ff_hot: 1.8 nA (schematic of the ladder).
   * - 3
     - The ladder reset is slow at ss with capacitors high (215 ns slowest
       mode); if the drivers held the previous code through the reset, the
       next conversion would carry tens of LSB.
     - moderate
     - None needed: the logic clears every bit on the same edge that raises
       rst (sar10_ctrl), so the nodes return by charge conservation and the
       switches remove only injected charge.
     - convert_corners at ss_cold.
   * - 4
     - The vrp-side PMOS is near threshold at ss -20 C (vsg = vrp = 1.0 V):
       an ideal-vrp deck gave 21.5 ns to settle plate 9 to 0.5 mV.
     - moderate
     - No change: with the drawn ladder and its own gate chain, plate 9 is
       within 0.13 mV and plate 0 within 0.7 mV of final 20 ns after the edge
       at ss_cold, and the comparator decides 400 ns later.
     - ladder_step plate settling figures at ss_cold; refbuf_settle.
   * - 5
     - The plan's reason for exactness (node k moving with vdac in the ratio
       z_k : z_9) is wrong; the true voltage ratios differ.
     - minor
     - The reason is stated by reciprocity in the ladder generator.
     - Reviewer's nodal analysis: step 1.0000 LSB with the split for any plate
       capacitance.
   * - 6
     - The plan's gain and full-scale figures disagree with each other.
     - minor
     - Figures taken from runs only.
     - full_scale_input row at every corner.

6. Review of the built converter
--------------------------------

The converter as built (CI of f0ed07d, every configuration SIGNOFF PASS) was
reviewed for the cost of its sign-off, the stress on its devices and the mode
changes that no transistor bench covered. The table gives each finding with its
failing case, severity, fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 12 30 9 27 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Sign-off cost
     - ``.ci/run`` on a clean clone of f0ed07d used about 435 CPU-minutes and
       71 minutes on 8 cores; a 2-core machine cannot finish it within CI's
       120 minutes. The control's kit cells are about 1,540 of the 2,170
       MOSFETs of every whole-converter run.
     - serious
     - The control runs event-driven (XSPICE gates from the same Yosys
       netlist, every output port driven by a kit cell at transistor level) in
       convert, agreement, enable_idle, smp_stress and wake at ss_cold and
       ff_hot; wake at tt and active_power keep the kit cells. A 20 ns step
       limit in the whole-converter decks and the model's front end,
       active_power over one frame, the bridge-8 fault on the model's ladder
       bench, cheaper comp_offset, ladder_step and comp_delay decks, and the
       drawn ladder's configuration without a second copy of ladder_step.
       The budget of 200 CPU-minutes and 35 minutes is not reached: ci_time
       stays in signoff/pending with its figures.
     - runs/ci_cost.md (each change against the figures before it); README
       section 4 (CI's CPU and wall time).
   * - Oxide stress
     - ff_hot, enable after 30 us of idle, vin 0.98 V: v(gate) - v(bh) of the
       sampler's XMs reached 2.56 V and v(gate) 2.84 V at every rising trk,
       against a highest supply of 1.98 V; XMs and XMb9 also saw
       vin + vdd from gate to bulk while tracking.
     - serious
     - The boost is taken from the hold node: Cb's bottom plate follows bh,
       so the gate sits Vcb above bh as Ch charges; XMs and XMb9 sit in a
       p-well on that node inside a deep n-well; filtered control edges, a
       16 um bottom-plate switch that holds bh whenever trk is low
       (sar10_smp, doc/failures.md). The sampler's hold input is no longer
       used; the control still drives it.
     - Project row smp_stress at ff_hot (every terminal pair of every device
       of sar10_smp over whole frames at vin 0 and 1.0 V, raw time points);
       the other blocks once at ff_hot in runs/stress.md (make stress), whose
       figures over 1.98 V stand in signoff/pending (block_stress).
   * - Enable from idle
     - pd low, en low for a long idle, then en high: the frame starts with the
       comparator rested as long as the idle, unlike the wake path, where a
       start-up cycle gives it one decision first. Review runs after 30 us of
       idle gave the steady code at tt (0.5 V) and ff_hot (0.98 V).
     - moderate, not confirmed
     - None needed: the first code equals the steady code. The control's
       comment states what it does on both paths.
     - Project row enable_idle at ff_hot (first code after 30 us of idle less
       the steady code); logic_bench counts the comparator's decisions in the
       idle (none) and before the first code on both paths.
   * - Wake claim
     - README and datasheet promised a valid code within 4 us of wake, which
       no run measured: 3.66 us is the sampling edge of the first valid
       conversion, whose code is presented one frame later.
     - documents
     - Both figures stated, each with its run; the wake bench prints the
       time of the first valid code (first_code_us).
     - wake at every corner.
   * - Stale documents
     - Datasheet and README printed a run preceding the sampler's boost
       change: offset +18.4 LSB at tt (+22.1 now), agreement codes 37 to 953
       (41 to 956 now).
     - documents
     - Reprinted from one run.
     - The CI run of 59908a9.
