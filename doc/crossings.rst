Crossings
=========

The sign-off corners pair slow transistors with the cold end, the low supply
and worst-case passives (slow_cold), and fast transistors with the hot end,
the high supply and best-case passives (fast_hot). The specification's
ranges also allow the crossings below, at which each block's shortest bench
is run once, outside CI, on the schematic netlists: ``startup``,
``ota1_ac``, ``ota1_noise``, ``ota1_stb``, ``ota2_stb``, ``integ1_step`` and
``dc`` at an input of 0.25 of full scale. slow_cold itself stands for the
slow, cold, low-supply crossing. The others are corners of
``scripts/crossings.toml``, which includes ``signoff/rinzo.toml`` and adds
them. Because that configuration lies outside ``signoff/``, ``make signoff``
never runs it, and the locked limits file is unchanged (``signoff lock``
passes).

The tables below were written by ``make crossings JOBS=1`` at commit
c64aa1f, one simulation at a time, and are copied here unchanged. Each
figure is as the bench prints it. The run holds the present OTA1, CMFB and
bias cell, which are being redesigned; it will be repeated on the
redesigned cells.

Results
-------

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - figures
   * - startup
     - slow_cold
     - start_ns = 187.22
   * - startup
     - fast_hot_low
     - start_ns = 85.074
   * - startup
     - slow_hot
     - start_ns = 169.42
   * - startup
     - fast_cold
     - start_ns = 139
   * - startup
     - slow_fast_passives
     - start_ns = 173.37
   * - startup
     - fast_slow_passives
     - start_ns = 151.47
   * - ota1_ac
     - slow_cold
     - gain_db = 67.926
   * - ota1_ac
     - fast_hot_low
     - gain_db = 59.979
   * - ota1_ac
     - slow_hot
     - gain_db = 63.857
   * - ota1_ac
     - fast_cold
     - gain_db = 65.748
   * - ota1_ac
     - slow_fast_passives
     - gain_db = 67.93
   * - ota1_ac
     - fast_slow_passives
     - gain_db = 61.451
   * - ota1_noise
     - slow_cold
     - ugf_hz = 5.3047e+07, white_nv = 17.352, corner_khz = 311.18, ugf_mhz = 53.047, thermal_uv = 19.799, flicker_uv = 24.295, noise_uv = 31.341
   * - ota1_noise
     - fast_hot_low
     - ugf_hz = 7.5792e+07, white_nv = 19.32, corner_khz = 350.05, ugf_mhz = 75.792, thermal_uv = 26.351, flicker_uv = 28.716, noise_uv = 38.974
   * - ota1_noise
     - slow_hot
     - ugf_hz = 5.0402e+07, white_nv = 21.639, corner_khz = 314.31, ugf_mhz = 50.402, thermal_uv = 24.068, flicker_uv = 30.443, noise_uv = 38.808
   * - ota1_noise
     - fast_cold
     - ugf_hz = 9.5382e+07, white_nv = 14.617, corner_khz = 402.15, ugf_mhz = 95.382, thermal_uv = 22.365, flicker_uv = 23.357, noise_uv = 32.337
   * - ota1_noise
     - slow_fast_passives
     - ugf_hz = 6.699e+07, white_nv = 16.971, corner_khz = 333.82, ugf_mhz = 66.99, thermal_uv = 21.761, flicker_uv = 24.626, noise_uv = 32.864
   * - ota1_noise
     - fast_slow_passives
     - ugf_hz = 6.8301e+07, white_nv = 18.958, corner_khz = 366.71, ugf_mhz = 68.301, thermal_uv = 24.546, flicker_uv = 28.887, noise_uv = 37.907
   * - ota1_stb
     - slow_cold
     - ugf_hz = 5.3694e+07, phase_ugf = -93.243, pm_deg = 86.757, ugf_cm_hz = 1.067e+07, phase_cm_ugf = -78.663, cm_pm_deg = 101.34
   * - ota1_stb
     - fast_hot_low
     - ugf_hz = 7.6533e+07, phase_ugf = -106.53, pm_deg = 73.47, ugf_cm_hz = 1.3175e+07, phase_cm_ugf = -67.295, cm_pm_deg = 112.7
   * - ota1_stb
     - slow_hot
     - ugf_hz = 5.0976e+07, phase_ugf = -99.865, pm_deg = 80.135, ugf_cm_hz = 1.0506e+07, phase_cm_ugf = -82.869, cm_pm_deg = 97.131
   * - ota1_stb
     - fast_cold
     - ugf_hz = 9.6713e+07, phase_ugf = -99.682, pm_deg = 80.318, ugf_cm_hz = 1.4734e+07, phase_cm_ugf = -60.085, cm_pm_deg = 119.91
   * - ota1_stb
     - slow_fast_passives
     - ugf_hz = 6.7775e+07, phase_ugf = -98.347, pm_deg = 81.653, ugf_cm_hz = 1.1716e+07, phase_cm_ugf = -93.688, cm_pm_deg = 86.312
   * - ota1_stb
     - fast_slow_passives
     - ugf_hz = 6.9248e+07, phase_ugf = -100.08, pm_deg = 79.921, ugf_cm_hz = 1.2808e+07, phase_cm_ugf = -60.847, cm_pm_deg = 119.15
   * - ota2_stb
     - slow_cold
     - ugf_hz = 4.765e+07, phase_ugf = -93.653, pm_deg = 86.347, ugf_cm_hz = 1.3279e+07, phase_cm_ugf = -62.278, cm_pm_deg = 117.72
   * - ota2_stb
     - fast_hot_low
     - ugf_hz = 6.6955e+07, phase_ugf = -105.39, pm_deg = 74.613, ugf_cm_hz = 1.6932e+07, phase_cm_ugf = -60.833, cm_pm_deg = 119.17
   * - ota2_stb
     - slow_hot
     - ugf_hz = 4.589e+07, phase_ugf = -99.362, pm_deg = 80.638, ugf_cm_hz = 1.3347e+07, phase_cm_ugf = -63.553, cm_pm_deg = 116.45
   * - ota2_stb
     - fast_cold
     - ugf_hz = 8.2261e+07, phase_ugf = -98.231, pm_deg = 81.769, ugf_cm_hz = 1.9036e+07, phase_cm_ugf = -61.135, cm_pm_deg = 118.87
   * - ota2_stb
     - slow_fast_passives
     - ugf_hz = 6.2487e+07, phase_ugf = -98.391, pm_deg = 81.609, ugf_cm_hz = 1.6016e+07, phase_cm_ugf = -66.552, cm_pm_deg = 113.45
   * - ota2_stb
     - fast_slow_passives
     - ugf_hz = 5.8759e+07, phase_ugf = -98.747, pm_deg = 81.253, ugf_cm_hz = 1.6127e+07, phase_cm_ugf = -58.229, cm_pm_deg = 121.77
   * - integ1_step
     - slow_cold
     - t_edge = 1.003e-06, x1_before = -5.4219e-06, x1_final = 0.24969, t_settled = 1.0256e-06, step_v = 0.24969, settle_ns = 22.594
   * - integ1_step
     - fast_hot_low
     - t_edge = 1.0017e-06, x1_before = -3.0955e-06, x1_final = 0.2493, t_settled = 1.0143e-06, step_v = 0.2493, settle_ns = 12.658
   * - integ1_step
     - slow_hot
     - t_edge = 1.003e-06, x1_before = -9.8386e-06, x1_final = 0.24955, t_settled = 1.02e-06, step_v = 0.24956, settle_ns = 17.066
   * - integ1_step
     - fast_cold
     - t_edge = 1.0011e-06, x1_before = -1.3064e-06, x1_final = 0.24961, t_settled = 1.0111e-06, step_v = 0.24961, settle_ns = 9.933
   * - integ1_step
     - slow_fast_passives
     - t_edge = 1.0028e-06, x1_before = -1.2047e-05, x1_final = 0.24966, t_settled = 1.0176e-06, step_v = 0.24967, settle_ns = 14.802
   * - integ1_step
     - fast_slow_passives
     - t_edge = 1.0013e-06, x1_before = -3.1241e-07, x1_final = 0.24947, t_settled = 1.0149e-06, step_v = 0.24947, settle_ns = 13.566
   * - dc
     - slow_cold
     - error_pct = 0.0003, cm_error_mv = 200.07
   * - dc
     - fast_hot_low
     - error_pct = 0.0962, cm_error_mv = 183.06
   * - dc
     - slow_hot
     - error_pct = 0.0481, cm_error_mv = 186.56
   * - dc
     - fast_cold
     - error_pct = 0.0962, cm_error_mv = 212.93
   * - dc
     - slow_fast_passives
     - error_pct = 0.0002, cm_error_mv = 192.7
   * - dc
     - fast_slow_passives
     - error_pct = 0.0962, cm_error_mv = 197.36

.. list-table::
   :header-rows: 1

   * - crossing
     - conditions
   * - slow_cold
     - ss, -40 C, 1.08 V, VCM 0.54 V, passives wcs
   * - fast_hot_low
     - ff, 85 C, 1.08 V, VCM 0.54 V, passives bcs
   * - slow_hot
     - ss, 85 C, 1.08 V, VCM 0.54 V, passives wcs
   * - fast_cold
     - ff, -40 C, 1.32 V, VCM 0.66 V, passives bcs
   * - slow_fast_passives
     - ss, -40 C, 1.08 V, VCM 0.54 V, passives bcs
   * - fast_slow_passives
     - ff, 85 C, 1.32 V, VCM 0.66 V, passives wcs

Rows not met:

- ota1_gain, missed on the schematic: 59.97853 dB (at least 60) at fast_hot_low; 6 values from 59.979 to 67.93, 1 outside
- ota1_noise, missed on the schematic: 38.97379 uV (at most 20) at fast_hot_low; 6 values from 31.341 to 38.974, 6 outside
- cm_error, missed on the schematic: 212.93 mV (at most 30) at fast_cold vin=0.25; 6 values from 183.06 to 212.93, 6 outside

Findings
--------

OTA1's gain is 59.98 dB at fast_hot_low (fast, 85 C, 1.08 V, VCM 0.54 V),
below the 60 dB of ``ota1_gain``, and at least 61.4 dB at every other
crossing. ``ota1_ac`` holds the outputs at VCM with an ideal servo, while in
the running modulator they sit about 0.2 V lower (``cm_error``), so the gain
at the real common mode is not measured there either. The case is listed in
``signoff/pending`` as ``crossing_ota1_gain`` until the redesigned OTA1 is
run again.

``ota1_noise`` (31.3 to 39.0 uV against 20 uV) and ``cm_error`` (183 to
213 mV against 30 mV) miss at every crossing, as they do at the sign-off
corners, and are pending there. Every other row holds at every crossing:
settling within 22.6 ns, differential phase margins of at least 73.4
degrees and common-mode margins of at least 86.3 degrees, bias start-up
within 187.3 ns, and a dc error of at most 0.1% of full scale.
