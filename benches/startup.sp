Doorza bias start-up from a supply ramp
* The reference current is read as the first bias output, a unit mirror of
* the core, flowing into the first OTA's bias diode. The zero-current state
* gives nanoamps there.

.param ramp=10u dip_at=20u dip_length=1u dip_level={vdd}
.include benches/startup_body.sp

.control
set num_threads=1
tran 10n 40u 0 50n uic
meas tran iref find i(vsense) at=40u
meas tran iref_early find i(vsense) at=25u
let iref_ua = 1e6 * iref
let iref_early_ua = 1e6 * iref_early
print iref_ua iref_early_ua
.endc
.end
