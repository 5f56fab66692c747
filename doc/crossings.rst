Crossings
=========

The sign-off corners are tt, ss_cold (ss, 1.62 V, -40 C, R and C high) and ff_hot (ff, 1.98 V,
125 C, R and C low). Each block's benches were also run once at the crossings of process,
supply and temperature that these leave out, with int1 extracted and no mismatch, by
``make crossings`` (configuration ``crossings/papmod.toml``, which CI does not run) on 2026-12-23.
This file is written from that run by ``crossings/table.py``. The table is of the int1 OTA
before commit ae690d7, whose tail the CMFB set; the present OTA, with its tail mirrored from IB
and the CMFB on the sinks, has not been run at these crossings.

Each entry is the figure of the row at that crossing, with its unit and limit in the first
columns. A figure marked *missed* failed its row there. The offset row without mismatch
(``offset_nominal``, within 0.5 mV) exists only in the crossings configuration.

- ``ss_hot_low``: ss, 1.62 V, 125 C
- ``ff_hot_low``: ff, 1.62 V, 125 C
- ``ss_cold_high``: ss, 1.98 V, -40 C
- ``ff_cold_high``: ff, 1.98 V, -40 C
- ``sf_cold_low``: sf, 1.62 V, -40 C
- ``fs_cold_low``: fs, 1.62 V, -40 C
- ``ss_passives_low``: ss, 1.62 V, -40 C, R and C low
- ``ff_passives_high``: ff, 1.98 V, 125 C, R and C high

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ``ss_hot_low``
     - ``ff_hot_low``
     - ``ss_cold_high``
     - ``ff_cold_high``
     - ``sf_cold_low``
     - ``fs_cold_low``
     - ``ss_passives_low``
     - ``ff_passives_high``
   * - ``settling``
     - at most 200 ns
     - 192.88
     - 155.07
     - 169.05
     - 137.26
     - 167.06
     - 165.04
     - 149.85
     - 176
   * - ``clkgen_gap``
     - at least 2 ns
     - 7.258
     - 6.227
     - 4.14
     - 3.573
     - 7.004
     - 6.084
     - 7.087
     - 4.482
   * - ``clkgen_phase``
     - at least 220 ns
     - 232.13
     - 233.88
     - 237.28
     - 238.24
     - 232.22
     - 234.14
     - 232.41
     - 236.77
   * - ``clkgen_edge``
     - at most 1 ns
     - 0.66474
     - 0.56963
     - 0.52562
     - 0.44216
     - 0.768
     - 0.59655
     - 0.75646
     - 0.48781
   * - ``clkgen_lag_min``
     - at least 2 ns
     - 4.539
     - 3.9785
     - 2.4971
     - 2.2264
     - 4.4647
     - 3.7869
     - 4.4195
     - 2.8239
   * - ``clkgen_lag_max``
     - at most 5 ns
     - 4.5636
     - 3.9793
     - 2.498
     - 2.2288
     - 4.484
     - 3.7933
     - 4.4272
     - 2.8336
   * - ``clkgen_power``
     - at most 0.1 mW
     - 0.019883
     - 0.026063
     - 0.029374
     - 0.029677
     - 0.019103
     - 0.01926
     - 0.019169
     - 0.046404
   * - ``ota_gain``
     - at least 60 dB
     - 63.804
     - 62.444
     - 67.045
     - 68.108
     - 65.604
     - 68.013
     - 66.976
     - 65.76
   * - ``ota_gbw``
     - at least 15 MHz
     - 20.048
     - 23.863
     - 29.482
     - 34.592
     - 27.49
     - 31.801
     - 33.996
     - 20.389
   * - ``ota_power``
     - at most 0.3 mW
     - 0.25044
     - 0.24786
     - 0.29531
     - 0.28869
     - 0.2166
     - 0.23691
     - 0.22943
     - 0.31613 *missed*
   * - ``comp_time``
     - at most 50 ns
     - 5.0484
     - 3.7198
     - 7.9725
     - 5.6553
     - 8.5034
     - 7.2499
     - 9.3532
     - 3.5875
   * - ``comp_hysteresis``
     - at most 20 mV
     - 0.05
     - 0.05
     - 0
     - 0.05
     - 0.05
     - 0.05
     - 0.05
     - 0.05
   * - ``comp_power``
     - at most 0.1 mW
     - 0.01645
     - 0.017576
     - 0.019964
     - 0.020112
     - 0.016005
     - 0.015911
     - 0.01591
     - 0.023264
   * - ``switch_bsw``
     - at most 1000 ohm
     - 579.95
     - 440.43
     - 279.76
     - 227.29
     - 340.62
     - 384.95
     - 475.08
     - 327.51
   * - ``switch_vg``
     - at most 1000 ohm
     - 798.1
     - 608.99
     - 363.91
     - 292.16
     - 411.27
     - 477.27
     - 503.67
     - 471.81
   * - ``switch_refp``
     - at most 1000 ohm
     - 571.46
     - 431.64
     - 271.78
     - 219.87
     - 325.8
     - 370.71
     - 448.86
     - 318.42
   * - ``switch_refn``
     - at most 1000 ohm
     - 571.46
     - 431.64
     - 269.23
     - 219.87
     - 315.9
     - 370.71
     - 425.29
     - 319.68
   * - ``switch_stress``
     - at most 2 V
     - 1.8402
     - 1.6728
     - 2.0758 *missed*
     - 2.0765 *missed*
     - 1.7969
     - 1.8595
     - 1.8799
     - 2.0338 *missed*
   * - ``reset_cm``
     - at most 50 mV
     - 28.215
     - 36.502
     - 31.653
     - 39.864
     - 41.854
     - 34.93
     - 39.665
     - 27.686
   * - ``offset_known``
     - at least 1.9, at most 2.1 mV
     - 2.0296
     - 2.031
     - 2.0242
     - 2.0221
     - 2.0206
     - 2.0286
     - 2.0307
     - 2.0198
   * - ``step_gain``
     - at least 0.245, at most 0.255 
     - 0.25268
     - 0.25415
     - 0.25299
     - 0.25416
     - 0.2531
     - 0.25313
     - 0.25299
     - 0.25359
   * - ``offset_nominal``
     - at least -0.5, at most 0.5 mV
     - 0.030088
     - 0.031945
     - 0.02472
     - 0.023475
     - 0.020754
     - 0.029022
     - 0.031802
     - 0.02096

Misses
------

The bsw voltage stress (``switch_stress``) misses at the three crossings at 1.98 V, by up to
77 mV at -40 C, as it does at ff_hot. The int1 OTA's power (``ota_power``) misses at ff with R
and C high, as at ff_hot, since it depends on process and supply, not on the passives. Both rows
are pending with three recorded attempts each (Design failures), so no new row was added for
them here. Every other row is met at every crossing.

The first run of ``make crossings`` also found the OTA bench's power transient failing at its
first step at ss, 1.98 V, -40 C and at sf, 1.62 V, -40 C. The bench was mended (Design failures,
OTA bench failed its first transient step) and the table above is from the run after it.
