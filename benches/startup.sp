Doorza bias start-up from a supply ramp
* The reference current is read as the first bias output, a unit mirror of
* the core, flowing into the first OTA's bias diode. The zero-current state
* gives nanoamps there.

.param ramp=10u

* SUPPLY AND REFERENCE RAMPED FROM 0 V
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrp vrp_src 0 pwl(0 0 {ramp} {vrefp})
rrp vrp_src vrp 100
crp vrp 0 10n
vrn vrn_src 0 pwl(0 0 {ramp} {vrefn})
rrn vrn_src vrn 100
crn vrn 0 10n

xbias vrp vrn vcm ibias1 ibias2 vdd 0 doorza_bias

* OTAS AS THE LOAD, EACH IN UNITY FEEDBACK
vsense ibias1 ibias1_ota 0
xota1 o1n o1p o1p o1n vcm cms1 cms1 ibias1_ota vdd 0 doorza_ota
xota2 o2n o2p o2p o2n vcm cms2 cms2 ibias2 vdd 0 doorza_ota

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
