Power-mode runs
===============

Written by scripts/modes.tcl (``make modes``) from ``signoff sim`` runs of the
whole loop, the first integrator drawn and extracted (capacitance only) and
the other cells as schematics, on the corners of datasheet/runs.toml. A
figure is marked met or missed where the design gives it a limit.

wake
----

Command: ``signoff sim datasheet/runs.toml modes_wake --corner tt,ss_cold,ff_hot --out build/modes/0`` (exit status 0, 18.3 minutes)

- tt: wakeup_cycles = 0 (met), v1_at_clock_mv = 2.039, v2_at_clock_mv = 0.073, v1_before_clock_mv = 258.52, v2_before_clock_mv = 37.15
- ss_cold: wakeup_cycles = 0 (met), v1_at_clock_mv = 111.16, v2_at_clock_mv = 4.339, v1_before_clock_mv = 547.42, v2_before_clock_mv = 133.04
- ff_hot: wakeup_cycles = 0 (met), v1_at_clock_mv = 0.999, v2_at_clock_mv = 0.004, v1_before_clock_mv = 220.58, v2_before_clock_mv = 179.04

sleep t_sleep=20u
-----------------

Command: ``signoff sim datasheet/runs.toml modes_sleep --corner tt,ss_cold,ff_hot --out build/modes/1 --at t_sleep=20u`` (exit status 0, 19.6 minutes)

- tt: wakeup_cycles = 0 (met), dout_low_ns = 0.82, v1_asleep_mv = 62.806, v2_asleep_mv = 22.484
- ss_cold: wakeup_cycles = 0 (met), dout_low_ns = 0, v1_asleep_mv = 37.922, v2_asleep_mv = 10.018
- ff_hot: wakeup_cycles = 0 (met), dout_low_ns = 0.58, v1_asleep_mv = 78.587, v2_asleep_mv = 23.913

sleep t_sleep=1u
----------------

Command: ``signoff sim datasheet/runs.toml modes_sleep --corner tt,ss_cold,ff_hot --out build/modes/2 --at t_sleep=1u`` (exit status 0, 11.0 minutes)

- tt: wakeup_cycles = 0 (met), dout_low_ns = 0.82, v1_asleep_mv = 98.047, v2_asleep_mv = 6.368
- ss_cold: wakeup_cycles = 0 (met), dout_low_ns = 0, v1_asleep_mv = 47.602, v2_asleep_mv = 1.954
- ff_hot: wakeup_cycles = 0 (met), dout_low_ns = 0.58, v1_asleep_mv = 129.86, v2_asleep_mv = 11.115

clock_stop stop_high=1
----------------------

Command: ``signoff sim datasheet/runs.toml modes_clock_stop --corner tt,ss_cold,ff_hot --out build/modes/3 --at stop_high=1`` (exit status 0, 12.5 minutes)

- tt: recovery_cycles = 1, v1_stopped_peak_v = 1.819, v2_stopped_peak_v = 1.81
- ss_cold: recovery_cycles = 5, v1_stopped_peak_v = 1.6, v2_stopped_peak_v = 1.62
- ff_hot: recovery_cycles = 2, v1_stopped_peak_v = 1.964, v2_stopped_peak_v = 1.967

clock_stop stop_high=0
----------------------

Command: ``signoff sim datasheet/runs.toml modes_clock_stop --corner tt,ss_cold,ff_hot --out build/modes/4 --at stop_high=0`` (exit status 0, 8.3 minutes)

- tt: recovery_cycles = 6, v1_stopped_peak_v = 1.769, v2_stopped_peak_v = 1.786
- ss_cold: recovery_cycles = 6, v1_stopped_peak_v = 1.568, v2_stopped_peak_v = 1.609
- ff_hot: recovery_cycles = 5, v1_stopped_peak_v = 1.945, v2_stopped_peak_v = 1.962

supply_ramp
-----------

Command: ``signoff sim datasheet/runs.toml modes_ramp --corner tt,ss_cold,ff_hot --out build/modes/5`` (exit status 0, 0.5 minutes)

- tt: peak_vdd_ma = 0.056, ibias1_mv = 0 (met), settle_ua = 0.10304
- ss_cold: peak_vdd_ma = 0.0374, ibias1_mv = 0 (met), settle_ua = 0.00071
- ff_hot: peak_vdd_ma = 0.0632, ibias1_mv = 0.006 (met), settle_ua = 1.4374

vdd_off
-------

Command: ``signoff sim datasheet/runs.toml modes_vdd_off --corner tt,ss_cold,ff_hot --out build/modes/6`` (exit status 0, 10.5 minutes)

- tt: vrefp_vdd_off_na = 1.581 (met), vdd_out_vdd_off_na = 0.23 (met), vrefp_dip_peak_ua = 12.007, vdd_out_dip_peak_ua = 51.11, recovery_cycles = 0
- ss_cold: vrefp_vdd_off_na = 0.017 (met), vdd_out_vdd_off_na = 0.012 (met), vrefp_dip_peak_ua = 9.8867, vdd_out_dip_peak_ua = 50.891, recovery_cycles = 0
- ff_hot: vrefp_vdd_off_na = 442.2 (met), vdd_out_vdd_off_na = 0.663 (met), vrefp_dip_peak_ua = 13.677, vdd_out_dip_peak_ua = 57.98, recovery_cycles = 0

bounce
------

Command: ``signoff sim datasheet/runs.toml modes_bounce --corner tt,ss_cold,ff_hot --out build/modes/7`` (exit status 0, 29.3 minutes)

- tt: opening_isi_ps = 0.34 (met), closing_isi_ps = 2.38 (met), width_isi_ps = 2.04, opening_mean_ns = 7.013
- ss_cold: opening_isi_ps = 0.63 (met), closing_isi_ps = 1.7 (met), width_isi_ps = 1.63, opening_mean_ns = 10.676
- ff_hot: opening_isi_ps = 0.2 (met), closing_isi_ps = 2.34 (met), width_isi_ps = 2.14, opening_mean_ns = 5.272

Runs with a failure or a missed figure: 0
