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

calibrate
---------

Run from commit ``40c0968``.

::

   $ signoff sim build/crossings/umabias.toml calibrate --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/calibrate
   calibrate slow_cold_high: err_pct=0.1712, cal_cycles=36, idd_ua=73.95, code=56, done_us=10.55, out_min_ua=99.83, out_max_ua=99.83
   calibrate fast_hot_low: err_pct=0.4391, cal_cycles=36, idd_ua=73.18, code=16, done_us=10.8, out_min_ua=100.4, out_max_ua=100.4
   calibrate fast_cold_low: err_pct=0.2504, cal_cycles=36, idd_ua=74.04, code=44, done_us=10.8, out_min_ua=100.3, out_max_ua=100.3
   calibrate ss_bcs_cold: err_pct=0.3469, cal_cycles=36, idd_ua=73.43, code=43, done_us=10.8, out_min_ua=99.65, out_max_ua=99.65
   calibrate ss_bcs_hot: err_pct=0.292, cal_cycles=36, idd_ua=72.61, code=15, done_us=10.8, out_min_ua=99.71, out_max_ua=99.71
   calibrate ss_wcs_hbt_bcs_cold: err_pct=0.2125, cal_cycles=36, idd_ua=73.83, code=56, done_us=10.8, out_min_ua=100.2, out_max_ua=100.2
   calibrate ss_wcs_hbt_bcs_hot: err_pct=0.3608, cal_cycles=36, idd_ua=73.08, code=33, done_us=10.8, out_min_ua=100.4, out_max_ua=100.4
   calibrate ff_wcs_cold: err_pct=0.836, cal_cycles=36, idd_ua=73.65, code=56, done_us=10.55, out_min_ua=99.16, out_max_ua=99.16
   calibrate ff_wcs_hot: err_pct=0.4666, cal_cycles=36, idd_ua=73.06, code=34, done_us=10.55, out_min_ua=99.53, out_max_ua=99.53
   row cal_typical, met on the schematic: 0.836 % (at most 3) at ff_wcs_cold; 9 values from 0.1712 to 0.836
   row cal_corners, met on the schematic: 0.836 % (at most 3) at ff_wcs_cold; 9 values from 0.1712 to 0.836
   row cal_time, met on the schematic: 36 cycles (at most 40) at slow_cold_high; 9 values from 36 to 36
   row supply_current, met on the schematic: 74.04 uA (at most 150) at fast_cold_low; 9 values from 72.61 to 74.04
   Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_buf_2, umabias_ota, umabias_startup, umabias_mirror and 2 more; runs in build/crossings/calibrate/spec

comparator
----------

Run from commit ``40c0968``.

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

Run from commit ``40c0968``.

::

   $ signoff sim build/crossings/umabias.toml startup --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/startup
   startup slow_cold_high: wait_ua=16.666..16.728, vb_v=0.7613, c1_v=0.70431, c2_v=0.70354, core_ua=16.666, settle_us=0.22345, overshoot_pct=105.65
   startup fast_hot_low: wait_ua=26.584, vb_v=0.65737, c1_v=0.5763, c2_v=0.57681, core_ua=26.584, settle_us=0, overshoot_pct=9.0468
   startup fast_cold_low: wait_ua=19.826, vb_v=0.75251, c1_v=0.60363, c2_v=0.60257, core_ua=19.826, settle_us=0, overshoot_pct=52.694
   startup ss_bcs_cold: wait_ua=19.975, vb_v=0.7528, c1_v=0.50307, c2_v=0.50294, core_ua=19.974, settle_us=0.080873, overshoot_pct=78.166
   startup ss_bcs_hot: wait_ua=26.728, vb_v=0.65767, c1_v=0.47065, c2_v=0.47213, core_ua=26.728, settle_us=0.079707, overshoot_pct=17.566
   startup ss_wcs_hbt_bcs_cold: wait_ua=16.775..16.775, vb_v=0.74857, c1_v=0.52372, c2_v=0.5235, core_ua=16.775, settle_us=0.18675, overshoot_pct=82.109
   startup ss_wcs_hbt_bcs_hot: wait_ua=22.41, vb_v=0.65198, c1_v=0.49868, c2_v=0.49998, core_ua=22.41, settle_us=0.15601, overshoot_pct=15.585
   startup ff_wcs_cold: wait_ua=16.527..16.582, vb_v=0.76096, c1_v=0.80464, c2_v=0.80297, core_ua=16.527, settle_us=0.13986, overshoot_pct=79.422
   startup ff_wcs_hot: wait_ua=21.988..22.036, vb_v=0.66821, c1_v=0.78617, c2_v=0.78482, core_ua=21.988, settle_us=0.11588, overshoot_pct=16.06
   row startup, met on the schematic: 16.5272 uA (at least 10) at ff_wcs_cold; 9 values from 16.527 to 26.728
   Not a sign-off. Schematic of sg13g2_buf_2, umabias_ota, umabias_startup, umabias_mirror, umabias_sink; runs in build/crossings/startup/spec

recovery
--------

Run from commit ``40c0968``.

::

   $ signoff sim build/crossings/umabias.toml recovery --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/recovery
   recovery slow_cold_high: ramp_ua=16.728, collapsed_ua=16.728, zero_ua=16.728, error_pct=3.1109e-07
   recovery fast_hot_low: ramp_ua=26.584, collapsed_ua=26.584, zero_ua=26.584, error_pct=5.8507e-08
   recovery fast_cold_low: ramp_ua=19.826, collapsed_ua=19.826, zero_ua=19.826, error_pct=1.0362e-07
   recovery ss_bcs_cold: ramp_ua=19.974, collapsed_ua=19.974, zero_ua=19.974, error_pct=9.9108e-08
   recovery ss_bcs_hot: ramp_ua=26.728, collapsed_ua=26.728, zero_ua=26.728, error_pct=6.4642e-08
   recovery ss_wcs_hbt_bcs_cold: ramp_ua=16.775, collapsed_ua=16.775, zero_ua=16.775, error_pct=3.9437e-07
   recovery ss_wcs_hbt_bcs_hot: ramp_ua=22.41, collapsed_ua=22.41, zero_ua=22.41, error_pct=5.0174e-07
   recovery ff_wcs_cold: ramp_ua=16.582, collapsed_ua=16.582, zero_ua=16.582, error_pct=1.2237e-07
   recovery ff_wcs_hot: ramp_ua=22.036, collapsed_ua=22.036, zero_ua=22.036, error_pct=3.7693e-07
   row recovery, met on the schematic: 5.01743e-07 % (at most 1) at ss_wcs_hbt_bcs_hot; 9 values from 5.8507e-08 to 5.0174e-07
   Not a sign-off. Schematic of sg13g2_buf_2, umabias_ota, umabias_startup, umabias_mirror, umabias_sink; runs in build/crossings/recovery/spec

tempco
------

Run from commit ``40c0968``.

::

   $ signoff sim build/crossings/umabias.toml tempco --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/tempco
   tempco slow_cold_high: cold_ua=82.029, hot_ua=109.9, ratio=1.3397
   tempco fast_hot_low: cold_ua=97.712, hot_ua=133.06, ratio=1.3618
   tempco fast_cold_low: cold_ua=97.712, hot_ua=133.06, ratio=1.3618
   tempco ss_bcs_cold: cold_ua=98.399, hot_ua=133, ratio=1.3516
   tempco ss_bcs_hot: cold_ua=98.399, hot_ua=133, ratio=1.3516
   tempco ss_wcs_hbt_bcs_cold: cold_ua=82.506, hot_ua=111.61, ratio=1.3528
   tempco ss_wcs_hbt_bcs_hot: cold_ua=82.506, hot_ua=111.61, ratio=1.3528
   tempco ff_wcs_cold: cold_ua=81.383, hot_ua=109.65, ratio=1.3473
   tempco ff_wcs_hot: cold_ua=81.383, hot_ua=109.65, ratio=1.3473
   row tempco, met on the schematic: 1.36179 (at least 1.2, at most 1.42) at fast_hot_low; 9 values from 1.3397 to 1.3618
   Not a sign-off. Schematic of umabias_ota, umabias_startup, umabias_mirror, umabias_sink, umabias_comparator; runs in build/crossings/tempco/spec

output
------

Run from commit ``40c0968``.

::

   $ signoff sim build/crossings/umabias.toml output --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/output
   output slow_cold_high: code=56, cold_ua=100.09, hot_ua=133.74, load_cold_pct=0.5961, load_hot_pct=0.5509, line_cold_pct=0.7258, line_hot_pct=0.6845, load_pct=0.5961, line_pct=0.7258
   output fast_hot_low: code=44, cold_ua=100.41, hot_ua=136.62, load_cold_pct=0.4983, load_hot_pct=0.4602, line_cold_pct=0.6702, line_hot_pct=0.4554, load_pct=0.4983, line_pct=0.6702
   output fast_cold_low: code=44, cold_ua=100.41, hot_ua=136.62, load_cold_pct=0.4983, load_hot_pct=0.4602, line_cold_pct=0.6702, line_hot_pct=0.4554, load_pct=0.4983, line_pct=0.6702
   output ss_bcs_cold: code=43, cold_ua=99.914, hot_ua=135, load_cold_pct=0.5037, load_hot_pct=0.4662, line_cold_pct=0.6453, line_hot_pct=0.6086, load_pct=0.5037, line_pct=0.6453
   output ss_bcs_hot: code=43, cold_ua=99.914, hot_ua=135, load_cold_pct=0.5037, load_hot_pct=0.4662, line_cold_pct=0.6453, line_hot_pct=0.6086, load_pct=0.5037, line_pct=0.6453
   output ss_wcs_hbt_bcs_cold: code=56, cold_ua=100.48, hot_ua=135.4, load_cold_pct=0.5029, load_hot_pct=0.4669, line_cold_pct=0.648, line_hot_pct=0.6113, load_pct=0.5029, line_pct=0.648
   output ss_wcs_hbt_bcs_hot: code=56, cold_ua=100.48, hot_ua=135.4, load_cold_pct=0.5029, load_hot_pct=0.4669, line_cold_pct=0.648, line_hot_pct=0.6113, load_pct=0.5029, line_pct=0.648
   output ff_wcs_cold: code=56, cold_ua=99.318, hot_ua=133.41, load_cold_pct=0.5904, load_hot_pct=0.5451, line_cold_pct=0.741, line_hot_pct=0.5182, load_pct=0.5904, line_pct=0.741
   output ff_wcs_hot: code=56, cold_ua=99.318, hot_ua=133.41, load_cold_pct=0.5904, load_hot_pct=0.5451, line_cold_pct=0.741, line_hot_pct=0.5182, load_pct=0.5904, line_pct=0.741
   row load_regulation, met on the schematic: 0.5961 % (at most 1) at slow_cold_high; 9 values from 0.4983 to 0.5961
   row line_regulation, met on the schematic: 0.741 % (at most 1) at ff_wcs_cold; 9 values from 0.6453 to 0.741
   row load_regulation_hot, met on the schematic: 0.5509 % (at most 1) at slow_cold_high; 9 values from 0.4602 to 0.5509
   Not a sign-off. Schematic of umabias_ota, umabias_startup, umabias_mirror, umabias_sink, umabias_comparator; runs in build/crossings/output/spec

loop
----

Run from commit ``40c0968``.

::

   $ signoff sim build/crossings/umabias.toml loop --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/loop
   loop slow_cold_high: ugf_hz=2.494e+06, phase_ugf=-101.05, pm_deg=78.947
   loop fast_hot_low: ugf_hz=3.7719e+06, phase_ugf=-106.87, pm_deg=73.133
   loop fast_cold_low: ugf_hz=3.7396e+06, phase_ugf=-106.29, pm_deg=73.714
   loop ss_bcs_cold: ugf_hz=3.7761e+06, phase_ugf=-105.84, pm_deg=74.156
   loop ss_bcs_hot: ugf_hz=3.8158e+06, phase_ugf=-106.6, pm_deg=73.399
   loop ss_wcs_hbt_bcs_cold: ugf_hz=2.5195e+06, phase_ugf=-101.49, pm_deg=78.511
   loop ss_wcs_hbt_bcs_hot: ugf_hz=2.5454e+06, phase_ugf=-102, pm_deg=78.003
   loop ff_wcs_cold: ugf_hz=2.4594e+06, phase_ugf=-101.3, pm_deg=78.703
   loop ff_wcs_hot: ugf_hz=2.4454e+06, phase_ugf=-101.3, pm_deg=78.697
   row loop_phase_margin, met on the schematic: 73.1332 deg (at least 55) at fast_hot_low; 9 values from 73.133 to 78.947
   Not a sign-off. Schematic of umabias_ota, umabias_startup, umabias_mirror, umabias_sink; runs in build/crossings/loop/spec

noise
-----

Run from commit ``40c0968``.

::

   $ signoff sim build/crossings/umabias.toml noise --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/noise
   noise slow_cold_high: output_ua=82.316, vb_v=0.76128, c1_v=0.7044, unit_ohm=299.15, density_1khz_pa=294.75, density_1mhz_pa=35.496, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=154.32, band_na=152.34, unit_ratio=1.001
   noise fast_hot_low: output_ua=133.32, vb_v=0.65738, c1_v=0.57623, unit_ohm=251.82, density_1khz_pa=374.64, density_1mhz_pa=43.587, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=191.93, band_na=189.37, unit_ratio=1.0006
   noise fast_cold_low: output_ua=97.943, vb_v=0.75252, c1_v=0.60358, unit_ohm=251.29, density_1khz_pa=312.01, density_1mhz_pa=38.396, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=167.19, band_na=165.15, unit_ratio=1.0008
   noise ss_bcs_cold: output_ua=98.738, vb_v=0.75282, c1_v=0.50298, unit_ohm=251.29, density_1khz_pa=327.83, density_1mhz_pa=37.616, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=166.11, band_na=163.84, unit_ratio=1.0008
   noise ss_bcs_hot: output_ua=133.43, vb_v=0.65769, c1_v=0.47053, unit_ohm=251.82, density_1khz_pa=388.08, density_1mhz_pa=42.982, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=190.28, band_na=187.51, unit_ratio=1.0006
   noise ss_wcs_hbt_bcs_cold: output_ua=82.795, vb_v=0.74858, c1_v=0.52365, unit_ohm=299.15, density_1khz_pa=295.19, density_1mhz_pa=34.912, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=154.04, band_na=152.06, unit_ratio=1.001
   noise ss_wcs_hbt_bcs_hot: output_ua=111.94, vb_v=0.652, c1_v=0.49859, unit_ohm=300.43, density_1khz_pa=348.4, density_1mhz_pa=39.981, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=177.21, band_na=174.81, unit_ratio=1.0008
   noise ff_wcs_cold: output_ua=81.575, vb_v=0.76095, c1_v=0.80469, unit_ohm=299.15, density_1khz_pa=280.49, density_1mhz_pa=35.687, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=155.18, band_na=153.41, unit_ratio=1.001
   noise ff_wcs_hot: output_ua=109.86, vb_v=0.66819, c1_v=0.78624, unit_ohm=300.43, density_1khz_pa=335.32, density_1mhz_pa=40.275, density_1khz_at_hz=1000, density_1mhz_at_hz=1e+06, total_na=178.27, band_na=176.06, unit_ratio=1.0008
   Not a sign-off. Schematic of umabias_ota, umabias_startup, umabias_mirror, umabias_sink, umabias_comparator; runs in build/crossings/noise/spec

Failures
--------

None were printed.
