.. ==============================================================================
.. crossings.rst  Shortest benches at the crossing corners
.. ==============================================================================
.. Written by crossboost/crossings.py (make crossings) from the runs in build/crossings.

===============================================
Stage-one MDAC: benches at the crossing corners
===============================================

1 Corners
=========

The sign-off corners tt, ss_cold and ff_hot move process, supply, temperature and the passives together. The corners below take the combinations that those three leave out, and each block's shortest bench, with the whole stage on a sine, is run once at each, outside CI, by `make crossings`.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD, V
     - Temperature, C
     - Resistors, capacitors
   * - ss_hot_low
     - ss
     - 1.62
     - 125
     - typical, typical
   * - ff_hot_low
     - ff
     - 1.62
     - 125
     - typical, typical
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - typical, typical
   * - sf_cold
     - sf
     - 1.8
     - -40
     - typical, typical
   * - sf_hot
     - sf
     - 1.8
     - 125
     - typical, typical
   * - fs_cold
     - fs
     - 1.8
     - -40
     - typical, typical
   * - fs_hot
     - fs
     - 1.8
     - 125
     - typical, typical
   * - ss_cold_rclow
     - ss
     - 1.62
     - -40
     - low, low
   * - ff_hot_rchigh
     - ff
     - 1.98
     - 125
     - high, high

2 Results
=========

Every bench runs as the specification's rows run it. amp_dc and amp_loop sweep -40, 27 and 125 C at every corner and noise runs at 125 C, so for these the worst figure over the temperatures is given with the temperature where it fell. The comparators and the stage run at the corner's own temperature. Runs are nominal (no mismatch samples), so a row that the sign-off holds with mismatch is shown against the same limit on its nominal figure. The sine bench runs the whole stage on a sine 1 dB below full scale of 7 and of 15 cycles in 32 conversions (1.09 and 2.34 MHz), and its worst figure is given with its cycle count.

Every figure comes from runs at commit 62f5dfe-dirty, which signoff labels schematic. The cells with a layout (core) are simulated from their extracted netlists and every other block from its schematic.
A limit comes from the specification's rows. A stretch bound gates nothing.

The cancellation is the share of the first stage's output conductance that the cross-coupled pair cancels, taken as 1 - A_plain/A_pair from amp_dc's least gains with and without the pair at one temperature. The first stage latches where it reaches 1.

2.1 amp_dc
----------

The table below gives the figures of amp_dc at each crossing against their limits.

.. list-table:: amp_dc
   :header-rows: 1

   * - Crossing
     - gain_min_db, dB (at least 66, stretch 75)
     - gain_plain_min_db, dB (no limit)
     - cancellation (no limit, 1 - A_plain/A_pair, latches at 1)
     - Result
     - CPU time, min
     - Run
   * - ss_hot_low
     - 92.73 at 125 C
     - 86.09 to 97.72
     - 0.5942 at 27 C
     - met
     - 0.12
     - ``signoff sim benches/crossings.toml amp_dc --corner ss_hot_low --samples 0 -j 1 --out build/crossings/amp_dc/ss_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_low
     - 88.59 at 125 C
     - 82.6 to 95.11
     - 0.5803 at -40 C
     - met
     - 0.13
     - ``signoff sim benches/crossings.toml amp_dc --corner ff_hot_low --samples 0 -j 1 --out build/crossings/amp_dc/ff_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_cold_high
     - 89.22 at 125 C
     - 84.03 to 95.95
     - 0.545 at -40 C
     - met
     - 0.13
     - ``signoff sim benches/crossings.toml amp_dc --corner ff_cold_high --samples 0 -j 1 --out build/crossings/amp_dc/ff_cold_high/signoff`` at commit 62f5dfe-dirty
   * - sf_cold
     - 90.18 at 125 C
     - 84.91 to 97.28
     - 0.4741 at 27 C
     - met
     - 0.13
     - ``signoff sim benches/crossings.toml amp_dc --corner sf_cold --samples 0 -j 1 --out build/crossings/amp_dc/sf_cold/signoff`` at commit 62f5dfe-dirty
   * - sf_hot
     - 90.18 at 125 C
     - 84.91 to 97.28
     - 0.4741 at 27 C
     - met
     - 0.13
     - ``signoff sim benches/crossings.toml amp_dc --corner sf_hot --samples 0 -j 1 --out build/crossings/amp_dc/sf_hot/signoff`` at commit 62f5dfe-dirty
   * - fs_cold
     - 92.88 at 125 C
     - 86.95 to 97.45
     - 0.6357 at -40 C
     - met
     - 0.12
     - ``signoff sim benches/crossings.toml amp_dc --corner fs_cold --samples 0 -j 1 --out build/crossings/amp_dc/fs_cold/signoff`` at commit 62f5dfe-dirty
   * - fs_hot
     - 92.88 at 125 C
     - 86.95 to 97.45
     - 0.6357 at -40 C
     - met
     - 0.12
     - ``signoff sim benches/crossings.toml amp_dc --corner fs_hot --samples 0 -j 1 --out build/crossings/amp_dc/fs_hot/signoff`` at commit 62f5dfe-dirty
   * - ss_cold_rclow
     - 102.9 at 125 C
     - 87.08 to 98.97
     - 0.8374 at 125 C
     - met
     - 0.12
     - ``signoff sim benches/crossings.toml amp_dc --corner ss_cold_rclow --samples 0 -j 1 --out build/crossings/amp_dc/ss_cold_rclow/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_rchigh
     - 84.54 at 125 C
     - 80.14 to 94.36
     - 0.4898 at -40 C
     - met
     - 0.13
     - ``signoff sim benches/crossings.toml amp_dc --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/amp_dc/ff_hot_rchigh/signoff`` at commit 62f5dfe-dirty

2.2 amp_loop
------------

The table below gives the figures of amp_loop at each crossing against their limits.

.. list-table:: amp_loop
   :header-rows: 1

   * - Crossing
     - pm_deg, deg (at least 55)
     - cm_pm_deg, deg (at least 45)
     - Result
     - CPU time, min
     - Run
   * - ss_hot_low
     - 76.52 at -40 C
     - 92.23 at 125 C
     - met
     - 0.25
     - ``signoff sim benches/crossings.toml amp_loop --corner ss_hot_low --samples 0 -j 1 --out build/crossings/amp_loop/ss_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_low
     - 77.84 at 125 C
     - 93.26 at 125 C
     - met
     - 0.26
     - ``signoff sim benches/crossings.toml amp_loop --corner ff_hot_low --samples 0 -j 1 --out build/crossings/amp_loop/ff_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_cold_high
     - 77.23 at 125 C
     - 92.69 at 125 C
     - met
     - 0.28
     - ``signoff sim benches/crossings.toml amp_loop --corner ff_cold_high --samples 0 -j 1 --out build/crossings/amp_loop/ff_cold_high/signoff`` at commit 62f5dfe-dirty
   * - sf_cold
     - 77.58 at 125 C
     - 91.94 at 125 C
     - met
     - 0.27
     - ``signoff sim benches/crossings.toml amp_loop --corner sf_cold --samples 0 -j 1 --out build/crossings/amp_loop/sf_cold/signoff`` at commit 62f5dfe-dirty
   * - sf_hot
     - 77.58 at 125 C
     - 91.94 at 125 C
     - met
     - 0.29
     - ``signoff sim benches/crossings.toml amp_loop --corner sf_hot --samples 0 -j 1 --out build/crossings/amp_loop/sf_hot/signoff`` at commit 62f5dfe-dirty
   * - fs_cold
     - 77.61 at 125 C
     - 92.6 at 125 C
     - met
     - 0.26
     - ``signoff sim benches/crossings.toml amp_loop --corner fs_cold --samples 0 -j 1 --out build/crossings/amp_loop/fs_cold/signoff`` at commit 62f5dfe-dirty
   * - fs_hot
     - 77.61 at 125 C
     - 92.6 at 125 C
     - met
     - 0.26
     - ``signoff sim benches/crossings.toml amp_loop --corner fs_hot --samples 0 -j 1 --out build/crossings/amp_loop/fs_hot/signoff`` at commit 62f5dfe-dirty
   * - ss_cold_rclow
     - 74.29 at -40 C
     - 88.55 at 125 C
     - met
     - 0.28
     - ``signoff sim benches/crossings.toml amp_loop --corner ss_cold_rclow --samples 0 -j 1 --out build/crossings/amp_loop/ss_cold_rclow/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_rchigh
     - 78.27 at 125 C
     - 93.17 at -40 C
     - met
     - 0.29
     - ``signoff sim benches/crossings.toml amp_loop --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/amp_loop/ff_hot_rchigh/signoff`` at commit 62f5dfe-dirty

2.3 stage
---------

The table below gives the figures of stage at each crossing against their limits.

.. list-table:: stage
   :header-rows: 1

   * - Crossing
     - residue_err_mv, mV (at most 3)
     - power_mw, mW (limit at tt only)
     - wrong_bit_mv, mV (at most 45)
     - code_errors, points (no limit)
     - max_residue_mv, mV (no limit)
     - vref_mv, mV (no limit)
     - Result
     - CPU time, min
     - Run
   * - ss_hot_low
     - 0.8426
     - 1.097
     - 0
     - 0
     - 465
     - 498.6
     - met
     - 3.08
     - ``signoff sim benches/crossings.toml stage --corner ss_hot_low --samples 0 -j 1 --out build/crossings/stage/ss_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_low
     - 0.8788
     - 1.096
     - 0
     - 0
     - 465.1
     - 498.6
     - met
     - 2.76
     - ``signoff sim benches/crossings.toml stage --corner ff_hot_low --samples 0 -j 1 --out build/crossings/stage/ff_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_cold_high
     - 1.056
     - 1.379
     - 0
     - 0
     - 465.6
     - 498.5
     - met
     - 5.02
     - ``signoff sim benches/crossings.toml stage --corner ff_cold_high --samples 0 -j 1 --out build/crossings/stage/ff_cold_high/signoff`` at commit 62f5dfe-dirty
   * - sf_cold
     - 0.9171
     - 1.192
     - 0
     - 0
     - 465.5
     - 498.5
     - met
     - 4.50
     - ``signoff sim benches/crossings.toml stage --corner sf_cold --samples 0 -j 1 --out build/crossings/stage/sf_cold/signoff`` at commit 62f5dfe-dirty
   * - sf_hot
     - 0.8121
     - 1.252
     - 0
     - 0
     - 465
     - 498.6
     - met
     - 2.81
     - ``signoff sim benches/crossings.toml stage --corner sf_hot --samples 0 -j 1 --out build/crossings/stage/sf_hot/signoff`` at commit 62f5dfe-dirty
   * - fs_cold
     - 0.8742
     - 1.222
     - 0
     - 0
     - 465.4
     - 498.5
     - met
     - 3.42
     - ``signoff sim benches/crossings.toml stage --corner fs_cold --samples 0 -j 1 --out build/crossings/stage/fs_cold/signoff`` at commit 62f5dfe-dirty
   * - fs_hot
     - 0.8627
     - 1.27
     - 0
     - 0
     - 465.1
     - 498.6
     - met
     - 3.21
     - ``signoff sim benches/crossings.toml stage --corner fs_hot --samples 0 -j 1 --out build/crossings/stage/fs_hot/signoff`` at commit 62f5dfe-dirty
   * - ss_cold_rclow
     - 0.9654
     - 1.048
     - 11.07
     - 0
     - 466.3
     - 498.2
     - met
     - 3.13
     - ``signoff sim benches/crossings.toml stage --corner ss_cold_rclow --samples 0 -j 1 --out build/crossings/stage/ss_cold_rclow/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_rchigh
     - 0.7428
     - 1.444
     - 0
     - 0
     - 464.5
     - 498.8
     - met
     - 3.02
     - ``signoff sim benches/crossings.toml stage --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/stage/ff_hot_rchigh/signoff`` at commit 62f5dfe-dirty

2.4 comparators
---------------

The table below gives the figures of comparators at each crossing against their limits.

.. list-table:: comparators
   :header-rows: 1

   * - Crossing
     - threshold_err_mv, mV (at most 45)
     - vref_mv, mV (no limit)
     - Result
     - CPU time, min
     - Run
   * - ss_hot_low
     - 1.623
     - 498.6
     - met
     - 0.32
     - ``signoff sim benches/crossings.toml comparators --corner ss_hot_low --samples 0 -j 1 --out build/crossings/comparators/ss_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_low
     - 1.636
     - 498.6
     - met
     - 0.30
     - ``signoff sim benches/crossings.toml comparators --corner ff_hot_low --samples 0 -j 1 --out build/crossings/comparators/ff_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_cold_high
     - 0.4353
     - 498.5
     - met
     - 0.46
     - ``signoff sim benches/crossings.toml comparators --corner ff_cold_high --samples 0 -j 1 --out build/crossings/comparators/ff_cold_high/signoff`` at commit 62f5dfe-dirty
   * - sf_cold
     - 0.4426
     - 498.5
     - met
     - 0.44
     - ``signoff sim benches/crossings.toml comparators --corner sf_cold --samples 0 -j 1 --out build/crossings/comparators/sf_cold/signoff`` at commit 62f5dfe-dirty
   * - sf_hot
     - 0.9776
     - 498.6
     - met
     - 0.33
     - ``signoff sim benches/crossings.toml comparators --corner sf_hot --samples 0 -j 1 --out build/crossings/comparators/sf_hot/signoff`` at commit 62f5dfe-dirty
   * - fs_cold
     - 1.557
     - 498.5
     - met
     - 0.36
     - ``signoff sim benches/crossings.toml comparators --corner fs_cold --samples 0 -j 1 --out build/crossings/comparators/fs_cold/signoff`` at commit 62f5dfe-dirty
   * - fs_hot
     - 1.629
     - 498.6
     - met
     - 0.31
     - ``signoff sim benches/crossings.toml comparators --corner fs_hot --samples 0 -j 1 --out build/crossings/comparators/fs_hot/signoff`` at commit 62f5dfe-dirty
   * - ss_cold_rclow
     - 13.39
     - 498.2
     - met
     - 0.41
     - ``signoff sim benches/crossings.toml comparators --corner ss_cold_rclow --samples 0 -j 1 --out build/crossings/comparators/ss_cold_rclow/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_rchigh
     - 0.7398
     - 498.8
     - met
     - 0.39
     - ``signoff sim benches/crossings.toml comparators --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/comparators/ff_hot_rchigh/signoff`` at commit 62f5dfe-dirty

2.5 noise
---------

The table below gives the figures of noise at each crossing against their limits.

.. list-table:: noise
   :header-rows: 1

   * - Crossing
     - input_noise_uv, uV (at most 250)
     - Result
     - CPU time, min
     - Run
   * - ss_hot_low
     - 190.3
     - met
     - 0.06
     - ``signoff sim benches/crossings.toml noise --corner ss_hot_low --samples 0 -j 1 --out build/crossings/noise/ss_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_low
     - 189.8
     - met
     - 0.05
     - ``signoff sim benches/crossings.toml noise --corner ff_hot_low --samples 0 -j 1 --out build/crossings/noise/ff_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_cold_high
     - 192.1
     - met
     - 0.05
     - ``signoff sim benches/crossings.toml noise --corner ff_cold_high --samples 0 -j 1 --out build/crossings/noise/ff_cold_high/signoff`` at commit 62f5dfe-dirty
   * - sf_cold
     - 190.6
     - met
     - 0.06
     - ``signoff sim benches/crossings.toml noise --corner sf_cold --samples 0 -j 1 --out build/crossings/noise/sf_cold/signoff`` at commit 62f5dfe-dirty
   * - sf_hot
     - 190.6
     - met
     - 0.05
     - ``signoff sim benches/crossings.toml noise --corner sf_hot --samples 0 -j 1 --out build/crossings/noise/sf_hot/signoff`` at commit 62f5dfe-dirty
   * - fs_cold
     - 191.3
     - met
     - 0.05
     - ``signoff sim benches/crossings.toml noise --corner fs_cold --samples 0 -j 1 --out build/crossings/noise/fs_cold/signoff`` at commit 62f5dfe-dirty
   * - fs_hot
     - 191.3
     - met
     - 0.05
     - ``signoff sim benches/crossings.toml noise --corner fs_hot --samples 0 -j 1 --out build/crossings/noise/fs_hot/signoff`` at commit 62f5dfe-dirty
   * - ss_cold_rclow
     - 200.8
     - met
     - 0.05
     - ``signoff sim benches/crossings.toml noise --corner ss_cold_rclow --samples 0 -j 1 --out build/crossings/noise/ss_cold_rclow/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_rchigh
     - 180.8
     - met
     - 0.06
     - ``signoff sim benches/crossings.toml noise --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/noise/ff_hot_rchigh/signoff`` at commit 62f5dfe-dirty

2.6 track
---------

The table below gives the figures of track at each crossing against their limits.

.. list-table:: track
   :header-rows: 1

   * - Crossing
     - spread_ns, ns (at most 0.2)
     - Result
     - CPU time, min
     - Run
   * - ss_hot_low
     - 0.003793
     - met
     - 1.20
     - ``signoff sim benches/crossings.toml track --corner ss_hot_low --samples 0 -j 1 --out build/crossings/track/ss_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_low
     - 0.005178
     - met
     - 1.17
     - ``signoff sim benches/crossings.toml track --corner ff_hot_low --samples 0 -j 1 --out build/crossings/track/ff_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_cold_high
     - 0.002121
     - met
     - 1.45
     - ``signoff sim benches/crossings.toml track --corner ff_cold_high --samples 0 -j 1 --out build/crossings/track/ff_cold_high/signoff`` at commit 62f5dfe-dirty
   * - sf_cold
     - 0.003892
     - met
     - 1.41
     - ``signoff sim benches/crossings.toml track --corner sf_cold --samples 0 -j 1 --out build/crossings/track/sf_cold/signoff`` at commit 62f5dfe-dirty
   * - sf_hot
     - 0.006663
     - met
     - 1.13
     - ``signoff sim benches/crossings.toml track --corner sf_hot --samples 0 -j 1 --out build/crossings/track/sf_hot/signoff`` at commit 62f5dfe-dirty
   * - fs_cold
     - 0.002433
     - met
     - 1.33
     - ``signoff sim benches/crossings.toml track --corner fs_cold --samples 0 -j 1 --out build/crossings/track/fs_cold/signoff`` at commit 62f5dfe-dirty
   * - fs_hot
     - 0.00524
     - met
     - 1.41
     - ``signoff sim benches/crossings.toml track --corner fs_hot --samples 0 -j 1 --out build/crossings/track/fs_hot/signoff`` at commit 62f5dfe-dirty
   * - ss_cold_rclow
     - 0.001746
     - met
     - 1.17
     - ``signoff sim benches/crossings.toml track --corner ss_cold_rclow --samples 0 -j 1 --out build/crossings/track/ss_cold_rclow/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_rchigh
     - 0.00634
     - met
     - 1.38
     - ``signoff sim benches/crossings.toml track --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/track/ff_hot_rchigh/signoff`` at commit 62f5dfe-dirty

2.7 sine
--------

The table below gives the figures of sine at each crossing against their limits.

.. list-table:: sine
   :header-rows: 1

   * - Crossing
     - residue_err_mv, mV (at most 3)
     - delay_ns, ns (no limit)
     - wrong_bit_mv, mV (no limit)
     - max_residue_mv, mV (no limit)
     - Result
     - CPU time, min
     - Run
   * - ss_hot_low
     - 0.475 at cycles 7
     - -1.066 to -1.061
     - 0 to 3.277
     - 285 to 286.5
     - met
     - 8.01
     - ``signoff sim benches/crossings.toml sine --corner ss_hot_low --samples 0 -j 1 --out build/crossings/sine/ss_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_low
     - 0.5282 at cycles 7
     - -0.686 to -0.6813
     - 0 to 1.891
     - 284.9 to 286.6
     - met
     - 7.80
     - ``signoff sim benches/crossings.toml sine --corner ff_hot_low --samples 0 -j 1 --out build/crossings/sine/ff_hot_low/signoff`` at commit 62f5dfe-dirty
   * - ff_cold_high
     - 0.6975 at cycles 7
     - -0.3855 to -0.3802
     - 0 to 0.96
     - 285.1 to 287
     - met
     - 10.85
     - ``signoff sim benches/crossings.toml sine --corner ff_cold_high --samples 0 -j 1 --out build/crossings/sine/ff_cold_high/signoff`` at commit 62f5dfe-dirty
   * - sf_cold
     - 0.5584 at cycles 7
     - -0.5575 to -0.5523
     - 0 to 1.202
     - 285 to 286.9
     - met
     - 10.46
     - ``signoff sim benches/crossings.toml sine --corner sf_cold --samples 0 -j 1 --out build/crossings/sine/sf_cold/signoff`` at commit 62f5dfe-dirty
   * - sf_hot
     - 0.4818 at cycles 7
     - -0.6338 to -0.6289
     - 0 to 1.605
     - 284.7 to 286.5
     - met
     - 8.78
     - ``signoff sim benches/crossings.toml sine --corner sf_hot --samples 0 -j 1 --out build/crossings/sine/sf_hot/signoff`` at commit 62f5dfe-dirty
   * - fs_cold
     - 0.5302 at cycles 15
     - -0.6328 to -0.6324
     - 0 to 0
     - 285.1 to 286.8
     - met
     - 8.99
     - ``signoff sim benches/crossings.toml sine --corner fs_cold --samples 0 -j 1 --out build/crossings/sine/fs_cold/signoff`` at commit 62f5dfe-dirty
   * - fs_hot
     - 0.5129 at cycles 7
     - -0.716 to -0.7109
     - 0 to 2.282
     - 284.9 to 286.6
     - met
     - 7.56
     - ``signoff sim benches/crossings.toml sine --corner fs_hot --samples 0 -j 1 --out build/crossings/sine/fs_hot/signoff`` at commit 62f5dfe-dirty
   * - ss_cold_rclow
     - 0.871 at cycles 15
     - -1.081 to -1.081
     - 4.064 to 11.8
     - 287.6 to 297.1
     - met
     - 7.77
     - ``signoff sim benches/crossings.toml sine --corner ss_cold_rclow --samples 0 -j 1 --out build/crossings/sine/ss_cold_rclow/signoff`` at commit 62f5dfe-dirty
   * - ff_hot_rchigh
     - 0.4554 at cycles 7
     - -0.5319 to -0.5279
     - 0 to 1.577
     - 284.3 to 286.1
     - met
     - 8.23
     - ``signoff sim benches/crossings.toml sine --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/sine/ff_hot_rchigh/signoff`` at commit 62f5dfe-dirty
