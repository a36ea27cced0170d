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

The table below was written by ``make crossings JOBS=2`` at commit
92339fe, on the schematic netlists of the resized OTA1, OTA2 and bias cell,
and is copied here unchanged. Each figure is as the bench prints it.

Results
-------

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - figures
   * - startup
     - slow_cold
     - start_ns = 179.05
   * - startup
     - fast_hot_low
     - start_ns = 107.25
   * - startup
     - slow_hot
     - start_ns = 168.15
   * - startup
     - fast_cold
     - start_ns = 132.89
   * - startup
     - slow_fast_passives
     - start_ns = 165.6
   * - startup
     - fast_slow_passives
     - start_ns = 147.22
   * - ota1_ac
     - slow_cold
     - cm_error_mv = -16.169, g10 = 66.425..71.173, gain_db = 71.173, gain_swing_db = 66.425
   * - ota1_ac
     - fast_hot_low
     - cm_error_mv = -12.507, g10 = 45.647..62.228, gain_db = 62.228, gain_swing_db = 45.647
   * - ota1_ac
     - slow_hot
     - cm_error_mv = -18.802, g10 = 52.832..66.677, gain_db = 66.677, gain_swing_db = 52.832
   * - ota1_ac
     - fast_cold
     - cm_error_mv = -2.1285, g10 = 66.536..68.948, gain_db = 68.948, gain_swing_db = 66.536
   * - ota1_ac
     - slow_fast_passives
     - cm_error_mv = -18.493, g10 = 65.014..70.655, gain_db = 70.655, gain_swing_db = 65.014
   * - ota1_ac
     - fast_slow_passives
     - cm_error_mv = -2.5366, g10 = 58.981..63.409, gain_db = 63.409, gain_swing_db = 58.981
   * - ota1_noise
     - slow_cold
     - ugf_hz = 2.8366e+07, white_nv = 12.544, corner_khz = 91.578, ugf_mhz = 28.366, thermal_uv = 10.466, flicker_uv = 9.294, noise_uv = 13.997
   * - ota1_noise
     - fast_hot_low
     - ugf_hz = 3.7728e+07, white_nv = 15.31, corner_khz = 96.771, ugf_mhz = 37.728, thermal_uv = 14.733, flicker_uv = 11.728, noise_uv = 18.831
   * - ota1_noise
     - slow_hot
     - ugf_hz = 2.7542e+07, white_nv = 15.774, corner_khz = 90.892, ugf_mhz = 27.542, thermal_uv = 12.969, flicker_uv = 11.634, noise_uv = 17.423
   * - ota1_noise
     - fast_cold
     - ugf_hz = 4.535e+07, white_nv = 11.541, corner_khz = 112.47, ugf_mhz = 45.35, thermal_uv = 12.176, flicker_uv = 9.6251, noise_uv = 15.521
   * - ota1_noise
     - slow_fast_passives
     - ugf_hz = 3.5454e+07, white_nv = 12.76, corner_khz = 89.12, ugf_mhz = 35.454, thermal_uv = 11.903, flicker_uv = 9.2953, noise_uv = 15.103
   * - ota1_noise
     - fast_slow_passives
     - ugf_hz = 3.4119e+07, white_nv = 14.305, corner_khz = 121.17, ugf_mhz = 34.119, thermal_uv = 13.091, flicker_uv = 12.395, noise_uv = 18.028
   * - ota1_stb
     - slow_cold
     - ugf_hz = 2.8364e+07, phase_ugf = -106.58, pm_deg = 73.418, ugf_cm_hz = 6.1727e+06, phase_cm_ugf = -66.352, cm_pm_deg = 113.65
   * - ota1_stb
     - fast_hot_low
     - ugf_hz = 3.7796e+07, phase_ugf = -114.79, pm_deg = 65.207, ugf_cm_hz = 7.7626e+06, phase_cm_ugf = -62.535, cm_pm_deg = 117.46
   * - ota1_stb
     - slow_hot
     - ugf_hz = 2.7528e+07, phase_ugf = -111.66, pm_deg = 68.342, ugf_cm_hz = 6.2455e+06, phase_cm_ugf = -69.618, cm_pm_deg = 110.38
   * - ota1_stb
     - fast_cold
     - ugf_hz = 4.5441e+07, phase_ugf = -108.93, pm_deg = 71.074, ugf_cm_hz = 8.9957e+06, phase_cm_ugf = -60.768, cm_pm_deg = 119.23
   * - ota1_stb
     - slow_fast_passives
     - ugf_hz = 3.5435e+07, phase_ugf = -108.9, pm_deg = 71.099, ugf_cm_hz = 7.1659e+06, phase_cm_ugf = -69.39, cm_pm_deg = 110.61
   * - ota1_stb
     - fast_slow_passives
     - ugf_hz = 3.4385e+07, phase_ugf = -111.93, pm_deg = 68.066, ugf_cm_hz = 7.8144e+06, phase_cm_ugf = -62.355, cm_pm_deg = 117.64
   * - ota2_stb
     - slow_cold
     - ugf_hz = 3.2235e+07, phase_ugf = -103.91, pm_deg = 76.087, ugf_cm_hz = 1.0696e+07, phase_cm_ugf = -65.796, cm_pm_deg = 114.2
   * - ota2_stb
     - fast_hot_low
     - ugf_hz = 4.1805e+07, phase_ugf = -113.14, pm_deg = 66.865, ugf_cm_hz = 1.3613e+07, phase_cm_ugf = -64.03, cm_pm_deg = 115.97
   * - ota2_stb
     - slow_hot
     - ugf_hz = 3.1038e+07, phase_ugf = -109.38, pm_deg = 70.625, ugf_cm_hz = 1.0631e+07, phase_cm_ugf = -67.715, cm_pm_deg = 112.29
   * - ota2_stb
     - fast_cold
     - ugf_hz = 5.0585e+07, phase_ugf = -105.87, pm_deg = 74.13, ugf_cm_hz = 1.571e+07, phase_cm_ugf = -63.557, cm_pm_deg = 116.44
   * - ota2_stb
     - slow_fast_passives
     - ugf_hz = 3.9729e+07, phase_ugf = -107.69, pm_deg = 72.315, ugf_cm_hz = 1.2675e+07, phase_cm_ugf = -70.103, cm_pm_deg = 109.9
   * - ota2_stb
     - fast_slow_passives
     - ugf_hz = 3.8435e+07, phase_ugf = -107.94, pm_deg = 72.056, ugf_cm_hz = 1.3161e+07, phase_cm_ugf = -61.292, cm_pm_deg = 118.71
   * - integ1_step
     - slow_cold
     - t_edge = 1.003e-06, x1_before = -4.723e-06, x1_final = 0.24942, t_settled = 1.0321e-06, step_v = 0.24943, settle_ns = 29.074
   * - integ1_step
     - fast_hot_low
     - t_edge = 1.0017e-06, x1_before = -4.8843e-06, x1_final = 0.24882, t_settled = 1.0266e-06, step_v = 0.24882, settle_ns = 24.936
   * - integ1_step
     - slow_hot
     - t_edge = 1.003e-06, x1_before = -1.682e-05, x1_final = 0.24922, t_settled = 1.0304e-06, step_v = 0.24924, settle_ns = 27.435
   * - integ1_step
     - fast_cold
     - t_edge = 1.0011e-06, x1_before = -2.2575e-06, x1_final = 0.24929, t_settled = 1.0163e-06, step_v = 0.24929, settle_ns = 15.135
   * - integ1_step
     - slow_fast_passives
     - t_edge = 1.0028e-06, x1_before = -1.3745e-05, x1_final = 0.24929, t_settled = 1.0211e-06, step_v = 0.24931, settle_ns = 18.307
   * - integ1_step
     - fast_slow_passives
     - t_edge = 1.0013e-06, x1_before = 5.9932e-07, x1_final = 0.24913, t_settled = 1.0231e-06, step_v = 0.24913, settle_ns = 21.767
   * - dc
     - slow_cold
     - error_pct = 0.0962, cm_error_mv = 15.44
   * - dc
     - fast_hot_low
     - error_pct = 0.0962, cm_error_mv = 14.78
   * - dc
     - slow_hot
     - error_pct = 0.0961, cm_error_mv = 16.74
   * - dc
     - fast_cold
     - error_pct = 0, cm_error_mv = 5.53
   * - dc
     - slow_fast_passives
     - error_pct = 0, cm_error_mv = 16.8
   * - dc
     - fast_slow_passives
     - error_pct = 0.0481, cm_error_mv = 6.16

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

- ota1_gain_swing, missed on the schematic: 45.64664 dB (at least 50) at fast_hot_low; 6 values from 45.647 to 66.536, 1 outside

Findings
--------

OTA1's gain at zero output is at least 62.2 dB at every crossing, which
holds the 60 dB of ``ota1_gain`` with margin, but the crossing of the fast
process, 85 C, 1.08 V and VCM 0.54 V (``fast_hot_low``, 62.2 dB) stays short
of the 63 dB that the extracted OTA needs for the same margin, and the gain
at 0.345 V a side there is 45.6 dB against the 50 dB of ``ota1_gain_swing``.
Both are listed in ``signoff/pending`` (``crossing_ota1_gain``). At that
supply and temperature the sense loads and cascodes of the first stage share
one sense-device Vgs of about 0.31 V, and the second stage has about 0.2 V
at the low output extreme; the design notes record the attempts.

Every other row holds at every crossing: the output common mode within
16.8 mV of VCM in the running modulator, OTA1's noise within 18.8 uV,
settling within 29.1 ns, differential phase margins of at least 65.2
degrees and common-mode margins of at least 109.9 degrees, bias start-up
within 179.1 ns, and a dc error of at most 0.1% of full scale.
