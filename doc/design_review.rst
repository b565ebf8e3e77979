.. ==============================================================================
.. design_review.rst  Design review findings and the runs that show them
.. ==============================================================================

=============================
Stage-one MDAC: design review
=============================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing case worked
through the plan by hand. The table gives the case, its severity, the fix that the design carries, and the run or test
that shows the fix. A run listed as open has not been made yet, and the item stands in the pending list of the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - A 2.5 kohm ladder draws 200 uA, so 50 ohm on each reference pin drops Vref at the pins to 0.479 V at ff_hot and
       the outer residue leaves the +-0.5 V range over which gain is proven.
     - blocks the specification
     - Ladder of at least 25 kohm (20 uA). Thresholds are judged against k Vref/8 with Vref at the pins.
     - stage and comparators benches. In CI's sign-off run Vref at the pins is 498.4 mV at ff_hot and the largest
       residue 495 mV, except one point at 592 mV where a comparator bit came out wrong (see the pending list).
   * - R2
     - MIM mismatch of 0.042% per 125 um2 unit gives 0.55 to 0.72 mV of residue error at 3 sigma, against 0.2 mV budgeted.
     - costs residue_error
     - Mismatch budgeted at 0.7 mV. Design target for the least incremental gain raised to 72 dB.
     - residue_error mismatch samples of the stage bench: 2.06 mV worst in CI's sign-off run
   * - R3
     - The first plan's sample counts took 170 to 400 CPU-minutes, and a fault aimed at the stage bench reran 15 stage runs.
     - blocks CI
     - Four stage samples a corner, eight comparator samples, all comparators searched together, faults aimed at short
       benches.
     - CPU times in the README
   * - R4
     - A one-gain model predicts 1.14 mV at 0.5 V output where the transistors give 0.3 mV.
     - costs model_agreement
     - Noiseless model with the incremental-gain curve and a charge-injection term.
     - open: model_check is not built
   * - R5
     - A transmission gate sized at tt is 11 to 17 kohm between 0.9 and 1.0 V at ss_cold.
     - costs settling at ss_cold
     - Every switch sized from a Ron sweep at ss_cold.
     - switch sweep (make switches), stage bench at ss_cold
   * - R6
     - DAC capacitors that float in early p2 raise the feedback factor from 0.22 to about 0.6 and cost about 20 degrees of
       phase margin.
     - costs phase_margin
     - Superseded by S2: the loop is not closed until every capacitor is connected at once.
     - amp_loop in the hold configuration, stage bench
   * - R7
     - A pair that cancels 105% of the output conductance latches, yet AC magnitude and phase read as a healthy amplifier.
     - false pass of dc_gain and phase_margin
     - amp_dc takes the signed incremental gain from closed-loop sweeps up and down; amp_loop adds a settling step.
     - planted fault pair_overcancel (PMOS cascodes at 0.28 um), caught by dc_gain in CI's sign-off run
   * - R8
     - With the CMFB and amplifier in one drawn cell, the CMFB loop cannot be broken on the extracted core.
     - costs cm_phase_margin
     - Separate CMO and CMI pins.
     - amp_loop prints cm_pm_deg on the schematic; open for the drawn core
   * - R9
     - References applied before the supply forward-bias PMOS switch drains, and a Vref averaged over power-up reads
       10 mV low.
     - costs startup and residue_error
     - Vref sampled at the output's instants over the measured conversions only. References ramp with the supply.
     - stage bench (vref_mv) and startup bench. The comparison of a stage run at ff_hot from 0 V against one from an
       operating point has not been run yet.
   * - R10
     - The SNDR split gave stage one all that was left after quantisation, leaving out stages two to four.
     - costs sndr_stretch margin
     - Stage one's share is 0.43 mV rms.
     - open: the pipeline model is not built
   * - S1
     - At ss_cold an input switch sized to Ron C = 2 ns at 1.0 V has about 0.1 ns at 0.8 V, so a 1 MHz sine is sampled
       with level-dependent delay (about 0.6 mV rms of distortion) that a held staircase never shows.
     - costs sndr
     - Input switch enlarged to 80/160 um, which brings the variation to 1.07 ns at ss_cold. The gate's junction
       capacitance sets a floor near 0.7 ns, so a bootstrapped switch or the model's delay against level is still needed.
     - switch sweep (make switches); open
   * - S2
     - With the flip unit on the output and the DAC units on VCM from the start of p2, the output heads for 4 Vin
       (1.96 V at Vin = 0.49 V) for up to 25 ns, beyond both rails.
     - costs settling
     - Until the DAC enable the outputs stay reset and every bottom plate is disconnected, so the summing nodes float and
       keep their charge. Flip and DAC switches then close together.
     - stage bench. At tt and Vin = 0.49 V the old sequence drove the output to 1.035 V differential (VOUTP 1.137 V,
       VOUTN 0.084 V, saturated); the new one peaks at the 0.464 V residue with no overshoot.
   * - S3
     - Phase margin and noise are proven only on the schematic, while routing capacitance on the cascode and summing nodes
       can take several degrees.
     - costs phase_margin and input_noise
     - Once the core is drawn, every amplifier bench runs on its extracted netlist at every corner.
     - open: the core is not drawn
