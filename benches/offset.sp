Doorza input offset of the first integrator with its DAC
* The integrator has no DC operating point with its capacitor open, so a kit
* nfet across each integrating capacitor holds it in feedback until 20 ns and
* then opens. The output drift over four clock periods, with the DAC driven up
* and down in turn, is taken at 0 and +5 mV of input, and the offset is the
* input at which the drift would be zero. vos_test adds a known offset at the
* input for the bench's own read-back test.

.include spice/doorza_int1.sp
.include spice/doorza_int1_core.sp
.include spice/doorza_int2.sp
.include benches/trim_code.sp

.param period=488.28125n
.param vin_diff=0
.param vos_test=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrp 100
crp vrp 0 10n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrn 100
crn vrn 0 10n

* INPUT
vcm_in cm_src 0 0.9
vdiff diff 0 {vin_diff+vos_test}
evip vip_src cm_src diff 0 0.5
evin vin_src cm_src diff 0 -0.5
rip vip_src vip 100
rin vin_src vin 100

* CLOCK AND A BIT THAT TOGGLES EVERY PERIOD
vclk clk_src 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
vq q 0 pulse(0 {vdd} {period/4+3n} 0.2n 0.2n {period-0.2n} {2*period})
vqb qb 0 pulse({vdd} 0 {period/4+3n} 0.2n 0.2n {period-0.2n} {2*period})

xbias vdd vrp vrn vcm ibias1 ibias2 vdd 0 doorza_bias
* en rises 1 ns into the run, so the operating point finds the enable
* flip-flop cleared rather than in either state of its hold loop
ven en 0 pwl(0 0 1n 0 2n {vdd})
xlogic clk en q qb ck up upb dn dnb join joinb logic_rst logic_rstb dout vrp vdd 0
+ doorza_rz_logic
xint1 vip vin x1p x1n sum1p sum1n sum1n sum1p cms1 cms1 vrp vrn up upb dn dnb
+ join joinb rst trim0 trim1 trim2 trim3 vcm ibias1 vdd 0 doorza_int1_core
xint2 x1p x1n x2p x2n sum2p sum2n sum2n sum2p cms2 cms2 vrp vrn up upb dn dnb
+ join joinb rst trim0 trim1 trim2 trim3 vcm ibias2 vdd 0 doorza_int2_core

* The cells' own reset switches stay open; the logic's reset outputs are left
* on their own nodes, because the bench's reset below sets the start.
vrst rst 0 0

* START-UP RESET ACROSS THE INTEGRATING CAPACITORS
* A plain .ic on the outputs leaves a mismatched OTA's first stage railed in
* the operating point, and the outputs then slew to a rail when released. A
* kit nfet in series with 1 MOhm of res_high_po holds each integrator at a
* gain of about -12 until 20 ns and then opens. The resistor keeps the input
* common mode on R1 and Rd1, because an OTA with its inputs tied straight to
* its outputs can also settle with its input pair starved.
vreset reset 0 pwl(0 {vdd} 20n {vdd} 21n 0)
xreset1p x1p reset rst1p 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset1n x1n reset rst1n 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset2p x2p reset rst2p 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset2n x2n reset rst2n 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrreset1p rst1p sum1p 0 sky130_fd_pr__res_high_po_0p35 l=995
xrreset1n rst1n sum1n 0 sky130_fd_pr__res_high_po_0p35 l=995
xrreset2p rst2p sum2p 0 sky130_fd_pr__res_high_po_0p35 l=995
xrreset2n rst2n sum2n 0 sky130_fd_pr__res_high_po_0p35 l=995
.nodeset v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9
xcmp x2p x2n ck qcmp qbcmp vdd 0 doorza_comparator
cdout dout 0 50f

* The drift is a few mV on swings of 0.5 V; ngspice's default tolerance
* leaves about 0.8 mV of error in the offset.
.option reltol=1e-4

.control
set num_threads=1
let tstop = 6 * 488.28125e-9
let t_start = 1.25 * 488.28125e-9 - 5e-9
let t_stop = 5.25 * 488.28125e-9 - 5e-9

tran 0.2n $&tstop 0 2n
meas tran v1p_start find v(x1p) at=$&t_start
meas tran v1n_start find v(x1n) at=$&t_start
meas tran v1p_stop find v(x1p) at=$&t_stop
meas tran v1n_stop find v(x1n) at=$&t_stop
let drift_zero = (v1p_stop - v1n_stop) - (v1p_start - v1n_start)

alterparam vin_diff=5m
reset
tran 0.2n $&tstop 0 2n
meas tran v5p_start find v(x1p) at=$&t_start
meas tran v5n_start find v(x1n) at=$&t_start
meas tran v5p_stop find v(x1p) at=$&t_stop
meas tran v5n_stop find v(x1n) at=$&t_stop
let drift_five = (v5p_stop - v5n_stop) - (v5p_start - v5n_start)

let offset_mv = -5 * tran1.drift_zero / (drift_five - tran1.drift_zero)
let drift_zero_mv = 1e3 * tran1.drift_zero
let drift_five_mv = 1e3 * drift_five
print drift_zero_mv drift_five_mv offset_mv
.endc
.end
