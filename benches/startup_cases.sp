Doorza bias start-up from fast and slow supply ramps and after a dip
* A 1 us ramp, a 1 ms ramp, and a 10 us ramp followed by a dip of the supply
* to 0.6 V for 10 us. Each reference current is read 30 us or more after the
* supply has settled.

.param ramp=1u dip_at=20u dip_length=1u dip_level={vdd}
.include benches/startup_body.sp

.control
set num_threads=1
tran 10n 40u 0 50n uic
meas tran iref_fast find i(vsense) at=40u

alterparam ramp=1m
alterparam dip_at=1.01m
reset
tran 10n 1.03m 0 200n uic
meas tran iref_slow find i(vsense) at=1.03m

alterparam ramp=10u
alterparam dip_at=20u
alterparam dip_length=10u
alterparam dip_level=0.6
reset
tran 10n 62u 0 50n uic
meas tran iref_dip_low find i(vsense) at=25u
meas tran iref_dip find i(vsense) at=62u

let iref_fast_ua = 1e6 * tran1.iref_fast
let iref_slow_ua = 1e6 * tran2.iref_slow
let iref_dip_low_ua = 1e6 * iref_dip_low
let iref_dip_ua = 1e6 * iref_dip
print iref_fast_ua iref_slow_ua iref_dip_low_ua iref_dip_ua
.endc
.end
