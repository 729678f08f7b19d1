Crossings
=========

This file is written by ``scripts/crossings_table.py`` from ``make crossings``, which runs
``signoff sim crossings/nagel_crossings.toml BENCH --samples 0`` once, outside CI, for the
benches regulation, loop, step, release, startup, headroom, psrr, wake, glitch, uvlo, brownout, bias_loss, en_window, trim_steps, trimmed_error, on the extracted regulator. Each
crossing below is a corner of the specification's ranges that CI does not run. A figure
marked MISS is outside its row's limit, and a row that sweeps a parameter shows its worst
value. The mismatch runs, the accuracy, offset, quiescent-current, noise and pass-drive
benches are not run at the crossings. Benches trim_steps and trimmed_error run there without
mismatch, but rows trimmed_error (40 samples) and trim_step_min and trim_step_max (typical and
slow_cold only) take no figure from them, so of their rows only trim_low and trim_high appear below.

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
     - 0.003167
     - 0.01008
     - 0.06575
     - 0.02008
     - 0.002333
     - 0.02058
     - 0.007917
     - 0.02317
     - 0.01883
     - 0.1648
     - 0.02533
     - 0.02317
     - 0.04725
   * - startup
     - max 20 us
     - 11.54
     - 9.797
     - 9.858
     - 11.16
     - 10.61
     - 11.62
     - 9.768
     - 12.22
     - 11.34
     - 9.806
     - 11.4
     - 9.875
     - 10.07
   * - phase_margin_10u
     - min 45 deg
     - 57.49
     - 60.41
     - 57.61
     - 55.88
     - 55.1
     - 56.86
     - 58.49
     - 56.46
     - 57.06
     - 58.73
     - 54.31
     - 56.96
     - 61.06
   * - phase_margin_1m
     - min 45 deg
     - 87.19
     - 88.02
     - 86.68
     - 85.77
     - 85.46
     - 86.82
     - 87.33
     - 86.63
     - 86.94
     - 87.42
     - 86.31
     - 87.02
     - 87.79
   * - phase_margin_10m
     - min 45 deg
     - 86.42
     - 87.19
     - 85.86
     - 84.5
     - 84.81
     - 85.44
     - 86.63
     - 85.23
     - 85.56
     - 86.7
     - 84.98
     - 86.22
     - 86.85
   * - recovery_rise
     - max 2 us
     - 1.002
     - 1.097
     - 1.038
     - 0.7658
     - 0.7375
     - 0.9165
     - 1.067
     - 0.8875
     - 0.9407
     - 1.073
     - 0.9023
     - 1.062
     - 1.067
   * - recovery_fall
     - max 2 us
     - 1.393
     - 1.587
     - 1.528
     - 1.343
     - 1.327
     - 1.377
     - 1.548
     - 1.383
     - 1.373
     - 1.567
     - 1.347
     - 1.502
     - 1.617
   * - undershoot
     - max 250 mV
     - 135
     - 176.7
     - 176
     - 132
     - 127.5
     - 135.5
     - 175.2
     - 136.3
     - 134.7
     - 173.4
     - 138.8
     - 181.1
     - 173
   * - overshoot
     - max 250 mV
     - 49.04
     - 72.98
     - 70.74
     - 49.83
     - 46.67
     - 50.77
     - 70.81
     - 57.76
     - 49.55
     - 71.64
     - 52.74
     - 72.62
     - 70.96
   * - psrr_1k
     - min 40 dB
     - 56.74
     - 53.24
     - 55.13
     - 58.55
     - 59.49
     - 57.13
     - 54.41
     - 57.27
     - 57
     - 54.27
     - 57.65
     - 54.61
     - 53.8
   * - psrr_1m
     - min 20 dB
     - 1.435 MISS
     - 0.4316 MISS
     - 0.9135 MISS
     - 2.364 MISS
     - 2.507 MISS
     - 1.723 MISS
     - 0.6394 MISS
     - 1.79 MISS
     - 1.678 MISS
     - 0.6756 MISS
     - 1.986 MISS
     - 0.7523 MISS
     - 0.5576 MISS
   * - rebound_rise
     - max 250 mV
     - 0.0001521
     - 0.0002677
     - 0.09554
     - 0
     - 0.0004998
     - 0
     - 0
     - 0.0003801
     - 0
     - 0.524
     - 0.000327
     - 0
     - 0.0001994
   * - dip_fall
     - max 250 mV
     - 5.878
     - 6.008
     - 9.508
     - 8.052
     - 7.925
     - 7.093
     - 7.555
     - 7.087
     - 7.089
     - 8.027
     - 8.542
     - 9.789
     - 5.316
   * - release_sink
     - min 0.05 mA
     - 0.4666
     - 0.3385
     - 0.3283
     - 0.3935
     - 0.4946
     - 0.3761
     - 0.3499
     - 0.1982
     - 0.4202
     - 0.3478
     - 0.3587
     - 0.3077
     - 0.3619
   * - release_pullup
     - min 10 uA
     - 31.19
     - 23.84
     - 23.63
     - 27.67
     - 32.14
     - 26.88
     - 24.27
     - 17.12
     - 29.51
     - 24.37
     - 26.06
     - 22.74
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
     - 1.738
     - 1.522
     - 1.472
     - 1.403
     - 1.373
     - 1.752
     - 1.492
     - 1.417
     - 1.758
     - 1.508
     - 1.423
     - 1.458
     - 1.552
   * - startup_peak
     - max 1.32 V
     - 1.207
     - 1.21
     - 1.205
     - 1.203
     - 1.206
     - 1.202
     - 1.209
     - 1.201
     - 1.202
     - 1.207
     - 1.203
     - 1.205
     - 1.21
   * - restart_peak
     - max 1.32 V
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
   * - headroom_1m
     - min 50 mV
     - 94.4
     - 146.1
     - 150
     - 95.81
     - 96.09
     - 95.17
     - 147.2
     - 88.76
     - 101.5
     - 149.6
     - 93.13
     - 146.2
     - 149.8
   * - headroom_10m
     - min 50 mV
     - 63.74
     - 101.1
     - 93.48
     - 62.34
     - 63.61
     - 62.7
     - 102.4
     - 56.45
     - 68.92
     - 108.6
     - 61.48
     - 100.4
     - 97.72
   * - wake_up
     - max 10 us
     - 6.181
     - 5.976
     - 4.232
     - 4.456
     - 4.908
     - 4.966
     - 5.067
     - 5.093
     - 4.996
     - 5.105
     - 4.553
     - 4.247
     - 5.845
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
     - 0.003617
     - 0.1238
     - 1.849
     - 0.002433
     - 0.005533
     - 0.002373
     - 0.4632
     - 0.001696
     - 0.002746
     - 2.029
     - 0.00238
     - 0.09973
     - 3.336
   * - off_vout
     - max 50 mV
     - 0.0007465
     - 0.1064
     - 2.722
     - 0.0002974
     - 0.001901
     - 0.0002932
     - 0.5102
     - 0.0002457
     - 0.0002504
     - 2.188
     - 0.0002674
     - 0.1048
     - 3.946
   * - en_glitch
     - max 1.32 V
     - 1.215
     - 1.2
     - 1.2
     - 1.2
     - 1.206
     - 1.2
     - 1.2
     - 1.208
     - 1.2
     - 1.199
     - 1.21
     - 1.2
     - 1.2
   * - en_glitch_return
     - max 12 us
     - 5.068
     - 5.617
     - 4.214
     - 3.882
     - 4.292
     - 4.574
     - 4.781
     - 4.302
     - 4.831
     - 5.085
     - 3.808
     - 4.234
     - 5.797
   * - uvlo_rising
     - max 1.49 V
     - 1.406
     - 1.411
     - 1.414
     - 1.41
     - 1.41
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
     - 1.316
     - 1.313
     - 1.313
     - 1.31
     - 1.314
     - 1.309
     - 1.312
     - 1.315
     - 1.309
     - 1.313
     - 1.315
   * - en_window_off
     - max 50 mV
     - 13.82
     - 25.15
     - 19.51
     - 11.93
     - 11.93
     - 12.84
     - 23.12
     - 12.1
     - 13.67
     - 22.81
     - 13.82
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
     - 0.0009159
     - 0.1064
     - 2.72
     - 0.0004329
     - 0.002059
     - 0.0004017
     - 0.5099
     - 0.0003705
     - 0.0004479
     - 2.185
     - 0.0003998
     - 0.1047
     - 3.943
   * - bias_return
     - max 1.32 V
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
   * - trim_low
     - min 3 %
     - 3.297
     - 3.232
     - 3.19
     - 3.257
     - 3.257
     - 3.271
     - 3.206
     - 3.272
     - 3.271
     - 3.207
     - 3.326
     - 3.258
     - 3.165
   * - trim_high
     - min 2.9 %
     - 3.298
     - 3.232
     - 3.188
     - 3.259
     - 3.259
     - 3.275
     - 3.205
     - 3.275
     - 3.275
     - 3.206
     - 3.333
     - 3.26
     - 3.161
   * - phase_margin_trim_10u
     - min 45 deg
     - 57.24
     - 60.17
     - 57.04
     - 55.37
     - 54.65
     - 56.47
     - 58.14
     - 56.1
     - 56.65
     - 58.37
     - 53.81
     - 56.42
     - 60.81
   * - phase_margin_trim_1m
     - min 45 deg
     - 86.7
     - 87.35
     - 85.9
     - 85.2
     - 84.85
     - 86.28
     - 86.6
     - 86.17
     - 86.36
     - 86.68
     - 85.67
     - 86.18
     - 87.2
   * - phase_margin_trim_10m
     - min 45 deg
     - 86.25
     - 86.97
     - 85.58
     - 84.35
     - 84.64
     - 85.28
     - 86.4
     - 85.09
     - 85.39
     - 86.45
     - 84.76
     - 85.86
     - 86.69
   * - release_sink_trim
     - min 0.05 mA
     - 0.465
     - 0.3362
     - 0.3234
     - 0.3922
     - 0.4932
     - 0.3755
     - 0.3459
     - 0.1976
     - 0.4199
     - 0.3438
     - 0.357
     - 0.3071
     - 0.3549
   * - release_pullup_trim
     - min 10 uA
     - 31.01
     - 23.77
     - 23.42
     - 27.65
     - 32.11
     - 26.83
     - 24.11
     - 17.1
     - 29.43
     - 24.21
     - 25.88
     - 22.71
     - 24.4
   * - release_rest_trim
     - max 3 uA
     - 0.0017
     - 0.0011
     - 0.0013
     - 0.0022
     - 0.0022
     - 0.0019
     - 0.0012
     - 0.0018
     - 0.0018
     - 0.0012
     - 0.0017
     - 0.001
     - 0.0014

Misses of binding and project rows:

- none
