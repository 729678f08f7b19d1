Crossings
=========

This file is written by ``scripts/crossings_table.py`` from ``make crossings``, which runs
``signoff sim crossings/nagel_crossings.toml BENCH --samples 0`` once, outside CI, for the
benches regulation, loop, step, release, startup, headroom, psrr, wake, glitch, uvlo, brownout, bias_loss, en_window, on the extracted regulator. Each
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
     - 0.00375
     - 0.009
     - 0.06675
     - 0.0205
     - 0.001417
     - 0.02133
     - 0.007667
     - 0.02325
     - 0.02
     - 0.1647
     - 0.02658
     - 0.02542
     - 0.04633
   * - startup
     - max 20 us
     - 11.08
     - 9.763
     - 9.808
     - 11.01
     - 10.37
     - 11.28
     - 9.718
     - 11.45
     - 11.14
     - 9.763
     - 11.2
     - 9.776
     - 9.983
   * - phase_margin_10u
     - min 45 deg
     - 57.33
     - 60.46
     - 58.56
     - 56.51
     - 55.5
     - 57.15
     - 58.91
     - 57.09
     - 57.23
     - 59.14
     - 55.39
     - 58.04
     - 61.05
   * - phase_margin_1m
     - min 45 deg
     - 89.46
     - 90.2
     - 89.4
     - 88.25
     - 87.98
     - 89.21
     - 90.06
     - 89.1
     - 89.32
     - 90.12
     - 89.01
     - 89.65
     - 90.27
   * - phase_margin_10m
     - min 45 deg
     - 86.54
     - 88.06
     - 86.99
     - 84.73
     - 84.89
     - 85.71
     - 87.59
     - 85.51
     - 85.91
     - 87.72
     - 85.65
     - 87.66
     - 87.49
   * - recovery_rise
     - max 2 us
     - 1.012
     - 1.117
     - 1.048
     - 0.8125
     - 0.7856
     - 0.981
     - 1.083
     - 0.9663
     - 1
     - 1.087
     - 0.9574
     - 1.073
     - 1.087
   * - recovery_fall
     - max 2 us
     - 1.403
     - 1.603
     - 1.538
     - 1.347
     - 1.333
     - 1.383
     - 1.562
     - 1.393
     - 1.377
     - 1.583
     - 1.357
     - 1.518
     - 1.627
   * - undershoot
     - max 250 mV
     - 132.9
     - 173.5
     - 171.2
     - 128.1
     - 125.3
     - 133.5
     - 170.6
     - 135
     - 131.9
     - 168.4
     - 137
     - 177.3
     - 168.6
   * - overshoot
     - max 250 mV
     - 48.12
     - 71.54
     - 69.49
     - 48.94
     - 45.28
     - 49.49
     - 69.33
     - 57.3
     - 48.05
     - 70.09
     - 52.26
     - 71.74
     - 69.19
   * - psrr_1k
     - min 40 dB
     - 55.88
     - 52.75
     - 54.78
     - 58.05
     - 58.69
     - 56.62
     - 53.96
     - 56.67
     - 56.55
     - 53.88
     - 57.13
     - 54.27
     - 53.36
   * - psrr_1m
     - min 20 dB
     - 1.79 MISS
     - 0.6745 MISS
     - 1.242 MISS
     - 2.766 MISS
     - 2.949 MISS
     - 2.093 MISS
     - 0.9369 MISS
     - 2.121 MISS
     - 2.061 MISS
     - 0.9718 MISS
     - 2.312 MISS
     - 1.049 MISS
     - 0.8158 MISS
   * - rebound_rise
     - max 250 mV
     - 0.0002353
     - 9.395e-05
     - 0.09691
     - 0
     - 0.0003648
     - 0
     - 0.0001635
     - 0
     - 0.0001011
     - 0.544
     - 0.0003177
     - 0.0003535
     - 0
   * - dip_fall
     - max 250 mV
     - 4.132
     - 4.1
     - 7.894
     - 6.469
     - 6.174
     - 5.47
     - 5.723
     - 5.41
     - 5.404
     - 6.192
     - 7.169
     - 8.353
     - 3.505
   * - release_sink
     - min 0.05 mA
     - 0.4666
     - 0.3386
     - 0.3284
     - 0.3935
     - 0.4947
     - 0.3761
     - 0.35
     - 0.1982
     - 0.4203
     - 0.3479
     - 0.3587
     - 0.3078
     - 0.3619
   * - release_pullup
     - min 10 uA
     - 31.19
     - 23.85
     - 23.64
     - 27.67
     - 32.14
     - 26.88
     - 24.28
     - 17.12
     - 29.51
     - 24.37
     - 26.06
     - 22.75
     - 24.72
   * - release_rest
     - max 3 uA
     - 0.0016
     - 0.001
     - 0.0013
     - 0.0021
     - 0.0021
     - 0.0018
     - 0.0012
     - 0.0018
     - 0.0018
     - 0.0012
     - 0.0016
     - 0.001
     - 0.0014
   * - recovery_fall_partial
     - max 2 us
     - 1.397
     - 1.532
     - 1.482
     - 1.397
     - 1.367
     - 1.397
     - 1.498
     - 1.417
     - 1.393
     - 1.518
     - 1.417
     - 1.468
     - 1.562
   * - startup_peak
     - max 1.32 V
     - 1.208
     - 1.211
     - 1.205
     - 1.204
     - 1.209
     - 1.204
     - 1.21
     - 1.204
     - 1.204
     - 1.208
     - 1.204
     - 1.206
     - 1.21
   * - restart_peak
     - max 1.32 V
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.199
     - 1.2
     - 1.2
     - 1.2
   * - headroom_1m
     - min 50 mV
     - 95.51
     - 145
     - 150.8
     - 97.62
     - 97.84
     - 96.53
     - 146
     - 90.27
     - 102.7
     - 149.2
     - 94.28
     - 146.8
     - 148.5
   * - headroom_10m
     - min 50 mV
     - 68.16
     - 104.2
     - 102.6
     - 66.92
     - 68.86
     - 67.68
     - 105.7
     - 61.81
     - 73.52
     - 111.5
     - 65.79
     - 103.5
     - 105.4
   * - wake_up
     - max 10 us
     - 5.454
     - 5.356
     - 4.041
     - 3.904
     - 4.576
     - 4.481
     - 4.716
     - 4.296
     - 4.631
     - 4.853
     - 3.794
     - 3.91
     - 5.344
   * - wake_peak
     - max 1.32 V
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.199
     - 1.2
     - 1.2
     - 1.2
   * - off_current
     - max 10 uA
     - 0.003561
     - 0.1237
     - 1.849
     - 0.00241
     - 0.005469
     - 0.002349
     - 0.4634
     - 0.001681
     - 0.002721
     - 2.029
     - 0.002355
     - 0.09967
     - 3.336
   * - off_vout
     - max 50 mV
     - 0.0007486
     - 0.1064
     - 2.722
     - 0.0003065
     - 0.001904
     - 0.0002854
     - 0.5104
     - 0.0002499
     - 0.0002682
     - 2.188
     - 0.0002429
     - 0.1046
     - 3.946
   * - en_glitch
     - max 1.32 V
     - 1.2
     - 1.2
     - 1.201
     - 1.206
     - 1.206
     - 1.2
     - 1.2
     - 1.2
     - 1.202
     - 1.199
     - 1.2
     - 1.2
     - 1.2
   * - en_glitch_return
     - max 12 us
     - 5.416
     - 5.344
     - 4.041
     - 3.873
     - 4.542
     - 4.458
     - 4.711
     - 4.292
     - 4.607
     - 4.835
     - 3.759
     - 3.905
     - 5.334
   * - uvlo_rising
     - max 1.49 V
     - 1.407
     - 1.411
     - 1.414
     - 1.409
     - 1.409
     - 1.408
     - 1.412
     - 1.407
     - 1.409
     - 1.413
     - 1.408
     - 1.411
     - 1.413
   * - uvlo_falling
     - min 1.1 V
     - 1.308
     - 1.312
     - 1.317
     - 1.313
     - 1.313
     - 1.31
     - 1.314
     - 1.309
     - 1.312
     - 1.316
     - 1.309
     - 1.313
     - 1.315
   * - en_window_off
     - max 50 mV
     - 13.81
     - 25.15
     - 19.51
     - 11.93
     - 11.93
     - 12.82
     - 23.12
     - 12.08
     - 13.67
     - 22.81
     - 13.81
     - 25.15
     - 19.51
   * - en_window_release
     - min 1.188 max 1.212 V
     - 1.2
     - 1.2
     - 1.199
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.199
     - 1.2
     - 1.2
     - 1.2
   * - brownout
     - max 1.32 V
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.199
     - 1.2
     - 1.2
     - 1.2
   * - bias_loss
     - max 50 mV
     - 0.0009024
     - 0.1065
     - 2.72
     - 0.0004305
     - 0.002029
     - 0.000394
     - 0.51
     - 0.0003684
     - 0.0004411
     - 2.185
     - 0.0003973
     - 0.1048
     - 3.943
   * - bias_return
     - max 1.32 V
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.2
     - 1.199
     - 1.2
     - 1.2
     - 1.2

Misses of binding and project rows:

- none
