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
 VINP/VINN ──┬──────────────► mdac (4 x 250 fF a side, flip-around) ──► core (amp + cmfb) ──► VOUTP/VOUTN
             │                     ▲ selects p/z/n, 3 units a side                               (next stage)
             └─► comparator x6 ──► encoder (kit cells) ──────┘
                   ▲ taps             ▲ P1 P1E P2 STB DEN                     T[5:0] (thermometer code out)
 VREFP/VREFN ──► ladder (res_high_po)  clockgen (kit cells) ◄── CLK
 IBIAS ──► bias (mirrors, VCMI, VBCM) ──► core, comparators
```

Every block is a hand-written SPICE subcircuit in spice/, sized from gm/ID tables that crossboost/gmid.py sweeps from
the kit. The stage top is spice/stage1.spice.

## 2 Results

The table below gives each row of the specification with the figure reached. Every figure is from the schematic
(transistor-level blocks with estimated wire loads), simulated by `signoff sim signoff/stage1.toml BENCH --corner C`;
nothing has been drawn or extracted yet, and the pipeline model does not exist yet. Rows that are not met or not built
stand in signoff/pending, which CI prints.

The table below gives each row of the specification with its worst figure over corners, temperatures and mismatch
samples. Every figure is from the schematic (transistor-level blocks with estimated wire loads), measured by the
whole sign-off run `signoff run signoff/stage1.toml` of CI on commit 418eb5a. Nothing has been drawn or extracted yet, and
the pipeline model and the error-correction logic do not exist yet. Rows that are not met or not built stand in
signoff/pending, which CI prints.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| dc_gain (least incremental gain, +-0.5 V out) | >= 66 dB | 88.5 dB (best 105.4) | ss_cold, 125 C | schematic |
| dc_gain_stretch | >= 75 dB | 88.5 dB | ss_cold, 125 C | schematic |
| dc_gain_without_pair | none | 83.1 to 96.9 dB | every corner | schematic |
| phase_margin | >= 55 deg | 80.0 deg | ff_hot, 125 C | schematic |
| cm_phase_margin | >= 45 deg | 92.8 deg | ff_hot, 125 C | schematic |
| function_tt (residue error) | <= 3 mV | 0.587 mV | tt | schematic |
| function_corners | <= 3 mV | 1.53 mV | ff_hot | schematic |
| residue_error (4 mismatch samples a corner) | <= 3 mV | 2.06 mV | ff_hot, sample 4 | schematic |
| power | <= 5 mW | 1.21 mW | tt | schematic |
| startup | <= 10 cycles | 12 cycles, missed (tt 5, ss_cold 3) | ff_hot | schematic |
| comparator_threshold (8 mismatch samples a corner) | <= 45 mV | 17.1 mV | ff_hot, sample 1 | schematic |
| input_noise | <= 250 uV | 222 uV | ff_hot, 125 C | schematic, .noise plus kT/C |
| sndr, sndr_stretch, dnl, inl, model_agreement | | not built | | |
| dec_function, dec_reset, dec_routing, dec_setup, dec_hold | | not built | | |

The startup row is missed because a comparator bit occasionally comes out wrong in the whole-stage transients, which
moves the code and the residue after the residue has settled. A rerun showed ngspice stepping over the latch's
regeneration at the stage decks' tolerances. The pending list gives the figures and the fix that is still to be applied.
The planted fault (tests/faults/pair_overcancel.patch, PMOS cascodes drawn at 0.28 um, which over-cancels the output
conductance) is caught by dc_gain in the same run.

## 3 Use

Two commands set up a fresh machine and run the stage at tt (printing the residue error and each point's code) and the
tests:

```
make setup
make stage test
```

`make bench BENCH=amp_dc CORNER=ss_cold` runs one bench at one corner, `make gmid` sweeps the gm/ID tables into
build/gmid, and `make switches` sweeps the transmission gates' Ron against level (doc/switch_ron.png).

## 4 Sign-off

The project needs the `signoff` command, which comes with the machine and judges the benches against the locked rows of
the specification (signoff/stage1.limits.toml, included by signoff/stage1.toml). Only a last line of SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list. CI (`.ci/run`) installs what it uses,
runs `make test`, then `signoff run signoff/stage1.toml`, and prints signoff/pending.

## 5 Cost

The CPU times below were measured on this machine. The stage run is over its 4 CPU-minute budget. Most of its time
points fall in the 25 ns after each clock edge, where the comparators' latches, the encoder's gates and the MDAC's
switches all move, and each Newton iteration costs 7 to 9 ms for about 1,200 BSIM4 devices. Before the clock
generator's delays became single RC edges, their chains alone set 60% of the points and a stage run took 25 to 35
CPU-minutes.

| Run | CPU time | How it was measured |
|---|---|---|
| stage bench, ss_cold, one run (35 conversions) | 11.1 CPU-min | /usr/bin/time on the run deck of CI's sign-off run |
| stage bench, tt, one run | 11.6 CPU-min | average of five runs timed together |
| comparators bench, tt, one run (7 conversions) | 4.8 CPU-min | time of `signoff sim ... comparators --corner tt --samples 0` |
| whole .ci/run | 52 min wall on 8 cores | start and end of CI's log; 72 simulations, about 310 CPU-min estimated from the runs above |

## 6 Documents

doc/design_review.rst holds the design review's failing cases, their fixes and the runs that show them.
doc/design_notes.rst holds every design failure met so far, with its cause and fix.
