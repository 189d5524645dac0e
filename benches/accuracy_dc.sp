Doorza loop at +0.137 V DC over 50 + 1000 periods at a chosen reltol
* Each run sets reltol (signoff sim --at rtol=...). The input sits between
* the loop's locking fractions, so its bit pattern is long and irregular.

.include spice/doorza_int1.sp
.include spice/doorza_int2.sp
.include spice/doorza_modulator.sp
.include benches/trim_code.sp

.param period=488.28125n
.param vcm_in=0.9
.param vin=0.137 rtol=1e-3
.options reltol={rtol}

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrp 100
crp vrp 0 10n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrn 100
crn vrn 0 10n

* INPUT
vip vip_src 0 {vcm_in+vin/2}
rip vip_src vip 100
vin vin_src 0 {vcm_in-vin/2}
rin vin_src vin 100

xmod vip vin clk vdd trim0 trim1 trim2 trim3 vrp vrn dout vdd 0 doorza_modulator
cdout dout 0 50f

.ic v(xmod.x1p)=0.9 v(xmod.x1n)=0.9 v(xmod.x2p)=0.9 v(xmod.x2n)=0.9
.save v(clk) v(dout) v(vip_src) v(vin_src) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)

.tran 0.2n {1050.5*period} 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
let input = v(vip_src) - v(vin_src)
wrdata dc_transfer.dat v(clk) v(dout) input v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
.endc
.end
