.. ==============================================================================
.. crossings.rst  Shortest benches at the crossing corners
.. ==============================================================================
.. Written by crossboost/crossings.py (make crossings) from the runs in build/crossings.

===============================================
Stage-one MDAC: benches at the crossing corners
===============================================

1 Corners
=========

The sign-off corners tt, ss_cold and ff_hot move process, supply, temperature and the passives together. The corners below take the combinations that those three leave out, and each block's shortest bench is run once at each, outside CI, by `make crossings`.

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

Every bench runs as the specification's rows run it. amp_dc and amp_loop sweep -40, 27 and 125 C at every corner and noise runs at 125 C, so for these the worst figure over the temperatures is given with the temperature where it fell. The comparators and the stage run at the corner's own temperature. Runs are nominal (no mismatch samples), so a row that the sign-off holds with mismatch is shown against the same limit on its nominal figure.

The figures come from runs at commits 441560d and b867bcb, each named in its row, which signoff labels schematic. The cells with a layout (core) are simulated from their extracted netlists and every other block from its schematic.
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
     - 0.21
     - ``signoff sim benches/crossings.toml amp_dc --corner ss_hot_low --samples 0 -j 1 --out build/crossings/amp_dc/ss_hot_low/signoff`` at commit b867bcb
   * - ff_hot_low
     - 88.59 at 125 C
     - 82.6 to 95.11
     - 0.5803 at -40 C
     - met
     - 0.21
     - ``signoff sim benches/crossings.toml amp_dc --corner ff_hot_low --samples 0 -j 1 --out build/crossings/amp_dc/ff_hot_low/signoff`` at commit b867bcb
   * - ff_cold_high
     - 89.22 at 125 C
     - 84.03 to 95.95
     - 0.545 at -40 C
     - met
     - 0.25
     - ``signoff sim benches/crossings.toml amp_dc --corner ff_cold_high --samples 0 -j 1 --out build/crossings/amp_dc/ff_cold_high/signoff`` at commit b867bcb
   * - sf_cold
     - 90.18 at 125 C
     - 84.91 to 97.28
     - 0.4741 at 27 C
     - met
     - 0.20
     - ``signoff sim benches/crossings.toml amp_dc --corner sf_cold --samples 0 -j 1 --out build/crossings/amp_dc/sf_cold/signoff`` at commit b867bcb
   * - sf_hot
     - 90.18 at 125 C
     - 84.91 to 97.28
     - 0.4741 at 27 C
     - met
     - 0.21
     - ``signoff sim benches/crossings.toml amp_dc --corner sf_hot --samples 0 -j 1 --out build/crossings/amp_dc/sf_hot/signoff`` at commit b867bcb
   * - fs_cold
     - 92.88 at 125 C
     - 86.95 to 97.45
     - 0.6357 at -40 C
     - met
     - 0.21
     - ``signoff sim benches/crossings.toml amp_dc --corner fs_cold --samples 0 -j 1 --out build/crossings/amp_dc/fs_cold/signoff`` at commit b867bcb
   * - fs_hot
     - 92.88 at 125 C
     - 86.95 to 97.45
     - 0.6357 at -40 C
     - met
     - 0.22
     - ``signoff sim benches/crossings.toml amp_dc --corner fs_hot --samples 0 -j 1 --out build/crossings/amp_dc/fs_hot/signoff`` at commit b867bcb
   * - ss_cold_rclow
     - 102.9 at 125 C
     - 87.08 to 98.97
     - 0.8374 at 125 C
     - met
     - 0.22
     - ``signoff sim benches/crossings.toml amp_dc --corner ss_cold_rclow --samples 0 -j 1 --out build/crossings/amp_dc/ss_cold_rclow/signoff`` at commit b867bcb
   * - ff_hot_rchigh
     - 84.54 at 125 C
     - 80.14 to 94.36
     - 0.4898 at -40 C
     - met
     - 0.20
     - ``signoff sim benches/crossings.toml amp_dc --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/amp_dc/ff_hot_rchigh/signoff`` at commit b867bcb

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
     - 75.78 at -40 C
     - 92.61 at 125 C
     - met
     - 4.28
     - ``signoff sim benches/crossings.toml amp_loop --corner ss_hot_low --samples 0 -j 1 --out build/crossings/amp_loop/ss_hot_low/signoff`` at commit b867bcb
   * - ff_hot_low
     - 78.04 at 125 C
     - 93.53 at 125 C
     - met
     - 4.18
     - ``signoff sim benches/crossings.toml amp_loop --corner ff_hot_low --samples 0 -j 1 --out build/crossings/amp_loop/ff_hot_low/signoff`` at commit b867bcb
   * - ff_cold_high
     - 77.45 at 125 C
     - 92.86 at -40 C
     - met
     - 5.45
     - ``signoff sim benches/crossings.toml amp_loop --corner ff_cold_high --samples 0 -j 1 --out build/crossings/amp_loop/ff_cold_high/signoff`` at commit b867bcb
   * - sf_cold
     - 77.81 at 125 C
     - 92.28 at 125 C
     - met
     - 5.36
     - ``signoff sim benches/crossings.toml amp_loop --corner sf_cold --samples 0 -j 1 --out build/crossings/amp_loop/sf_cold/signoff`` at commit b867bcb
   * - sf_hot
     - 77.81 at 125 C
     - 92.28 at 125 C
     - met
     - 5.36
     - ``signoff sim benches/crossings.toml amp_loop --corner sf_hot --samples 0 -j 1 --out build/crossings/amp_loop/sf_hot/signoff`` at commit b867bcb
   * - fs_cold
     - 77.8 at 125 C
     - 92.92 at 125 C
     - met
     - 5.04
     - ``signoff sim benches/crossings.toml amp_loop --corner fs_cold --samples 0 -j 1 --out build/crossings/amp_loop/fs_cold/signoff`` at commit b867bcb
   * - fs_hot
     - 77.8 at 125 C
     - 92.92 at 125 C
     - met
     - 5.36
     - ``signoff sim benches/crossings.toml amp_loop --corner fs_hot --samples 0 -j 1 --out build/crossings/amp_loop/fs_hot/signoff`` at commit b867bcb
   * - ss_cold_rclow
     - 73.07 at -40 C
     - 89.36 at 125 C
     - met
     - 5.38
     - ``signoff sim benches/crossings.toml amp_loop --corner ss_cold_rclow --samples 0 -j 1 --out build/crossings/amp_loop/ss_cold_rclow/signoff`` at commit b867bcb
   * - ff_hot_rchigh
     - 78.45 at 125 C
     - 93.19 at -40 C
     - met
     - 6.50
     - ``signoff sim benches/crossings.toml amp_loop --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/amp_loop/ff_hot_rchigh/signoff`` at commit b867bcb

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
     - 0.859
     - 1.086
     - 0
     - 0
     - 465.2
     - 498.6
     - met
     - 9.05
     - ``signoff sim benches/crossings.toml stage --corner ss_hot_low --samples 0 -j 1 --out build/crossings/stage/ss_hot_low/signoff`` at commit b867bcb
   * - ff_hot_low
     - 0.9065
     - 1.085
     - 0
     - 0
     - 465.2
     - 498.6
     - met
     - 9.35
     - ``signoff sim benches/crossings.toml stage --corner ff_hot_low --samples 0 -j 1 --out build/crossings/stage/ff_hot_low/signoff`` at commit b867bcb
   * - ff_cold_high
     - 1.051
     - 1.361
     - 0
     - 0
     - 465.6
     - 498.5
     - met
     - 11.39
     - ``signoff sim benches/crossings.toml stage --corner ff_cold_high --samples 0 -j 1 --out build/crossings/stage/ff_cold_high/signoff`` at commit b867bcb
   * - sf_cold
     - 0.946
     - 1.18
     - 0
     - 0
     - 465.5
     - 498.5
     - met
     - 9.86
     - ``signoff sim benches/crossings.toml stage --corner sf_cold --samples 0 -j 1 --out build/crossings/stage/sf_cold/signoff`` at commit b867bcb
   * - sf_hot
     - 0.8507
     - 1.236
     - 0
     - 0
     - 465.1
     - 498.6
     - met
     - 9.16
     - ``signoff sim benches/crossings.toml stage --corner sf_hot --samples 0 -j 1 --out build/crossings/stage/sf_hot/signoff`` at commit b867bcb
   * - fs_cold
     - 0.8159
     - 1.212
     - 0
     - 0
     - 465.4
     - 498.5
     - met
     - 8.96
     - ``signoff sim benches/crossings.toml stage --corner fs_cold --samples 0 -j 1 --out build/crossings/stage/fs_cold/signoff`` at commit b867bcb
   * - fs_hot
     - 0.8899
     - 1.256
     - 0
     - 0
     - 465.2
     - 498.6
     - met
     - 8.96
     - ``signoff sim benches/crossings.toml stage --corner fs_hot --samples 0 -j 1 --out build/crossings/stage/fs_hot/signoff`` at commit b867bcb
   * - ss_cold_rclow
     - 1.056
     - 1.042
     - 11.07
     - 0
     - 466.4
     - 498.2
     - met
     - 9.65
     - ``signoff sim benches/crossings.toml stage --corner ss_cold_rclow --samples 0 -j 1 --out build/crossings/stage/ss_cold_rclow/signoff`` at commit b867bcb
   * - ff_hot_rchigh
     - 0.7463
     - 1.414
     - 0
     - 0
     - 464.3
     - 498.8
     - met
     - 9.44
     - ``signoff sim benches/crossings.toml stage --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/stage/ff_hot_rchigh/signoff`` at commit b867bcb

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
     - 1.974
     - 498.6
     - met
     - 1.10
     - ``signoff sim benches/crossings.toml comparators --corner ss_hot_low --samples 0 -j 1 --out build/crossings/comparators/ss_hot_low/signoff`` at commit b867bcb
   * - ff_hot_low
     - 1.636
     - 498.6
     - met
     - 0.94
     - ``signoff sim benches/crossings.toml comparators --corner ff_hot_low --samples 0 -j 1 --out build/crossings/comparators/ff_hot_low/signoff`` at commit b867bcb
   * - ff_cold_high
     - 0.4353
     - 498.5
     - met
     - 1.26
     - ``signoff sim benches/crossings.toml comparators --corner ff_cold_high --samples 0 -j 1 --out build/crossings/comparators/ff_cold_high/signoff`` at commit b867bcb
   * - sf_cold
     - 0.4427
     - 498.5
     - met
     - 1.14
     - ``signoff sim benches/crossings.toml comparators --corner sf_cold --samples 0 -j 1 --out build/crossings/comparators/sf_cold/signoff`` at commit b867bcb
   * - sf_hot
     - 0.9776
     - 498.6
     - met
     - 1.06
     - ``signoff sim benches/crossings.toml comparators --corner sf_hot --samples 0 -j 1 --out build/crossings/comparators/sf_hot/signoff`` at commit b867bcb
   * - fs_cold
     - 2.557
     - 498.5
     - met
     - 1.13
     - ``signoff sim benches/crossings.toml comparators --corner fs_cold --samples 0 -j 1 --out build/crossings/comparators/fs_cold/signoff`` at commit b867bcb
   * - fs_hot
     - 1.629
     - 498.6
     - met
     - 1.02
     - ``signoff sim benches/crossings.toml comparators --corner fs_hot --samples 0 -j 1 --out build/crossings/comparators/fs_hot/signoff`` at commit b867bcb
   * - ss_cold_rclow
     - 13.39
     - 498.2
     - met
     - 1.03
     - ``signoff sim benches/crossings.toml comparators --corner ss_cold_rclow --samples 0 -j 1 --out build/crossings/comparators/ss_cold_rclow/signoff`` at commit b867bcb
   * - ff_hot_rchigh
     - 0.7398
     - 498.8
     - met
     - 0.96
     - ``signoff sim benches/crossings.toml comparators --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/comparators/ff_hot_rchigh/signoff`` at commit b867bcb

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
     - 206.1
     - met
     - 0.08
     - ``signoff sim benches/crossings.toml noise --corner ss_hot_low --samples 0 -j 1 --out build/crossings/noise/ss_hot_low/signoff`` at commit b867bcb
   * - ff_hot_low
     - 204.8
     - met
     - 0.09
     - ``signoff sim benches/crossings.toml noise --corner ff_hot_low --samples 0 -j 1 --out build/crossings/noise/ff_hot_low/signoff`` at commit b867bcb
   * - ff_cold_high
     - 205.4
     - met
     - 0.10
     - ``signoff sim benches/crossings.toml noise --corner ff_cold_high --samples 0 -j 1 --out build/crossings/noise/ff_cold_high/signoff`` at commit b867bcb
   * - sf_cold
     - 203.7
     - met
     - 0.09
     - ``signoff sim benches/crossings.toml noise --corner sf_cold --samples 0 -j 1 --out build/crossings/noise/sf_cold/signoff`` at commit b867bcb
   * - sf_hot
     - 203.7
     - met
     - 0.09
     - ``signoff sim benches/crossings.toml noise --corner sf_hot --samples 0 -j 1 --out build/crossings/noise/sf_hot/signoff`` at commit b867bcb
   * - fs_cold
     - 205.8
     - met
     - 0.08
     - ``signoff sim benches/crossings.toml noise --corner fs_cold --samples 0 -j 1 --out build/crossings/noise/fs_cold/signoff`` at commit b867bcb
   * - fs_hot
     - 205.8
     - met
     - 0.09
     - ``signoff sim benches/crossings.toml noise --corner fs_hot --samples 0 -j 1 --out build/crossings/noise/fs_hot/signoff`` at commit b867bcb
   * - ss_cold_rclow
     - 215.7
     - met
     - 0.08
     - ``signoff sim benches/crossings.toml noise --corner ss_cold_rclow --samples 0 -j 1 --out build/crossings/noise/ss_cold_rclow/signoff`` at commit b867bcb
   * - ff_hot_rchigh
     - 195.3
     - met
     - 0.08
     - ``signoff sim benches/crossings.toml noise --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/noise/ff_hot_rchigh/signoff`` at commit b867bcb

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
     - 0.01485
     - met
     - 3.84
     - ``signoff sim benches/crossings.toml track --corner ss_hot_low --samples 0 -j 1 --out build/crossings/track/ss_hot_low/signoff`` at commit 441560d
   * - ff_hot_low
     - 0.006875
     - met
     - 3.98
     - ``signoff sim benches/crossings.toml track --corner ff_hot_low --samples 0 -j 1 --out build/crossings/track/ff_hot_low/signoff`` at commit 441560d
   * - ff_cold_high
     - 0.00247
     - met
     - 5.03
     - ``signoff sim benches/crossings.toml track --corner ff_cold_high --samples 0 -j 1 --out build/crossings/track/ff_cold_high/signoff`` at commit 441560d
   * - sf_cold
     - 0.006088
     - met
     - 4.76
     - ``signoff sim benches/crossings.toml track --corner sf_cold --samples 0 -j 1 --out build/crossings/track/sf_cold/signoff`` at commit 441560d
   * - sf_hot
     - 0.006987
     - met
     - 4.14
     - ``signoff sim benches/crossings.toml track --corner sf_hot --samples 0 -j 1 --out build/crossings/track/sf_hot/signoff`` at commit 441560d
   * - fs_cold
     - 0.001148
     - met
     - 4.89
     - ``signoff sim benches/crossings.toml track --corner fs_cold --samples 0 -j 1 --out build/crossings/track/fs_cold/signoff`` at commit 441560d
   * - fs_hot
     - 0.006013
     - met
     - 4.33
     - ``signoff sim benches/crossings.toml track --corner fs_hot --samples 0 -j 1 --out build/crossings/track/fs_hot/signoff`` at commit 441560d
   * - ss_cold_rclow
     - 0.08507
     - met
     - 4.59
     - ``signoff sim benches/crossings.toml track --corner ss_cold_rclow --samples 0 -j 1 --out build/crossings/track/ss_cold_rclow/signoff`` at commit 441560d
   * - ff_hot_rchigh
     - 0.006155
     - met
     - 4.50
     - ``signoff sim benches/crossings.toml track --corner ff_hot_rchigh --samples 0 -j 1 --out build/crossings/track/ff_hot_rchigh/signoff`` at commit 441560d
