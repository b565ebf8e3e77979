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

RESULTS_TABLE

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

CPU_TABLE

## 6 Documents

doc/design_review.rst holds the design review's failing cases, their fixes and the runs that show them.
doc/design_notes.rst holds every design failure met so far, with its cause and fix.
