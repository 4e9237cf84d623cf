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
     - comp_offset over vcm and 20 seeds, and a convert run on one mismatch
       sample. Neither is built yet (pending key comp_offset).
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
     - Schematic ladder_step with every compensation moved by 1 fF either way
       at tt, ss_cold and ff_hot (recorded in runs/), then the extracted
       ladder_step row once the ladder is drawn.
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
     - model_sndr at each corner from .noise estimates, and model runs with the
       MSB step at 0.1 and 1.9 LSB. The model is not built yet (pending key
       model).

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
     - A grounded metal-2 shield is placed under the bridge plates and counted
       in Cp, and each compensation is drawn from the same metal-3 to metal-2
       pair. The rule is written in the ladder generator.
     - A run of the extracted ladder_step with the wire capacitance varied per
       layer pair. The ladder layout is not built yet (pending key
       dac_shield_compensation).
   * - 3
     - en falls during the second conversion of a burst. Read as an immediate
       stop, the code is lost; read as finishing the frame, d and eoc are never
       shown because no S follows.
     - A started frame always finishes, and d and eoc then present its code for
       one clock cycle even with en low.
     - tests/test_ctrl_frame.py (Icarus bench of the control logic).
