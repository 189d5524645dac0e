Doorza input-referred noise of the drawn first integrator with its DAC
* The closed cell, extracted, with a 100 GOhm servo across each integrating
* capacitor to hold the operating point below 1 Hz; the second integrator
* loads it as in the loop.

.param ac2=0 cm2=0
.param window=0
.include spice/doorza_int1.sp
.include benches/bench_sources.sp
.include benches/second_stage.sp

* FIRST INTEGRATOR
xint1 vip vin x1p x1n sum1p sum1n vrp vrn up upb dn dnb join joinb vcm ibias1
+ vdd 0 doorza_int1
rservo1p x1p sum1p 100G
rservo1n x1n sum1n 100G

.nodeset v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9
.include benches/noise_states.sp
.end
