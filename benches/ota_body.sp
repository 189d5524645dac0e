* Both integrators with the bias, loaded as in the loop, each loop opened at
* its OTA gates and at its CMFB pins by series sources. The parameters ac1,
* cm1, ac2 and cm2 choose which loop gets the test signal; with all four at 0
* the sources are plain wires. The parameter window sets the DAC state.
* A 100 GOhm servo across each integrating capacitor holds the operating
* point below 1 Hz.

.include spice/doorza_int1.sp
.include spice/doorza_int2.sp

* SUPPLY, REFERENCE AND INPUT
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrp 100
crp vrp 0 10n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrn 100
crn vrn 0 10n
vcm_in cm_src 0 0.9
* With the window open, 1.6 V of input balances the DAC current, because
* R1 is twice Rd1; otherwise the servo would rail the OTA.
vdiff diff 0 dc {window*2*(vrefp-vrefn)} ac 0
evip vip_src cm_src diff 0 0.5
evin vin_src cm_src diff 0 -0.5
rip vip_src vip 100
rin vin_src vin 100

* FIRST DAC JOINED, OR OPEN WITH UP WHEN window = 1
vup up 0 {window*vdd}
vupb upb 0 {vdd-window*vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vjoin join 0 {vdd-window*vdd}
vjoinb joinb 0 {window*vdd}

* SECOND DAC JOINED
vup2 up2 0 0
vupb2 upb2 0 {vdd}
vjoin2 join2 0 {vdd}
vjoinb2 joinb2 0 0

xbias vrp vrn vcm ibias1 ibias2 vdd 0 doorza_bias

* FIRST INTEGRATOR
xint1 vip vin x1p x1n sum1p sum1n gate1p gate1n cms1 cmg1 vrp vrn up upb dn dnb
+ join joinb vcm ibias1 vdd 0 doorza_int1_core
vinj1p gate1p sum1n dc 0 ac {ac1/2}
vinj1n gate1n sum1p dc 0 ac {ac1/2} 180
vinj1cm cmg1 cms1 dc 0 ac {cm1}
rservo1p x1p sum1p 100G
rservo1n x1n sum1n 100G

* SECOND INTEGRATOR
xint2 x1p x1n x2p x2n sum2p sum2n gate2p gate2n cms2 cmg2 vrp vrn up2 upb2 up2 upb2
+ join2 joinb2 vcm ibias2 vdd 0 doorza_int2_core
vinj2p gate2p sum2n dc 0 ac {ac2/2}
vinj2n gate2n sum2p dc 0 ac {ac2/2} 180
vinj2cm cmg2 cms2 dc 0 ac {cm2}
rservo2p x2p sum2p 100G
rservo2n x2n sum2n 100G

* COMPARATOR IN RESET
vck ck 0 0
xcmp x2p x2n ck q qb vdd 0 doorza_comparator
cq q 0 10f
cqb qb 0 10f

.nodeset v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9
