Crossings
=========

This file is written by ``scripts/crossings_table.py`` from ``make crossings``, which runs
``signoff run crossings/nagel_crossings.toml`` once, outside CI, on the schematic. Each
crossing below is a corner of the specification's ranges that CI does not run. A figure
marked MISS is outside its row's limit. Rows that hold only at named corners (the mismatch
run, the quiescent current and the pass drive) are not run at the crossings.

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
     - 0.06517
     - 0.03158
     - 0.02733
     - 0.03558
     - 0.03308
     - 0.0785
     - 0.03583
     - 0.02933
     - 0.08508
     - 0.03708
     - 0.01658
     - 0.09625
   * - startup
     - max 20 us
     - 9.626
     - 9.566
     - 9.686
     - 9.722
     - 9.601
     - 9.781
     - 9.546
     - 9.926
     - 9.727
     - 9.566
     - 9.718
     - 9.686
     - 9.566
   * - phase_margin_10u
     - min 45 deg
     - 56.43
     - 59.11
     - 56.88
     - 55.08
     - 54.08
     - 55.94
     - 57.39
     - 55.85
     - 56.1
     - 57.57
     - 54.29
     - 56.66
     - 59.37
   * - phase_margin_1m
     - min 45 deg
     - 87.94
     - 88.74
     - 88.4
     - 87.27
     - 86.8
     - 87.98
     - 88.81
     - 88.46
     - 87.5
     - 88.65
     - 87.76
     - 88.59
     - 88.92
   * - phase_margin_10m
     - min 45 deg
     - 87.2
     - 88.41
     - 87.68
     - 86.23
     - 86.25
     - 86.72
     - 87.91
     - 86.92
     - 86.47
     - 87.72
     - 86.59
     - 88.36
     - 87.87
   * - recovery_rise
     - max 2 us
     - 1.003
     - 1.095
     - 1.047
     - 0.841
     - 0.787
     - 1.001
     - 1.069
     - 1.015
     - 0.853
     - 1.051
     - 0.895
     - 1.061
     - 1.085
   * - recovery_fall
     - max 2 us
     - 1.403
     - 1.507
     - 1.911
     - 1.651
     - 1.203
     - 1.309
     - 1.461
     - 2.075 MISS
     - 1.959
     - 1.713
     - 1.455
     - 1.563
     - 1.455
   * - undershoot
     - max 250 mV
     - 92.92
     - 129.6
     - 144.7
     - 104
     - 94.33
     - 103.2
     - 132.3
     - 126
     - 91.99
     - 119
     - 100
     - 134.4
     - 136.9
   * - overshoot
     - max 250 mV
     - 61.7
     - 73.57
     - 84.65
     - 85.85
     - 74.85
     - 70.99
     - 81.05
     - 103.3
     - 63.6
     - 69.98
     - 67.28
     - 87.22
     - 83.58
   * - psrr_1k
     - min 40 dB
     - 57.77
     - 54.53
     - 56.92
     - 59.69
     - 60.26
     - 58.45
     - 55.87
     - 58.03
     - 58.83
     - 56.08
     - 59.21
     - 56.23
     - 55.3
   * - psrr_1m
     - min 20 dB
     - 2.804 MISS
     - 1.223 MISS
     - 2.111 MISS
     - 3.846 MISS
     - 4.109 MISS
     - 3.117 MISS
     - 1.656 MISS
     - 2.92 MISS
     - 3.309 MISS
     - 1.733 MISS
     - 3.446 MISS
     - 1.754 MISS
     - 1.483 MISS
   * - output_noise
     - max 60 uVrms
     - 24.75
     - 35.08
     - 33.64
     - 23.91
     - 24.11
     - 24.42
     - 34.65
     - 24.71
     - 24.16
     - 34.42
     - 24.22
     - 34.44
     - 34.49
   * - rebound_rise
     - max 250 mV
     - 36.22
     - 22.08
     - 6.058e-05
     - 0.0001147
     - 0.2478
     - 0.0001182
     - 7.09
     - 0.0001969
     - 52.42
     - 84.09
     - 24.6
     - 15.89
     - 0.3806
   * - dip_fall
     - max 250 mV
     - 11.52
     - 9.873
     - 13.04
     - 14.67
     - 7.3
     - 0.5648
     - 4.322
     - 60.15
     - 24.55
     - 2.745
     - 0.133
     - 1.58
     - 6.223
   * - release_sink
     - min 0.05 mA
     - 0.7362
     - 0.3543
     - 0.1764
     - 0.1969
     - 0.3152
     - 0.2838
     - 0.2561
     - 0.00805 MISS
     - 1.103
     - 0.636
     - 0.5357
     - 0.3282
     - 0.1942
   * - release_pullup
     - min 10 uA
     - 31.39
     - 26.19
     - 22.1
     - 19.51
     - 27.24
     - 20.82
     - 24.63
     - 10.32
     - 25.47
     - 24.22
     - 22.23
     - 24.96
     - 23.16
   * - release_rest
     - max 3 uA
     - 0.0024
     - 0.0014
     - 0.0016
     - 0.0025
     - 0.0026
     - 0.0024
     - 0.0016
     - 0.0023
     - 0.0025
     - 0.0016
     - 0.0023
     - 0.0015
     - 0.0017

Misses of binding and project rows:

- recovery_fall at sf_cold_low_supply: 2.075
- release_sink at sf_cold_low_supply: 0.00805
