* Bias with both OTAs as its load, supply ramped from 0 V. The parameters ramp,
* dip_at, dip_length and dip_level shape the supply; a dip to vdd is none.

* SUPPLY AND REFERENCE RAMPED FROM 0 V
vdd vdd 0 pwl(0 0 {ramp} {vdd} {dip_at} {vdd} {dip_at+1u} {dip_level}
+ {dip_at+1u+dip_length} {dip_level} {dip_at+2u+dip_length} {vdd})
vrp vrp_src 0 pwl(0 0 {ramp} {vrefp})
rrp vrp_src vrp 100
crp vrp 0 10n
vrn vrn_src 0 pwl(0 0 {ramp} {vrefn})
rrn vrn_src vrn 100
crn vrn 0 10n

* en rises with the supply
xbias vdd vrp vrn vcm ibias1 ibias2 vdd 0 doorza_bias

* OTAS AS THE LOAD, EACH IN UNITY FEEDBACK
vsense ibias1 ibias1_ota 0
xota1 o1n o1p o1p o1n vcm cms1 cms1 ibias1_ota vdd 0 doorza_ota
xota2 o2n o2p o2p o2n vcm cms2 cms2 ibias2 vdd 0 doorza_ota
