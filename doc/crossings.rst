..
   ---------------------------------------------------------------------------
   crossings.rst  Crossing runs of the HAVEL detector
   ---------------------------------------------------------------------------
   Written by crossings/table.py from the runs of `make crossings`.

===================
HAVEL crossing runs
===================

1 Crossings
===========

The lock's five corners move process, supply, temperature and the passives
together. The crossings below pair them in the other ways that the
specification's ranges allow (supply 1.62 to 1.98 V, 0 to 70 C), and the
passives against the transistors at the lock's supply for each process.
ss_cold is the lock's own slow and cold corner. The table gives each crossing.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - R and C
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high
   * - ss_cold_high_vdd
     - ss
     - 1.98
     - 0
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62
     - 70
     - low
   * - ss_low_rc_cold
     - ss
     - 1.62
     - 0
     - low
   * - ss_low_rc_hot
     - ss
     - 1.62
     - 70
     - low
   * - ff_high_rc_cold
     - ff
     - 1.98
     - 0
     - high
   * - ff_high_rc_hot
     - ff
     - 1.98
     - 70
     - high
   * - sf_cold_low_vdd
     - sf
     - 1.62
     - 0
     - nominal
   * - sf_hot_high_vdd
     - sf
     - 1.98
     - 70
     - nominal
   * - fs_cold_low_vdd
     - fs
     - 1.62
     - 0
     - nominal
   * - fs_hot_high_vdd
     - fs
     - 1.98
     - 70
     - nominal

2 Figures
=========

Every figure below is from the schematic, run on 2026-12-24 by
``signoff sim crossings/havel_crossings.toml spike step powerup leakage idle
--corner CROSSING --samples 0``, one crossing at a time. Each column is a
figure that signoff judged (the worst where a bench prints several), and the
limit beside it is that of the row that judges it, from the locked limits
file or, for bias_current, from the project's configuration. The rows set at
one corner (leakage_ratio at ff_hot, idle_current at tt) are shown at every
crossing for information. The first table gives the spike and step benches.

.. list-table::
   :header-rows: 2
   :widths: 16 16 16 16 16 16

   * - Crossing
     - spike asserted
     - spike latch_us
     - spike rearm_us
     - step asserted
     - step clamp_peak_ua
   * - Limit
     - at least 1
     - at least 0.04 us, at most 9 us
     - at most 10 us
     - at most 0
     - at most 10 uA
   * - ss_cold
     - 1
     - 2.0919
     - 2.0933
     - 0
     - 2.1834e-05
   * - ss_cold_high_vdd
     - 1
     - 1.9564
     - 1.9579
     - 0
     - 2.7942e-05
   * - ff_hot_low_vdd
     - 1
     - 1.6342
     - 1.6352
     - 0
     - 0.010672
   * - ss_low_rc_cold
     - 1
     - 1.3189
     - 1.3202
     - 0
     - 1.9319e-05
   * - ss_low_rc_hot
     - 1
     - 1.4377
     - 1.4388
     - 0
     - 0.0016473
   * - ff_high_rc_cold
     - 1
     - 2.3178
     - 2.319
     - 0
     - 0.00035701
   * - ff_high_rc_hot
     - 1
     - 2.481
     - 2.4821
     - 0
     - 0.014987
   * - sf_cold_low_vdd
     - 1
     - 1.7127
     - 1.7138
     - 0
     - 0.000138
   * - sf_hot_high_vdd
     - 1
     - 1.7972
     - 1.7983
     - 0
     - 0.0096505
   * - fs_cold_low_vdd
     - 1
     - 1.9168
     - 1.9181
     - 0
     - 2.3076e-05
   * - fs_hot_high_vdd
     - 1
     - 1.9189
     - 1.9202
     - 0
     - 0.0023662

The second table gives the powerup, leakage and idle benches.

.. list-table::
   :header-rows: 2
   :widths: 16 16 16 16 16 16

   * - Crossing
     - powerup clamp_peak_ua
     - powerup clear_us
     - leak_ratio
     - ib_na
     - idle_ua
   * - Limit
     - at most 10 uA
     - at most 20 us
     - at least 10 (ff_hot only)
     - at most 100 nA
     - at most 0.4 uA (tt only)
   * - ss_cold
     - 0.08831
     - 10.151
     - 3782
     - 36.674
     - 0.036743
   * - ss_cold_high_vdd
     - 0.11664
     - 8.4387
     - 4920.1
     - 54.084
     - 0.054207
   * - ff_hot_low_vdd
     - 0.21203
     - 5.5968
     - 2067.6
     - 53.115
     - 0.14649
   * - ss_low_rc_cold
     - 0.043105
     - 6.3143
     - 4947.3
     - 47.989
     - 0.048055
   * - ss_low_rc_hot
     - 0.15624
     - 5.4493
     - 3251
     - 55.037
     - 0.060904
   * - ff_high_rc_cold
     - 0.14371
     - 8.6634
     - 4852.6
     - 51.807
     - 0.057197
   * - ff_high_rc_hot
     - 0.36284
     - 7.5651
     - 2023.6
     - 56.258
     - 0.23077
   * - sf_cold_low_vdd
     - 0.90124
     - 8.4683
     - 3772.7
     - 38.276
     - 0.038653
   * - sf_hot_high_vdd
     - 0.4449
     - 6.1681
     - 1866.2
     - 62.677
     - 0.099204
   * - fs_cold_low_vdd
     - 0.044759
     - 8.0447
     - 4811.5
     - 43.199
     - 0.043975
   * - fs_hot_high_vdd
     - 0.24552
     - 5.8454
     - 4161.7
     - 67.525
     - 0.13056

3 Power-up
==========

The powerup bench prints clear_us and the bias start-up time for each of its
three ramps, from the same runs. The table gives them in microseconds.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Crossing
     - clear_us, 1 us ramp
     - clear_us, 10 us ramp
     - clear_us, 100 us ramp
     - bias_start_us, 1 us ramp
     - bias_start_us, 10 us ramp
     - bias_start_us, 100 us ramp
   * - ss_cold
     - 10.15
     - 6.627
     - 0
     - 9.957
     - 6.929
     - 0
   * - ss_cold_high_vdd
     - 8.439
     - 6.429
     - 0
     - 7.659
     - 5.995
     - 9.518
   * - ff_hot_low_vdd
     - 5.597
     - 1.759
     - 0
     - 5.216
     - 1.643
     - 0
   * - ss_low_rc_cold
     - 6.314
     - 2.453
     - 0
     - 6.249
     - 2.833
     - 0
   * - ss_low_rc_hot
     - 5.449
     - 1.605
     - 0
     - 5.295
     - 1.772
     - 0
   * - ff_high_rc_cold
     - 8.663
     - 6.606
     - 0
     - 7.635
     - 5.869
     - 9.3
   * - ff_high_rc_hot
     - 7.565
     - 5.803
     - 0
     - 6.491
     - 4.709
     - 9.428
   * - sf_cold_low_vdd
     - 8.468
     - 4.955
     - 0
     - 8.461
     - 5.481
     - 0
   * - sf_hot_high_vdd
     - 6.168
     - 4.403
     - 0
     - 5.607
     - 3.868
     - 9.856
   * - fs_cold_low_vdd
     - 8.045
     - 4.074
     - 0
     - 7.549
     - 3.965
     - 0
   * - fs_hot_high_vdd
     - 5.845
     - 3.594
     - 0
     - 5.019
     - 2.983
     - 9.15

4 Result
========

signoff reported every row in the tables as met at every crossing.
