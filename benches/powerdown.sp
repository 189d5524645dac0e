Doorza power-down: wake-up
* One modulator at +0.3 V DC. It converts until en falls in the ninth
* period, sleeps for 16 periods with the clock running, and en rises again
* in the 25th period, during the clock's high phase. The wake-up is counted
* by scripts/powerdown_figures.tcl over the 400 periods after the first
* rising edge that follows en. The off current is read at rest by
* benches/sleep.sp.

.include spice/doorza_int1.sp
.include spice/doorza_int2.sp
.include spice/doorza_modulator.sp
.include benches/trim_code.sp

.param period=488.28125n
.param vcm_in=0.9
.param vin_dc=0.3
.param t_fall={8.5*period}
.param t_rise={24.6*period}

* Gear, as in the mode runs outside CI, because the bypass loops ring from
* step to step under the trapezoidal rule
.options method=gear

* CLOCK AND ENABLE
vclk clk_src 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
ven en_src 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall+1n} 0 {t_rise} 0 {t_rise+1n} {vdd})
ren en_src en 50

* SUPPLY, REFERENCES AND INPUT
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrp 100
crp vrp 0 10n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrn 100
crn vrn 0 10n
vip vip_src 0 {vcm_in+vin_dc/2}
rip vip_src vip 100
vin vin_src 0 {vcm_in-vin_dc/2}
rin vin_src vin 100

xmod vip vin clk en trim0 trim1 trim2 trim3 vrp vrn dout vdd 0 doorza_modulator
cdout dout 0 50f
.ic v(xmod.x1p)=0.9 v(xmod.x1n)=0.9 v(xmod.x2p)=0.9 v(xmod.x2n)=0.9

.save v(clk) v(dout) v(en)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let period = 488.28125e-9
let tstop = 426.1 * period
tran 0.2n $&tstop 0 5n
wrdata powerdown.dat v(clk) v(dout) v(en)
.endc
.end
