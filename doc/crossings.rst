Crossings
=========

Written by scripts/crossings.tcl (``make crossings``) from ``signoff sim`` runs
of the schematic (xschem netlists of the leaf cells) on the corners of
crossings/crossings.toml. A figure is marked met or missed where the
specification gives it a limit. The offset bench is not run here, because
its row is a mismatch run at the typical corner. The 1.5 V corner lies below
the supply range and checks the OTA's headroom margin.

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

Command: ``signoff sim crossings/crossings.toml ota1 --corner ss_cold_rc_low,ff_hot_low_rc_low,ff_hot_low_rc_high,ff_hot_rc_high,ss_cold_1v5`` (exit status 0)

- ss_cold_rc_low: gain_db = 72.16 (met), ugb_mhz = 8.5944 (met), pm_deg = 90.108 (met), cm_pm_deg = 66.548 (met)
- ff_hot_low_rc_low: gain_db = 70.017 (met), ugb_mhz = 7.8662 (met), pm_deg = 85.499 (met), cm_pm_deg = 63.154 (met)
- ff_hot_low_rc_high: gain_db = 69.84 (met), ugb_mhz = 4.9356 (met), pm_deg = 89.428 (met), cm_pm_deg = 67.52 (met)
- ff_hot_rc_high: gain_db = 70.256 (met), ugb_mhz = 5.157 (met), pm_deg = 90.639 (met), cm_pm_deg = 67.079 (met)
- ss_cold_1v5: gain_db = 71.012 (met), ugb_mhz = 5.228 (met), pm_deg = 92.926 (met), cm_pm_deg = 70.751 (met)

ota2
----

Command: ``signoff sim crossings/crossings.toml ota2 --corner ss_cold_rc_low,ff_hot_low_rc_low,ff_hot_low_rc_high,ff_hot_rc_high,ss_cold_1v5`` (exit status 0)

- ss_cold_rc_low: gain_db = 76.88 (met), ugb_mhz = 9.0293 (met), pm_deg = 89.599 (met), cm_pm_deg = 66.692 (met)
- ff_hot_low_rc_low: gain_db = 74.849 (met), ugb_mhz = 8.2828 (met), pm_deg = 84.463 (met), cm_pm_deg = 62.824 (met)
- ff_hot_low_rc_high: gain_db = 75.127 (met), ugb_mhz = 5.2108 (met), pm_deg = 89.019 (met), cm_pm_deg = 67.167 (met)
- ff_hot_rc_high: gain_db = 75.662 (met), ugb_mhz = 5.4353 (met), pm_deg = 90.399 (met), cm_pm_deg = 66.602 (met)
- ss_cold_1v5: gain_db = 75.99 (met), ugb_mhz = 5.5054 (met), pm_deg = 92.807 (met), cm_pm_deg = 70.772 (met)

noise
-----

Command: ``signoff sim crossings/crossings.toml noise --corner ss_cold_rc_low,ff_hot_low_rc_low,ff_hot_low_rc_high,ff_hot_rc_high`` (exit status 0)

- ss_cold_rc_low: vn_uvrms = 36.253 (met)
- ff_hot_low_rc_low: vn_uvrms = 29.229 (met)
- ff_hot_low_rc_high: vn_uvrms = 31.011 (met)
- ff_hot_rc_high: vn_uvrms = 30.331 (met)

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

- ss_cold_rc_low: error_pct = 0 (met), eld_ns = 8.355 (met), idd_ua = 91.4, head_mv = 1.032, v1_peak_v = 0.398, v2_peak_v = 0.305
- ff_hot_low_rc_low: error_pct = 0 (met), eld_ns = 6.673 (met), idd_ua = 118.74, head_mv = 2.43, v1_peak_v = 0.388, v2_peak_v = 0.29
- ff_hot_low_rc_high: error_pct = 0 (met), eld_ns = 8.854 (met), idd_ua = 82.04, head_mv = 0.432, v1_peak_v = 0.226, v2_peak_v = 0.1
- ff_hot_rc_high: error_pct = 1 (met), eld_ns = 7.749 (met), idd_ua = 87.57, head_mv = 1.233, v1_peak_v = 0.235, v2_peak_v = 0.116

loop_ref1k
----------

Command: ``signoff sim crossings/crossings.toml loop_ref1k --corner tt,ss_cold`` (exit status 0)

- tt: error_pct = 1 (met), eld_ns = 7.223 (met), vrefp_other_ua = 1.986
- ss_cold: error_pct = 1 (met), eld_ns = 11.001 (met), vrefp_other_ua = 1.816

startup_cases
-------------

Command: ``signoff sim crossings/crossings.toml startup_cases --corner ss_cold,ff_hot`` (exit status 0)

- ss_cold: iref_fast_ua = 3.4174 (met), iref_slow_ua = 3.4174 (met), iref_dip_low_ua = 0.045008, iref_dip_ua = 3.4174 (met)
- ff_hot: iref_fast_ua = 7.0392 (met), iref_slow_ua = 7.0392 (met), iref_dip_low_ua = 1.3284, iref_dip_ua = 7.0392 (met)

Runs with a failure or a missed figure: 0
