Doorza sleep from the middle of a window, and back
* The macro converts +0.3 V, en falls in the middle of the window of the
* 21st period, stays low for t_sleep with the clock running, and rises
* again during a clock high phase. t_sleep is 20 us or 1 us.

.param period=488.28125n
.param vin_dc=0.3 cdout=50f
.param t_fall={20.5*period}
.param t_sleep=20u
.param t_rise={t_fall+t_sleep}
.csparam tstop={t_rise+403*period}

vdd vdd_pin 0 {vdd}
vss vss_pin 0 0
ven en_src 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall+1n} 0 {t_rise} 0 {t_rise+1n} {vdd})
ren en_src en 50
vclk clk_src 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50

.include benches/modes_body.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.2n $&tstop 0 5n
wrdata modes.dat v(clk) v(dout) v(en) v(vdd_pin) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) i(vdd) i(vrp) i(vrn) v(xmod.xint1.headp) v(xmod.xint1.headn) v(xmod.sum1p) v(xmod.sum1n) v(xmod.ibias1)
.endc
.end
