Doorza supply ramp with en low
* vdd ramps from 0 V in 10 us with en low and the clock running at the
* supply's level, the references up from the start. The macro must stay
* off and draw no surge.

.param period=488.28125n
.param vin_dc=0.3 cdout=50f

vdd vdd_pin 0 pwl(0 0 10u {vdd})
vss vss_pin 0 0
ven en 0 0

* CLOCK
* The clock's level follows the supply, as it would from the same domain.
vfree free 0 pulse(0 1 {period/4} 1n 1n {period/2-1n} {period})
bclk clk_src 0 v = v(free) * v(vdd_pin)
rclk clk_src clk 50

.include benches/modes_body.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.2n 50u 0 5n
wrdata modes.dat v(clk) v(dout) v(en) v(vdd_pin) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) i(vdd) i(vrp) i(vrn) v(xmod.xint1.headp) v(xmod.xint1.headn) v(xmod.sum1p) v(xmod.sum1n) v(xmod.ibias1)
.endc
.end
