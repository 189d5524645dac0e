* Known loops with the node and source names of the ota benches, so that
* their measurement lines run unchanged. Each gate carries a load cg of the
* order of the feedback capacitor, as the input pair loads the summing node.
* tests/test_ota_loop.tcl holds the same values.

.param trim_code=8
.param a0=1000 f1=10k f2=5meg cf=1p cs=0.2p cg=1p rs=100k
.param g0=100 fc1=10k rcs=1meg ccs=0.1p ccg=0.06p

* DIFFERENTIAL AMPLIFIER: v(x1p) - v(x1n) = A(s) (v(gate1p) - v(gate1n))
g1 0 a gate1p gate1n {a0/10k}
r1 a 0 10k
c1 a 0 {1/(6.283185307179586*f1*10k)}
e2 b 0 a 0 1
r2 b c 1k
c2 c 0 {1/(6.283185307179586*f2*1k)}
e3p x1p 0 c 0 0.5
e3n x1n 0 c 0 -0.5

* FEEDBACK, SUMMING NODES AND GATE LOADS
cfp x1p sum1p {cf*(22+trim_code)/30}
cfn x1n sum1n {cf*(22+trim_code)/30}
rsp sum1p 0 {rs}
rsn sum1n 0 {rs}
csp sum1p 0 {cs}
csn sum1n 0 {cs}
cgp gate1p 0 {cg}
cgn gate1n 0 {cg}

* BREAK, AS IN THE OTA BENCHES
vinj1p gate1p sum1n dc 0 ac {ac1/2}
vinj1n gate1n sum1p dc 0 ac {ac1/2} 180
iinj1p 0 gate1p dc 0 ac {ic1/2}
iinj1n 0 gate1n dc 0 ac {ic1/2} 180

* COMMON-MODE LOOP: v(cms1) = -G(s) v(cmg1) with the gate load on the sense
gcm 0 cma cmg1 0 {-g0/10k}
rcm cma 0 10k
ccm cma 0 {1/(6.283185307179586*fc1*10k)}
ecm cmb 0 cma 0 1
rsense cmb cms1 {rcs}
csense cms1 0 {ccs}
ccmg cmg1 0 {ccg}
vinj1cm cmg1 cms1 dc 0 ac {cm1}
iinj1cm 0 cmg1 dc 0 ac {icm1}
