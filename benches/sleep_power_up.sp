Doorza sleep settling after a power-up with en low
* vdd, vrefp and vrefn ramp together from 0 V over 10 us with en low and
* the clock running, and the run goes on to 1 ms.

.param ramp=10u
.csparam tstop=1m

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrp vrp_src 0 pwl(0 0 {ramp} {vrefp})
vrn vrn_src 0 pwl(0 0 {ramp} {vrefn})
ven en_src 0 0
ren en_src en 50
vclk clk_src 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50

.include benches/sleep_settling_body.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n $&tstop 0 20n uic
wrdata sleep_settling.dat v(clk) v(en) i(vdd) i(vrp_pin) i(vrn_pin) i(vrp) i(vrn)
.endc
.end
