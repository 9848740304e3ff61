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

Every figure below was run on 2026-12-24 with the extracted core blocks and the schematic of havel_clamp and sky130_fd_sc_hd__dfrtp_1 by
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
     - 2.7439
     - 2.7455
     - 0
     - 2.1944e-05
   * - ss_cold_high_vdd
     - 1
     - 2.6351
     - 2.6367
     - 0
     - 2.7996e-05
   * - ff_hot_low_vdd
     - 1
     - 2.1623
     - 2.1636
     - 0
     - 0.010665
   * - ss_low_rc_cold
     - 1
     - 1.8042
     - 1.8057
     - 0
     - 1.9393e-05
   * - ss_low_rc_hot
     - 1
     - 1.9343
     - 1.9357
     - 0
     - 0.0016595
   * - ff_high_rc_cold
     - 1
     - 2.9191
     - 2.9205
     - 0
     - 0.00035559
   * - ff_high_rc_hot
     - 1
     - 3.1034
     - 3.1047
     - 0
     - 0.014979
   * - sf_cold_low_vdd
     - 1
     - 2.2595
     - 2.2608
     - 0
     - 0.00013816
   * - sf_hot_high_vdd
     - 1
     - 2.2923
     - 2.2936
     - 0
     - 0.0096697
   * - fs_cold_low_vdd
     - 1
     - 2.5472
     - 2.5487
     - 0
     - 2.3115e-05
   * - fs_hot_high_vdd
     - 1
     - 2.5118
     - 2.5132
     - 0
     - 0.0023718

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
     - 0.097828
     - 12.072
     - 3322.1
     - 36.455
     - 0.036532
   * - ss_cold_high_vdd
     - 0.12896
     - 10.536
     - 4144.1
     - 53.754
     - 0.053873
   * - ff_hot_low_vdd
     - 0.22821
     - 6.9809
     - 1133.6
     - 52.802
     - 0.14619
   * - ss_low_rc_cold
     - 0.049383
     - 7.5006
     - 4345
     - 47.695
     - 0.047763
   * - ss_low_rc_hot
     - 0.16913
     - 6.7666
     - 2106.9
     - 54.708
     - 0.06058
   * - ff_high_rc_cold
     - 0.15516
     - 10.857
     - 3969.7
     - 51.496
     - 0.056872
   * - ff_high_rc_hot
     - 0.385
     - 9.9805
     - 1105.3
     - 55.929
     - 0.23042
   * - sf_cold_low_vdd
     - 1.0049
     - 9.9759
     - 3326.2
     - 38.048
     - 0.038428
   * - sf_hot_high_vdd
     - 0.478
     - 7.9546
     - 989.62
     - 62.306
     - 0.098845
   * - fs_cold_low_vdd
     - 0.04932
     - 9.7126
     - 4050.9
     - 42.94
     - 0.043717
   * - fs_hot_high_vdd
     - 0.26299
     - 7.7554
     - 2682.6
     - 67.124
     - 0.13017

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
     - 12.07
     - 8.042
     - 0
     - 11.93
     - 8.961
     - 0
   * - ss_cold_high_vdd
     - 10.54
     - 8.133
     - 0
     - 9.877
     - 8.461
     - 11.79
   * - ff_hot_low_vdd
     - 6.981
     - 2.886
     - 0
     - 6.434
     - 2.88
     - 0
   * - ss_low_rc_cold
     - 7.501
     - 3.281
     - 0
     - 7.268
     - 3.899
     - 0
   * - ss_low_rc_hot
     - 6.767
     - 2.641
     - 0
     - 6.485
     - 3.122
     - 0
   * - ff_high_rc_cold
     - 10.86
     - 8.401
     - 0
     - 9.896
     - 8.074
     - 11.56
   * - ff_high_rc_hot
     - 9.98
     - 8.082
     - 0
     - 9.103
     - 7.3
     - 11.77
   * - sf_cold_low_vdd
     - 9.976
     - 5.977
     - 0
     - 9.898
     - 6.897
     - 0
   * - sf_hot_high_vdd
     - 7.955
     - 6.055
     - 0
     - 7.466
     - 5.727
     - 11.56
   * - fs_cold_low_vdd
     - 9.713
     - 5.361
     - 0
     - 9.069
     - 5.774
     - 0
   * - fs_hot_high_vdd
     - 7.755
     - 5.235
     - 0
     - 6.933
     - 4.98
     - 10.86

4 Result
========

signoff reported every row in the tables as met at every crossing.
