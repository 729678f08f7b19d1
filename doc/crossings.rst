Crossings
=========

This file is written by ``scripts/crossings_table.py`` from ``make crossings``, which runs
``signoff sim crossings/nagel_crossings.toml BENCH --samples 0`` once, outside CI, for the
benches regulation, loop, step, release, startup, headroom, psrr, on the extracted core and pass array. Each
crossing below is a corner of the specification's ranges that CI does not run. A figure
marked MISS is outside its row's limit, and a row that sweeps a parameter shows its worst
value. The mismatch runs, the accuracy, offset, quiescent-current, noise and pass-drive
benches are not run at the crossings.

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
     - 0.03317
     - 0.04433
     - 0.01792
     - 0.03225
     - 0.04067
     - 0.027
     - 0.04425
     - 0.02608
     - 0.02783
     - 0.1254
     - 0.03075
     - 0.04075
     - 0.05033
   * - startup
     - max 20 us
     - 9.909
     - 9.566
     - 9.686
     - 10.04
     - 9.66
     - 10.34
     - 9.566
     - 10.36
     - 10.52
     - 9.566
     - 10.09
     - 9.666
     - 9.626
   * - phase_margin_10u
     - min 45 deg
     - 57.24
     - 60.35
     - 58.48
     - 56.44
     - 55.43
     - 57.07
     - 58.81
     - 57.02
     - 57.14
     - 59.04
     - 55.33
     - 57.96
     - 60.95
   * - phase_margin_1m
     - min 45 deg
     - 89.4
     - 90.24
     - 89.38
     - 88.2
     - 87.92
     - 89.15
     - 90.03
     - 89.04
     - 89.27
     - 90.09
     - 88.98
     - 89.64
     - 90.23
   * - phase_margin_10m
     - min 45 deg
     - 86.38
     - 87.93
     - 86.84
     - 84.54
     - 84.69
     - 85.53
     - 87.45
     - 85.32
     - 85.75
     - 87.58
     - 85.47
     - 87.53
     - 87.35
   * - recovery_rise
     - max 2 us
     - 1.018
     - 1.123
     - 1.052
     - 0.8374
     - 0.8117
     - 1.004
     - 1.087
     - 1
     - 1.004
     - 1.087
     - 0.9825
     - 1.077
     - 1.093
   * - recovery_fall
     - max 2 us
     - 1.387
     - 1.587
     - 1.518
     - 1.347
     - 1.333
     - 1.373
     - 1.548
     - 1.383
     - 1.367
     - 1.562
     - 1.357
     - 1.498
     - 1.613
   * - undershoot
     - max 250 mV
     - 134.6
     - 175.7
     - 173.9
     - 130.2
     - 126.7
     - 134.9
     - 173.3
     - 136.3
     - 133.8
     - 171.4
     - 138.1
     - 179.5
     - 171.4
   * - overshoot
     - max 250 mV
     - 50.64
     - 72.56
     - 69.81
     - 51.04
     - 49.14
     - 53.99
     - 70.65
     - 54.93
     - 53.04
     - 71.37
     - 54.88
     - 71.84
     - 70.31
   * - psrr_1k
     - min 40 dB
     - 55.89
     - 52.77
     - 54.96
     - 58.27
     - 58.72
     - 56.77
     - 53.96
     - 56.8
     - 56.71
     - 53.9
     - 57.4
     - 54.46
     - 53.35
   * - psrr_1m
     - min 20 dB
     - 1.776 MISS
     - 0.6522 MISS
     - 1.22 MISS
     - 2.754 MISS
     - 2.938 MISS
     - 2.079 MISS
     - 0.915 MISS
     - 2.107 MISS
     - 2.047 MISS
     - 0.9502 MISS
     - 2.296 MISS
     - 1.024 MISS
     - 0.7951 MISS
   * - rebound_rise
     - max 250 mV
     - 0
     - 0
     - 0.0991
     - 2.371e-05
     - 5.446e-05
     - 0
     - 0
     - 0
     - 0
     - 0.5442
     - 0
     - 0.0002362
     - 0
   * - dip_fall
     - max 250 mV
     - 4.802
     - 4.586
     - 8.953
     - 5.997
     - 6.58
     - 6.474
     - 6.364
     - 6.105
     - 6.448
     - 6.831
     - 6.81
     - 9.527
     - 4.069
   * - release_sink
     - min 0.05 mA
     - 0.472
     - 0.348
     - 0.3372
     - 0.4309
     - 0.5007
     - 0.4182
     - 0.3592
     - 0.3453
     - 0.4248
     - 0.3568
     - 0.4055
     - 0.3163
     - 0.3712
   * - release_pullup
     - min 10 uA
     - 31.04
     - 24.14
     - 24.07
     - 29.58
     - 32.07
     - 29.06
     - 24.59
     - 24.9
     - 29.66
     - 24.69
     - 28.51
     - 23.14
     - 25.07
   * - release_rest
     - max 3 uA
     - 0.0016
     - 0.001
     - 0.0013
     - 0.0021
     - 0.0022
     - 0.0017
     - 0.0012
     - 0.0018
     - 0.0018
     - 0.0011
     - 0.0016
     - 0.0011
     - 0.0013
   * - recovery_fall_partial
     - max 2 us
     - 1.837
     - 1.518
     - 1.468
     - 1.302
     - 1.302
     - 1.853
     - 1.492
     - 1.837
     - 1.853
     - 1.508
     - 1.333
     - 1.448
     - 1.532
   * - startup_peak
     - max 1.32 V
     - 1.211
     - 1.245
     - 1.237
     - 1.214
     - 1.213
     - 1.21
     - 1.243
     - 1.206
     - 1.224
     - 1.243
     - 1.21
     - 1.239
     - 1.243
   * - restart_peak
     - max 1.32 V
     - 1.343 MISS
     - 1.201
     - 1.2
     - 1.219
     - 1.274
     - 1.253
     - 1.201
     - 1.261
     - 1.207
     - 1.199
     - 1.295
     - 1.206
     - 1.201
   * - headroom_1m
     - min 50 mV
     - 95.49
     - 145
     - 150.8
     - 97.62
     - 97.82
     - 96.53
     - 146
     - 90.28
     - 102.7
     - 149.3
     - 94.28
     - 146.8
     - 148.5
   * - headroom_10m
     - min 50 mV
     - 68.14
     - 104.2
     - 101
     - 67.78
     - 68.83
     - 67.69
     - 105.7
     - 61.8
     - 73.55
     - 111.5
     - 66.14
     - 103.5
     - 105.3

Misses of binding and project rows:

- restart_peak at ss_cold_high_supply: 1.343
