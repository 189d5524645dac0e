* Both integrators with the bias, loaded as in the loop, each loop opened at
* its OTA gates and at its CMFB pins. At each break a series voltage source
* (ac1, cm1, ac2, cm2) and a shunt current source into the gate side (ic1,
* icm1, ic2, icm2) carry the test signal, one at a time, for Middlebrook's
* double injection; with all eight at 0 the voltage sources are plain wires
* and the current sources open. A 100 GOhm servo across each integrating
* capacitor holds the operating point below 1 Hz.

.include spice/doorza_int1.sp
.include spice/doorza_int1_core.sp
.include benches/bench_sources.sp
.include benches/second_stage.sp

xbias vdd vrp vrn vcm ibias1 ibias2 vdd 0 doorza_bias

* FIRST INTEGRATOR
xint1 vip vin x1p x1n sum1p sum1n gate1p gate1n cms1 cmg1 vrp vrn up upb dn dnb
+ join joinb rst trim0 trim1 trim2 trim3 vcm ibias1 vdd 0 doorza_int1_core
vinj1p gate1p sum1n dc 0 ac {ac1/2}
vinj1n gate1n sum1p dc 0 ac {ac1/2} 180
vinj1cm cmg1 cms1 dc 0 ac {cm1}
iinj1p 0 gate1p dc 0 ac {ic1/2}
iinj1n 0 gate1n dc 0 ac {ic1/2} 180
iinj1cm 0 cmg1 dc 0 ac {icm1}
rservo1p x1p sum1p 100G
rservo1n x1n sum1n 100G

.nodeset v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9
