* Two modulators at -0.4 V and +0.4 V DC. Each copy has its own supply,
* reference and input sources, so the supply current of one copy can be read
* alone. A zero-volt source between each vrefp bypass capacitor and its pin
* gives the pin current in the operating point, where the DAC window is
* closed, which is the reference current that is not the DAC's. The including deck sets the clock duty
* (duty) and the reference source resistance (rref).

.include spice/doorza_int1.sp
.include spice/doorza_int2.sp
.include spice/doorza_modulator.sp
.include benches/trim_code.sp

.param period=488.28125n
.param vcm_in=0.9
.param vin_lo=-0.4
.param vin_hi=0.4

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {period/4} 1n 1n {duty*period-1n} {period})
rclk clk_src clk 50

* COPY AT -0.4 V
vdd_lo vdd_lo 0 {vdd}
vrp_lo vrp_lo_src 0 {vrefp}
rrp_lo vrp_lo_src vrp_lo {rref}
crp_lo vrp_lo 0 10n
vsrp_lo vrp_lo vrp_lo_pin 0
vrn_lo vrn_lo_src 0 {vrefn}
rrn_lo vrn_lo_src vrn_lo {rref}
crn_lo vrn_lo 0 10n
vip_lo vip_lo_src 0 {vcm_in+vin_lo/2}
rip_lo vip_lo_src vip_lo 100
vin_lo vin_lo_src 0 {vcm_in-vin_lo/2}
rin_lo vin_lo_src vin_lo 100
xlo vip_lo vin_lo clk vdd_lo trim0 trim1 trim2 trim3 vrp_lo_pin vrn_lo dout_lo
+ vdd_lo 0 doorza_modulator
cdout_lo dout_lo 0 50f

* COPY AT +0.4 V
vdd_hi vdd_hi 0 {vdd}
vrp_hi vrp_hi_src 0 {vrefp}
rrp_hi vrp_hi_src vrp_hi {rref}
crp_hi vrp_hi 0 10n
vsrp_hi vrp_hi vrp_hi_pin 0
vrn_hi vrn_hi_src 0 {vrefn}
rrn_hi vrn_hi_src vrn_hi {rref}
crn_hi vrn_hi 0 10n
vip_hi vip_hi_src 0 {vcm_in+vin_hi/2}
rip_hi vip_hi_src vip_hi 100
vin_hi vin_hi_src 0 {vcm_in-vin_hi/2}
rin_hi vin_hi_src vin_hi 100
xhi vip_hi vin_hi clk vdd_hi trim0 trim1 trim2 trim3 vrp_hi_pin vrn_hi dout_hi
+ vdd_hi 0 doorza_modulator
cdout_hi dout_hi 0 50f

* Integrator outputs start at mid-scale; the loop takes them from there.
.ic v(xlo.x1p)=0.9 v(xlo.x1n)=0.9 v(xlo.x2p)=0.9 v(xlo.x2n)=0.9
.ic v(xhi.x1p)=0.9 v(xhi.x1n)=0.9 v(xhi.x2p)=0.9 v(xhi.x2n)=0.9

.save v(clk) v(dout_lo) v(dout_hi) i(vdd_lo) i(vdd_hi) i(vsrp_lo) i(vsrp_hi)
.save v(xlo.xint1.headp) v(xlo.xint1.headn) v(xlo.sum1p) v(xlo.sum1n)
.save v(xhi.xint1.headp) v(xhi.xint1.headn) v(xhi.sum1p) v(xhi.sum1n)
.save v(xlo.x1p) v(xlo.x1n) v(xlo.x2p) v(xlo.x2n) v(xhi.x1p) v(xhi.x1n) v(xhi.x2p) v(xhi.x2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let tstop = 250.5*488.28125e-9
tran 0.2n $&tstop 0 5n
wrdata loop_lo.dat v(clk) v(dout_lo) v(xlo.xint1.headp) v(xlo.xint1.headn) v(xlo.sum1p) v(xlo.sum1n) v(xlo.x1p) v(xlo.x1n) v(xlo.x2p) v(xlo.x2n) i(vdd_lo) i(vsrp_lo)
wrdata loop_hi.dat v(clk) v(dout_hi) v(xhi.xint1.headp) v(xhi.xint1.headn) v(xhi.sum1p) v(xhi.sum1n) v(xhi.x1p) v(xhi.x1n) v(xhi.x2p) v(xhi.x2n) i(vdd_hi) i(vsrp_hi)
.endc
