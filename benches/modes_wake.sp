Doorza wake-up with the clock starting after en
* The macro sleeps with the clock stopped low, en rises at 5 us and the clock
* starts 20 us later, with +0.3 V at the input throughout.

.param period=488.28125n
.param vin_dc=0.3 cdout=50f
.param t_enable=5u
.param t_clock={25u-period/4}

vdd vdd_pin 0 {vdd}
vss vss_pin 0 0
ven en_src 0 pwl(0 0 {t_enable} 0 {t_enable+1n} {vdd})
ren en_src en 50
vclk clk_src 0 pulse(0 {vdd} {t_clock+period/4} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50

.include benches/modes_body.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let tstop = 25e-6 + 402 * 488.28125e-9
tran 0.2n $&tstop 0 5n
wrdata modes.dat v(clk) v(dout) v(en) v(vdd_pin) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) i(vdd) i(vrp) i(vrn) v(xmod.xint1.headp) v(xmod.xint1.headn) v(xmod.sum1p) v(xmod.sum1n) v(xmod.ibias1)
.endc
.end
