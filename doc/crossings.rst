Crossings
=========

This file is written by ``scripts/crossings_table.py`` from ``make crossings``, which runs
``signoff sim crossings/nagel_crossings.toml BENCH --samples 0`` once, outside CI, for the
benches regulation, loop, step, release, startup, headroom, psrr, on the extracted regulator. Each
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
     - 0.009917
     - 0.02308
     - 0.04533
     - 0.008083
     - 0.01067
     - 0.0095
     - 0.02042
     - 0.01192
     - 0.007667
     - 0.1492
     - 0.01125
     - 0.01242
     - 0.034
   * - startup
     - max 20 us
     - 9.905
     - 9.566
     - 9.686
     - 10.04
     - 9.665
     - 10.34
     - 9.566
     - 10.36
     - 10.56
     - 9.566
     - 10.09
     - 9.686
     - 9.626
   * - phase_margin_10u
     - min 45 deg
     - 57.26
     - 60.38
     - 58.51
     - 56.47
     - 55.46
     - 57.1
     - 58.84
     - 57.05
     - 57.17
     - 59.07
     - 55.36
     - 57.98
     - 60.97
   * - phase_margin_1m
     - min 45 deg
     - 89.41
     - 90.27
     - 89.39
     - 88.21
     - 87.93
     - 89.16
     - 90.04
     - 89.05
     - 89.28
     - 90.1
     - 88.99
     - 89.65
     - 90.24
   * - phase_margin_10m
     - min 45 deg
     - 86.39
     - 87.95
     - 86.85
     - 84.56
     - 84.71
     - 85.55
     - 87.47
     - 85.34
     - 85.76
     - 87.6
     - 85.49
     - 87.55
     - 87.37
   * - recovery_rise
     - max 2 us
     - 1.012
     - 1.123
     - 1.048
     - 0.8172
     - 0.7914
     - 0.991
     - 1.083
     - 0.9775
     - 1.002
     - 1.087
     - 0.9625
     - 1.073
     - 1.087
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
     - 134.1
     - 175.2
     - 173.4
     - 129.7
     - 126.2
     - 134.4
     - 172.8
     - 135.8
     - 133.3
     - 170.8
     - 137.7
     - 178.9
     - 170.9
   * - overshoot
     - max 250 mV
     - 51.22
     - 72.45
     - 69.6
     - 52
     - 50.01
     - 53.82
     - 70.45
     - 54.19
     - 53.11
     - 71.16
     - 54.1
     - 71.52
     - 70.17
   * - psrr_1k
     - min 40 dB
     - 55.91
     - 52.78
     - 54.98
     - 58.28
     - 58.73
     - 56.78
     - 53.97
     - 56.82
     - 56.72
     - 53.92
     - 57.42
     - 54.48
     - 53.36
   * - psrr_1m
     - min 20 dB
     - 1.792 MISS
     - 0.6673 MISS
     - 1.238 MISS
     - 2.772 MISS
     - 2.956 MISS
     - 2.096 MISS
     - 0.9317 MISS
     - 2.124 MISS
     - 2.064 MISS
     - 0.967 MISS
     - 2.315 MISS
     - 1.043 MISS
     - 0.81 MISS
   * - rebound_rise
     - max 250 mV
     - 0.0004885
     - 7.628e-05
     - 0.09949
     - 0.0004771
     - 0.0004741
     - 3.35e-05
     - 0.0003501
     - 2.19e-05
     - 3.502e-05
     - 0.5441
     - 0
     - 7.04e-05
     - 0.0002903
   * - dip_fall
     - max 250 mV
     - 4.771
     - 4.572
     - 8.927
     - 5.881
     - 6.307
     - 6.428
     - 6.35
     - 6
     - 6.446
     - 6.818
     - 6.612
     - 9.492
     - 4.055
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
     - 1.847
     - 1.492
     - 1.833
     - 1.847
     - 1.508
     - 1.337
     - 1.448
     - 1.532
   * - startup_peak
     - max 1.32 V
     - 1.21
     - 1.245
     - 1.237
     - 1.213
     - 1.213
     - 1.21
     - 1.243
     - 1.206
     - 1.223
     - 1.243
     - 1.209
     - 1.239
     - 1.243
   * - restart_peak
     - max 1.32 V
     - 1.343 MISS
     - 1.2
     - 1.2
     - 1.218
     - 1.273
     - 1.252
     - 1.2
     - 1.26
     - 1.206
     - 1.199
     - 1.293
     - 1.205
     - 1.2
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
     - 149.2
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
     - 105.6
     - 61.8
     - 73.54
     - 111.5
     - 66.14
     - 103.5
     - 105.3

Misses of binding and project rows:

- restart_peak at ss_cold_high_supply: 1.343
