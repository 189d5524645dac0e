Doorza sleep: off current at rest
* One modulator at +0.3 V DC, powered up from 0 V in one step (uic) with en
* low. The unbiased OTA outputs drift on leakage for about a millisecond,
* so the current is read over the last 204 whole clock periods of 1 ms, and
* the clock starts 20 us before that.

.include spice/doorza_int1.sp
.include spice/doorza_int2.sp
.include spice/doorza_modulator.sp
.include benches/trim_code.sp

.param period=488.28125n
.param vcm_in=0.9
.param vin_dc=0.3
.param t_clock=880u
* vrefp_load puts a known current on the vrefp pin for the read-back test
.param vrefp_load=1e15

* The bypass loops ring from step to step under the trapezoidal rule by far
* more than the currents read here.
.options method=gear

* CLOCK AND ENABLE
vclk clk_src 0 pulse(0 {vdd} {t_clock+period/4} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
ven en_src 0 0
ren en_src en 50

* STEP LIMIT AT POWER-UP
* Breakpoints every 2 ns over the first microsecond. Long Gear steps from
* the uic start hold an unclocked latch balanced at mid-rail, where it draws
* microamps for the whole run; short steps let it fall to a rail.
vpace pace 0 pulse(0 1 0 1n 1n 1n 4n 250)
rpace pace 0 1meg

* SUPPLY, REFERENCES AND INPUT
* Each reference current is read in its own source, on the far side of the
* 100 Ohm from the pin and its bypass.
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrp 100
crp vrp 0 10n
rload vrp 0 {vrefp_load}
vrn vrn_src 0 {vrefn}
rrn vrn_src vrn 100
crn vrn 0 10n
vip vip_src 0 {vcm_in+vin_dc/2}
rip vip_src vip 100
vin vin_src 0 {vcm_in-vin_dc/2}
rin vin_src vin 100

xmod vip vin clk en trim0 trim1 trim2 trim3 vrp vrn dout vdd 0 doorza_modulator
cdout dout 0 50f

.save v(clk) i(vdd) i(vrp) i(vrn)

.control
set num_threads=1
option numdgt=9
let period = 488.28125e-9
let t_read1 = 1e-3
let t_read0 = t_read1 - 204 * period
* Steps of up to 1 us, also over the reading, where the clock edges set
* them. Against 1 ns steps there the figure reads 2 nA high at tt and 1 %
* high at ff_hot.
tran 1u $&t_read1 0 1u uic

* OFF CURRENT
meas tran vdd_mean avg i(vdd) from=$&t_read0 to=$&t_read1
meas tran vrefp_mean avg i(vrp) from=$&t_read0 to=$&t_read1
meas tran vrefn_mean avg i(vrn) from=$&t_read0 to=$&t_read1
let off_vdd_na = 1e9 * abs(vdd_mean)
let off_vrefp_na = 1e9 * abs(vrefp_mean)
let off_vrefn_na = 1e9 * abs(vrefn_mean)
let off_ua = 1e-3 * (off_vdd_na + off_vrefp_na + off_vrefn_na)
print off_vdd_na off_vrefp_na off_vrefn_na off_ua
.endc
.end
