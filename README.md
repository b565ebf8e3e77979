# crossboost-mdac

crossboost-mdac is stage one of a 9-bit, 5 MS/s pipelined ADC, built as hard IP on SKY130 for a microcontroller's fast
ADC. The stage samples a 1 V peak-to-peak differential input, resolves it with six comparators into a code D from -3 to
+3, and amplifies the residue 4 Vin - D Vref with a 2.5-bit flip-around switched-capacitor MDAC. Its residue amplifier is
a two-stage amplifier whose telescopic first stage gets its gain from positive feedback. The NMOS cascodes are
cross-coupled, each gate driven from the opposite half's PMOS cascode node, so a negative conductance cancels most of the
first stage's output conductance without following the output swing (Amourah et al., "A 9b 165MS/s 1.8V Pipelined ADC
with All Digital Transistors Amplifier", Section 2).

## 1 Block diagram

```
 VINP/VINN ──┬──────────────► mdac (bootstrapped input, 4 x 250 fF a side) ──► core (amp + cmfb) ──► VOUTP/VOUTN
             │                     ▲ selects p/z/n, 3 units a side                (drawn, extracted)   (next stage)
             └─► comparator x6 ──► encoder (kit cells) ──────┘
                   ▲ taps             ▲ P1 P1E P1L P2 STB DEN                  T[5:0] (thermometer code out)
 VREFP/VREFN ──► ladder (res_high_po)  clockgen (CMOS gates) ◄── CLK
 IBIAS ──► bias (mirrors, VCMI, VBCM, VBI) ──► core, comparators
```

Every block is a hand-written SPICE subcircuit in spice/, sized from gm/ID tables that crossboost/gmid.py sweeps from
the kit. The stage top is spice/stage1.spice. The core (amplifier and CMFB) is drawn by layout/core.py, which writes
build/gds/core.gds and the plot doc/core_layout.png; every bench that instantiates the core simulates its extracted
netlist.

The rest of the 9-bit pipeline (2.5, 2.5, 2.5 and 3 bits) is a Python model, crossboost/model.py. It takes stage
one's incremental-gain curve, settling, DAC level and charge errors, comparator offsets, noise, input track delay and
sampling skew from short runs of the amp_dc, noise, comparators and track benches at the corner
(crossboost/blocks.py), scales stages two and three from stage one, and gives SNDR, DNL and INL. The digital error
correction that aligns and sums the four stage codes into 9 bits is rtl/dec.sv (doc/dec.rst).

## 2 Results

The table gives each row of the specification and of the project's own with its worst figure over corners,
temperatures and mismatch samples, from the CI run of commit 84e507a on a fresh clone on eight cores (`signoff run
signoff/stage1.toml` and `signoff run signoff/core.toml`, both SIGNOFF PASS). In every bench that instantiates the core
(amplifier and CMFB) the core is its netlist extracted from the drawn layout, and the other blocks are schematics with
estimated wire loads, so "extracted core" below means the extracted core inside an otherwise schematic bench, which is
why signoff labels the stage's rows as measured on the schematic. The gain without the pair comes from the schematic
alone. The last column names the configuration of the run.

| Row | Limit | Worst figure | Where | Source | Run |
|---|---|---|---|---|---|
| dc_gain (least incremental gain, +-0.5 V out) | >= 66 dB | 88.2 dB | ss_cold, 125 C | extracted core | stage1 |
| dc_gain of the drawn core alone | >= 66 dB | 94.5 dB | ff_hot | extracted core | core |
| dc_gain_stretch | >= 75 dB | 88.2 dB | ss_cold, 125 C | extracted core | stage1 |
| dc_gain_without_pair | none | 84.5 to 97.5 dB | every corner | schematic | stage1 |
| phase_margin (least of 0 and +-0.4 V residue) | >= 55 deg | 75.7 deg | ff_hot, 125 C | extracted core | stage1 |
| cm_phase_margin | >= 45 deg | 90.2 deg | ff_hot, 125 C | extracted core | stage1 |
| function_tt (residue error) | <= 3 mV | 0.839 mV | tt | extracted core | stage1 |
| function_corners | <= 3 mV | 1.078 mV | ff_hot | extracted core | stage1 |
| residue_error (4 mismatch samples a corner) | <= 3 mV | 1.881 mV | ff_hot, sample 3 | extracted core | stage1 |
| power | <= 5 mW | 1.229 mW | tt | extracted core | stage1 |
| startup (settled at D = 2 within 20 mV of 4 Vin - D Vref) | <= 10 cycles | 2 cycles | every corner | extracted core | stage1 |
| comparator_threshold (8 mismatch samples a corner) | <= 45 mV | 25.7 mV | ss_cold, sample 2 | schematic | stage1 |
| input_noise (MDAC cell in its hold state) | <= 250 uV | 203.7 uV | ff_hot, 125 C | extracted core, .noise plus kT/C | stage1 |
| stage_decisions (own row, nominal runs) | <= 45 mV | 0 mV | every corner | extracted core | stage1 |
| stage_decisions_mismatch (own row, 4 samples a corner) | <= 45 mV | 13.1 mV | ss_cold, sample 1 | extracted core | stage1 |
| track_spread (own row) | <= 0.2 ns | 0.003 ns | tt | extracted core | stage1 |
| core DRC (KLayout and Magic), LVS | zero errors, match | zero errors, match | | drawn core | core |
| sndr (-1 dBFS sine near 1 MHz) | >= 52.5 dB | 54.21 dB | ff_hot | model fed by block runs on the extracted core | stage1 |
| sndr_stretch | >= 54 dB | 54.21 dB | ff_hot | model | stage1 |
| dnl (largest magnitude, 1024 samples an LSB) | none | 0.146 LSB | tt | model | stage1 |
| inl (largest magnitude) | none | 0.194 LSB | tt | model | stage1 |
| model_agreement (14-point staircase) | <= 1 mV | 0.166 mV | ff_hot (0.125 tt, 0.133 ss_cold) | model against extracted core | stage1 |
| dec_function (model vectors) | 0 | 0 of 1,200 | | RTL in Icarus | stage1 |
| dec_reset (unknown bits after reset) | 0 | 0 at 54 instants | | RTL in Icarus | stage1 |
| dec_valid (own row, CODE and CODE_VALID after reset) | 0 | 0 at 54 instants | | RTL in Icarus | stage1 |
| dec_routing | 0 | 0 | | stock flow, sky130hd | stage1 |
| dec_setup (5% derate) | >= 0 ns | 3.654 ns | ss_n40C_1v60 library | routed block, OpenSTA | stage1 |
| dec_hold (5% derate) | >= 0 ns | 0.135 ns | ff_n40C_1v95 library | routed block, OpenSTA | stage1 |

Beside the rows, the stage prints Vref at the pins (498.4 to 498.7 mV) and its largest residue (465.9 mV, ff_hot), and
the track bench prints the comparators' sampling skew against the MDAC for the model: 0.31 ns at tt, 0.19 ns at ff_hot
and -3.05 ns at ss_cold (comparators first), which moves by 2.84 ns with level at ss_cold. VCMI moves by 5.7 mV at most
(ff_hot) over the input levels as they are sampled. In the same bench the input boosters' gate-source and gate-drain
voltages stay within the supply pin's own peak, with 1.77, 0.89 and 2.57 mV to spare at tt, ss_cold and ff_hot. The
model prints a second SNDR near Nyquist (2.408 MHz) of 54.19 to 54.48 dB, 54.22 to 54.48 dB near 1 MHz with an ideal
stage-four flash, and a DNL and INL without noise of 0.139 and 0.181 LSB at most (tt and ss_cold). The datasheet,
section 6.2, gives the model and its parameters. The drawn core is 13,985 um2 with 761 fF of extracted wiring. All five
planted faults are caught: the PMOS cascodes drawn at 0.28 um by dc_gain (0 dB at every corner and temperature), the
cascode gates strapped to their own half by the core's LVS, one MDAC unit drawn 10.03 um a side instead of 11.03 um by
function_tt (25.5 mV), stage two's half-period delay left out of the error correction by dec_function (504 of 1,200
vectors wrong), and CODE_VALID raised one period early by dec_valid (4 instants wrong).

At the nine crossing corners that the specification's ranges allow beyond these three (doc/crossings.rst, `make
crossings` on commit 62f5dfe, whose working tree differed from that commit only in documents, nominal, core extracted)
every row is met. The least gain is 84.5 dB (ff, 1.98 V, high resistors, 125 C), the largest cancellation by the pair
0.84 (ss, 1.62 V, low resistors, 125 C), the least phase margin 74.3 degrees (ss_cold with low resistors and
capacitors, -40 C), the largest staircase residue error 1.06 mV (ff, 1.98 V, -40 C) and the largest spread of the
input track delay 0.007 ns. The sine bench, which drives the whole stage with a -1 dBFS sine near 1 MHz and near
Nyquist (2.34 MHz) and fits one offset and one sampling delay, gives at most 0.87 mV there (ss_cold with low resistors
and capacitors, near Nyquist) and 0.42 to 0.72 mV at tt, ss_cold and ff_hot (datasheet, section 6.3). Its row,
sine_residue, is in the crossings configuration, outside CI.

## 3 Use

Two commands set up a fresh machine and run the stage at tt (printing the residue error and each point's code) and the
tests:

```
make setup
make stage test
```

`make layout` draws the core into build/gds/core.gds and redraws doc/core_layout.png. `make bench BENCH=amp_dc
CORNER=ss_cold` runs one bench at one corner, `make gmid` sweeps the gm/ID tables into build/gmid, and `make switches`
sweeps the transmission gates' Ron against level (doc/switch_ron.png). `make sine CORNER=ss_cold_rclow CYCLES=15` runs
the whole stage on a sine 1 dB below full scale of CYCLES periods in 32 conversions (15 near Nyquist, 7 near 1 MHz) at
any corner of benches/crossings.toml, and prints each conversion with the residue error after one offset and one
sampling delay are fitted. `make crossings` runs each block's shortest bench, and the sine bench, at the corners that
the specification's ranges allow beyond the sign-off's three, and writes doc/crossings.rst.

`make bench BENCH=model` runs the block benches and the pipeline model at one corner, and `make bench
BENCH=model_check` the 14-point staircase on transistors against the model. `make dec` runs the error correction's
testbench and reset test in Icarus, and `make dec-flow` the stock OpenROAD flow with its routing violations and worst
slack. `make plots RUN=build/signoff/stage1 LABEL=text` draws the datasheet's curves from a sign-off run folder into
doc/, and `python3 -m crossboost.model_bench summary --run FOLDER` lists the model's figures at every corner of a run
with the worst.

## 4 Sign-off

The project needs the `signoff` command, which comes with the machine and judges the benches against the locked rows of
the specification: signoff/stage1.limits.toml, included by signoff/stage1.toml (the stage, kind models), and
signoff/core.limits.toml, included by signoff/core.toml (the drawn core, kind analog: DRC, LVS, extraction and the gain
of the extracted core). Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list. CI (`.ci/run`) installs what it uses, runs `make test`, draws the core, runs `signoff run` on
both configurations with the CPU time of each, prints signoff/pending and ends with its own CPU time. Beside the locked
rows, signoff/stage1.toml holds rows of the project's own: stage_decisions and stage_decisions_mismatch (no stage
decision more than 45 mV past its threshold, nominal and over the residue_error row's mismatch samples), track_spread
and dec_valid (CODE and CODE_VALID after reset).

## 5 Cost

CI may run on a machine with two cores and must finish within 120 minutes, so its CPU time, summed over every process,
is the budget: 180 CPU-minutes for the whole .ci/run, shown by one run pinned to two cores that finishes within 100
minutes. The table gives each bench's CPU time for one run, measured with /usr/bin/time around `signoff sim` on this
machine at the commit named while other runs shared it, and the number of runs that CI makes (corners, temperatures,
mismatch samples and faults). .ci/run prints the CPU time of each whole `signoff run` and of itself.

| Bench | CPU-min a run | Runs in CI | CPU-min in CI | Run that measured it |
|---|---|---|---|---|
| amp_dc | 0.05 | 21 (9 stage, 3 core, 9 fault) | 1.1 | ss_cold, three temperatures, commit b8f224f |
| amp_loop, three output levels with a step each | 0.18 | 9 | 1.7 | ss_cold, -40 C, commit 6a3e866 (0.13 to 0.24 over the corners) |
| noise | 0.09 | 3 | 0.3 | ff_hot at 125 C, commit b8f224f |
| track, 18 conversions | 2.5 | 3 | 7.6 | ss_cold, commit b8f224f |
| stage | 6.7 | 16 (3 plain, 12 mismatch, 1 fault) | 107 | ss_cold, commit 48b7bd8 (6.4 at tt) |
| startup | 3.1 | 3 | 9.3 | ss_cold, commit b8f224f |
| comparators | 0.92 | 24 (mismatch) | 22 | ss_cold, two samples, commit b8f224f |
| model (amp_dc, noise, comparators and track, then the pipeline) | 3.6 | 3 | 10.8 | tt, commit b8f224f |
| model_check (amp_dc and track, then 17 conversions of the stage) | 6.6 | 3 | 19.7 | tt, commit 48b7bd8 |
| dec_sim | 0.05 | 3 (1 plain, 2 faults) | 0.2 | commit e82798e |
| dec_flow | 4.3 | 1 | 4.3 | commit e82798e |
| core DRC, LVS, extraction, layout fault | | 1 | 0.5 | CI's core run |
| Sum of the above | | | 184 | |
| CI, whole, pinned to two cores | | | 194.3 | CI of commit 48b7bd8 on a fresh clone, `taskset -c 0,1`, empty HOME, matplotlib and gdstk uninstalled first: 99.7 minutes |
| CI, whole, on eight cores | | | 61.5 | CI of commit 84e507a on a fresh clone on another machine, empty HOME, matplotlib and gdstk uninstalled first: 10.1 minutes |

The pinned run took 194.3 CPU-minutes (11,580 s user and 77 s system over the whole .ci/run) and 99.7 minutes on two
cores, of which the stage configuration's `signoff run` took 99.1 (its spec check 94.5 minutes, its faults 4.6). It
finished 0.3 minutes inside the plan's 100 and well inside CI's 120, so on two cores this CI lands, but it misses the
plan's 180 CPU-minutes by 14. Each of the 15 stage runs of the spec check held a core for 6.0 to 8.6 minutes (7.2 on
average, from its files' times), against 8.5 to 10.4 in the pinned run of commit 311cf6c. That is more than the 6.4
to 6.7 CPU-minutes of the single runs, which is why the table's sum of 184 understates the pinned run.
ci_cpu_budget stays in signoff/pending with this figure.

The CI run of commit 84e507a, after the summing-gate change, ran on all eight cores of a faster machine: 61.5
CPU-minutes (3,638 s user and 51 s system) and 10.1 minutes. Its fifteen stage runs held a core for 109 to 150 s each,
127 s on average, so the composition is 29.0 stage runs against 27 to 28 before and the plan's 26. ci_cpu_budget
therefore stays open, and the run pinned to two cores at the next review is its proof. The sine bench (section 2) runs
outside CI: one run of 42 conversions took 4.0 to 5.4 CPU-minutes on commit 62f5dfe with eight runs sharing that
machine, against 3.2 to 3.3 for a stage run of commit eca80e8 shared the same way.

The stage runs are still most of CI, at about 7 CPU-minutes a run against the plan's 5. Their time goes where
latches, gates and switches move. A profile of six conversions at tt on the deck of commit 68c0ebd (ngspice's rusage,
with the sign-off's own .spiceinit) gave about 720 accepted and 250 rejected time points a conversion at 3.6 Newton
iterations each, with three quarters of the time in device evaluation and about 20 CPU-seconds a run spent expanding
the kit's devices before the transient starts, about 30 ms a transistor. The points gather at the clock edges, and
quiet stretches took one point a nanosecond before the largest step became 5 ns.

The attempts, each on the stage's run deck:

1. Solver settings, on six conversions at tt (commit d4c3f6e, CPU-seconds): 112.6 as it was; chgtol=1e-15, which the
   latches need, 132.0; with a 10 ns largest step 129.1; with device bypass 119.0, but residues moved by 0.3 mV; with
   vntol 1e-5 133.8; chgtol 5e-15 112.1, not shown to keep every decision; trapezoidal integration 98.3, with wrong
   decisions. Only chgtol=1e-15 was kept.
2. Devices: the encoder from 156 to 96 transistors, each comparator from 54 to 41 (one preamplifier bias for all six,
   one tail and one diode, the late phase P1L from the clock generator), the unused STBB and lighter drivers. The same
   six conversions took 114.5 CPU-seconds, 13% less.
3. reltol 2e-3 in the stage deck (commit 28ee1f6, whole staircase): 18% less at ss_cold (501 against 611
   CPU-seconds), but 16 wrong codes at ff_hot, so reltol stays at 1e-3.
4. trtol 20 in the stage deck, against ngspice's default of 7 (commit 2bdfb18, whole staircase at tt, both run side by
   side): 384.8 against 622.7 CPU-seconds, 38% less, but a decision lay 139.5 mV past its threshold and the residue
   error moved from 0.848 to 1.043 mV, so trtol stays at its default.
5. Devices and time points (commits 4633ecf to b8f224f, whole staircase): the clock generator from single-device
   gates with their junctions, 84 transistors instead of 208; a largest step of 5 ns; and a time-step guard on the
   strobe's buffer and the six latch splits in place of chgtol=1e-15 (design notes, section 1.2). Against the deck of
   commit 68c0ebd the stage took 524, 523 and 480 CPU-seconds at tt, ss_cold and ff_hot against 782, 810 and 780, a
   third less, with every output within 0.027 mV of the chgtol=1e-15 deck and every bit the same. With the guard,
   trtol 14 and reltol 2e-3 each let a 0.2 ns step span the strobe's edge again on a 6-conversion cut, so both stay
   at their defaults. The startup deck carries the same changes (184 against 338 CPU-seconds at ss_cold), amp_loop now
   sets its levels by DC sources, and the DAC-unit fault reruns one stage run at tt instead of the model at three
   corners.
6. The charge floor of the truncation error control (design notes, section 1.2). A 7-conversion cut at tt took about
   490 accepted and 200 rejected time points a conversion, none of them Newton failures, nearly all in the 20 ns after
   each clock edge, where the charges of small nodes set the steps. The stage deck now sets chgtol=1e-13 instead of
   the default 1e-14, and the time-step guard also copies P1E and P1L, the sampling edges. All fifteen stage runs of
   the sign-off, run by hand against CI's runs of commit 311cf6c, kept every decision within 15 mV of its threshold
   and their residue error within 0.036 mV, and the nominal staircases at ss_cold and ff_hot kept every bit with
   every output within 0.018 mV. At ss_cold chgtol 1e-13 took a quarter less CPU time (410 against 544
   CPU-seconds side by side). Higher floors were tried and dropped: at 3e-13 a mismatch run decided 52 mV past a
   threshold, and at 1e-12 residues moved by up to 0.24 mV. The startup and track benches keep the default, because
   at 1e-12 a start-up conversion ended on another code and the track bench's stress margin moved by millivolts.
7. Settings of the comparators, startup, stage and track decks, each dropped (single runs at commit 67b72f1, design
   notes section 1.2), and runs shared between benches, withdrawn:

   - The comparators deck with the time-step guard at chgtol 1e-13 took 975 CPU-seconds for all 24 runs (0.92
     CPU-minutes a run in the table), but moved one bracket by 11 mV. At the default chgtol it took 1219, and brackets
     moved by up to 2 mV.
   - The startup deck at chgtol 1e-13 took 378 against 480 CPU-seconds over three corners, but decided another code
     at 61% of VDD.
   - A largest step of 10 ns in the stage deck took 279 against 331 CPU-seconds at ss_cold, but put a decision 106 mV
     past its threshold.
   - The track deck at reltol 1e-3 took 114 against 143 CPU-seconds at tt and kept its held outputs within 1.3 uV,
     but its stress margin went from +1.63 to -1.58 mV, because the supply's ringing peak is caught at other instants.
   - abstol 1e-10 on a 7-conversion cut of the stage saved nothing.
   - The track, model and model_check benches ran one shared run of the track and amp_dc decks at each corner (commit
     c41a253), 321 CPU-seconds at tt for the three benches against 734. This was withdrawn, because each run of a
     bench must simulate what it prints.

## 6 Documents

doc/datasheet.rst is the datasheet for designers who use the IP: pins, operating conditions, timing, results over
corners and mismatch, the amplifier's gain with and without the pair, and the main curves. doc/dec.rst describes the
error correction. doc/design_review.rst holds the design review's failing cases, their fixes and the runs that show them.
doc/design_notes.rst holds every design failure met so far, with its cause and fix. doc/crossings.rst holds the
shortest benches at the crossing corners, written by crossboost/crossings.py.
