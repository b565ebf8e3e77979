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
phases, so each code is valid for one half period, and the codes of one sample arrive over two periods.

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
     - Corrected output code, registered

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

RST_N low clears every register at once, with or without a running clock, and CODE then reads 0. The release is
synchronised through two registers on the rising edge, so RST_N may rise at any time. After the release CODE stays 0
until the first sample has passed through the registers.

5 Implementation
================

The block is synthesised with the slang front end and placed and routed by the kit's stock OpenROAD flow for
sky130hd at 40% core utilisation (crossboost/decflow.py, `make dec-flow`). The flow repairs timing at the
ss_n40C_1v60 and ff_n40C_1v95 libraries with a hold margin of 0.1 ns. Slack is then read by OpenSTA from the routed
netlist and its extracted parasitics, one library at a time, at ss_n40C_1v60, ss_100C_1v60, ff_n40C_1v95 and
ff_100C_1v95, with a derate of 0.95 on early and 1.05 on late paths. At 1.60 V the cold slow library is slower than
the hot one, which is why both are timed. RST_N is a false path because of its synchroniser, and the codes are
launched from the edge opposite their capture with 20% of a half period as input delay. Routing violations count the
detailed router's DRC errors and the nets that break the antenna rule. The routed block holds 52 registers among 205
cells, 2,461 um2 of cells on a die of 4,954 um2.

6 Results
=========

The following figures come from the dec_sim and dec_flow benches in CI's sign-off run of commit c45fbd4 (configuration
stage1, SIGNOFF PASS), on the RTL and on the routed block. The CPU times are user plus system of the whole command in
single runs with `signoff sim` outside CI.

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
     - dec_sim, RTL in Icarus, 2.8 CPU-s
   * - unknown_outputs (46 instants)
     - 0
     - 0
     - dec_sim, RTL in Icarus
   * - route_violations
     - 0
     - 0
     - dec_flow, routed block, 252 CPU-s
   * - setup_slack_ns
     - at least 0
     - 4.032 (ss_n40C_1v60)
     - dec_flow, routed block
   * - hold_slack_ns
     - at least 0
     - 0.120 (ff_n40C_1v95)
     - dec_flow, routed block

The testbench drives X on every code outside its valid half period, so a code captured on the wrong edge fails. The
planted fault tests/faults/dec_stage2_undelayed.patch leaves out stage two's half-period delay, and in the same CI run
dec_function then failed with 504 of the 1,200 vectors wrong.
