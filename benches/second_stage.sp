* Second integrator loaded by the comparator, its loop opened at the OTA gates
* and CMFB pins by series voltage sources, plain wires while ac2 and cm2 are
* 0, and shunt current sources into the gate side, open while ic2 and icm2
* are 0.
* A 100 GOhm servo across each integrating capacitor holds the operating point
* below 1 Hz.

.include spice/doorza_int2.sp

* SECOND DAC JOINED
vup2 up2 0 0
vupb2 upb2 0 {vdd}
vjoin2 join2 0 {vdd}
vjoinb2 joinb2 0 0

* SECOND INTEGRATOR
xint2 x1p x1n x2p x2n sum2p sum2n gate2p gate2n cms2 cmg2 vrp vrn up2 upb2 up2 upb2
+ join2 joinb2 rst trim0 trim1 trim2 trim3 vcm ibias2 vdd 0 doorza_int2_core
vinj2p gate2p sum2n dc 0 ac {ac2/2}
vinj2n gate2n sum2p dc 0 ac {ac2/2} 180
vinj2cm cmg2 cms2 dc 0 ac {cm2}
iinj2p 0 gate2p dc 0 ac {ic2/2}
iinj2n 0 gate2n dc 0 ac {ic2/2} 180
iinj2cm 0 cmg2 dc 0 ac {icm2}
rservo2p x2p sum2p 100G
rservo2n x2n sum2n 100G

* COMPARATOR IN RESET
vck ck 0 0
xcmp x2p x2n ck q qb vdd 0 doorza_comparator
cq q 0 10f
cqb qb 0 10f

