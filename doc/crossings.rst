Crossings
=========

Written by scripts/crossings.tcl (``make crossings``) from ``signoff sim`` runs
of the schematic (xschem netlists of the leaf cells) on the corners of
crossings/crossings.toml. A figure is marked met or missed where the
specification gives it a limit. The offset bench is not run here, because
its row is a mismatch run at the typical corner. The 1.5 V corner lies below
the supply range and checks the OTA's headroom margin.

- ff_hot_low: ff, 1.62 V, 85 C, resistors and capacitors typical
- ss_cold_rc_low: ss, 1.62 V, -40 C, resistors and capacitors low
- ff_hot_low_rc_low: ff, 1.62 V, 85 C, resistors and capacitors low
- ff_hot_low_rc_high: ff, 1.62 V, 85 C, resistors and capacitors high
- ff_hot_rc_high: ff, 1.98 V, 85 C, resistors and capacitors high
- ss_cold_1v5: ss, 1.5 V, -40 C, resistors and capacitors high, below the supply range
- tt: tt, 1.8 V, 27 C
- ss_cold: ss, 1.62 V, -40 C, resistors and capacitors high
- ff_hot: ff, 1.98 V, 85 C, resistors and capacitors low

ota1
----

Command: ``signoff sim crossings/crossings.toml ota1 --corner ff_hot_low,ss_cold_rc_low,ff_hot_low_rc_low,ff_hot_low_rc_high,ff_hot_rc_high,ss_cold_1v5`` (exit status 0)

- ff_hot_low: gain_db = 70.551 (met), ugb_mhz = 7.919 (met), pm_deg = 78.517 (met), cm_pm_deg = 65.792 (met), pm_code0_deg = 81.422 (met), pm_code15_deg = 76.319 (met), cm_pm_code0_deg = 65.89 (met), cm_pm_code15_deg = 65.633 (met)
- ss_cold_rc_low: gain_db = 72.656 (met), ugb_mhz = 10.869 (met), pm_deg = 76.602 (met), cm_pm_deg = 66.768 (met), pm_code0_deg = 79.152 (met), pm_code15_deg = 74.777 (met), cm_pm_code0_deg = 66.834 (met), cm_pm_code15_deg = 66.647 (met)
- ff_hot_low_rc_low: gain_db = 70.515 (met), ugb_mhz = 9.7092 (met), pm_deg = 73.201 (met), cm_pm_deg = 63.158 (met), pm_code0_deg = 76.085 (met), pm_code15_deg = 71.041 (met), cm_pm_code0_deg = 63.239 (met), cm_pm_code15_deg = 63 (met)
- ff_hot_low_rc_high: gain_db = 70.411 (met), ugb_mhz = 6.6589 (met), pm_deg = 83.123 (met), cm_pm_deg = 68.072 (met), pm_code0_deg = 86.026 (met), pm_code15_deg = 80.922 (met), cm_pm_code0_deg = 68.175 (met), cm_pm_code15_deg = 67.917 (met)
- ff_hot_rc_high: gain_db = 70.842 (met), ugb_mhz = 7.1037 (met), pm_deg = 82.59 (met), cm_pm_deg = 67.612 (met), pm_code0_deg = 85.177 (met), pm_code15_deg = 80.545 (met), cm_pm_code0_deg = 67.749 (met), cm_pm_code15_deg = 67.422 (met)
- ss_cold_1v5: gain_db = 71.554 (met), ugb_mhz = 7.0281 (met), pm_deg = 87.126 (met), cm_pm_deg = 71.494 (met), pm_code0_deg = 88.808 (met), pm_code15_deg = 85.619 (met), cm_pm_code0_deg = 71.497 (met), cm_pm_code15_deg = 71.444 (met)

ota2
----

Command: ``signoff sim crossings/crossings.toml ota2 --corner ff_hot_low,ss_cold_rc_low,ff_hot_low_rc_low,ff_hot_low_rc_high,ff_hot_rc_high,ss_cold_1v5`` (exit status 0)

- ff_hot_low: gain_db = 75.069 (met), ugb_mhz = 8.4132 (met), pm_deg = 75.316 (met), cm_pm_deg = 65.354 (met), pm_code0_deg = 77.809 (met), pm_code15_deg = 73.351 (met), cm_pm_code0_deg = 65.567 (met), cm_pm_code15_deg = 65.126 (met)
- ss_cold_rc_low: gain_db = 76.881 (met), ugb_mhz = 11.541 (met), pm_deg = 73.64 (met), cm_pm_deg = 66.816 (met), pm_code0_deg = 75.843 (met), pm_code15_deg = 72.057 (met), cm_pm_code0_deg = 66.974 (met), cm_pm_code15_deg = 66.643 (met)
- ff_hot_low_rc_low: gain_db = 74.849 (met), ugb_mhz = 10.248 (met), pm_deg = 69.917 (met), cm_pm_deg = 62.735 (met), pm_code0_deg = 72.38 (met), pm_code15_deg = 67.999 (met), cm_pm_code0_deg = 62.937 (met), cm_pm_code15_deg = 62.507 (met)
- ff_hot_low_rc_high: gain_db = 75.13 (met), ugb_mhz = 7.1259 (met), pm_deg = 79.972 (met), cm_pm_deg = 67.663 (met), pm_code0_deg = 82.464 (met), pm_code15_deg = 78 (met), cm_pm_code0_deg = 67.877 (met), cm_pm_code15_deg = 67.442 (met)
- ff_hot_rc_high: gain_db = 75.663 (met), ugb_mhz = 7.577 (met), pm_deg = 79.415 (met), cm_pm_deg = 67.101 (met), pm_code0_deg = 81.462 (met), pm_code15_deg = 77.675 (met), cm_pm_code0_deg = 67.346 (met), cm_pm_code15_deg = 66.847 (met)
- ss_cold_1v5: gain_db = 75.99 (met), ugb_mhz = 7.5659 (met), pm_deg = 84.364 (met), cm_pm_deg = 71.447 (met), pm_code0_deg = 85.718 (met), pm_code15_deg = 83.098 (met), cm_pm_code0_deg = 71.538 (met), cm_pm_code15_deg = 71.347 (met)

noise
-----

Command: ``signoff sim crossings/crossings.toml noise --corner ss_cold_rc_low,ff_hot_low_rc_low,ff_hot_low_rc_high,ff_hot_rc_high`` (exit status 0)

- ss_cold_rc_low: vn_uvrms = 29.095 (met)
- ff_hot_low_rc_low: vn_uvrms = 27.837 (met)
- ff_hot_low_rc_high: vn_uvrms = 30.308 (met)
- ff_hot_rc_high: vn_uvrms = 30.117 (met)

startup
-------

Command: ``signoff sim crossings/crossings.toml startup --corner ss_cold_rc_low,ff_hot_low_rc_low,ff_hot_low_rc_high,ff_hot_rc_high,ss_cold_1v5`` (exit status 0)

- ss_cold_rc_low: iref_ua = 4.9695 (met)
- ff_hot_low_rc_low: iref_ua = 6.709 (met)
- ff_hot_low_rc_high: iref_ua = 4.5132 (met)
- ff_hot_rc_high: iref_ua = 4.7474 (met)
- ss_cold_1v5: iref_ua = 3.3217 (met)

decision
--------

Command: ``signoff sim crossings/crossings.toml decision --corner ss_cold_rc_low,ff_hot_low_rc_low,ff_hot_low_rc_high,ff_hot_rc_high,ff_hot`` (exit status 0)

- ss_cold_rc_low: td_ns = 6.96, decide_1mv_ns = 1.781, decide_100uv_ns = 2.165, td_over_decide = 3.2148 (met)
- ff_hot_low_rc_low: td_ns = 5.6758, decide_1mv_ns = 1.1582, decide_100uv_ns = 1.1855, td_over_decide = 4.7878 (met)
- ff_hot_low_rc_high: td_ns = 8.1288, decide_1mv_ns = 1.1583, decide_100uv_ns = 1.1855, td_over_decide = 6.8568 (met)
- ff_hot_rc_high: td_ns = 7.0263, decide_1mv_ns = 1.041, decide_100uv_ns = 1.1494, td_over_decide = 6.1132 (met)
- ff_hot: td_ns = 4.7604, decide_1mv_ns = 1.041, decide_100uv_ns = 1.1494, td_over_decide = 4.1418 (met)

loop
----

Command: ``signoff sim crossings/crossings.toml loop --corner ss_cold_rc_low,ff_hot_low_rc_low,ff_hot_low_rc_high,ff_hot_rc_high`` (exit status 0)

- ss_cold_rc_low: error_pct = 0 (met), eld_ns = 8.322 (met), idd_ua = 89.38, head_mv = 0.747, v1_peak_v = 0.413, v2_peak_v = 0.245
- ff_hot_low_rc_low: error_pct = 0 (met), eld_ns = 6.646 (met), idd_ua = 116.89, head_mv = 0.729, v1_peak_v = 0.334, v2_peak_v = 0.153
- ff_hot_low_rc_high: error_pct = 0 (met), eld_ns = 8.923 (met), idd_ua = 80.65, head_mv = 0.682, v1_peak_v = 0.248, v2_peak_v = 0.089
- ff_hot_rc_high: error_pct = 1 (met), eld_ns = 7.735 (met), idd_ua = 86.17, head_mv = 1.241, v1_peak_v = 0.255, v2_peak_v = 0.1

loop_ref1k
----------

Command: ``signoff sim crossings/crossings.toml loop_ref1k --corner tt,ss_cold`` (exit status 0)

- tt: error_pct = 0 (met), eld_ns = 7.188 (met), vrefp_other_ua = 0.335
- ss_cold: error_pct = 1 (met), eld_ns = 11.327 (met), vrefp_other_ua = 0.306

startup_cases
-------------

Command: ``signoff sim crossings/crossings.toml startup_cases --corner ss_cold,ff_hot`` (exit status 0)

- ss_cold: iref_fast_ua = 3.4174 (met), iref_slow_ua = 3.4174 (met), iref_dip_low_ua = 0.045009, iref_dip_ua = 3.4174 (met)
- ff_hot: iref_fast_ua = 7.0392 (met), iref_slow_ua = 7.0392 (met), iref_dip_low_ua = 1.3284, iref_dip_ua = 7.0392 (met)

Runs with a failure or a missed figure: 0
