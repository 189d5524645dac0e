Doorza with its clock stopped for 50 us
* The macro converts +0.3 V with en high. The clock stops in the middle of
* its high phase (stop_high = 1) or of its low phase (stop_high = 0) in the
* 51st period and restarts 102 periods later at the same phase.

.param period=488.28125n
.param vin_dc=0.3 cdout=50f
.param stop_high=1
.param t_stop={(50.5+0.5*(1-stop_high))*period}
.param t_start={t_stop+102*period}
.csparam tstop={t_start+402*period}

vdd vdd_pin 0 {vdd}
vss vss_pin 0 0
ven en_src 0 {vdd}
ren en_src en 50

* CLOCK
* A free-running clock, and a level that takes over while it is stopped.
* Both switch while they are equal, so the stop adds no edge.
vfree free 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
vrun run 0 pwl(0 1 {t_stop} 1 {t_stop+1n} 0 {t_start} 0 {t_start+1n} 1)
bclk clk_src 0 v = v(free) * v(run) + {stop_high * vdd} * (1 - v(run))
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
