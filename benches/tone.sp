Doorza loop with a 1 kHz tone at -6 dBFS
* 64 periods to settle, then one whole tone period of 2048 clock periods.

.include spice/doorza_int1.sp
.include spice/doorza_int2.sp
.include spice/doorza_modulator.sp
.include benches/trim_code.sp

.param period=488.28125n
.param amplitude=0.4
.param frequency=1k

vclk clk_src 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrp 100
crp vrp 0 10n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrn 100
crn vrn 0 10n

* differential tone starting at the first counted clock edge
vip vip_src 0 sin(0.9 {amplitude/2} {frequency} {period/4+64*period})
vin vin_src 0 sin(0.9 {-amplitude/2} {frequency} {period/4+64*period})
rip vip_src vip 100
rin vin_src vin 100

xmod vip vin clk vdd trim0 trim1 trim2 trim3 vrp vrn dout vdd 0 doorza_modulator
cdout dout 0 50f

.ic v(xmod.x1p)=0.9 v(xmod.x1n)=0.9 v(xmod.x2p)=0.9 v(xmod.x2n)=0.9
.save v(clk) v(dout) v(vip) v(vin) v(xmod.xint1.headp) v(xmod.xint1.headn)
+ v(xmod.sum1p) v(xmod.sum1n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let tstop = 2112.5 * 488.28125e-9
tran 0.2n $&tstop 0 5n
wrdata tone.dat v(clk) v(dout) v(vip) v(vin)
wrdata dac.dat v(clk) v(xmod.xint1.headp) v(xmod.xint1.headn) v(xmod.sum1p) v(xmod.sum1n)
.endc
.end
