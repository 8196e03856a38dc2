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

calibrate
---------

::

   $ signoff sim build/crossings/umabias.toml calibrate --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 7 --out build/crossings/calibrate
   calibrate slow_cold_high: err_pct=0.9711, cal_cycles=36, idd_ua=69.57, code=54, done_us=10.55, out_min_ua=99.03, out_max_ua=99.03
   calibrate fast_hot_low: err_pct=0.01207, cal_cycles=36, idd_ua=69.63, code=14, done_us=10.8, out_min_ua=100, out_max_ua=100
   calibrate fast_cold_low: err_pct=0.2481, cal_cycles=36, idd_ua=70.01, code=42, done_us=10.8, out_min_ua=99.75, out_max_ua=99.75
   calibrate ss_bcs_cold: err_pct=0.03589, cal_cycles=36, idd_ua=70.2, code=42, done_us=10.8, out_min_ua=99.96, out_max_ua=99.96
   calibrate ss_bcs_hot: err_pct=0.08084, cal_cycles=36, idd_ua=69.77, code=14, done_us=10.8, out_min_ua=99.92, out_max_ua=99.92
   calibrate ss_wcs_hbt_bcs_cold: err_pct=0.2688, cal_cycles=36, idd_ua=70.42, code=55, done_us=10.8, out_min_ua=100.3, out_max_ua=100.3
   calibrate ss_wcs_hbt_bcs_hot: err_pct=0.379, cal_cycles=36, idd_ua=70.1, code=32, done_us=10.8, out_min_ua=100.4, out_max_ua=100.4
   calibrate ff_wcs_cold: err_pct=0.2776, cal_cycles=36, idd_ua=70.46, code=55, done_us=10.55, out_min_ua=100.3, out_max_ua=100.3
   calibrate ff_wcs_hot: err_pct=0.3026, cal_cycles=36, idd_ua=70.09, code=33, done_us=10.55, out_min_ua=100.3, out_max_ua=100.3
   row cal_typical, met on the schematic: 0.9711 % (at most 3) at slow_cold_high; 9 values from 0.01207 to 0.9711
   row cal_corners, met on the schematic: 0.9711 % (at most 3) at slow_cold_high; 9 values from 0.01207 to 0.9711
   row cal_time, met on the schematic: 36 cycles (at most 40) at slow_cold_high; 9 values from 36 to 36
   row supply_current, met on the schematic: 70.46 uA (at most 150) at ff_wcs_cold; 9 values from 69.57 to 70.46
   Not a sign-off. Schematic of sg13g2_inv_1, sg13g2_buf_2, umabias_ota, umabias_startup, umabias_mirror and 2 more; runs in build/crossings/calibrate/spec

comparator
----------

::

   $ signoff sim build/crossings/umabias.toml comparator --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 7 --out build/crossings/comparator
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

::

   $ signoff sim build/crossings/umabias.toml startup --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 7 --out build/crossings/startup
   startup slow_cold_high: wait_ua=16.659..16.731, vb_v=0.7613, c1_v=0.70428, c2_v=0.70353, core_ua=16.659, settle_us=0.21852, overshoot_pct=60.181
   startup fast_hot_low: wait_ua=26.56, vb_v=0.65732, c1_v=0.57652, c2_v=0.57688, core_ua=26.56, settle_us=0, overshoot_pct=0.9141
   startup fast_cold_low: wait_ua=19.809, vb_v=0.75248, c1_v=0.60378, c2_v=0.60262, core_ua=19.809, settle_us=0, overshoot_pct=21.849
   startup ss_bcs_cold: wait_ua=19.955, vb_v=0.75277, c1_v=0.50325, c2_v=0.503, core_ua=19.955, settle_us=0.081712, overshoot_pct=37.042
   startup ss_bcs_hot: wait_ua=26.701, vb_v=0.65762, c1_v=0.4709, c2_v=0.47221, core_ua=26.701, settle_us=0.066658, overshoot_pct=2.4193
   startup ss_wcs_hbt_bcs_cold: wait_ua=16.764, vb_v=0.74854, c1_v=0.52382, c2_v=0.52354, core_ua=16.764, settle_us=0.17669, overshoot_pct=42.702
   startup ss_wcs_hbt_bcs_hot: wait_ua=22.399, vb_v=0.65195, c1_v=0.49879, c2_v=0.50001, core_ua=22.399, settle_us=0.075357, overshoot_pct=0.20106
   startup ff_wcs_cold: wait_ua=16.521..16.586, vb_v=0.76097, c1_v=0.80461, c2_v=0.80296, core_ua=16.521, settle_us=0.14886, overshoot_pct=43.631
   startup ff_wcs_hot: wait_ua=21.982..22.042, vb_v=0.66822, c1_v=0.78611, c2_v=0.7848, core_ua=21.982, settle_us=0.07976, overshoot_pct=2.4978
   row startup, met on the schematic: 16.5214 uA (at least 10) at ff_wcs_cold; 9 values from 16.521 to 26.701
   Not a sign-off. Schematic of sg13g2_buf_2, umabias_ota, umabias_startup, umabias_mirror, umabias_sink; runs in build/crossings/startup/spec

recovery
--------

::

   $ signoff sim build/crossings/umabias.toml recovery --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 7 --out build/crossings/recovery
   recovery slow_cold_high: ramp_ua=16.73, collapsed_ua=16.73, zero_ua=16.73, error_pct=3.0744e-07
   recovery fast_hot_low: ramp_ua=26.56, collapsed_ua=26.56, zero_ua=26.56, error_pct=4.1795e-07
   recovery fast_cold_low: ramp_ua=19.809, collapsed_ua=19.809, zero_ua=19.809, error_pct=4.0527e-07
   recovery ss_bcs_cold: ramp_ua=19.955, collapsed_ua=19.955, zero_ua=19.955, error_pct=9.3337e-08
   recovery ss_bcs_hot: ramp_ua=26.701, collapsed_ua=26.701, zero_ua=26.701, error_pct=1.3023e-07
   recovery ss_wcs_hbt_bcs_cold: ramp_ua=16.764, collapsed_ua=16.764, zero_ua=16.764, error_pct=5.3423e-08
   recovery ss_wcs_hbt_bcs_hot: ramp_ua=22.399, collapsed_ua=22.399, zero_ua=22.399, error_pct=1.1755e-07
   recovery ff_wcs_cold: ramp_ua=16.586, collapsed_ua=16.586, zero_ua=16.586, error_pct=4.7306e-07
   recovery ff_wcs_hot: ramp_ua=22.042, collapsed_ua=22.042, zero_ua=22.042, error_pct=8.7291e-08
   row recovery, met on the schematic: 4.73063e-07 % (at most 1) at ff_wcs_cold; 9 values from 5.3423e-08 to 4.7306e-07
   Not a sign-off. Schematic of sg13g2_buf_2, umabias_ota, umabias_startup, umabias_mirror, umabias_sink; runs in build/crossings/recovery/spec

tempco
------

::

   $ signoff sim build/crossings/umabias.toml tempco --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 7 --out build/crossings/tempco
   tempco slow_cold_high: cold_ua=84.137, hot_ua=111.47, ratio=1.3249
   tempco fast_hot_low: cold_ua=99.752, hot_ua=134.34, ratio=1.3467
   tempco fast_cold_low: cold_ua=99.752, hot_ua=134.34, ratio=1.3467
   tempco ss_bcs_cold: cold_ua=99.964, hot_ua=134.06, ratio=1.3411
   tempco ss_bcs_hot: cold_ua=99.964, hot_ua=134.06, ratio=1.3411
   tempco ss_wcs_hbt_bcs_cold: cold_ua=84.11, hot_ua=112.73, ratio=1.3403
   tempco ss_wcs_hbt_bcs_hot: cold_ua=84.11, hot_ua=112.73, ratio=1.3403
   tempco ff_wcs_cold: cold_ua=83.865, hot_ua=111.58, ratio=1.3304
   tempco ff_wcs_hot: cold_ua=83.865, hot_ua=111.58, ratio=1.3304
   row tempco, met on the schematic: 1.3467 (at least 1.2, at most 1.42) at fast_hot_low; 9 values from 1.3249 to 1.3467
   Not a sign-off. Schematic of umabias_ota, umabias_startup, umabias_mirror, umabias_sink, umabias_comparator; runs in build/crossings/tempco/spec

output
------

::

   $ signoff sim build/crossings/umabias.toml output --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 4 --out build/crossings/output
   output slow_cold_high: code=54, cold_ua=99.291, hot_ua=131.35, load_cold_pct=0.6025, load_hot_pct=0.5566, line_cold_pct=1.3552, line_hot_pct=1.1144, load_pct=0.6025, line_pct=1.3552
   output fast_hot_low: code=42, cold_ua=99.909, hot_ua=134.5, load_cold_pct=0.5051, load_hot_pct=0.4659, line_cold_pct=1.2292, line_hot_pct=0.9349, load_pct=0.5051, line_pct=1.2292
   output fast_cold_low: code=42, cold_ua=99.909, hot_ua=134.5, load_cold_pct=0.5051, load_hot_pct=0.4659, line_cold_pct=1.2292, line_hot_pct=0.9349, load_pct=0.5051, line_pct=1.2292
   output ss_bcs_cold: code=42, cold_ua=100.23, hot_ua=134.39, load_cold_pct=0.5067, load_hot_pct=0.4689, line_cold_pct=1.2637, line_hot_pct=0.9722, load_pct=0.5067, line_pct=1.2637
   output ss_bcs_hot: code=42, cold_ua=100.23, hot_ua=134.39, load_cold_pct=0.5067, load_hot_pct=0.4689, line_cold_pct=1.2637, line_hot_pct=0.9722, load_pct=0.5067, line_pct=1.2637
   output ss_wcs_hbt_bcs_cold: code=55, cold_ua=100.53, hot_ua=134.46, load_cold_pct=0.5063, load_hot_pct=0.4689, line_cold_pct=1.2656, line_hot_pct=0.9727, load_pct=0.5063, line_pct=1.2656
   output ss_wcs_hbt_bcs_hot: code=55, cold_ua=100.53, hot_ua=134.46, load_cold_pct=0.5063, load_hot_pct=0.4689, line_cold_pct=1.2656, line_hot_pct=0.9727, load_pct=0.5063, line_pct=1.2656
   output ff_wcs_cold: code=55, cold_ua=100.44, hot_ua=133.36, load_cold_pct=0.5971, load_hot_pct=0.5512, line_cold_pct=1.3233, line_hot_pct=1.0683, load_pct=0.5971, line_pct=1.3233
   output ff_wcs_hot: code=55, cold_ua=100.44, hot_ua=133.36, load_cold_pct=0.5971, load_hot_pct=0.5512, line_cold_pct=1.3233, line_hot_pct=1.0683, load_pct=0.5971, line_pct=1.3233
   row load_regulation, met on the schematic: 0.6025 % (at most 1) at slow_cold_high; 9 values from 0.5051 to 0.6025
   row line_regulation, missed on the schematic: 1.3552 % (at most 1) at slow_cold_high; 9 values from 1.2292 to 1.3552, 9 outside
   row load_regulation_hot, met on the schematic: 0.5566 % (at most 1) at slow_cold_high; 9 values from 0.4659 to 0.5566
   Not a sign-off. Schematic of umabias_ota, umabias_startup, umabias_mirror, umabias_sink, umabias_comparator; runs in build/crossings/output/spec

loop
----

::

   $ signoff sim build/crossings/umabias.toml loop --corner slow_cold_high,fast_hot_low,fast_cold_low,ss_bcs_cold,ss_bcs_hot,ss_wcs_hbt_bcs_cold,ss_wcs_hbt_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 7 --out build/crossings/loop
   loop slow_cold_high: ugf_hz=2.5155e+06, phase_ugf=-101.02, pm_deg=78.981
   loop fast_hot_low: ugf_hz=3.7924e+06, phase_ugf=-106.71, pm_deg=73.293
   loop fast_cold_low: ugf_hz=3.7781e+06, phase_ugf=-106.21, pm_deg=73.79
   loop ss_bcs_cold: ugf_hz=3.8077e+06, phase_ugf=-105.81, pm_deg=74.189
   loop ss_bcs_hot: ugf_hz=3.8318e+06, phase_ugf=-106.42, pm_deg=73.575
   loop ss_wcs_hbt_bcs_cold: ugf_hz=2.5401e+06, phase_ugf=-101.46, pm_deg=78.537
   loop ss_wcs_hbt_bcs_hot: ugf_hz=2.5525e+06, phase_ugf=-101.88, pm_deg=78.119
   loop ff_wcs_cold: ugf_hz=2.4842e+06, phase_ugf=-101.26, pm_deg=78.744
   loop ff_wcs_hot: ugf_hz=2.456e+06, phase_ugf=-101.21, pm_deg=78.789
   row loop_phase_margin, met on the schematic: 73.2928 deg (at least 55) at fast_hot_low; 9 values from 73.293 to 78.981
   Not a sign-off. Schematic of umabias_ota, umabias_startup, umabias_mirror, umabias_sink; runs in build/crossings/loop/spec

Failures
--------

* ``output`` exited with status 1.
* ``output``: row line_regulation, missed on the schematic: 1.3552 % (at most 1) at slow_cold_high; 9 values from 1.2292 to 1.3552, 9 outside
