.. ==============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ==============================================================================

============================
Stage-one MDAC: design notes
============================

1 Failures and fixes
====================

Each entry is a failure met while the blocks were designed on the schematic, with its cause and the fix that the design
now carries.

1.1 Amplifier and bias
----------------------

The following failures were met on the amplifier, the CMFB and the bias block.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure and cause
     - Fix
   * - With the first-stage output at 0.79 V the NMOS cascodes had only 0.27 to 0.37 V across them, their gm/gds swung
       with temperature, the cancellation ratio ran from 0.37 to 1.07, and the first stage latched at ff, 1.62 V, -40 C.
     - Tail density raised (first-stage output now 0.86 V) and the PMOS cascode length raised from 0.28 to 0.42 um. The
       ratio now stays between 0.47 and 0.68.
   * - On the extracted core the first stage latched at the crossings fs, 1.8 V, -40 C and ss, 1.62 V, 125 C with low
       resistors (amp_dc printed 0, make crossings on commit 28ee1f6), where the schematic had cancelled 0.81 of the
       output conductance at most. The drawn PMOS cascodes, 5 um fingers at 0.42 um, and the 3 um fingers of the
       cross-coupled cascodes moved the ratio of their gm/gds against the schematic's single wide devices.
     - PMOS cascodes at 0.5 um. amp_dc on the extracted core then gives 106.2 and 102.9 dB at those two crossings, and
       88.2 dB at least at the sign-off corners (ss_cold, 125 C), 4 to 16 dB above the plain schematic stage.
   * - pfet_01v8 needs 1.0 to 1.3 V of Vsg, which left no headroom for a PMOS common-source second stage.
     - NMOS common-source second stage, with two tail halves gated by the first-stage outputs holding the first
       stage's common mode.
   * - A 2.5 um VBCM diode against the core's 5 um diode shifted Vth by narrow width and put the output common mode
       23 mV off.
     - VBCM comes from an identical 5 um diode at 10 uA.
   * - The amplifier's noise was 217 uV at 125 C.
     - First-stage current and Cc raised by 1.5 times. The amplifier's part (172 to 196 uV) is still above its 170 uV
       share, but the total meets the row.
   * - On the extracted core at ss_cold and -40 C, the first stage stayed latched through p1 after a 0.4 V residue, with
       O1 0.24 to 0.46 V apart and both inputs on VCMI, because the loop is open from DEN falling until P1E closes the
       summing nodes and the cross-coupled cascodes hold a large enough imbalance. The CMFB stored the latched state's
       common mode (0.873 V), the next hold phase settled 57 mV high, and amp_loop's step failed its common-mode test.
       The same stage run at ff_hot from 0 V and from an operating point differed by up to 0.21 mV a point.
     - An equaliser across O1P and O1N in p1 (8 um lvt NMOS and 4 um PMOS) leaves every p1 balanced. The common mode in
       amp_loop is then 0.802 V at every level, and the phase margin at ss_cold, -40 C is 73 degrees (80.5 before).
   * - With the equaliser in, the common mode still moved 0.9 mV over the last 20 ns of the hold phase at ss_cold,
       -40 C, and pulled the differential output 0.2 mV with it at +-0.4 V, so amp_loop's step missed its settling
       test. The CMFB loop crossed unity at 14 MHz against 48 MHz for the differential loop.
     - The sense capacitors are 200 fF (100 fF before), which lifts the CMFB loop to 17 MHz. The drift is then 0.3 mV
       and the differential output moves 0.12 mV at most.
   * - In the whole stage the output common mode started near 0.3 V and took some 30 conversions to reach VCM, because
       the CMFB's 40 fF refresh capacitors share with about 450 fF on the control node once a period.
     - The control node CMO is tied to VBCM in p1, while the outputs are reset on VCM, so the sense capacitors are set
       exactly every period. The common mode is now 0.797 V from the first conversion.

1.2 Benches
-----------

The following failures were met in the benches and in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure and cause
     - Fix
   * - The sign-off's ngbehavior=hsa makes each .dc point restart with gmin stepping, twenty times slower, and the sweep
       failed at 125 C.
     - amp_dc sweeps with a slow transient ramp, down, up and down again.
   * - The first operating point failed with two nested ideal loops starting from zero.
     - A .nodeset at the balanced point.
   * - The CMFB's sense capacitors took about ten periods to charge from the operating point in amp_loop.
     - amp_loop holds the control node on VBCM through the first p1.
   * - Large inductors used for the AC operating point broke the transient's first step, and 1 Gohm lost the summing
       nodes to switch leakage at 125 C.
     - 10 Mohm resistors fed by loops filtered below 1 Hz.
   * - Under mismatch the input offset pushed amp_dc's loop out of range.
     - The offset is found at unity feedback and cancelled first.
   * - In ngspice control code, > inside let is output redirection.
     - Comparisons use gt.
   * - A supply ramp made the clock generator chatter for about 2,600 time points in the comparators bench.
     - The comparators bench starts from the operating point.
   * - After the clock generator's delays became single RC edges, the strobe followed a quiet ramp and ngspice crossed
       about a third of the strobe edges in 0.14 to 0.41 ns steps at reltol 1e-3 with the default chgtol. In one
       mismatch run at tt a step spanned the whole latch decision and gave a wrong bit 83 mV past the threshold, and
       wrong bits also showed at ff_hot in the stage and start-up benches.
     - chgtol=1e-15 keeps every latch regeneration step at 18 ps or less on a 6-conversion cut. The stage, startup and
       comparators decks carry it, for 17% more CPU time on the stage's cut (132 against 113 CPU-seconds for six
       conversions at tt). No stage run since has put a decision on the wrong side of its threshold (wrong_bit_mv 0).
   * - The startup bench's input of 0.300 V lay 12.5 mV below the +5/8 threshold, inside the comparators' own spread,
       so a correct stage could settle on either code and the row measured the comparator.
     - The input is 0.25 V, the middle of code D = 2. At ff_hot the stage settles 2 conversions after VDD reaches 90%
       (12 before, with the wrong bits above).
   * - The comparators bench ran at the configuration's reltol of 1e-4, 185 CPU-seconds for seven conversions.
     - reltol 1e-3 with chgtol 1e-15 gives the same 1 mV brackets for every comparator at tt (both runs on the same
       netlist) for 90 CPU-seconds.
   * - amp_loop measured one output level (0.5 V residue with D = 1), while the flip switch's resistance moves with the
       output level.
     - amp_loop drives the MDAC cell itself with D = 0 and prints the least margin of 0 and +-0.4 V residue. Its step
       runs with a 2 ns largest step, which the 0.2 mV settling test does not feel.
   * - On the extracted core amp_loop printed a phase margin of 441.7 degrees, because the loop gain's phase near 1 kHz
       sits close to 180 degrees and the unwrapped phase started a whole turn higher.
     - The phase at the crossing is taken into the range from -360 to 0 degrees.
   * - At reltol 1e-4 the stage took about two hours for 35 conversions.
     - reltol 1e-3 with KLU in the stage and startup decks. On the whole staircase at 1e-3 and 1e-4 (commit e4e27b6)
       the residue error read 2.2102 and 2.2115 mV at ss_cold and 3.1700 and 3.1447 mV at ff_hot, every point within
       0.033 mV and every code the same, for 590 against 1335 and 550 against 1193 CPU-seconds.
   * - reltol 2e-3 in the stage deck (commit 28ee1f6) saved 18% at ss_cold but gave 16 wrong codes at ff_hot.
     - reltol stays at 1e-3.
   * - amp_loop took 142 to 146 CPU-seconds a run, almost all in the clocked copy's two-period step at each of the
       three output levels, and CI makes nine runs.
     - The static copy in the hold state takes each level from its differential loop on VTARGET, and the CMFB's control
       node from a loop that holds the sense capacitors at VCM - VBCM, so the clocked copy and its step are gone. At tt
       and ss_cold over -40, 27 and 125 C every margin lies within 0.52 degrees of the step deck's, for 10 to 12
       CPU-seconds a run. The margins count only where the output lies within 20 mV and 10% of 4 Vin, its common mode
       within 50 mV of VCM and the summing nodes within 10 mV of VCMI.
   * - The clock generator's kit cells put 208 transistors into every run that holds it, a quarter of the stage,
       because the simulator evaluates every finger of a multi-finger cell as a device of its own, and expanding
       them took about 4 CPU-seconds a run before the transient.
     - Each gate is one device a side at the kit cell's summed width, with its junctions (84 transistors). On the
       whole staircase with the old deck settings the residue error moved from 0.7889 to 0.7915 mV at ss_cold and
       from 1.2187 to 1.2129 mV at ff_hot (single runs outside CI, clock generator of commit 4633ecf), for 756
       against 810 and 689 against 780 CPU-seconds.
   * - With the default chgtol and a guard that copied only the strobe and the latch splits onto 10 pF, the
       comparators bench at tt put thresholds of mismatch sample 1 up to 17 mV from those found with chgtol=1e-15,
       and without any guard up to 45 mV. A 0.41 ns step after the strobe's quiet RC ramp took the strobe from 0 to
       0.93 V and the latch half-way, and the truncation estimate, which compares the new point with the flat ones
       before it, accepted it.
     - The guard copies TDJ, the first node of the strobe's buffer, which starts to turn as the ramp reaches its
       threshold, so the steps shrink ahead of the edge, and each latch split (benches/loads/step_guard.spice). The
       comparators bench then finds the brackets of chgtol=1e-15 (one comparator 1 mV apart). On the stage's whole
       staircase against the chgtol=1e-15 deck every output lies within 0.003 mV at ss_cold and 0.027 mV at ff_hot,
       with every bit the same, for 523 against 756 and 480 against 689 CPU-seconds (single runs outside CI, commit
       b8f224f). The comparators bench keeps chgtol=1e-15, because its guarded run took no less time.
   * - trtol 14 with that guard took the strobe's edge in 0.2 ns steps again from the third conversion of a
       6-conversion cut at tt, and the latch in one step.
     - trtol stays at its default of 7.
   * - With the default chgtol of 1e-14 the charge of every small node stayed under the truncation error control,
       and the stage took about 490 accepted and 200 rejected time points a conversion, nearly all in the 20 ns
       after each clock edge (a 7-conversion cut at tt: 3409 accepted and 1444 rejected, none of them Newton
       failures, as itl4 30 and 100 changed neither count). Raised alone, chgtol kept every output within 0.035 mV
       and every bit on the whole staircase at ss_cold and ff_hot up to 1e-12, but 3e-12 swapped two thermometer
       bits at ff_hot, one 108 mV past its threshold, and 1e-11 put bits wrong at both corners. At 1e-12 seven of
       the twelve mismatch runs changed a bit, and ff_hot sample 4 decided 52 mV past a threshold. At 1e-12 copies
       of the latch splits onto 100 pF through 0.1 ohm gave a wrong bit 50 mV past its threshold at tt.
     - The guard also copies P1E and P1L, the sampling edges of the comparators and the MDAC. With them at 1e-12
       five of those seven runs kept every bit, but two still changed a bit within 15 mV of its threshold and
       residues moved by up to 0.24 mV. At 3e-13 with them ss_cold sample 3 decided 52 mV past a threshold. The
       stage deck sets chgtol=1e-13 with them. Against CI's runs of commit 311cf6c, all fifteen stage runs of the
       sign-off (three corners, four mismatch samples each) kept every decision within 15 mV of its threshold
       (wrong_bit_mv as before, or 13.0 against 11.2 mV at ff_hot sample 2), and their residue_err_mv moved by
       0.036 mV at most. The nominal staircases at ss_cold and ff_hot kept every bit with every output within 0.002
       and 0.018 mV. Two mismatch runs changed one bit each at the 300 mV point, 12 mV below the +5/8 threshold and
       within the comparator's own offset, and in ss_cold sample 3 one output moved by 0.15 mV with its bits the
       same. At ss_cold chgtol 1e-13 took 410 against 544 CPU-seconds, side by side on the shared machine. These
       are single runs outside CI of the run decks with the changes made by hand.
   * - At chgtol 1e-12 the startup bench at ss_cold read code 3 at the end of conversion 4, which samples as VDD
       passes 90%, over a residue of code 2, and cycles_to_settle went from 1 to 2. The track bench's booster
       stress margin moved by 1.9 mV at ss_cold at chgtol 1e-13 and by up to 7 mV at 1e-12, and its P1 edge by up
       to 0.2 ns.
     - Both keep the default chgtol. With the guard's P1E and P1L copies startup gave cycles_to_settle 2, 1 and 2 at
       tt, ss_cold and ff_hot as before, with settled errors within 0.001 mV.
   * - With the stage's guard (strobe, latch splits, P1E and P1L on 10 pF) at chgtol 1e-13, the comparators bench put
       one threshold of mismatch sample 2 at ff_hot 11 mV from the chgtol=1e-15 run, a wrong decision early in the
       search. With the guard at the default chgtol brackets moved by up to 2 mV (24 runs at commit 67b72f1).
     - The comparators deck keeps chgtol=1e-15 without the guard. The guarded run at the default chgtol took only 8%
       less.
   * - The startup deck at chgtol 1e-13 decided another code in the conversion that samples at 61% of VDD at tt,
       with cycles_to_settle 2, 1 and 2 as before.
     - The startup deck keeps the default chgtol.
   * - The sine bench at the stage deck's chgtol of 1e-13 put a decision at ss_cold near Nyquist 116 mV past its
       threshold (Vin = -71 mV decided D = -2, commit 85c5efa), and after the summing-gate change another 84 mV past
       (Vin = +22 mV decided D = -1, commit eca80e8). In both the comparator had decided the other way in the
       conversion before, and a latch was stepped over.
     - The sine bench keeps ngspice's default chgtol of 1e-14. The run of commit 85c5efa at ss_cold then put every
       decision within 8.1 mV of its threshold, and its residue error read 1.34 mV against 1.58 mV, at 327 against
       182 CPU-seconds. The stage deck keeps 1e-13, whose stage_decisions rows hold on the staircase.
   * - A largest step of 10 ns in the stage deck let a decision at ss_cold fall 106 mV past its threshold (one run
       outside CI at commit 67b72f1), for 16% less CPU time.
     - The largest step stays 5 ns.
   * - The track deck at reltol 1e-3 moved its booster stress margin from +1.63 to -1.58 mV at tt, because the peak
       of the supply's ringing is caught at other instants, while its held outputs moved by 1.3 uV at most.
     - The track deck stays at reltol 5e-4.
   * - A sign-off deck rerun by hand found other comparator thresholds than signoff's own run of the same deck,
       because signoff's runs read a .spiceinit that sets ngbehavior=hsa.
     - Reruns of a deck read the run folder's spice/.spiceinit.
   * - With its levels set by DC sources, amp_loop no longer stepped the loop, so a margin could be read about an
       operating point that the loop does not hold.
     - Each level is stepped on the static copy from its own operating point (the transient's initial solution) by
       10 fF from each summing node to a 0.5 V step, 100 ns with a 2 ns largest step. The margins print as 0 unless at
       every level the differential output rests within 0.2 mV before the step and over the last 20 ns and lands within
       25% of -40 mV, and the common mode holds within 2 mV. The flip capacitor is 218 to 283 fF over the MIM corners,
       so the step is 45.8 mV at ff_hot and 35.3 mV at ss_cold. On the extracted core at tt and ss_cold pm_deg and
       cm_pm_deg move by 0.12 degrees at most against the deck without the step (commit 68c0ebd), as the step
       capacitors add 10 fF to each summing node. A run takes 7 to 14 CPU-seconds against 6 to 10 on the same shared
       machine (7540 against 6970 solver iterations at ss_cold, -40 C). Figures from signoff sim of amp_loop on commit
       6a3e866.
   * - With the over-cancelling pair applied (tests/faults/pair_overcancel.patch, PMOS cascodes at 0.28 um in the
       schematic and the layout), amp_loop on the extracted core printed pm_deg of 77.8 to 79.9 degrees at tt, and at
       least 78.6 at ss_cold and 76.1 at ff_hot, with every step settled. The pair makes the amplifier's DC gain
       negative, but above its first pole the amplifier is the same integrator, so the hold loop is conditionally
       stable. With the step source raised to 10 V (a 0.8 V output step) the loop still settled at tt, 27 C, and its
       closed-loop gain differed from the healthy stage's by 0.02%.
     - None in amp_loop, because a step about a held level does not tell the two stages apart. The over-cancelling
       pair is caught by amp_dc's signed incremental gain (gain_min_db 0 at tt over -40, 27 and 125 C).

1.3 Comparator and ladder
-------------------------

The following failures were met on the comparator.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure and cause
     - Fix
   * - A NAND SR latch loaded the two latch nodes differently depending on the last decision, giving more than 2 mV of
       hysteresis.
     - Both nodes are buffered by inv_1 and the result is held in a nor2_1 SR latch.
   * - Trapezoidal integration rang on the latch nodes and gave wrong decisions.
     - Gear integration, which the sign-off configuration sets.
   * - At ff_hot the outer thresholds were pulled in by 3.6 mV, because the input switches opened together with the
       top-plate switches.
     - The input switches follow P1 through two inv_1 stages, so the top-plate switches open first.
   * - With 34 fF input capacitors, a 2 x 2 um input pair and a 2/1 um latch the offset sigma was 8.7 mV.
     - 43 fF, 2 x 3 um and a 4/2 um latch give 7.2 mV (48 draws at tt).
   * - The input switch at 1.5/3 um had Ron C of 5.3 ns at ss_cold.
     - Resized to 2/4 um, 4 ns.

1.4 MDAC, clocks and stage
--------------------------

The following failures were met on the MDAC, the clock generator and the stage top.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure and cause
     - Fix
   * - dlygate4sd3_1 stops ngspice at ss, because its 0.42/0.5 um hvt PMOS gets a negative Dsub and Pclm.
     - The delays do not use it.
   * - With an ideal amplifier at tt a 20/20 um summing gate gave 0.34 mV of gain error, because its channel charge
       splits by the level-dependent Ron of the input gates.
     - The summing gate is kept small. Its channel charge still sets its width (see the lvt PMOS below), while the
       input gates are now bootstrapped and barely move with level.
   * - VCMI is 1.03 to 1.07 V at ss_cold, inside the transmission gate's weak region.
     - The summing gate was made PMOS-heavy at 10/80 um, 4.8 ns at 1.0 V. That did not hold at ss_cold with low
       resistors (below).
   * - A sine 1 dB below full scale of 15 cycles in 32 conversions (2.34 MHz) left 12.75 mV of residue error at
       ss_cold with low resistors and capacitors, and 7 cycles (1.09 MHz) 2.67 mV (sine bench on the circuit of commit
       85c5efa), against 0.44, 1.58 and 0.71 mV near Nyquist at tt, ss_cold and ff_hot (1.34 mV at ss_cold at the
       default chgtol that the bench now keeps, the others at the stage deck's 1e-13). The bias block sets VCMI at about 0.975 V
       there, where the summing gate's NMOS has 0.65 V of gate drive and its pfet_01v8 0.975 V, both near threshold.
       The gate measured 3.3 to 12.6 kohm over 0.85 to 1.0 V at ss, 1.62 V and -40 C, so the top plates tracked the
       moving input through a resistance that changed with their own level, and with the size and sign of the
       tracking current. The sampled charge then carried an error that no constant delay removes (the fitted delay
       was -7.8 ns, against -0.6 ns at tt). The staircase holds each level through p1 and never showed it.
     - The summing gate's PMOS is a pfet_01v8_lvt of 20/0.35 um, 0.5 to 1.2 kohm from 0.85 to 1.1 V at ss_cold, with
       less gate area than the 80/0.15 um PMOS, so P1EB's load fell. A 40/0.35 um PMOS was tried first and gave
       0.71 mV at the crossing, but its channel charge raised the staircase's error at tt from 0.85 to 1.08 mV and
       the sine's from 0.44 to 0.66 mV (runs at the stage deck's chgtol of 1e-13). At 20 um the sine bench gives 0.87
       and 0.66 mV at the crossing near Nyquist and near 1 MHz, and 0.42 to 0.72 mV at tt, ss_cold and ff_hot
       (commit 62f5dfe), and the staircase 0.84, 0.73 and 1.08 mV at tt, ss_cold and ff_hot (commit eca80e8), all
       nominal with the core extracted.
   * - The input gate's Ron C varies by 1.07 ns over 0.55 to 1.05 V at ss_cold, against about 0.5 ns wanted for a 1 MHz
       sine. The gate's own junction capacitance sets a floor near 0.7 ns at any width.
     - Bootstrapped input gates, one booster a side for four 4/0.15 um lvt NMOS. The track bench finds a spread of
       0.008 ns at ss_cold.
   * - In the first booster the gate G fell before the boot capacitor's bottom plate CB when P1 fell, which left the top
       plate CT at the input plus VDD over a grounded G (1.91 V at ss_cold).
     - A copy of P1B delayed about 4 ns by an RC (PD) orders CB down first.
   * - CB floated while CT shared its charge with G as P1 rose, and went to -0.43 V.
     - The CB pull-down is held on PD through the charge share.
   * - At P1 falling, the PMOS gate node X of the booster was coupled below ground and held G at 0.43 V through P2, so
       the boot capacitor never recharged.
     - A PMOS lifts X to VDD as P1 falls, and 13 fF on X keeps P1's rising edge from kicking it 40 mV over VDD.
   * - The G pull-down, on PD, drained boot charge for 4 ns after P1 rose and left G at 0.70 of VDD.
     - A series device on P1B (ME) cuts that path; G keeps 0.93 of VDD.
   * - A 16 um input gate measured 55 ohm at ss_cold, ten times less than Ron C needs, and only added charge and load.
     - 4 um gates.
   * - Until DEN the comparators sampled 6.9 to 12.7 ns ahead of the MDAC at ss_cold, varying with level (track bench,
       skew 7.5 ns, 5.9 ns spread), because their top plates opened on P1 through a gate passing VBI slowly and their
       2/4 um input gates lagged the input by up to 3.6 ns near 1.0 V. At a 2.4 MHz full-scale input that reaches 85 mV,
       past the redundancy.
     - The top plates open on P1E, the MDAC's sampling edge, and both gates are three times wider. The skew is 0.29 ns
       at tt, 0.15 ns at ff_hot and 2.3 ns at ss_cold with 2.6 ns of spread. The wider top-plate gates move the
       nominal threshold error from 0.4 to 2.6 mV at tt and from 0.7 to 6.7 mV at ss_cold.
   * - The stage bench's next stage tracked from CLK falling, as P1E opened the summing nodes, and put 2.3 mV per volt
       of the previous residue into the next one at ff_hot.
     - The next stage tracks from its own p1, a nor of CLK and a 6 ns RC-delayed copy, and still samples as CLK rises.
   * - The kit inverters that drive P1 and P1B kick their outputs about 40 mV past the rails at each edge, and the
       booster's gates on those lines passed the supply by 42.5 mV at ss_cold (track bench, commit b867bcb). A PMOS
       added to take X all the way to CB (X stops a threshold short of CB near 1.05 V) conducted while MU was already
       lifting X as P1 fell, raised CB and put G at 2.65 V at ff_hot, and was taken out again.
     - Inside each booster, 20 kohm of res_high_po into 0.13 pF of MIM smooths P1 and P1B, MU is 1 um wide so that ON's
       edge cannot kick X past VDD, and the G hold path (MK, MD, ME) is twice as wide against the DAC plates' step.
       The least margin of the supply pin's own peak over any gate-source or gate-drain voltage is +1.8, +1.7 and
       +0.5 mV at ss_cold, tt and ff_hot (track bench on the files of commit 441560d). The pin rings 9 to 14 mV
       above the corner's supply at the edges, and MK's gate sits on it.
   * - After P1 and P1B came from single-device inverters, the boosters' gate-source and gate-drain voltages passed
       the supply pin's own peak by 0.60 mV at ff_hot (track bench, CI of commit 311cf6c).
     - No change was aimed at it. With the lvt summing gate, the only circuit change since, the same bench gives
       +1.77, +0.89 and +2.57 mV to spare at tt, ss_cold and ff_hot (CI of commit 84e507a). The margin is a few
       millivolts against the pin's ringing at the clock edges, so it moves with the loads on the clock lines.
   * - At reltol 2e-3 the track bench put G 11 mV below VSS as it was pulled down at ss_cold, against 4 mV at 1e-4, so
       the gate stress came out 9 mV worse than it is.
     - The track bench runs at reltol 5e-4, within 1 mV of 1e-4, at 4.2 CPU-minutes a run at ss_cold.
   * - The track bench fed the MDAC's VCMI through an ideal buffer, because without the amplifier the floating summing
       nodes dragged the bias block's VCMI from 1.07 to 0.91 V. That drag came from the bench, whose two pins passed
       each level together, so the input's common mode left VCM.
     - The bench now holds VINN at 1.6 V less VINP's level, keeps the amplifier, the encoder on a set code and the next
       stage in place, and reads the outputs. VCMI as each level is sampled moves by 3.7 mV at most (ss_cold). P1's
       rising edge still kicks it by about 30 mV, which it recovers within p1, and it rises some 40 mV from its
       operating point over the first conversions, which four settling conversions cover.
   * - Read late in p2, the comparator's preamplifier inputs gave the same value (0.142 V) for every ramp level and
       0.31 V for a 20 mV calibrating step, set by the latch's kickback rather than by the input.
     - The bench reads the preamplifier outputs 0.2 ns before the strobe. The skew against the MDAC is -2.19, 0.31
       and 0.17 ns at ss_cold, tt and ff_hot, and moves with level by 2.90 ns at ss_cold, where the comparators' input
       gates are weakest near 0.9 V.

   * - Each fixed delay of the clock generator was a chain of clkdlybuf4s50 cells, 36 in all, and every edge rippled
       through up to 26 of them, so ngspice took about 3,700 time points a conversion and the stage run 25 to 35
       CPU-minutes.
     - Each delay is now one RC edge, a buf_4 driving a res_high_po into a MIM capacitor read by a buf_1. The clock
       generator's own deck went from 193 to 33 CPU-seconds at tt, and a stage run from about 25 to 11.6 CPU-minutes,
       with every timing kept at the three corners.
   * - In plain ngspice a relative .include in stage1.spice picked up a file of the same name from another included
       file's folder.
     - Runs outside signoff use absolute paths.
   * - Inverter pairs in place of buf_4 and buf_1 around every RC delay put STB 18.1 ns and DEN 8.6 ns late at ss_cold
       (11.4 and 5.5 ns before), because the inverter turned the timed edge into a falling ramp and the reading gate's
       threshold sits low at ss_cold.
     - Inverter pairs only where the timed input edge falls (P1E to P1, P1 to P2, P2 to P1), so that the capacitor
       charges on that edge. STB then follows P2 by 13.4 ns at ss_cold and 6.7 ns at ff_hot, and DEN STB by 5.5 and
       3.0 ns.

1.5 Drawn core
--------------

The following failures were met on the extracted core, each seen in amp_loop's transient at ss_cold and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure and cause
     - Fix
   * - The output common mode sat 45 mV above VCM in the hold phase (0.843 V against 0.797 V on the schematic). The
       core's IBP diode, drawn as two 2.5 um fingers, sat 14 mV from the bias block's 5 um VBCM diode, and XM5, drawn as
       four 2.075 um fingers a side, sank less current at the same O1 than the schematic's single 8.3 um device. The
       CMFB made up the difference by lifting CMI 24 mV.
     - The core's bias diodes are one 5 um finger each, as wide as the VBCM diode and the loads' fingers, and XM5 is one
       8.3 um finger a side. The common mode is then 0.800 V in both phases.
   * - The extracted netlist put 4.2 fF from the P2 spine on CMO, the CMFB's floating node, for the cell's height.
     - The clocks run on the outermost spines and at the far end of the CMFB rows' tracks. CMO sees 0.35 fF from P2
       against 0.27 fF from P2B.
   * - At ff_hot the stage's residue error reached 3.17 mV on the extracted core, a gain error of +0.6% of the output
       (0.47% at ss_cold). Each output's tracks ran out to their spine across the opposite input's spine, which put
       1.26 fF from OUTP to INP, positive feedback beside the 250 fF feedback capacitor.
     - The input spines sit outside the signal spines, beside quiet nets only. INP sees 0.32 fF from OUTP, and the
       residue error at ff_hot fell to 0.67 mV on the same deck.


1.6 Pipeline model and its block runs
-------------------------------------

The following failures were met while the model bench and model_check were brought up at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure and cause
     - Fix
   * - The track bench's table of held conversions came out with codes of 0 and 1e-322. ngspice's ``compose ... values``
       does not read negative numbers.
     - The codes are set one by one with ``let``.
   * - The model's first track run stopped on an unknown subcircuit. The next stage's clock uses a kit buffer that no
       listed cell instantiates, so the cells' netlist of the command bench lacks it.
     - The deck runner adds, from the kit's standard-cell netlist, every kit cell that the deck instantiates and the
       netlist lacks.
   * - A charge-injection term fitted as a polynomial in Vin alone left the held residues 1 mV off at +-0.5 V output.
       The held conversions of the track bench show an error of 0.2% of the output at all three corners (flip switch
       and summing-node charge), which a function of Vin cannot follow where three input levels share a zero output.
     - The term is a relative error of the output plus an offset of each code's DAC level, fitted by least squares to
       the held conversions. model_check at tt then agrees within 0.10 mV over its 14 points.
   * - With the DAC unit fault planted (one unit 17% small) the model's SNDR stayed at 54.5 dB. The held residues of
       codes +-2 moved by 20 mV, which the smooth injection term spread over every code.
     - The track bench holds two more conversions, at D = -1 and +1, so every code's DAC level is measured, and the
       model takes an offset for each code. With the fault the model's SNDR falls to 40.3 dB at tt.
   * - Once the fit rejected implausible terms, the DAC unit fault no longer printed an SNDR. The held conversions
       give an output error of -1.98% and a level offset of 30.5 mV at D = +1, both beyond the fit's bounds of 1% and
       20 mV, so the model bench exits at the fit.
     - No change to the bounds. The sndr row is then not measured and fails, which catches the fault. The same block
       runs without the bounds give 40.3 dB at tt.

1.7 Error correction
--------------------

The following failures were met on the error-correction logic, in the stock flow and in the reset test.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Failure and cause
     - Fix
   * - With stage four's count added into CODE on the rising edge after its falling-edge capture, the count and the
       9-bit add had half a period. At the ss_n40C_1v60 library with the 5% derate the path took 9.9 ns and missed
       setup by 0.32 ns, while the ss_100C_1v60 library that the flow had repaired against still met it by 0.82 ns,
       because at 1.60 V the cold slow library is the slower one.
     - Stage four's count is registered alone on that edge and added one rising edge later, which makes the latency
       four periods. The flow now repairs at ss_n40C_1v60, and the slack is read at both slow libraries. The worst
       setup slack is 4.03 ns, on the half-period count of stage four.
   * - Every register left reset on the same edge, so with every stage at full scale CODE read 0, 0, 0, 7, 127 and 511
       on the rising edges after RST_N rose. The sums of reset values and live codes came out as codes, and the reset
       test counted only unknown bits, so it passed.
     - A valid flag follows the first stage-one capture after the release through the alignment registers. CODE_VALID
       rises with the first whole code, on the sixth rising edge, and CODE is held at 0 until then. The reset test
       checks both against the codes it drives (valid_errors 0 at 54 instants, dec_sim on commit e82798e).
