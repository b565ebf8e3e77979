.. ==============================================================================
.. dec.rst  Digital error correction of the 9-bit pipeline
.. ==============================================================================

==============================================
Digital error correction of the 9-bit pipeline
==============================================

1 Design
========

The error correction (rtl/dec.sv) turns the thermometer codes of the pipeline's four stages into the 9-bit output
code. Stages one to three are 2.5-bit stages with six comparators each, and stage four is a 3-bit flash with seven.
Each code is reduced to its number of ones, D1 to D3 from 0 to 6 and D4 from 0 to 7, and the four digits of one sample
are summed as CODE = 64 D1 + 16 D2 + 4 D3 + D4, which spans exactly 0 to 511. Because the ones are counted rather than
decoded, a bubble in a thermometer code moves CODE by one step of that stage and never by a wrong power of two.

The logic runs on the ADC's own CLK at 5 MHz and is closed in the stock flow at a 20 ns period. The stages alternate
phases, so each code is valid for one half period, and the codes of one sample arrive over two periods. CODE_VALID
marks the codes whose four stage codes were all captured after the last reset.

2 Ports
=======

The block has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 15 10 10 65

   * - Port
     - Direction
     - Width
     - Function
   * - CLK
     - input
     - 1
     - ADC clock, high in each stage-one sampling phase
   * - RST_N
     - input
     - 1
     - Asynchronous reset, active low
   * - T1, T2, T3
     - input
     - 6
     - Thermometer codes of stages one to three, T[5] the highest comparator
   * - T4
     - input
     - 7
     - Thermometer code of the stage-four flash
   * - CODE
     - output
     - 9
     - Corrected output code, registered, 0 while CODE_VALID is low
   * - CODE_VALID
     - output
     - 1
     - High with every code whose stage codes were all captured after the reset's release, registered with CODE

3 Timing
========

Sample n is taken by stage one while CLK is high in period n. Each code is captured on the edge that ends its valid
half period and then delayed by registers until the digits of one sample stand together, as the following table
gives.

.. list-table::
   :header-rows: 1
   :widths: 15 30 20 35

   * - Code
     - Valid for sample n
     - Captured on
     - Held until the sum
   * - T1
     - CLK low, period n
     - rising edge
     - counted one period later
   * - T2
     - CLK high, period n+1
     - falling edge
     - counted half a period later
   * - T3
     - CLK low, period n+1
     - rising edge
     - counted in the partial sum
   * - T4
     - CLK high, period n+2
     - falling edge
     - counted half a period later, added one period later

The partial sum 64 D1 + 16 D2 + 4 D3 is registered on the rising edge that starts period n+3, beside D4, and CODE for
sample n is registered on the rising edge that starts period n+4. The latency is therefore four CLK periods from the
start of the sample's own period, and CODE holds each value for one whole period. A code must stay valid for the hold
time of its capture register after its edge, under 0.5 ns at every library. The comparators' latches hold each
decision until the next one, half a period later, and the testbench holds the codes for only 1 ns past the edge.

4 Reset
=======

RST_N low clears every register at once, with or without a running clock, and CODE and CODE_VALID then read 0. The
release is synchronised through two registers on the rising edge, so RST_N may rise at any time, and the other
registers leave reset on the second rising edge after RST_N rises. Stage one's code is the first of a sample to be
captured. The first sample whose four codes all come after the release is therefore the one whose stage-one code is
taken on the third rising edge. A valid flag is set beside that capture and moves with the sample through the
alignment registers, and CODE is held at 0 until the flag reaches the output, because the earlier sums mix reset
values with live codes.

The following table gives the outputs on the rising edges counted from the rise of RST_N. CODE_VALID then stays high
until the next reset.

.. list-table::
   :header-rows: 1
   :widths: 12 48 20 20

   * - Edge
     - Event
     - CODE
     - CODE_VALID
   * - 1
     - first synchroniser register set
     - 0
     - low
   * - 2
     - other registers leave reset
     - 0
     - low
   * - 3
     - stage-one code of the first valid sample captured
     - 0
     - low
   * - 4, 5
     - first valid sample in the alignment registers
     - 0
     - low
   * - 6
     - first valid code
     - code of that sample
     - high

The reset test (benches/dec/dec_reset_tb.sv) asserts RST_N once with the clock stopped and once with it running, and
releases it once while CLK is high and once while it is low. After each release it drives a new random code on every
stage in each valid half period. CODE and CODE_VALID are checked a quarter period after every rising edge and a
quarter period before the next one. valid_errors counts the instants at which they differ from the expected pair,
which is 0 and low before edge 6 and from edge 6 on the code of the sample taken four periods earlier with CODE_VALID
high. unknown_outputs counts the bits of CODE and CODE_VALID that are X or Z at the same instants.

5 Implementation
================

The block is synthesised with the slang front end and placed and routed by the kit's stock OpenROAD flow for
sky130hd at 40% core utilisation (crossboost/decflow.py, `make dec-flow`). The flow repairs timing at the
ss_n40C_1v60 and ff_n40C_1v95 libraries with a hold margin of 0.1 ns. Slack is then read by OpenSTA from the routed
netlist and its extracted parasitics, one library at a time, at ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and
ff_100C_1v95, with a derate of 0.95 on early and 1.05 on late paths. At 1.60 V the cold slow library is slower than
the hot one, which is why both are timed. RST_N is a false path because of its synchroniser, and the codes are
launched from the edge opposite their capture with 20% of a half period as input delay. CODE and CODE_VALID have an
output delay of 20% of the period. Routing violations count the detailed router's DRC errors and the nets that break
the antenna rule. The routed block holds 56 registers among 244 cells, 2,648 um2 of cells on a die of 5,404 um2.

6 Results
=========

The following figures come from single `signoff sim` runs of the dec_sim and dec_flow benches on the files of commit
e82798e, outside CI, on the RTL and on the routed block. The CPU times are user plus system of the whole command.

.. list-table::
   :header-rows: 1
   :widths: 30 15 25 30

   * - Figure
     - Limit
     - Result
     - Run
   * - failures (1,200 model vectors)
     - 0
     - 0
     - dec_sim, RTL in Icarus, 3.0 CPU-s
   * - unknown_outputs (54 instants)
     - 0
     - 0
     - dec_sim, RTL in Icarus
   * - valid_errors (54 instants)
     - 0
     - 0
     - dec_sim, RTL in Icarus
   * - route_violations
     - 0
     - 0
     - dec_flow, routed block, 258 CPU-s
   * - setup_slack_ns
     - at least 0
     - 3.654 (ss_n40C_1v60)
     - dec_flow, routed block
   * - hold_slack_ns
     - at least 0
     - 0.135 (ff_n40C_1v95)
     - dec_flow, routed block

The worst setup path is still the half-period count of stage four. The testbench drives X on every code outside its
valid half period, so a code captured on the wrong edge fails, and it requires CODE_VALID high on every checked
vector. valid_errors is printed by dec_sim but is not judged by a row of the sign-off configuration.

The planted fault tests/faults/dec_stage2_undelayed.patch leaves out stage two's half-period delay. Applied to a copy
of commit e82798e, it makes dec_function fail with 504 of the 1,200 vectors wrong (valid_errors 18). The tests apply
three planted valid bugs in tests/cases to copies of rtl/dec.sv (CODE not held at 0, CODE_VALID one period early and
one period late), and each must give valid_errors above 0 with failures at 0.
