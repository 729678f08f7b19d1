Crossings
=========

This file is written by ``scripts/crossings_table.py`` from ``make crossings``, which runs
``signoff run crossings/nagel_crossings.toml`` once, outside CI, on the schematic. Each
crossing below is a corner of the specification's ranges that CI does not run. A figure
marked MISS is outside its row's limit, and a row that sweeps a parameter shows its worst
value. Rows that hold only at named corners (the mismatch runs, the quiescent current and
the pass drive) are not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_high_supply
     - ss_hot_high_supply
     - ff_hot_low_supply
     - ff_cold_low_supply
     - ff_cold_high_supply
     - tt_cold_low_supply
     - tt_hot_high_supply
     - sf_cold_low_supply
     - fs_cold_low_supply
     - fs_hot_high_supply
     - ss_cold_low_passives
     - ss_hot_low_passives
     - ff_hot_high_passives
   * - function
     - max 3 %
     - 0.01667
     - 0.06542
     - 0.03967
     - 0.02733
     - 0.03558
     - 0.03308
     - 0.07883
     - 0.03583
     - 0.02933
     - 0.08542
     - 0.03708
     - 0.01833
     - 0.09667
   * - startup
     - max 20 us
     - 9.606
     - 9.526
     - 9.666
     - 9.705
     - 9.604
     - 9.782
     - 9.526
     - 9.864
     - 9.734
     - 9.526
     - 9.737
     - 9.686
     - 9.506
   * - phase_margin_10u
     - min 45 deg
     - 53.08
     - 56.44
     - 54.27
     - 52.04
     - 51.02
     - 52.79
     - 54.79
     - 52.79
     - 52.84
     - 55.06
     - 51.17
     - 54
     - 56.81
   * - phase_margin_1m
     - min 45 deg
     - 87.62
     - 88.8
     - 87.98
     - 86.81
     - 86.35
     - 87.6
     - 88.62
     - 88.08
     - 87.11
     - 88.35
     - 87.28
     - 88.65
     - 88.65
   * - phase_margin_10m
     - min 45 deg
     - 86.81
     - 88.13
     - 87.28
     - 85.73
     - 85.75
     - 86.29
     - 87.59
     - 86.51
     - 86.01
     - 87.39
     - 86.09
     - 87.96
     - 87.59
   * - recovery_rise
     - max 2 us
     - 1.011
     - 1.123
     - 1.053
     - 0.841
     - 0.807
     - 1.003
     - 1.081
     - 1.011
     - 0.967
     - 1.073
     - 0.935
     - 1.069
     - 1.101
   * - recovery_fall
     - max 2 us
     - 1.375
     - 1.787
     - 1.625
     - 1.901
     - 1.241
     - 1.769
     - 1.715
     - 2.257 MISS
     - 1.223
     - 1.701
     - 1.793
     - 1.575
     - 1.827
   * - undershoot
     - max 250 mV
     - 115.9
     - 170.5
     - 181
     - 124.2
     - 116.8
     - 124.3
     - 173.5
     - 137.7
     - 114.8
     - 166.2
     - 123.1
     - 174
     - 178.2
   * - overshoot
     - max 250 mV
     - 71.78
     - 98.42
     - 113.2
     - 87.52
     - 74.18
     - 84.45
     - 105
     - 117.6
     - 73.02
     - 97.65
     - 79.64
     - 106.1
     - 108.4
   * - psrr_1k
     - min 40 dB
     - 57.75
     - 54.52
     - 56.9
     - 59.68
     - 60.25
     - 58.44
     - 55.85
     - 58.02
     - 58.81
     - 56.05
     - 59.2
     - 56.21
     - 55.29
   * - psrr_1m
     - min 20 dB
     - 2.702 MISS
     - 1.151 MISS
     - 2.013 MISS
     - 3.728 MISS
     - 3.99 MISS
     - 3.007 MISS
     - 1.571 MISS
     - 2.817 MISS
     - 3.191 MISS
     - 1.644 MISS
     - 3.328 MISS
     - 1.662 MISS
     - 1.407 MISS
   * - output_noise
     - max 60 uVrms
     - 24.76
     - 35.11
     - 33.67
     - 23.93
     - 24.12
     - 24.43
     - 34.68
     - 24.73
     - 24.18
     - 34.45
     - 24.23
     - 34.46
     - 34.52
   * - rebound_rise
     - max 250 mV
     - 0.04847
     - 0.4615
     - 0.000457
     - 0.0003052
     - 0.2457
     - 0.0003277
     - 0.5471
     - 0
     - 0
     - 0.04533
     - 0
     - 0
     - 0.1842
   * - dip_fall
     - max 250 mV
     - 0.7494
     - 1.484
     - 6.335
     - 25.23
     - 10.68
     - 13.79
     - 3.647
     - 52.98
     - 5.679
     - 2.282
     - 19.55
     - 4.602
     - 2.034
   * - release_sink
     - min 0.05 mA
     - 0.2663
     - 0.1544
     - 0.1144
     - 0.1203
     - 0.2349
     - 0.132
     - 0.1409
     - 0.01822 MISS
     - 0.2372
     - 0.1649
     - 0.1439
     - 0.1395
     - 0.1277
   * - release_pullup
     - min 10 uA
     - 25.42
     - 16.78
     - 14.32
     - 14.96
     - 23.03
     - 15.76
     - 15.87
     - 7.215 MISS
     - 24
     - 17.57
     - 16.59
     - 16.02
     - 14.99
   * - release_rest
     - max 3 uA
     - 0.0018
     - 0.0012
     - 0.0013
     - 0.002
     - 0.002
     - 0.0019
     - 0.0013
     - 0.0018
     - 0.002
     - 0.0013
     - 0.0018
     - 0.0012
     - 0.0013
   * - recovery_fall_partial
     - max 2 us
     - 1.721
     - 1.691
     - 2.197 MISS
     - 1.945
     - 1.853
     - 1.895
     - 2.007 MISS
     - 2.197 MISS
     - 1.751
     - 1.969
     - 1.851
     - 2.125 MISS
     - 1.739

Misses of binding and project rows:

- recovery_fall at sf_cold_low_supply: 2.257
- release_sink at sf_cold_low_supply: 0.01822
- release_pullup at sf_cold_low_supply: 7.215
- recovery_fall_partial at ff_hot_low_supply: 2.197
- recovery_fall_partial at tt_hot_high_supply: 2.007
- recovery_fall_partial at sf_cold_low_supply: 2.197
- recovery_fall_partial at ss_hot_low_passives: 2.125
