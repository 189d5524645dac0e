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

- ss_cold_rc_low: gain_db = 72.164 (met), ugb_mhz = 8.5985 (met), pm_deg = 90.154 (met), cm_pm_deg = 66.561 (met)
- ff_hot_low_rc_low: gain_db = 70.017 (met), ugb_mhz = 7.8678 (met), pm_deg = 85.553 (met), cm_pm_deg = 63.17 (met)
- ff_hot_low_rc_high: gain_db = 69.842 (met), ugb_mhz = 4.9372 (met), pm_deg = 89.484 (met), cm_pm_deg = 67.535 (met)
- ff_hot_rc_high: gain_db = 70.257 (met), ugb_mhz = 5.1581 (met), pm_deg = 90.687 (met), cm_pm_deg = 67.094 (met)
- ss_cold_1v5: gain_db = 71.011 (met), ugb_mhz = 5.2249 (met), pm_deg = 92.964 (met), cm_pm_deg = 70.762 (met)

ota2
----

Command: ``signoff sim crossings/crossings.toml ota2 --corner ss_cold_rc_low,ff_hot_low_rc_low,ff_hot_low_rc_high,ff_hot_rc_high,ss_cold_1v5`` (exit status 0)

- ss_cold_rc_low: gain_db = 76.881 (met), ugb_mhz = 9.0314 (met), pm_deg = 89.657 (met), cm_pm_deg = 66.704 (met)
- ff_hot_low_rc_low: gain_db = 74.849 (met), ugb_mhz = 8.2844 (met), pm_deg = 84.519 (met), cm_pm_deg = 62.837 (met)
- ff_hot_low_rc_high: gain_db = 75.13 (met), ugb_mhz = 5.2123 (met), pm_deg = 89.079 (met), cm_pm_deg = 67.181 (met)
- ff_hot_rc_high: gain_db = 75.663 (met), ugb_mhz = 5.4363 (met), pm_deg = 90.448 (met), cm_pm_deg = 66.615 (met)
- ss_cold_1v5: gain_db = 75.99 (met), ugb_mhz = 5.5046 (met), pm_deg = 92.851 (met), cm_pm_deg = 70.782 (met)

noise
-----

Command: ``signoff sim crossings/crossings.toml noise --corner ss_cold_rc_low,ff_hot_low_rc_low,ff_hot_low_rc_high,ff_hot_rc_high`` (exit status 0)

- ss_cold_rc_low: vn_uvrms = 38.025 (met)
- ff_hot_low_rc_low: vn_uvrms = 29.344 (met)
- ff_hot_low_rc_high: vn_uvrms = 31.066 (met)
- ff_hot_rc_high: vn_uvrms = 30.407 (met)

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

- ss_cold_rc_low: td_ns = 6.7545, decide_1mv_ns = 1.7043, decide_100uv_ns = 2.1075, td_over_decide = 3.205 (met)
- ff_hot_low_rc_low: td_ns = 5.568, decide_1mv_ns = 1.1111, decide_100uv_ns = 1.1846, td_over_decide = 4.7002 (met)
- ff_hot_low_rc_high: td_ns = 8.008, decide_1mv_ns = 1.111, decide_100uv_ns = 1.1846, td_over_decide = 6.7603 (met)
- ff_hot_rc_high: td_ns = 6.9229, decide_1mv_ns = 0.9603, decide_100uv_ns = 1.0545, td_over_decide = 6.5653 (met)
- ff_hot: td_ns = 4.6466, decide_1mv_ns = 0.96031, decide_100uv_ns = 1.0545, td_over_decide = 4.4066 (met)

loop
----

Command: ``signoff sim crossings/crossings.toml loop --corner ss_cold_rc_low,ff_hot_low_rc_low,ff_hot_low_rc_high,ff_hot_rc_high`` (exit status 0)

- ss_cold_rc_low: error_pct = 1 (met), eld_ns = 8.158 (met), idd_ua = 90.27, head_mv = 1.1, v1_peak_v = 0.423, v2_peak_v = 0.353
- ff_hot_low_rc_low: error_pct = 0 (met), eld_ns = 6.471 (met), idd_ua = 117.43, head_mv = 1.616, v1_peak_v = 0.377, v2_peak_v = 0.27
- ff_hot_low_rc_high: error_pct = 0 (met), eld_ns = 8.509 (met), idd_ua = 80.72, head_mv = 0.849, v1_peak_v = 0.227, v2_peak_v = 0.103
- ff_hot_rc_high: error_pct = 0 (met), eld_ns = 7.54 (met), idd_ua = 86.03, head_mv = 4.022, v1_peak_v = 0.237, v2_peak_v = 0.117

loop_ref1k
----------

Command: ``signoff sim crossings/crossings.toml loop_ref1k --corner tt,ss_cold`` (exit status 0)

- tt: error_pct = 1 (met), eld_ns = 7.053 (met), vrefp_other_ua = 1.987
- ss_cold: error_pct = 1 (met), eld_ns = 11.144 (met), vrefp_other_ua = 1.817

startup_cases
-------------

Command: ``signoff sim crossings/crossings.toml startup_cases --corner ss_cold,ff_hot`` (exit status 0)

- ss_cold: iref_fast_ua = 3.4174 (met), iref_slow_ua = 3.4174 (met), iref_dip_low_ua = 0.045008, iref_dip_ua = 3.4174 (met)
- ff_hot: iref_fast_ua = 7.0392 (met), iref_slow_ua = 7.0392 (met), iref_dip_low_ua = 1.3284, iref_dip_ua = 7.0392 (met)

Runs with a failure or a missed figure: 0
