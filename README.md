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
 VREFP/VREFN ──► ladder (res_high_po)  clockgen (kit cells) ◄── CLK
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

The table gives each row of the specification with its worst figure over corners, temperatures and mismatch samples,
from CI's sign-off runs of commit c45fbd4 on a clean clone (`signoff run signoff/stage1.toml` and `signoff run
signoff/core.toml`, both SIGNOFF PASS). In every bench that instantiates the core (amplifier and CMFB) the core
is its netlist extracted from the drawn layout, and the other blocks are schematics with estimated wire loads, so
"extracted core" below means the extracted core inside an otherwise schematic bench. The gain without the pair comes
from the schematic alone. The stage's own figures equal those of the earlier CI run of commit cb06c84 to the digits
given, and CI's run of commit d69e499 wrote the same values.csv. signoff labels every stage1 row as measured on the
schematic, which CI prints as a 'tool:' item of signoff/pending; the Source column here names the netlist from each
run's cells header. The last column names the configuration of the run.

| Row | Limit | Worst figure | Where | Source | Run |
|---|---|---|---|---|---|
| dc_gain (least incremental gain, +-0.5 V out) | >= 66 dB | 88.2 dB | ss_cold, 125 C | extracted core | stage1 |
| dc_gain of the drawn core alone | >= 66 dB | 94.5 dB | ff_hot | extracted core | core |
| dc_gain_stretch | >= 75 dB | 88.2 dB | ss_cold, 125 C | extracted core | stage1 |
| dc_gain_without_pair | none | 84.5 to 97.5 dB | every corner | schematic | stage1 |
| phase_margin (least of 0 and +-0.4 V residue) | >= 55 deg | 76.0 deg | ff_hot, 125 C | extracted core | stage1 |
| cm_phase_margin | >= 45 deg | 90.8 deg | ff_hot, 125 C | extracted core | stage1 |
| function_tt (residue error) | <= 3 mV | 0.848 mV | tt | extracted core | stage1 |
| function_corners | <= 3 mV | 1.219 mV | ff_hot | extracted core | stage1 |
| residue_error (4 mismatch samples a corner) | <= 3 mV | 2.013 mV | ff_hot, sample 2 | extracted core | stage1 |
| power | <= 5 mW | 1.229 mW | tt | extracted core | stage1 |
| startup | <= 10 cycles | 2 cycles | tt and ff_hot (1 at ss_cold) | extracted core | stage1 |
| comparator_threshold (8 mismatch samples a corner) | <= 45 mV | 21.5 mV | ff_hot, sample 7 | schematic | stage1 |
| input_noise | <= 250 uV | 216.0 uV | ff_hot, 125 C | extracted core, .noise plus kT/C | stage1 |
| stage_decisions (own row, nominal runs) | <= 45 mV | 0 mV (14.9 mV in ss_cold sample 4) | every corner | extracted core | stage1 |
| track_spread (own row) | <= 0.2 ns | 0.052 ns | ss_cold | extracted core | stage1 |
| core DRC (KLayout and Magic), LVS | zero errors, match | zero errors, match | | drawn core | core |
| sndr (-1 dBFS sine near 1 MHz) | >= 52.5 dB | 54.14 dB | ff_hot | model fed by block runs on the extracted core | stage1 |
| sndr_stretch | >= 54 dB | 54.14 dB | ff_hot | model | stage1 |
| dnl (largest magnitude, code density) | none | 0.196 LSB | tt | model | stage1 |
| inl (largest magnitude) | none | 0.254 LSB | ff_hot | model | stage1 |
| model_agreement (14-point staircase) | <= 1 mV | 0.105 mV | tt (0.030 ss_cold, 0.044 ff_hot) | model against extracted core | stage1 |
| dec_function (model vectors) | 0 | 0 of 1,200 | | RTL in Icarus | stage1 |
| dec_reset (unknown bits after reset) | 0 | 0 at 46 instants | | RTL in Icarus | stage1 |
| dec_routing | 0 | 0 | | stock flow, sky130hd | stage1 |
| dec_setup (5% derate) | >= 0 ns | 4.032 ns | ss_n40C_1v60 library | routed block, OpenSTA | stage1 |
| dec_hold (5% derate) | >= 0 ns | 0.120 ns | ff_n40C_1v95 library | routed block, OpenSTA | stage1 |

Beside the rows, the stage prints Vref at the pins (498.4 to 498.7 mV) and its largest residue (466.1 mV, ff_hot), and
the track bench prints the comparators' sampling skew against the MDAC for the model: 0.31 ns at tt, 0.17 ns at
ff_hot and -2.19 ns at ss_cold (comparators first), which moves by 2.90 ns with level at ss_cold. In the same bench
every gate-source and gate-drain voltage of the input boosters stays within the supply pin's own peak (0.5 mV to spare
at ff_hot), and VCMI moves by 4.6 mV at most (ff_hot) over the input levels as they are sampled. The model prints a
second SNDR near Nyquist (2.408 MHz) of 54.16 to 54.41 dB, and 54.14 to 54.46 dB with an ideal stage-four flash
(the datasheet, section 6.1, gives the model and its parameters). The drawn core is 13,985 um2 with 761 fF of
extracted wiring. All four planted faults are caught: the PMOS cascodes drawn at 0.28 um by dc_gain (0 dB at every
corner), the cascode gates strapped to their own half by the core's LVS, one MDAC unit drawn 10.03 um a side instead
of 11.03 um by sndr (40.2 to 40.4 dB), and stage two's half-period delay left out of the error correction by
dec_function (504 of 1,200 vectors wrong).

At the nine crossing corners that the specification's ranges allow beyond these three (doc/crossings.rst, `make
crossings` on commit b867bcb, and for the track bench on commit 441560d, nominal, core extracted) every row is met.
The least gain is 84.5 dB (ff, 1.98 V, high resistors, 125 C), the largest cancellation by the pair 0.84 (ss, 1.62 V,
low resistors, 125 C), the least phase margin 73.1 degrees, the largest residue error 1.06 mV and the largest spread of
the input track delay 0.085 ns (ss_cold with low resistors and capacitors).

## 3 Use

Two commands set up a fresh machine and run the stage at tt (printing the residue error and each point's code) and the
tests:

```
make setup
make stage test
```

`make layout` draws the core into build/gds/core.gds and redraws doc/core_layout.png. `make bench BENCH=amp_dc
CORNER=ss_cold` runs one bench at one corner, `make gmid` sweeps the gm/ID tables into build/gmid, and `make switches`
sweeps the transmission gates' Ron against level (doc/switch_ron.png). `make crossings` runs each block's shortest bench
at the corners that the specification's ranges allow beyond the sign-off's three, and writes doc/crossings.rst.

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
both configurations with the CPU time of each, and prints signoff/pending.

## 5 Cost

CI may run on a machine with two cores and must finish within 120 minutes, so its CPU time, summed over every process,
is the budget. The table gives each bench's CPU time for one run, measured with /usr/bin/time around `signoff sim` on
this machine at the commit named, and the number of runs that CI makes (corners, temperatures, mismatch samples and
faults). .ci/run prints the CPU time of each whole `signoff run`.

| Bench | CPU-min a run | Runs in CI | CPU-min in CI | Run that measured it |
|---|---|---|---|---|
| amp_dc | 0.08 | 21 (9 stage, 3 core, 9 fault) | 1.7 | ss_cold, three temperatures, working tree of b867bcb |
| amp_loop, three output levels | 1.7 | 9 | 15.4 | ss_cold, three temperatures, the same |
| noise | 0.08 | 3 | 0.2 | ss_cold, the same |
| track, 18 conversions | 3.7 | 3 | 11.1 | ss_cold, commit c6d7c83 |
| stage | 12.9 | 15 (3 plain, 12 mismatch) | 194 | ss_cold, commit cb06c84 (11.4 for the deck of commit 2e2bb7c, measured beside it) |
| startup | 5.0 | 3 | 15.0 | ss_cold, commit cb06c84 |
| comparators | 1.3 | 24 (mismatch) | 31.2 | ss_cold, the same |
| model (amp_dc, noise, comparators and track, then the pipeline) | 4.6 | 6 (3 plain, 3 fault) | 27.6 | ss_cold, commit c6d7c83 |
| model_check (amp_dc and track, then 17 conversions of the stage) | 8.9 | 3 | 26.7 | ss_cold, the same |
| dec_sim | 0.05 | 2 (1 plain, 1 fault) | 0.1 | working tree of 69b3c0c |
| dec_flow | 4.2 | 1 | 4.2 | commit 221247b |
| core DRC, LVS, extraction, layout fault | | 1 | 0.5 | CI's core run |
| Sum of the above | | | 328 | |
| CI, whole (both `signoff run`) | | | 271.2 | CI on a clean clone, commit c45fbd4: user plus system of each run, 43 minutes on eight cores |
| CI, whole, again | | | 341.8 | CI on a clean clone, commit d69e499, same figures to the last digit: 57 minutes on eight cores |

The sum of single runs overstates CI, because most stage runs are at tt and ff_hot, which take less than ss_cold. The
stage run misses its 5 CPU-minute target after four recorded attempts, and with it the whole CI misses the plan's
budget of 180 CPU-minutes. Its time goes where latches, gates and switches move. A profile of six conversions at tt (commit
d4c3f6e, ngspice's rusage) gave about 800 accepted and 270 rejected time points a conversion at 3.6 Newton iterations
each, with three quarters of the time in device evaluation, one ninth in factoring, and about 20 CPU-seconds a run spent
expanding the kit's subcircuits before the transient starts. The points gather at the clock edges: about 75 in the
1.5 ns after CLK rises, 65 as P1 rises, 190 from CLK falling until P1 has fallen, 40 as P2 rises, 50 while the six
latches decide and 40 at DEN. Quiet stretches take one point a nanosecond. Without the six comparators the same cut took
48% less time, and with an ideal encoder 16% less.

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

The bootstrapped input switches, the wider flip gates and the comparators' wider sampling gates came after the second
attempt and gave back part of it, and the smoothed booster clocks, the heavier P1E wiring and the track bench with the
amplifier in its loop (4.2 CPU-minutes a run at reltol 5e-4, against 0.3 before) added more. CPU time on this machine
also moves between measurements by more than a tenth: the stage deck of commit 2e2bb7c took 11.4 CPU-minutes at
ss_cold beside the one of commit cb06c84, where it had taken 10.2 earlier. The pipeline model, model_check and the
error correction's flow then added about 60 CPU-minutes of single runs, of which CI showed 12 more CPU-minutes in all
(259.0 on commit cb06c84, 271.2 on commit c45fbd4). The next CI run, of commit d69e499, whose changes since c45fbd4
touch no bench and gave the same values.csv, took 341.8 CPU-minutes and 57 minutes on eight cores, a quarter more, with
nothing else of this project running, so CPU time on this machine moves with what else the host carries. Eight cores
finish CI within an hour, but a two-core machine would need about 136 to 171 minutes, past the 120 in which a CI run
must finish.

## 6 Documents

doc/datasheet.rst is the datasheet for designers who use the IP: pins, operating conditions, timing, results over
corners and mismatch, the amplifier's gain with and without the pair, and the main curves. doc/dec.rst describes the
error correction. doc/design_review.rst holds the design review's failing cases, their fixes and the runs that show them.
doc/design_notes.rst holds every design failure met so far, with its cause and fix. doc/crossings.rst holds the
shortest benches at the crossing corners, written by crossboost/crossings.py.
