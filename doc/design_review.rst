.. ==============================================================================
.. design_review.rst  Design review findings and the runs that show them
.. ==============================================================================

=============================
Stage-one MDAC: design review
=============================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it (R), the first cut was read again at its
first landing (D), and the built stage after every row had been signed off (E). Each finding below is a failing case.
The table gives the case, its severity, the fix that the design carries, and the run or test that shows the fix. A run
listed as open has not been made yet, and the item stands in the pending list of the sign-off.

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
     - stage and comparators benches. In CI's sign-off run of commit b867bcb Vref at the pins is 498.4 mV at ff_hot
       and the largest residue 466.1 mV.
   * - R2
     - MIM mismatch of 0.042% per 125 um2 unit gives 0.55 to 0.72 mV of residue error at 3 sigma, against 0.2 mV budgeted.
     - costs residue_error
     - Mismatch budgeted at 0.7 mV. Design target for the least incremental gain raised to 72 dB.
     - residue_error mismatch samples of the stage bench: 2.42 mV worst in CI's sign-off run of commit b867bcb
   * - R3
     - The first plan's sample counts took 170 to 400 CPU-minutes, and a fault aimed at the stage bench reran 15 stage runs.
     - blocks CI
     - Four stage samples a corner, eight comparator samples, all comparators searched together, faults aimed at short
       benches.
     - CPU times in the README
   * - R4
     - A one-gain model predicts 1.14 mV at 0.5 V output where the transistors give 0.3 mV.
     - costs model_agreement
     - Noiseless model with the incremental-gain curve, a relative output error and each code's DAC level offset from
       the track bench's held conversions.
     - model_check at all three corners in CI's sign-off run of commit c45fbd4: 0.105 mV (tt), 0.030 mV (ss_cold) and
       0.044 mV (ff_hot) over 14 points, no offset removed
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
     - amp_dc takes the signed incremental gain from closed-loop sweeps up and down; amp_loop's step checks only that
       each level holds, because the hold loop stays stable with the over-cancelling pair (design notes, section 1.2).
     - planted fault pair_overcancel (PMOS cascodes at 0.28 um in schematic and layout), caught by dc_gain in CI's
       sign-off run of commit b867bcb
   * - R8
     - With the CMFB and amplifier in one drawn cell, the CMFB loop cannot be broken on the extracted core.
     - costs cm_phase_margin
     - Separate CMO and CMI pins.
     - amp_loop prints cm_pm_deg on the extracted core at every corner: 90.8 degrees at least (CI's sign-off run of
       commit b867bcb)
   * - R9
     - References applied before the supply forward-bias PMOS switch drains, and a Vref averaged over power-up reads
       10 mV low.
     - costs startup and residue_error
     - Vref sampled at the output's instants over the measured conversions only. References ramp with the supply.
     - stage bench (vref_mv) and startup bench. A stage run at ff_hot from 0 V (supplies, references, bias and clock
       ramped in 1 us, six more settling conversions) against one from an operating point, both on commit e4e27b6:
       residue error 3.180 against 3.170 mV, Vref 498.383 mV in both, points within 0.21 mV. The difference came from
       the first stage's latch in p1, since removed (doc/design_notes.rst, amplifier).
   * - R10
     - The SNDR split gave stage one all that was left after quantisation, leaving out stages two to four.
     - costs sndr_stretch margin
     - Stage one's share is 0.43 mV rms.
     - model bench in CI's sign-off run of commit c45fbd4, which prints SNDR with stages two and three scaled from stage
       one and stage four with its comparator spread, and again with stage four ideal: 54.44 and 54.43 dB (tt), 54.45
       and 54.46 dB (ss_cold), 54.14 and 54.14 dB (ff_hot)
   * - S1
     - At ss_cold an input switch sized to Ron C = 2 ns at 1.0 V has about 0.1 ns at 0.8 V, so a 1 MHz sine is sampled
       with level-dependent delay (about 0.6 mV rms of distortion) that a held staircase never shows.
     - costs sndr
     - Superseded by D5: bootstrapped input switches.
     - track bench, see D5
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
     - Every bench that instantiates the core runs on its extracted netlist at every corner.
     - amp_dc, amp_loop, noise, stage and startup on the extracted core in CI's sign-off run of commit b867bcb
   * - D1
     - CI took 330 CPU-minutes, about 165 minutes on two cores against a limit of 120.
     - blocks CI
     - Lighter encoder and comparators, looser tolerance where shown harmless, coarser steps where no figure needs them
       (README, section 5).
     - missed and listed: CI's sign-off runs of commit b867bcb took 200.6 CPU-minutes (35 minutes on eight cores), a
       stage run 10.2 CPU-minutes at ss_cold against 5; per-bench times and three attempts in the README
   * - D2
     - Whole-stage transients returned bits 48 to 83 mV past their thresholds.
     - costs startup and residue_error
     - chgtol=1e-15 in every deck that holds a latch (stage, startup, comparators).
     - CI's sign-off run of commit b867bcb: no wrong bit in the nominal stage runs, 16.7 mV past a threshold at most in
       the mismatch samples, against 21.5 mV of threshold error in the comparators bench
   * - D3
     - The startup input lay 12.5 mV from a threshold, so the row measured the comparator.
     - costs startup
     - Input at 0.25 V, the middle of code D = 2.
     - startup: 2 conversions at every corner in CI's sign-off run of commit b867bcb
   * - D4
     - reltol 1e-3 had been compared with 1e-4 on five conversions at tt only.
     - costs residue_error
     - Whole staircase compared at ss_cold and ff_hot.
     - commit e4e27b6, stage at 1e-3 and 1e-4: residue error 2.2102 against 2.2115 mV at ss_cold and 3.1700 against
       3.1447 mV at ff_hot, each point within 0.033 mV, every code the same (doc/design_notes.rst, benches)
   * - D5
     - The input gate's Ron C spread 1.07 ns over 0.55 to 1.05 V at ss_cold, so a sine was sampled with a
       level-dependent delay.
     - costs sndr and residue_error
     - One booster a side drives four 4/0.15 um lvt NMOS input gates (0.20 to 0.21 kohm at ss_cold). The comparators'
       top plates open on P1E through wider gates.
     - track bench (MDAC, amplifier, encoder on a set code and the bias block's own VCMI, the input's common mode on
       VCM) on the files of commit 441560d: spread 0.052 ns at most (ss_cold); skew -2.19, 0.31 and 0.17 ns at
       ss_cold, tt and ff_hot, for the model; every booster gate within the supply pin's peak (+0.5 mV at ff_hot)
   * - D6
     - At ff_hot the residue error grew with the input, 2.8 mV per volt.
     - costs residue_error
     - Two causes found. The input-level part (summing-gate charge through the input gates' level-dependent Ron) is
       gone with the bootstrapped gates. A part that follows the output came from the drawn core's OUTP tracks crossing
       the INP spine (1.26 fF of positive feedback), since rerouted. The bench's next stage had tracked from CLK falling
       and left 2.3 mV per volt of the previous residue; it now tracks from its own p1.
     - stage at ff_hot: 3.17 mV (commit e4e27b6), 0.67 mV after the rerouting, 1.15 mV in CI's sign-off run of commit
       b867bcb, where 0.22% of the output remains (0.3 fF of crossing capacitance is part of it)
   * - D7
     - Stale block rows in the plan.
     - costs function
     - Rows read as built.
     - stage bench
   * - D8
     - The flip switch's pole near 100 to 160 MHz cost margin at +-0.4 V residue.
     - costs phase_margin
     - amp_loop reports the least margin of 0 and +-0.4 V residue on the MDAC cell itself; flip gates at 130/260 um.
     - amp_loop at ss_cold, -40 C: 78.0 degrees at +-0.4 V against 83.6 at 0 V (73.3 with the 60/120 um gates); 76.0
       degrees at least over every corner in CI's sign-off run of commit b867bcb
   * - D9
     - The budget relied on two speed-ups at once.
     - blocks CI
     - See D1; model_check's 14-point staircase comes with the model.
     - README, section 5
   * - E1
     - .ci/install installed pytest, gdstk and numpy but not matplotlib, which only make setup added, so on a fresh
       machine three plot tests failed and no sign-off run started.
     - blocks CI
     - .ci/install installs every package the project imports, and make setup calls it and nothing else.
     - CI of commit 311cf6c on a fresh clone with an empty HOME after matplotlib and gdstk were uninstalled: the tests
       and both sign-off runs ran, both SIGNOFF PASS.
   * - E2
     - The whole CI took 271 and 342 CPU-minutes on two clean-clone runs of the same figures, which two cores would
       finish in 136 to 171 minutes against CI's 120.
     - blocks CI
     - The clock generator from single-device gates (84 transistors instead of 208), a time-step guard on the strobe's
       buffer and the latch splits in place of a global chgtol in the stage and startup decks, a largest step of 5 ns,
       amp_loop from DC operating points, and the DAC-unit fault aimed at one stage run at tt. Then chgtol 1e-13 in
       the stage deck, with the guard also on P1E and P1L.
     - Not met. CI of commit 48b7bd8 pinned to two cores took 194.3 CPU-minutes and 99.7 minutes (234.6 and 122.4 at
       commit 311cf6c), so it lands within CI's 120 minutes but the item stays open as ci_cpu_budget. The whole
       staircase against the chgtol=1e-15 deck, and every stage run of the sign-off against the default chgtol, are
       in the design notes (section 1.2).
   * - E3
     - The startup figure counted conversions until the residue stayed within 3 mV of the mean of the run's own last
       three, with their own code, so a stage that powers up latched, its output on a rail and its code wrong, read
       about one conversion.
     - hides a startup failure
     - The settled residue must have code D = 2 and lie within 20 mV of 4 Vin - D Vref at the pins, or the post script
       exits with no figure and the row fails. The count runs until every later conversion has D = 2 and lies within
       3 mV of the settled value.
     - tests/test_startup.py (a latched table, a wrong code and a residue 30 mV off fail). startup on the extracted core
       (working tree of commit fd86545): 2, 1 and 2 conversions at tt, ss_cold and ff_hot, settled 0.116, 0.068 and
       0.009 mV below 4 Vin - D Vref.
   * - E4
     - The noise bench built its own hold network with stale switch sizes, transmission gates where the MDAC samples
       through bootstrapped NMOS gates, kT/C of 250 fF at every capacitor corner and the amplifier's output noise over
       a fixed gain of 4. Halving the MDAC's units or a collapsed gain left the figure unchanged.
     - hides an input_noise failure
     - The bench instantiates the mdac cell in its hold state with D = 0, the core, bias and next-stage load. The output
       noise is referred to the input through the gain from charge on the summing nodes to the output at 10 kHz, times
       the sampled capacitance, which is read from the simulated unit capacitors at the corner. The bench prints no
       figure unless the outputs, summing nodes, flip and DAC plates and input gates sit in the hold state.
     - noise at 125 C on the extracted core (working tree of commit fd86545): 191.7, 181.8 and 204.3 uV at tt, ss_cold
       and ff_hot (204.9, 198.0 and 216.0 uV in CI's run of commit c45fbd4), kT/C 104.9, 98.5 and 112.1 uV from 1000,
       1134 and 875 fF a side. With the units drawn 7.8 um a side (506 fF a side) the same run at tt gives 220.6 uV,
       and with P1 left high it exits with no figure.
   * - E5
     - The locked model_agreement row said "over the 32-point ramp" while model_check runs the 14-point staircase.
     - misnames a row
     - The locked text names the 14-point staircase; the limit of 1 mV is unchanged.
     - signoff/stage1.limits.toml, copied unchanged from the lock.
   * - E6
     - The pending list held a 'tool:' row against the netlist label of the stage's rows, which is right, because six
       of the seven cells are schematics.
     - false open item
     - The row left the pending list. The README's Source column names the extracted core.
     - signoff/pending
   * - E7
     - The row stage_decisions had no samples, so it read 0 mV from the three nominal runs while a mismatch run at
       ss_cold put a decision 14.9 mV past its threshold.
     - hides a wrong decision
     - A second row, stage_decisions_mismatch, judges the four mismatch samples that the residue_error row already
       runs at each corner.
     - CI of commit 311cf6c: stage_decisions_mismatch 14.9 mV at most (ss_cold sample 4), stage_decisions 0 mV.
   * - E8
     - DNL and INL came from a ramp of 64 samples a code, so a pipeline whose only error is stage one's 200 uV of noise
       read 0.15 LSB of DNL and 0.12 LSB of INL.
     - misreads dnl and inl
     - Ramp of 1024 samples an LSB, each sample in the middle of its 1/1024 of an LSB, with a noiseless ramp beside it
       (dnl_static_lsb, inl_static_lsb). Noise alone then spreads the DNL by about 0.011 LSB rms and the INL by
       0.007 LSB rms. The figures of both pipelines take 2.5 CPU-s.
     - test_noise_alone_gives_a_small_dnl (below 0.06 LSB, static figures exactly 0). Model bench at tt on commit
       be8550b: DNL 0.156 and INL 0.193 LSB with noise (0.196 and 0.252 before), 0.139 and 0.174 LSB static. With
       stage one's 0.20% output error (E15) set to zero on the same block runs, the static DNL is 0.014 LSB.
   * - E9
     - The held conversions that fit the output and level terms are read at the instant the model's settling is
       computed for, and the residue settled those terms again, so a stage with only tau = 8 ns and 70 ns to settle
       carried twice its settling error.
     - costs model_agreement
     - The terms are fitted to what remains after the settled static curve, and the residue is the settled static
       curve plus the terms, which are not settled again.
     - test_settling_only_stage_is_fitted_without_terms: zero terms and its own residues within 1e-12 V. At tt
       (tau 2.54 ns, 82 ns to settle) the figures do not move.
   * - E10
     - A DAC of swapped sign was caught only by a 2.5 V plausibility bound that real data cannot reach.
     - misreads the model's inputs
     - The fit fails on a DAC level offset beyond 20 mV, an output error beyond 1% or a held output that does not rise
       with 4 Vin - D Vref.
     - test_swapped_sign_inside_the_supplies_fails_the_fit on a table clipped at +-0.8 V. With dac_unit_short planted,
       the model bench at tt on commit be8550b stops at an output error of -1.98% (and a 30.5 mV level offset at
       D = +1), so the sndr row is not measured and fails. The same block runs without the bounds give 40.3 dB. CI aims
       that fault at function_tt.
   * - E11
     - The flash decided on its input before its noise was added, so 100 mV rms of flash noise left SNDR unchanged.
     - costs sndr
     - Stages two to four decide on the same noisy held residue that their MDAC samples. Stage one's comparators still
       decide on the pin through their own switches, apart from the MDAC's kT/C and the amplifier's noise.
     - test_noisy_flash_lowers_sndr and test_later_stages_decide_on_their_noisy_input. Model bench at tt on commit
       be8550b: SNDR 54.43 dB (54.44 before) at 1 MHz and 54.38 dB at 2.4 MHz.
   * - E12
     - Every register is released together, so with inputs at full scale CODE reads 0, 0, 0, 7, 127 and 511 after the
       release, while the document says it stays 0 until the first sample has passed through. The reset test counts
       only unknown bits.
     - false pass of dec_reset
     - A valid flag fills with the pipeline. CODE_VALID rises with the first code whose four stage codes were all
       captured after the release, on the sixth rising edge after RST_N rises, and CODE is held at 0 until then.
     - dec_sim on commit e82798e: valid_errors 0 and unknown_outputs 0 at 54 instants over two releases, failures 0
       of 1,200. The planted valid bugs in tests/cases give valid_errors above 0 (tests/test_decsim.py). dec_flow on the
       same commit: 0 violations, setup slack 3.654 ns, hold slack 0.135 ns.
   * - E17
     - A -1 dBFS sine near Nyquist left 12.7 mV residue error at ss_cold_rclow, where VCMI put both summing-gate
       devices near threshold.
     - costs residue_error
     - Summing-gate PMOS on pfet_01v8_lvt, 20/0.35 um.
     - sine bench, commit 62f5dfe: 0.87 mV.
