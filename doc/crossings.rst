Crossings of the ranges
=======================

Written by ``scripts/crossings.py`` (``make crossings``), which runs each bench of
``signoff/umabias.toml`` once at every crossing below, with the configuration's own cells
(the drawn core where it has a layout). The rows that signoff judges at a crossing are the
specification's rows, held as at a locked corner. Mismatch samples are left out.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - rppd and MIM
     - HBT
   * - ``slow_cold_high``
     - ss
     - 1.32
     - 0
     - wcs
     - wcs
   * - ``fast_hot_low``
     - ff
     - 1.14
     - 85
     - bcs
     - bcs
   * - ``fast_cold_low``
     - ff
     - 1.14
     - 0
     - bcs
     - bcs
   * - ``ss_bcs_cold``
     - ss
     - 1.14
     - 0
     - bcs
     - bcs
   * - ``ss_bcs_hot``
     - ss
     - 1.14
     - 85
     - bcs
     - bcs
   * - ``ss_wcs_hbt_bcs_cold``
     - ss
     - 1.14
     - 0
     - wcs
     - bcs
   * - ``ss_wcs_hbt_bcs_hot``
     - ss
     - 1.14
     - 85
     - wcs
     - bcs
   * - ``ff_wcs_cold``
     - ff
     - 1.32
     - 0
     - wcs
     - wcs
   * - ``ff_wcs_hot``
     - ff
     - 1.32
     - 85
     - wcs
     - wcs

Benches left out:

* ``trim``, a 30-sample mismatch bench, run at the slow and fast corners in CI.
* ``sequence``, the logic against patterned decisions, which no analog corner bears on.
* ``logic``, the logic around the model and in Icarus, which no analog corner bears on.
* ``flow``, the logic's OpenROAD flow, timed at the standard cells' own Liberty corners.
* ``model``, the model's block runs and its 64-code comparison, run at the four corners in CI.
* ``pin_fault``, the logic's answer to an open or shorted pin, which sits near ground or at 1.2 V at every corner.
* ``calibrate_dip``, the logic's answer to a supply dip during the search, three transients whose rows hold at typical.

calibrate
---------

Run from commit ``099a27a``.

::

   $ signoff sim build/crossings/umabias.toml calibrate --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/calibrate
   calibrate slow_cold_high: err_pct=0.2825, cal_cycles=39, idd_ua=95.5, code=55, cal_fail=0, done_us=11.3, out_min_ua=99.72, out_max_ua=99.72
   calibrate fast_hot_low: err_pct=0.07717, cal_cycles=39, idd_ua=97.73, code=16, cal_fail=0, done_us=11.55, out_min_ua=99.92, out_max_ua=99.92
   calibrate fast_cold_low: err_pct=0.4791, cal_cycles=39, idd_ua=96.4, code=43, cal_fail=0, done_us=11.55, out_min_ua=99.52, out_max_ua=99.52
   calibrate ss_bcs_cold: err_pct=0.1819, cal_cycles=39, idd_ua=94.85, code=42, cal_fail=0, done_us=11.55, out_min_ua=99.82, out_max_ua=99.82
   calibrate ss_bcs_hot: err_pct=0.1746, cal_cycles=39, idd_ua=95.73, code=15, cal_fail=0, done_us=11.55, out_min_ua=100.2, out_max_ua=100.2
   calibrate ss_wcs_hbt_bcs_cold: err_pct=0.1423, cal_cycles=39, idd_ua=94.93, code=55, cal_fail=0, done_us=11.55, out_min_ua=100.1, out_max_ua=100.1
   calibrate ss_wcs_hbt_bcs_hot: err_pct=0.4217, cal_cycles=39, idd_ua=94.91, code=32, cal_fail=0, done_us=11.55, out_min_ua=99.58, out_max_ua=99.58
   calibrate ff_wcs_cold: err_pct=0.5021, cal_cycles=39, idd_ua=96.84, code=56, cal_fail=0, done_us=11.3, out_min_ua=99.5, out_max_ua=99.5
   calibrate ff_wcs_hot: err_pct=0.2372, cal_cycles=39, idd_ua=98.22, code=35, cal_fail=0, done_us=11.3, out_min_ua=99.76, out_max_ua=99.76
   row cal_typical, met on the schematic: 0.5021 % (at most 3) at ff_wcs_cold; 9 values from 0.07717 to 0.5021
   row cal_corners, met on the schematic: 0.5021 % (at most 3) at ff_wcs_cold; 9 values from 0.07717 to 0.5021
   row cal_time, met on the schematic: 39 cycles (at most 40) at slow_cold_high; 9 values from 39 to 39
   row supply_current, met on the schematic: 98.22 uA (at most 150) at ff_wcs_hot; 9 values from 94.85 to 98.22
   row no_flag_calibrate, met on the schematic: 0 (at most 0) at slow_cold_high; 9 values from 0 to 0
   Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_buf_2, umabias_trimdrive, umabias_ota, umabias_startup and 5 more; runs in build/crossings/calibrate/spec

comparator
----------

Run from commit ``099a27a``.

::

   $ signoff sim build/crossings/umabias.toml comparator --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/comparator
   comparator slow_cold_high: offset_mv=-4.1562, offset_ideal_mv=-3.4062
   comparator fast_hot_low: offset_mv=-4.3438, offset_ideal_mv=-3.6562
   comparator fast_cold_low: offset_mv=-3.7188, offset_ideal_mv=-3.0938
   comparator ss_bcs_cold: offset_mv=-3.5938, offset_ideal_mv=-3.0938
   comparator ss_bcs_hot: offset_mv=-4.1562, offset_ideal_mv=-3.5938
   comparator ss_wcs_hbt_bcs_cold: offset_mv=-3.9062, offset_ideal_mv=-3.0938
   comparator ss_wcs_hbt_bcs_hot: offset_mv=-4.4688, offset_ideal_mv=-3.6562
   comparator ff_wcs_cold: offset_mv=-4.4062, offset_ideal_mv=-3.4062
   comparator ff_wcs_hot: offset_mv=-5.0312, offset_ideal_mv=-4.0312
   Not a sign-off. Schematic of sg13g2_buf_2, umabias_comparator; runs in build/crossings/comparator/spec

startup
-------

Run from commit ``099a27a``.

::

   $ signoff sim build/crossings/umabias.toml startup --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/startup
   startup slow_cold_high: wait_ua=16.81..16.841, vb_v=0.76149, c1_v=0.7034, c2_v=0.70292, core_ua=16.81, settle_us=0.43849, overshoot_pct=64.328
   startup fast_hot_low: wait_ua=26.706..26.708, vb_v=0.65754, c1_v=0.57545, c2_v=0.57618, core_ua=26.706, settle_us=0.28519, overshoot_pct=5.869
   startup fast_cold_low: wait_ua=19.932..19.934, vb_v=0.75269, c1_v=0.60274, c2_v=0.60217, core_ua=19.932, settle_us=0.29016, overshoot_pct=38.231
   startup ss_bcs_cold: wait_ua=20.163..20.163, vb_v=0.75308, c1_v=0.50168, c2_v=0.50201, core_ua=20.163, settle_us=0.45467, overshoot_pct=26.381
   startup ss_bcs_hot: wait_ua=26.945..26.948, vb_v=0.65796, c1_v=0.46916, c2_v=0.47095, core_ua=26.945, settle_us=0.45327, overshoot_pct=3.1906
   startup ss_wcs_hbt_bcs_cold: wait_ua=16.927..16.927, vb_v=0.74883, c1_v=0.52249, c2_v=0.52268, core_ua=16.927, settle_us=0.54803, overshoot_pct=21
   startup ss_wcs_hbt_bcs_hot: wait_ua=22.586..22.586, vb_v=0.65226, c1_v=0.49735, c2_v=0.49892, core_ua=22.586, settle_us=0.5765, overshoot_pct=0.019414
   startup ff_wcs_cold: wait_ua=16.603..16.635, vb_v=0.76108, c1_v=0.80413, c2_v=0.80277, core_ua=16.603, settle_us=0.34001, overshoot_pct=79.693
   startup ff_wcs_hot: wait_ua=22.063..22.087, vb_v=0.66829, c1_v=0.78579, c2_v=0.78453, core_ua=22.063, settle_us=0.3154, overshoot_pct=16.076
   row startup, met on the schematic: 16.6028 uA (at least 10) at ff_wcs_cold; 9 values from 16.603 to 26.945
   Not a sign-off. Schematic of sg13g2_buf_2, umabias_trimdrive, umabias_ota, umabias_startup, umabias_mirror and 2 more; runs in build/crossings/startup/spec

recovery
--------

Run from commit ``099a27a``.

::

   $ signoff sim build/crossings/umabias.toml recovery --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/recovery
   recovery slow_cold_high: ramp_ua=16.841, collapsed_ua=16.841, zero_ua=16.841, error_pct=6.2312e-07
   recovery fast_hot_low: ramp_ua=26.706, collapsed_ua=26.706, zero_ua=26.706, error_pct=1.3103e-07
   recovery fast_cold_low: ramp_ua=19.932, collapsed_ua=19.932, zero_ua=19.932, error_pct=1.0846e-07
   recovery ss_bcs_cold: ramp_ua=20.163, collapsed_ua=20.163, zero_ua=20.163, error_pct=2.0975e-07
   recovery ss_bcs_hot: ramp_ua=26.945, collapsed_ua=26.945, zero_ua=26.945, error_pct=1.7736e-07
   recovery ss_wcs_hbt_bcs_cold: ramp_ua=16.927, collapsed_ua=16.927, zero_ua=16.927, error_pct=5.4878e-07
   recovery ss_wcs_hbt_bcs_hot: ramp_ua=22.586, collapsed_ua=22.586, zero_ua=22.586, error_pct=1.8348e-07
   recovery ff_wcs_cold: ramp_ua=16.635, collapsed_ua=16.635, zero_ua=16.635, error_pct=7.3955e-08
   recovery ff_wcs_hot: ramp_ua=22.087, collapsed_ua=22.087, zero_ua=22.087, error_pct=1.7064e-07
   row recovery, met on the schematic: 6.23116e-07 % (at most 1) at slow_cold_high; 9 values from 7.3955e-08 to 6.2312e-07
   Not a sign-off. Schematic of sg13g2_buf_2, umabias_trimdrive, umabias_ota, umabias_startup, umabias_mirror and 2 more; runs in build/crossings/recovery/spec

powerdown
---------

Run from commit ``099a27a``.

::

   $ signoff sim build/crossings/umabias.toml powerdown --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/powerdown
   powerdown slow_cold_high: idd_pd_ua=0.01015, out_pd_ua=0.003313, cell_pd_na=0.2194, wake_us=2.18, overshoot_pct=15.74, wake_failures=0, releases=2, out_before_ua=83.41
   powerdown fast_hot_low: idd_pd_ua=0.2768, out_pd_ua=0.2449, cell_pd_na=11.4, wake_us=1.557, overshoot_pct=8.878, wake_failures=0, releases=2, out_before_ua=131.8
   powerdown fast_cold_low: idd_pd_ua=0.02548, out_pd_ua=0.01024, cell_pd_na=1.409, wake_us=1.655, overshoot_pct=18.69, wake_failures=0, releases=2, out_before_ua=98.29
   powerdown ss_bcs_cold: idd_pd_ua=0.00885, out_pd_ua=0.003315, cell_pd_na=0.109, wake_us=1.977, overshoot_pct=18.82, wake_failures=0, releases=2, out_before_ua=99.83
   powerdown ss_bcs_hot: idd_pd_ua=0.02481, out_pd_ua=0.03676, cell_pd_na=0.3138, wake_us=1.847, overshoot_pct=9.323, wake_failures=0, releases=2, out_before_ua=133.3
   powerdown ss_wcs_hbt_bcs_cold: idd_pd_ua=0.008858, out_pd_ua=0.003311, cell_pd_na=0.109, wake_us=2.36, overshoot_pct=15.51, wake_failures=0, releases=2, out_before_ua=83.91
   powerdown ss_wcs_hbt_bcs_hot: idd_pd_ua=0.02484, out_pd_ua=0.03676, cell_pd_na=0.3138, wake_us=2.126, overshoot_pct=5.937, wake_failures=0, releases=2, out_before_ua=111.9
   powerdown ff_wcs_cold: idd_pd_ua=0.0376, out_pd_ua=0.01024, cell_pd_na=2.79, wake_us=1.95, overshoot_pct=16.15, wake_failures=0, releases=2, out_before_ua=81.97
   powerdown ff_wcs_hot: idd_pd_ua=0.3179, out_pd_ua=0.245, cell_pd_na=15.38, wake_us=1.756, overshoot_pct=3.825, wake_failures=0, releases=2, out_before_ua=108.5
   row powerdown_supply, met on the schematic: 0.3179 uA (at most 1) at ff_wcs_hot; 9 values from 0.00885 to 0.3179
   row powerdown_outputs, missed on the schematic: 0.245 uA (at most 0.1) at ff_wcs_hot; 9 values from 0.003311 to 0.245, 2 outside
   row wake_time, met on the schematic: 2.36 us (at most 5) at ss_wcs_hbt_bcs_cold; 9 values from 1.557 to 2.36
   row wake_failures, met on the schematic: 0 (at most 0) at slow_cold_high; 9 values from 0 to 0
   Not a sign-off. Schematic of sg13g2_buf_2, umabias_power, umabias_trimdrive, umabias_ota, umabias_startup and 4 more; runs in build/crossings/powerdown/spec

tempco
------

Run from commit ``099a27a``.

::

   $ signoff sim build/crossings/umabias.toml tempco --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/tempco
   tempco slow_cold_high: cold_ua=83.418, hot_ua=110.13, ratio=1.3202
   tempco fast_hot_low: cold_ua=98.269, hot_ua=131.79, ratio=1.3411
   tempco fast_cold_low: cold_ua=98.269, hot_ua=131.79, ratio=1.3411
   tempco ss_bcs_cold: cold_ua=99.837, hot_ua=133.3, ratio=1.3351
   tempco ss_bcs_hot: cold_ua=99.837, hot_ua=133.3, ratio=1.3351
   tempco ss_wcs_hbt_bcs_cold: cold_ua=83.915, hot_ua=111.94, ratio=1.3339
   tempco ss_wcs_hbt_bcs_hot: cold_ua=83.915, hot_ua=111.94, ratio=1.3339
   tempco ff_wcs_cold: cold_ua=81.923, hot_ua=108.47, ratio=1.324
   tempco ff_wcs_hot: cold_ua=81.923, hot_ua=108.47, ratio=1.324
   row tempco, met on the schematic: 1.3411 (at least 1.2, at most 1.42) at fast_hot_low; 9 values from 1.3202 to 1.3411
   Not a sign-off. Schematic of umabias_ota, umabias_startup, umabias_mirror, umabias_sink, umabias_inputs and 3 more; runs in build/crossings/tempco/spec

output
------

Run from commit ``099a27a``.

::

   $ signoff sim build/crossings/umabias.toml output --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/output
   output slow_cold_high: code=55, cold_ua=100.05, hot_ua=131.96, load_cold_pct=0.5973, load_hot_pct=0.5505, line_cold_pct=0.6259, line_hot_pct=0.4683, line_code0_pct=0.4862, line_code63_pct=0.692, load_pct=0.5973, line_pct=0.692
   output fast_hot_low: code=43, cold_ua=99.85, hot_ua=134.04, load_cold_pct=0.4991, load_hot_pct=0.4602, line_cold_pct=0.5646, line_hot_pct=0.3484, line_code0_pct=0.4789, line_code63_pct=0.6714, load_pct=0.4991, line_pct=0.6714
   output fast_cold_low: code=43, cold_ua=99.85, hot_ua=134.04, load_cold_pct=0.4991, load_hot_pct=0.4602, line_cold_pct=0.5646, line_hot_pct=0.3484, line_code0_pct=0.4789, line_code63_pct=0.6714, load_pct=0.4991, line_pct=0.6714
   output ss_bcs_cold: code=42, cold_ua=100.13, hot_ua=133.67, load_cold_pct=0.5042, load_hot_pct=0.4657, line_cold_pct=0.5647, line_hot_pct=0.3916, line_code0_pct=0.4736, line_code63_pct=0.7502, load_pct=0.5042, line_pct=0.7502
   output ss_bcs_hot: code=42, cold_ua=100.13, hot_ua=133.67, load_cold_pct=0.5042, load_hot_pct=0.4657, line_cold_pct=0.5647, line_hot_pct=0.3916, line_code0_pct=0.4736, line_code63_pct=0.7502, load_pct=0.5042, line_pct=0.7502
   output ss_wcs_hbt_bcs_cold: code=55, cold_ua=100.48, hot_ua=133.83, load_cold_pct=0.5037, load_hot_pct=0.4656, line_cold_pct=0.5729, line_hot_pct=0.412, line_code0_pct=0.4553, line_code63_pct=0.6288, load_pct=0.5037, line_pct=0.6288
   output ss_wcs_hbt_bcs_hot: code=55, cold_ua=100.48, hot_ua=133.83, load_cold_pct=0.5037, load_hot_pct=0.4656, line_cold_pct=0.5729, line_hot_pct=0.412, line_code0_pct=0.4553, line_code63_pct=0.6288, load_pct=0.5037, line_pct=0.6288
   output ff_wcs_cold: code=56, cold_ua=99.909, hot_ua=132.45, load_cold_pct=0.5899, load_hot_pct=0.5438, line_cold_pct=0.6216, line_hot_pct=0.4088, line_code0_pct=0.49, line_code63_pct=0.6631, load_pct=0.5899, line_pct=0.6631
   output ff_wcs_hot: code=56, cold_ua=99.909, hot_ua=132.45, load_cold_pct=0.5899, load_hot_pct=0.5438, line_cold_pct=0.6216, line_hot_pct=0.4088, line_code0_pct=0.49, line_code63_pct=0.6631, load_pct=0.5899, line_pct=0.6631
   row load_regulation, met on the schematic: 0.5973 % (at most 1) at slow_cold_high; 9 values from 0.4991 to 0.5973
   row line_regulation, met on the schematic: 0.7502 % (at most 1) at ss_bcs_cold; 9 values from 0.6288 to 0.7502
   row load_regulation_hot, met on the schematic: 0.5505 % (at most 1) at slow_cold_high; 9 values from 0.4602 to 0.5505
   Not a sign-off. Schematic of umabias_ota, umabias_startup, umabias_mirror, umabias_sink, umabias_inputs and 3 more; runs in build/crossings/output/spec

loop
----

Run from commit ``099a27a``.

::

   $ signoff sim build/crossings/umabias.toml loop --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/loop
   loop slow_cold_high: ugf_hz=2.4796e+06, phase_ugf=-108.47, pm_deg=71.531
   loop fast_hot_low: ugf_hz=3.7095e+06, phase_ugf=-117.44, pm_deg=62.556
   loop fast_cold_low: ugf_hz=3.6882e+06, phase_ugf=-116.78, pm_deg=63.215
   loop ss_bcs_cold: ugf_hz=3.7409e+06, phase_ugf=-116.62, pm_deg=63.383
   loop ss_bcs_hot: ugf_hz=3.7614e+06, phase_ugf=-117.97, pm_deg=62.029
   loop ss_wcs_hbt_bcs_cold: ugf_hz=2.5179e+06, phase_ugf=-109.21, pm_deg=70.794
   loop ss_wcs_hbt_bcs_hot: ugf_hz=2.5351e+06, phase_ugf=-110.05, pm_deg=69.952
   loop ff_wcs_cold: ugf_hz=2.4342e+06, phase_ugf=-108.61, pm_deg=71.389
   loop ff_wcs_hot: ugf_hz=2.4127e+06, phase_ugf=-108.53, pm_deg=71.469
   row loop_phase_margin, met on the schematic: 62.0286 deg (at least 55) at ss_bcs_hot; 9 values from 62.029 to 71.531
   Not a sign-off. Schematic of umabias_ota, umabias_startup, umabias_mirror, umabias_sink, umabias_trimdrive and 2 more; runs in build/crossings/loop/spec

noise
-----

Run from commit ``099a27a``.

::

   $ signoff sim build/crossings/umabias.toml noise --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/noise
   noise slow_cold_high: output_ua=83.711, vb_v=0.76149, c1_v=0.7034, unit_ohm=299.15, density_1khz_pa=268.08, density_1mhz_pa=13.444, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=144.02, band_na=142.14, unit_ratio=1.001
   noise fast_hot_low: output_ua=132.04, vb_v=0.65754, c1_v=0.57545, unit_ohm=251.82, density_1khz_pa=322.2, density_1mhz_pa=21.027, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=176.68, band_na=174.55, unit_ratio=1.0006
   noise fast_cold_low: output_ua=98.502, vb_v=0.75269, c1_v=0.60274, unit_ohm=251.29, density_1khz_pa=275.14, density_1mhz_pa=18.391, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=154.22, band_na=152.41, unit_ratio=1.0008
   noise ss_bcs_cold: output_ua=100.18, vb_v=0.75308, c1_v=0.50168, unit_ohm=251.29, density_1khz_pa=287.18, density_1mhz_pa=18.537, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=154.02, band_na=152.04, unit_ratio=1.0008
   noise ss_bcs_hot: output_ua=133.73, vb_v=0.65796, c1_v=0.46916, unit_ohm=251.82, density_1khz_pa=334.03, density_1mhz_pa=21.234, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=175.72, band_na=173.42, unit_ratio=1.0006
   noise ss_wcs_hbt_bcs_cold: output_ua=84.21, vb_v=0.74883, c1_v=0.52249, unit_ohm=299.15, density_1khz_pa=268.04, density_1mhz_pa=13.328, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=144, band_na=142.11, unit_ratio=1.001
   noise ss_wcs_hbt_bcs_hot: output_ua=112.27, vb_v=0.65226, c1_v=0.49735, unit_ohm=300.43, density_1khz_pa=306.22, density_1mhz_pa=15.186, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=164.72, band_na=162.62, unit_ratio=1.0008
   noise ff_wcs_cold: output_ua=82.119, vb_v=0.76108, c1_v=0.80413, unit_ohm=299.15, density_1khz_pa=257.94, density_1mhz_pa=13.02, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=143.7, band_na=141.94, unit_ratio=1.001
   noise ff_wcs_hot: output_ua=108.68, vb_v=0.66829, c1_v=0.78579, unit_ohm=300.43, density_1khz_pa=295.23, density_1mhz_pa=14.742, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=164.55, band_na=162.58, unit_ratio=1.0008
   Not a sign-off. Schematic of umabias_ota, umabias_startup, umabias_mirror, umabias_sink, umabias_comparator and 3 more; runs in build/crossings/noise/spec

psrr
----

Run from commit ``099a27a``.

::

   $ signoff sim build/crossings/umabias.toml psrr --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/psrr
   psrr slow_cold_high: output_ua=83.418, low_ua_per_v=2.0701, peak_ua_per_v=2.0702, peak_hz=100, high_ua_per_v=0.55031, peak_pct_per_v=2.482
   psrr fast_hot_low: output_ua=131.79, low_ua_per_v=5.0148, peak_ua_per_v=5.0148, peak_hz=100, high_ua_per_v=0.52267, peak_pct_per_v=3.805
   psrr fast_cold_low: output_ua=98.269, low_ua_per_v=5.4019, peak_ua_per_v=5.402, peak_hz=100, high_ua_per_v=0.58112, peak_pct_per_v=5.497
   psrr ss_bcs_cold: output_ua=99.837, low_ua_per_v=5.7742, peak_ua_per_v=5.7743, peak_hz=100, high_ua_per_v=0.54687, peak_pct_per_v=5.784
   psrr ss_bcs_hot: output_ua=133.3, low_ua_per_v=6.2983, peak_ua_per_v=6.2983, peak_hz=100, high_ua_per_v=0.56539, peak_pct_per_v=4.725
   psrr ss_wcs_hbt_bcs_cold: output_ua=83.915, low_ua_per_v=4.1665, peak_ua_per_v=4.1666, peak_hz=100, high_ua_per_v=0.51949, peak_pct_per_v=4.965
   psrr ss_wcs_hbt_bcs_hot: output_ua=111.94, low_ua_per_v=4.023, peak_ua_per_v=4.0231, peak_hz=100, high_ua_per_v=0.49606, peak_pct_per_v=3.594
   psrr ff_wcs_cold: output_ua=81.923, low_ua_per_v=2.0747, peak_ua_per_v=2.0747, peak_hz=100, high_ua_per_v=0.5292, peak_pct_per_v=2.533
   psrr ff_wcs_hot: output_ua=108.47, low_ua_per_v=1.878, peak_ua_per_v=1.9303, peak_hz=1.122e+05, high_ua_per_v=0.48151, peak_pct_per_v=1.78
   Not a sign-off. Schematic of umabias_ota, umabias_startup, umabias_mirror, umabias_sink, umabias_comparator and 3 more; runs in build/crossings/psrr/spec

lane_step
---------

Run from commit ``099a27a``.

::

   $ signoff sim build/crossings/umabias.toml lane_step --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/lane_step
   lane_step slow_cold_high: code=54, vb_v=0.7655, c1_v=0.6839, tail_v=0.6771, replica_dc_ua=98.568, lane_ua=98.498, disable_out1_pct=-0.0005, disable_out1_settle_us=0, disable_out2_pct=-0.0005, disable_out2_settle_us=0, disable_out3_pct=-0.0005, disable_out3_settle_us=0, disable_out4_pct=-0.0005, disable_out4_settle_us=0, disable_out5_pct=-0.0005, disable_out5_settle_us=0, disable_out6_pct=-0.0005, disable_out6_settle_us=0, disable_out7_pct=-0.0005, disable_out7_settle_us=0, disable_pct=0.0005, disable_settle_us=0, enable_out1_pct=-0.4486, enable_out1_settle_us=3.153, enable_out2_pct=-0.4486, enable_out2_settle_us=3.153, enable_out3_pct=-0.4486, enable_out3_settle_us=3.153, enable_out4_pct=-0.4486, enable_out4_settle_us=3.153 and 65 more
   lane_step fast_hot_low: code=15, vb_v=0.6482, c1_v=0.6192, tail_v=0.6613, replica_dc_ua=99.402, lane_ua=99.091, disable_out1_pct=0.0131, disable_out1_settle_us=0, disable_out2_pct=0.0131, disable_out2_settle_us=0, disable_out3_pct=0.0131, disable_out3_settle_us=0, disable_out4_pct=0.0131, disable_out4_settle_us=0, disable_out5_pct=0.0131, disable_out5_settle_us=0, disable_out6_pct=0.0131, disable_out6_settle_us=0, disable_out7_pct=0.0131, disable_out7_settle_us=0, disable_pct=0.0131, disable_settle_us=0, enable_out1_pct=-0.8817, enable_out1_settle_us=2.1989, enable_out2_pct=-0.8817, enable_out2_settle_us=2.1989, enable_out3_pct=-0.8817, enable_out3_settle_us=2.1989, enable_out4_pct=-0.8817, enable_out4_settle_us=2.1989 and 65 more
   lane_step fast_cold_low: code=43, vb_v=0.753, c1_v=0.6012, tail_v=0.6148, replica_dc_ua=99.85, lane_ua=99.582, disable_out1_pct=0.0012, disable_out1_settle_us=0, disable_out2_pct=0.0012, disable_out2_settle_us=0, disable_out3_pct=0.0012, disable_out3_settle_us=0, disable_out4_pct=0.0012, disable_out4_settle_us=0, disable_out5_pct=0.0012, disable_out5_settle_us=0, disable_out6_pct=0.0012, disable_out6_settle_us=0, disable_out7_pct=0.0012, disable_out7_settle_us=0, disable_pct=0.0012, disable_settle_us=0, enable_out1_pct=-0.6487, enable_out1_settle_us=2.276, enable_out2_pct=-0.6487, enable_out2_settle_us=2.276, enable_out3_pct=-0.6487, enable_out3_settle_us=2.276, enable_out4_pct=-0.6487, enable_out4_settle_us=2.276 and 65 more
   lane_step ss_bcs_cold: code=41, vb_v=0.7528, c1_v=0.5032, tail_v=0.5207, replica_dc_ua=98.903, lane_ua=98.7, disable_out1_pct=-0.0005, disable_out1_settle_us=0, disable_out2_pct=-0.0005, disable_out2_settle_us=0, disable_out3_pct=-0.0005, disable_out3_settle_us=0, disable_out4_pct=-0.0005, disable_out4_settle_us=0, disable_out5_pct=-0.0005, disable_out5_settle_us=0, disable_out6_pct=-0.0005, disable_out6_settle_us=0, disable_out7_pct=-0.0005, disable_out7_settle_us=0, disable_pct=0.0005, disable_settle_us=0, enable_out1_pct=-0.6389, enable_out1_settle_us=2.4665, enable_out2_pct=-0.6389, enable_out2_settle_us=2.4665, enable_out3_pct=-0.6389, enable_out3_settle_us=2.4665, enable_out4_pct=-0.6389, enable_out4_settle_us=2.4665 and 65 more
   lane_step ss_bcs_hot: code=14, vb_v=0.6483, c1_v=0.5155, tail_v=0.5648, replica_dc_ua=99.514, lane_ua=99.361, disable_out1_pct=-0.0006, disable_out1_settle_us=0, disable_out2_pct=-0.0006, disable_out2_settle_us=0, disable_out3_pct=-0.0006, disable_out3_settle_us=0, disable_out4_pct=-0.0006, disable_out4_settle_us=0, disable_out5_pct=-0.0006, disable_out5_settle_us=0, disable_out6_pct=-0.0006, disable_out6_settle_us=0, disable_out7_pct=-0.0006, disable_out7_settle_us=0, disable_pct=0.0006, disable_settle_us=0, enable_out1_pct=-0.8817, enable_out1_settle_us=2.1783, enable_out2_pct=-0.8817, enable_out2_settle_us=2.1783, enable_out3_pct=-0.8817, enable_out3_settle_us=2.1783, enable_out4_pct=-0.8817, enable_out4_settle_us=2.1783 and 65 more
   lane_step ss_wcs_hbt_bcs_cold: code=54, vb_v=0.7528, c1_v=0.5031, tail_v=0.5197, replica_dc_ua=99.008, lane_ua=98.787, disable_out1_pct=-0.0003, disable_out1_settle_us=0, disable_out2_pct=-0.0003, disable_out2_settle_us=0, disable_out3_pct=-0.0003, disable_out3_settle_us=0, disable_out4_pct=-0.0003, disable_out4_settle_us=0, disable_out5_pct=-0.0003, disable_out5_settle_us=0, disable_out6_pct=-0.0003, disable_out6_settle_us=0, disable_out7_pct=-0.0003, disable_out7_settle_us=0, disable_pct=0.0003, disable_settle_us=0, enable_out1_pct=-0.4089, enable_out1_settle_us=3.3392, enable_out2_pct=-0.4089, enable_out2_settle_us=3.3392, enable_out3_pct=-0.4089, enable_out3_settle_us=3.3392, enable_out4_pct=-0.4089, enable_out4_settle_us=3.3392 and 65 more
   lane_step ss_wcs_hbt_bcs_hot: code=32, vb_v=0.6485, c1_v=0.515, tail_v=0.5634, replica_dc_ua=99.86, lane_ua=99.69, disable_out1_pct=-0.0004, disable_out1_settle_us=0, disable_out2_pct=-0.0004, disable_out2_settle_us=0, disable_out3_pct=-0.0004, disable_out3_settle_us=0, disable_out4_pct=-0.0004, disable_out4_settle_us=0, disable_out5_pct=-0.0004, disable_out5_settle_us=0, disable_out6_pct=-0.0004, disable_out6_settle_us=0, disable_out7_pct=-0.0004, disable_out7_settle_us=0, disable_pct=0.0004, disable_settle_us=0, enable_out1_pct=-0.5562, enable_out1_settle_us=3.0485, enable_out2_pct=-0.5562, enable_out2_settle_us=3.0485, enable_out3_pct=-0.5562, enable_out3_settle_us=3.0485, enable_out4_pct=-0.5562, enable_out4_settle_us=3.0485 and 65 more
   lane_step ff_wcs_cold: code=56, vb_v=0.7658, c1_v=0.7813, tail_v=0.7682, replica_dc_ua=99.909, lane_ua=99.65, disable_out1_pct=-0.0006, disable_out1_settle_us=0, disable_out2_pct=-0.0006, disable_out2_settle_us=0, disable_out3_pct=-0.0006, disable_out3_settle_us=0, disable_out4_pct=-0.0006, disable_out4_settle_us=0, disable_out5_pct=-0.0006, disable_out5_settle_us=0, disable_out6_pct=-0.0006, disable_out6_settle_us=0, disable_out7_pct=-0.0006, disable_out7_settle_us=0, disable_pct=0.0006, disable_settle_us=0, enable_out1_pct=-0.4035, enable_out1_settle_us=3.1467, enable_out2_pct=-0.4035, enable_out2_settle_us=3.1467, enable_out3_pct=-0.4035, enable_out3_settle_us=3.1467, enable_out4_pct=-0.4035, enable_out4_settle_us=3.1467 and 65 more
   lane_step ff_wcs_hot: code=34, vb_v=0.6652, c1_v=0.7998, tail_v=0.8114, replica_dc_ua=99.139, lane_ua=98.773, disable_out1_pct=0.0132, disable_out1_settle_us=0, disable_out2_pct=0.0132, disable_out2_settle_us=0, disable_out3_pct=0.0132, disable_out3_settle_us=0, disable_out4_pct=0.0132, disable_out4_settle_us=0, disable_out5_pct=0.0132, disable_out5_settle_us=0, disable_out6_pct=0.0132, disable_out6_settle_us=0, disable_out7_pct=0.0132, disable_out7_settle_us=0, disable_pct=0.0132, disable_settle_us=0, enable_out1_pct=-0.5577, enable_out1_settle_us=3.1006, enable_out2_pct=-0.5577, enable_out2_settle_us=3.1006, enable_out3_pct=-0.5577, enable_out3_settle_us=3.1006, enable_out4_pct=-0.5577, enable_out4_settle_us=3.1006 and 65 more
   row lane_isolation, met on the schematic: 0.8817 % (at most 1) at fast_hot_low; 9 values from 0.4035 to 0.8817
   row replica_switch_off, met on the schematic: 0.1472 % (at most 1) at ff_wcs_cold; 9 values from 0.0018 to 0.1472
   row lane_off_current, met on the schematic: 0.001478 uA (at most 0.1) at fast_hot_low; 9 values from 0.000726 to 0.001478
   Not a sign-off. Schematic of umabias_ota, umabias_startup, umabias_mirror, umabias_sink, umabias_comparator and 3 more; runs in build/crossings/lane_step/spec

Failures
--------

* ``powerdown`` exited with status 1.
* ``powerdown``: row powerdown_outputs, missed on the schematic: 0.245 uA (at most 0.1) at ff_wcs_hot; 9 values from 0.003311 to 0.245, 2 outside
