* One modulator with a differential sine on a whole FFT bin of the counted
* periods. The including deck sets settle, counted, tone_bin, tone_dbfs and rtol.

.include spice/doorza_int1.sp
.include spice/doorza_int2.sp
.include spice/doorza_modulator.sp
.include benches/trim_code.sp

.param period=488.28125n
.param vcm_in=0.9
.param full_scale=0.8
.param amplitude={full_scale*pow(10, tone_dbfs/20)}
.param frequency={tone_bin/(counted*period)}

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
vip vip_src 0 sin({vcm_in} {amplitude/2} {frequency})
rip vip_src vip 100
vin vin_src 0 sin({vcm_in} {-amplitude/2} {frequency})
rin vin_src vin 100

xmod vip vin clk vdd trim0 trim1 trim2 trim3 vrp vrn dout vdd 0 doorza_modulator
cdout dout 0 50f

.ic v(xmod.x1p)=0.9 v(xmod.x1n)=0.9 v(xmod.x2p)=0.9 v(xmod.x2n)=0.9
.save v(clk) v(dout)

.tran 0.2n {(settle+counted+0.5)*period} 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata tone.dat v(clk) v(dout)
.endc
