.. ==============================================================================
.. datasheet.rst  Datasheet of the stage-one MDAC
.. ==============================================================================

===========================
Stage-one MDAC: datasheet
===========================

1 Description
=============

The IP is the first stage of a 9-bit, 5 MS/s pipelined ADC on SKY130 (sky130A). It samples a differential input of
1 V peak to peak, resolves it with six comparators into a code D from -3 to +3 (2.5 bits, one bit of redundancy), and
amplifies the residue 4 Vin - D Vref by a flip-around switched-capacitor MDAC with four 250 fF MIM units a side. The
residue and the thermometer code T[5:0] go to the next stage. Nothing is trimmed.

The residue amplifier is a two-stage amplifier whose telescopic first stage gets its gain from positive feedback
(Amourah et al., "A 9b 165MS/s 1.8V Pipelined ADC with All Digital Transistors Amplifier", Section 2). The NMOS cascodes
are cross-coupled, each gate driven from the opposite half's PMOS cascode node, which barely swings. The pair's negative
conductance cancels a large part of the first stage's output conductance without following the output swing, and the
common-mode loop through the cascodes makes that operating point track process. The second stage is an NMOS
common-source pair, Miller compensated to the first stage's cascode nodes, with a switched-capacitor CMFB. The input
switches are bootstrapped, so the sampling instant does not move with the input level.

Every block is a hand-written SPICE subcircuit on the kit's devices. The core (amplifier and CMFB) is drawn and is
simulated from its extracted netlist in every bench that contains it. The other blocks are schematics with estimated
wire loads. The later stages of the 9-bit pipeline are covered by a behavioural model fed by this stage's block runs
(section 6.2), and the digital error correction that sums the four stage codes is synthesisable SystemVerilog
(Digital error correction of the 9-bit pipeline, section 1).

2 Block diagram
===============

The figure below shows the blocks and the signals between them.

::

   VINP/VINN --+--------------> mdac (bootstrapped input, 4 x 250 fF a side) --> core (amp + cmfb) --> VOUTP/VOUTN
               |                     ^ selects p/z/n, 3 units a side               (drawn)             (next stage)
               +--> comparator x6 --> encoder (kit cells) ------+
                     ^ taps             ^ P1 P1E P1L P2 STB DEN                  T[5:0] (thermometer code out)
   VREFP/VREFN --> ladder (res_high_po)  clockgen (CMOS gates) <-- CLK
   IBIAS --> bias (mirrors, VCMI, VBCM, VBI) --> core, comparators

3 Pins
======

The stage's pins are listed in the following table. Logic levels are CMOS levels of the pin's own supply.

.. list-table:: Pins
   :header-rows: 1
   :widths: 16 12 28 44

   * - Pin
     - Direction
     - Level
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - Analog supply of the amplifier, MDAC, comparators and bias
   * - DVDD
     - supply
     - equal to VDD
     - Supply of the clock generator and the encoder
   * - VSS
     - ground
     - 0 V
     - Common ground and substrate
   * - VINP, VINN
     - input
     - 0.55 to 1.05 V each, centred on VCM
     - Differential input Vin = VINP - VINN, from -Vref to +Vref
   * - VREFP, VREFN
     - input
     - 1.05 V and 0.55 V
     - References of the MDAC and of the threshold ladder, which draws about 20 uA
   * - VCM
     - input
     - 0.80 V
     - Common mode of the signal and the references, the DAC's middle level and the output reset level
   * - IBIAS
     - input
     - 10 uA into the pin
     - Bias current, sunk by an NMOS diode in the bias block
   * - CLK
     - input
     - DVDD logic, 5 MHz, 50% duty
     - Conversion clock. The input is sampled while CLK is high and the residue is held while it is low.
   * - VOUTP, VOUTN
     - output
     - VCM plus and minus half the residue
     - Differential residue 4 Vin - D Vref for the next stage
   * - T5 to T0
     - output
     - VDD logic
     - Thermometer code of the six comparators, D = (number of ones) - 3

4 Operating conditions
======================

The conditions under which every result in this datasheet was obtained are given in the following table. The supply
is set by the corner, and references, VCM and IBIAS ramp up with it.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 34 66

   * - Quantity
     - Value
   * - Supply VDD and DVDD
     - 1.62 to 1.98 V, 1.8 V typical, fed through 100 nF off chip, 1 nH and 0.5 ohm
   * - Junction temperature
     - -40 to 125 C
   * - VREFP, VREFN at the source
     - 1.05 V and 0.55 V, each through 50 ohm
   * - Vref at the pins
     - V(VREFP) - V(VREFN), 498.4 to 498.7 mV in the stage bench
   * - VCM
     - 0.80 V through 50 ohm
   * - IBIAS
     - 10 uA from a source of 10 Mohm and 1 pF in parallel
   * - CLK
     - 5 MHz, 50% duty, 0.5 ns edges, through 50 ohm
   * - Input range
     - Vin from -Vref to +Vref, each pin 0.55 to 1.05 V, fed through 50 ohm a pin
   * - Residue range
     - +-Vref/2 nominal, +-Vref with a threshold error of Vref/8
   * - Output load
     - The next stage's input, four 125 fF MIM capacitors a side behind transmission gates that track in p2, and six
       comparator inputs

The sign-off corners are given in the following table. amp_dc and amp_loop run each corner's process, supply and
passives at -40, 27 and 125 C, and noise runs them at 125 C.

.. list-table:: Sign-off corners
   :header-rows: 1
   :widths: 20 16 16 20 28

   * - Corner
     - Process
     - VDD, V
     - Temperature, C
     - Resistors, capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical, typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high, high
   * - ff_hot
     - ff
     - 1.98
     - 125
     - low, low

5 Timing
========

Each 200 ns period holds a sampling phase p1 while CLK is high and a hold phase p2 while it is low, each about 96 ns.
All phases come from CLK through static CMOS gates, and every fixed delay is one RC edge of a poly resistor into a MIM
capacitor. The input is sampled when P1E falls, five gates after CLK's falling edge. P1E opens the summing nodes
one RC delay before P1 ends (bottom-plate sampling). The comparators' top plates open on the same edge.
After P2 rises, the strobe STB starts the comparators' decision, and the DAC enable DEN then closes the flip and DAC
switches together and releases the outputs from their reset on VCM. Until DEN every bottom plate is open and the
summing nodes keep their charge. The residue settles in the rest of p2 and is valid at CLK's rising edge, where the
next stage samples it. T[5:0] changes shortly after STB and holds until the next conversion's strobe. The stage bench
reads VOUTP, VOUTN and T[5:0] 1 ns before CLK rises.

The delays between the phases are given in the following table. They are those of the clock generator's schematic as
recorded in its netlist and in the design notes (Stage-one MDAC: design notes, section 1.4), measured when its gates
were kit cells. The gates have since become single devices of the same widths with their junctions, which moved the
strobe by about 0.2 ns at tt on a 6-conversion cut. No run made for this datasheet measured the table again.

.. list-table:: Phase delays, clock generator schematic
   :header-rows: 1
   :widths: 40 20 20 20

   * - Edge
     - tt, ns
     - ss_cold, ns
     - ff_hot, ns
   * - P1E falling to P1 falling
     - 2.3
     - 3.4
     - 1.9
   * - P1 falling to P2 rising
     - 3.1
     - 4.8
     - 2.4
   * - P2 rising to STB rising
     - 8.5
     - 13.4
     - 6.7
   * - STB rising to DEN rising
     - 3.7
     - 5.5
     - 3.0
   * - P2 falling to P1 rising
     - 3.7
     - 5.9
     - 3.0

The sampling instant of the input path is given in the following table, from the track bench in the CI run of commit
84e507a (configuration stage1, nominal, extracted core). The skew is positive where the comparators sample
after the MDAC.

.. list-table:: Sampling instant, track bench
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Spread of the MDAC's input track delay over 0.55 to 1.05 V, ns
     - 0.003
     - 0.002
     - 0.002
   * - Comparators' sampling skew against the MDAC, ns
     - 0.31
     - -3.05
     - 0.19

At ss_cold the skew moves with the input level by 2.84 ns, because the comparators' input gates are weakest near 0.9 V.
In the same bench every gate-source and gate-drain voltage of the input boosters stays within the supply pin's own
peak, with 1.77, 0.89 and 2.57 mV to spare at tt, ss_cold and ff_hot.

6 Results over corners and mismatch
===================================

The following table gives every row of the specification and of the project's own sign-off rows, with the worst figure
at each corner and the worst overall. Gains and margins are the least over the three temperatures, errors the largest
over the mismatch samples where the row has them. Unless the Source column says otherwise, the figures come from the
CI run of commit 84e507a on a fresh clone on eight cores (configuration stage1, `signoff run signoff/stage1.toml`),
which ended SIGNOFF PASS. "Extracted core" means the core's netlist extracted from its layout
inside an otherwise schematic bench.

.. list-table:: Results, CI run of commit 84e507a, configuration stage1
   :header-rows: 1
   :widths: 22 12 10 10 10 18 18

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Worst, where
     - Source
   * - dc_gain, least incremental gain over +-0.5 V output
     - >= 66 dB
     - 91.6 dB
     - 88.2 dB
     - 94.5 dB
     - 88.2 dB, ss_cold at 125 C
     - extracted core
   * - dc_gain_stretch
     - >= 75 dB (stretch)
     - 91.6 dB
     - 88.2 dB
     - 94.5 dB
     - 88.2 dB, ss_cold at 125 C
     - extracted core
   * - dc_gain_without_pair
     - none (stretch)
     - 85.9 dB
     - 84.5 dB
     - 86.4 dB
     - 84.5 dB, ss_cold at 125 C
     - schematic
   * - phase_margin, least of 0 and +-0.4 V residue
     - >= 55 deg
     - 77.6 deg
     - 78.4 deg
     - 75.7 deg
     - 75.7 deg, ff_hot at 125 C
     - extracted core
   * - cm_phase_margin
     - >= 45 deg
     - 92.3 deg
     - 93.8 deg
     - 90.2 deg
     - 90.2 deg, ff_hot at 125 C
     - extracted core
   * - function_tt, residue error at typical
     - <= 3 mV
     - 0.839 mV
     -
     -
     - 0.839 mV, tt
     - extracted core
   * - function_corners, residue error
     - <= 3 mV
     - 0.839 mV
     - 0.732 mV
     - 1.078 mV
     - 1.078 mV, ff_hot
     - extracted core
   * - residue_error, 4 mismatch samples a corner
     - <= 3 mV
     - 1.110 mV
     - 1.418 mV
     - 1.881 mV
     - 1.881 mV, ff_hot sample 3
     - extracted core
   * - power, at 5 MS/s from every supply and reference
     - <= 5 mW
     - 1.229 mW
     -
     -
     - 1.229 mW, tt
     - extracted core
   * - startup, conversions to settle after power-up
     - <= 10 cycles
     - 2
     - 2
     - 2
     - 2, every corner
     - extracted core
   * - comparator_threshold, 8 mismatch samples a corner
     - <= 45 mV
     - 15.6 mV
     - 25.7 mV
     - 15.9 mV
     - 25.7 mV, ss_cold sample 2
     - schematic
   * - input_noise, at 125 C
     - <= 250 uV
     - 191.0 uV
     - 181.1 uV
     - 203.7 uV
     - 203.7 uV, ff_hot at 125 C
     - extracted core, .noise plus kT/C
   * - stage_decisions, farthest decision past its threshold
     - <= 45 mV
     - 0.0 mV
     - 0.0 mV
     - 0.0 mV
     - 0.0 mV, tt
     - extracted core
   * - stage_decisions_mismatch, 4 mismatch samples a corner
     - <= 45 mV
     - 0.0 mV
     - 13.1 mV
     - 0.0 mV
     - 13.1 mV, ss_cold sample 1
     - extracted core
   * - track_spread, input track delay over 0.55 to 1.05 V
     - <= 0.2 ns
     - 0.003 ns
     - 0.002 ns
     - 0.002 ns
     - 0.003 ns, tt
     - extracted core
   * - sndr, -1 dBFS sine
     - >= 52.5 dB
     - 54.47 dB
     - 54.44 dB
     - 54.21 dB
     - 54.21 dB, ff_hot
     - model
   * - sndr_stretch
     - >= 54 dB (stretch)
     - 54.47 dB
     - 54.44 dB
     - 54.21 dB
     - 54.21 dB, ff_hot
     - model
   * - dnl, largest magnitude
     - none (stretch)
     - 0.146 LSB
     - 0.127 LSB
     - 0.130 LSB
     - 0.146 LSB, tt
     - model
   * - inl, largest magnitude
     - none (stretch)
     - 0.194 LSB
     - 0.193 LSB
     - 0.191 LSB
     - 0.194 LSB, tt
     - model
   * - model_agreement, model against transistor residues
     - <= 1 mV
     - 0.125 mV
     - 0.133 mV
     - 0.166 mV
     - 0.166 mV, ff_hot
     - model and extracted core
   * - dec_function, failing vectors
     - <= 0
     - 0
     -
     -
     - 0 of 1,200 model vectors
     - logic simulation
   * - dec_reset, unknown output bits after reset
     - <= 0
     - 0
     -
     -
     - 0 at 54 instants
     - logic simulation
   * - dec_valid, instants with a wrong CODE or CODE_VALID after reset
     - <= 0
     - 0
     -
     -
     - 0 at 54 instants over two releases
     - logic simulation
   * - dec_routing, routing violations
     - <= 0
     - 0
     -
     -
     - 0
     - stock flow
   * - dec_setup, worst setup slack at slow and fast
     - >= 0 ns
     - 3.654 ns
     -
     -
     - 3.654 ns, ss_n40C_1v60 library
     - stock flow
   * - dec_hold, worst hold slack at slow and fast
     - >= 0 ns
     - 0.135 ns
     -
     -
     - 0.135 ns, ff_n40C_1v95 library
     - stock flow

In the same run the stage bench printed Vref at the pins of 498.4 to 498.7 mV and a largest residue of 465.9 mV
(ff_hot) in its nominal runs. In one mismatch sample (ss_cold, sample 1) a stage decision lay 13.1 mV past its
threshold, within the redundancy. At the nine crossing corners that the specification's ranges allow beyond these
three, each block's shortest bench and the sine bench met every row, nominal and with the core extracted (Stage-one
MDAC: benches at the crossing corners, section 2).

6.1 Input-referred noise
------------------------

The noise bench holds the MDAC cell in its hold state with D = 0, with the core, bias and the next stage's input, and
runs .noise from 1 kHz to 10 GHz at 125 C. The output noise is referred to the input through the gain measured at the
same operating point, and the sampled kT/C comes from the unit capacitors as simulated at the corner. The following
table gives the split, each part referred to the input, from the noise bench and its post script in the CI run of
commit 84e507a (configuration stage1, extracted core).

.. list-table:: Input-referred noise at 125 C
   :header-rows: 1
   :widths: 28 18 18 18

   * - Part
     - tt
     - ss_cold
     - ff_hot
   * - Sampling kT/C, 2kT/C of the sampled capacitance
     - 104.9 uV
     - 98.5 uV
     - 112.1 uV
   * - Sampled capacitance a side
     - 1000 fF
     - 1134 fF
     - 875 fF
   * - Amplifier and bias in the hold phase
     - 158.5 uV
     - 150.1 uV
     - 169.3 uV
   * - Switches of the MDAC and the next stage
     - 19.0 uV
     - 23.8 uV
     - 16.9 uV
   * - Source resistance of the pins
     - 0.06 uV
     - 0.05 uV
     - 0.07 uV
   * - Gain from the summing nodes' charge to the output, over the sampled capacitance
     - 4.008
     - 4.006
     - 4.009
   * - Total, root sum square (input_noise)
     - 191.0 uV
     - 181.1 uV
     - 203.7 uV

6.2 Pipeline model
------------------

The sndr, dnl and inl rows come from a behavioural model of the whole 9-bit pipeline (crossboost/model.py), run by
the model bench at each corner. The bench first runs the amp_dc, noise, comparators and track benches at that corner
on the same netlists as above, and takes from them stage one's parameters, listed in the following table.

.. list-table:: Stage-one parameters of the model and the block run that gives each
   :header-rows: 1
   :widths: 34 22 44

   * - Parameter
     - Block run
     - Use in the model
   * - Incremental-gain curve, summing-node input against output
     - amp_dc
     - The output solves out + vx(out) / beta = 4 Vin - D Vref, with beta = 0.22
   * - Time constant, slew rate, time from DAC enable to the read
     - track, hold phase of D = -3 and +3
     - Slewing, then exponential settling from the reset level
   * - Relative output error and each code's DAC level offset
     - track, nine held conversions covering D = -3 to +3
     - Added to the residue
   * - Threshold error of each comparator
     - comparators
     - Added to each threshold
   * - Input-referred noise, .noise plus kT/C
     - noise
     - Gaussian, fixed seed, at the sampling instant
   * - Input track delay and comparator skew against level
     - track
     - Sampling instants of the MDAC and the comparators

Stages two and three are copies of stage one with half its capacitance, so their noise is larger by the square root
of 2, and stage four is a 3-bit flash whose seven comparators have the spread of stage one's six. The output code is
64 D1 + 16 D2 + 4 D3 + D4. SNDR is taken from a coherent 4096-point record of a sine 1 dB below full scale, 821 cycles
(1.002 MHz), and the same record at 1973 cycles (2.408 MHz, near Nyquist) is printed as sndr_nyquist_db. DNL and INL
come from the code density of a ramp of 1024 samples an LSB over full scale and five codes beyond each end, end codes
left out, with noise (dnl_lsb, inl_lsb) and without it (dnl_static_lsb, inl_static_lsb). Stages two to four decide on
the same noisy held residue that their MDAC samples. The fitted output and level terms are what the held conversions
show beyond the settled static curve, and the fit fails on a level offset beyond 20 mV, an output error beyond 1% or an
output that does not rise with 4 Vin - D Vref. In single runs outside CI the model bench took 3.5 to 5.1 CPU-minutes a
corner.

The following table gives the model's figures at each corner of the same CI run.

.. list-table:: Model figures, CI run of commit 84e507a
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR near 1 MHz, dB
     - 54.47
     - 54.44
     - 54.21
   * - SNDR near 2.4 MHz, dB
     - 54.41
     - 54.48
     - 54.19
   * - SNDR near 1 MHz with an ideal stage-four flash, dB
     - 54.47
     - 54.48
     - 54.22
   * - Largest DNL with noise, LSB
     - 0.146
     - 0.127
     - 0.130
   * - Largest INL with noise, LSB
     - 0.194
     - 0.193
     - 0.191
   * - Largest DNL without noise, LSB
     - 0.139
     - 0.123
     - 0.130
   * - Largest INL without noise, LSB
     - 0.174
     - 0.181
     - 0.179

The ideal 9-bit quantiser gives 54.9 dB for the same record. The stage-four flash costs little because its comparator
spread at a nominal corner is a few millivolts. model_check runs a 14-point staircase of the whole stage on
transistors, two points inside each end of every code's segment 25 mV from the thresholds, and the noiseless model
on the same inputs, codes and Vref. The residues agree within 0.125 mV (tt), 0.133 mV (ss_cold) and 0.166 mV
(ff_hot), without any offset removed.

6.3 Residue error on a sine
---------------------------

The staircase holds each level through the sampling phase, so a sampling instant that moves with the input's slope
does not show in it. The sine bench drives the whole stage with a differential sine 1 dB below the nominal full scale
of +-0.5 V, of 7 or 15 cycles in 32 conversions (1.09 and 2.34 MHz at 5 MS/s), through the same source impedances and
loads as the stage bench. Ten conversions settle the stage and the next 32 are read 1 ns before CLK rises. Vin is the
source's sine at each conversion's sampling instant, where P1E falls, plus one constant delay, which is fitted with
one offset by least squares. The residue error is the largest of abs(out - (4 Vin - D Vref) - offset) over the 32
conversions, with D the stage's own code and Vref at the pins. The following table gives the figures of `signoff sim
benches/crossings.toml sine` on commit 62f5dfe (nominal, extracted core). The bench runs outside CI, and its row in
the crossings configuration (sine_residue) allows 3 mV.

.. list-table:: Residue error on a -1 dBFS sine, sine bench, commit 62f5dfe
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rclow
   * - Residue error at 1.09 MHz
     - 0.47 mV
     - 0.51 mV
     - 0.68 mV
     - 0.66 mV
   * - Residue error at 2.34 MHz
     - 0.42 mV
     - 0.72 mV
     - 0.65 mV
     - 0.87 mV
   * - Fitted sampling delay
     - -0.64 ns
     - -0.99 ns
     - -0.44 ns
     - -1.08 ns
   * - Farthest decision past its threshold, 2.34 MHz
     - 1.9 mV
     - 12.5 mV
     - 1.0 mV
     - 11.8 mV

ss_cold_rclow is ss devices with low resistors and low capacitors at 1.62 V and -40 C, the crossing where the bias
block sets VCMI lowest at the cold end (0.98 V, track bench at that crossing). A negative delay means that the stage
samples the sine before P1E falls through half the supply. At the other eight crossing corners the worst of the two
frequencies lies between 0.46 and 0.70 mV (Stage-one MDAC: benches at the crossing corners, section 2.7).

7 Amplifier gain with and without the cross-coupled pair
========================================================

The least incremental differential gain over +-0.5 V of output is given in the following table for every corner and
temperature, with the pair and with the pair removed. Each row keeps its corner's process, supply and passives and
sets the temperature. The figures come from the amp_dc bench in the CI run of commit 84e507a (configuration stage1),
the same to the digits given as in the runs of commits c45fbd4 and 48b7bd8. The gain with the pair is that of the extracted core.
The plain copy needs separate cascode gate ports that the drawn cell does not have, so its gain comes from the
schematic, and the difference between the two columns also holds the difference between the two netlists. The cancelled share is 1 - 10^(-difference/20), the part of the first
stage's output conductance that the pair cancels.

.. list-table:: Least incremental gain, amp_dc bench, CI run of commit 84e507a
   :header-rows: 1
   :widths: 16 16 22 22 12 12

   * - Corner
     - Temperature, C
     - With the pair, dB (extracted core)
     - Without the pair, dB (schematic)
     - Difference, dB
     - Cancelled share
   * - tt
     - -40
     - 104.94
     - 97.51
     - 7.43
     - 0.57
   * - tt
     - 27
     - 100.03
     - 92.92
     - 7.11
     - 0.56
   * - tt
     - 125
     - 91.61
     - 85.90
     - 5.72
     - 0.48
   * - ss_cold
     - -40
     - 102.81
     - 96.51
     - 6.31
     - 0.52
   * - ss_cold
     - 27
     - 97.26
     - 91.85
     - 5.40
     - 0.46
   * - ss_cold
     - 125
     - 88.16
     - 84.48
     - 3.69
     - 0.35
   * - ff_hot
     - -40
     - 105.01
     - 97.39
     - 7.63
     - 0.58
   * - ff_hot
     - 27
     - 101.22
     - 93.28
     - 7.94
     - 0.60
   * - ff_hot
     - 125
     - 94.50
     - 86.44
     - 8.07
     - 0.60

The pair adds 3.7 to 8.1 dB, least at ss_cold and 125 C. The drawn core alone, in its own configuration (core, CI run
of commit 84e507a), gives 100.03, 102.81 and 94.50 dB at tt, ss_cold and ff_hot, the same figures as the stage
configuration's runs at 27, -40 and 125 C. The pair must never cancel the whole output conductance, or the first stage
latches, and amp_dc then reads 0 dB. The largest share met at the crossing corners is 0.84 (ss, 1.62 V, low
resistors, 125 C, `make crossings` on commit 62f5dfe, extracted core).

8 Curves
========

Every figure below is a generated file. It is drawn by crossboost/plots.py (`make plots RUN=folder LABEL=text`) from
a sign-off run folder, and the run is named under each plot.

8.1 Residue transfer
--------------------

The figure below shows the residue of the 32-point staircase against the input at the three corners, with the ideal
4 Vin - D Vref, and the error left after one fitted offset. It comes from the nominal stage runs in the CI run of
commit 84e507a (configuration stage1, extracted core).

.. figure:: residue_transfer.png
   :width: 600px

   Residue and residue error, stage bench, CI run of commit 84e507a, extracted core

At every corner the error rises within each code's segment and falls where the code changes, so it follows the
residue itself. A straight-line fit of the error against the residue on the same sample tables gives 0.18%, 0.16% and
0.23% of the residue at tt, ss_cold and ff_hot, and leaves at most 0.13 mV (ss_cold).

8.2 Gain against output
-----------------------

The figure below shows the incremental gain against differential output at every corner and temperature, with the
pair (extracted core) and without it (schematic), from the amp_dc bench's sweeps in the CI run of commit
84e507a. The gain is flat within about 1 dB over +-0.5 V, because the pair is driven from the cascode nodes, which
barely swing.

.. figure:: amp_gain.png
   :width: 600px

   Incremental gain against output, amp_dc bench, CI run of commit 84e507a

8.3 Model
---------

The figures below show the model's spectra of a sine 1 dB below full scale near 1 MHz and near 2.4 MHz, and its DNL
and INL from the code-density ramp, one figure a corner, from the model bench in the same CI run.

.. figure:: model_tt.png
   :width: 600px

   Pipeline model at tt, CI run of commit 84e507a

.. figure:: model_ss_cold.png
   :width: 600px

   Pipeline model at ss_cold, CI run of commit 84e507a

.. figure:: model_ff_hot.png
   :width: 600px

   Pipeline model at ff_hot, CI run of commit 84e507a

9 Layout of the core
====================

The core (amplifier and CMFB) is drawn by a gdstk script. The input pair is a common-centroid ABBA array with dummies,
the cross-coupled cascodes and the mirrors are interdigitated inside guard rings, the summing nodes are routed
symmetrically and the Miller capacitors are MIM. CMO and CMI are separate pins, and every port is labelled on metal in
the top cell. The GDS is built from the script and never committed.

.. figure:: core_layout.png
   :width: 440px

   Drawn core, generated by layout/core.py (`make layout`) from the committed script

The core's own checks are given in the following table, from the CI run of commit 84e507a in configuration core
(`signoff run signoff/core.toml`, SIGNOFF PASS).

.. list-table:: Drawn core, CI run of commit 84e507a, configuration core
   :header-rows: 1
   :widths: 40 25 35

   * - Check
     - Limit
     - Result
   * - DRC, KLayout's and Magic's decks
     - zero errors
     - no violation (density and antenna rules not run)
   * - LVS
     - match
     - 47 devices and 16 ports match
   * - dc_gain of the extracted core
     - >= 66 dB
     - 94.5 dB worst (ff_hot), 100.0 dB at tt, 102.8 dB at ss_cold
   * - Area
     - none
     - 13,985 um2
   * - Extracted wiring capacitance
     - none
     - 761 fF, capacitance only
   * - Planted layout fault (cascode gates strapped to their own half)
     - caught
     - caught by LVS
