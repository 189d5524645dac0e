Doorza DAC pulses and comparator offset for the model
* One modulator at +0.4 V DC, whose bits alternate in a fixed pattern, so
* that both DAC levels show and each integrator's step in a period can be
* fitted to its input and its DAC's pulse. Beside it, a comparator with its logic sees a
* differential input that rises by 1 mV a period from -20 mV, and the
* count of its 0 decisions gives its offset.

.include spice/doorza_int1.sp
.include spice/doorza_int2.sp
.include spice/doorza_modulator.sp
.include benches/trim_code.sp

.param period=488.28125n
.param vcm_in=0.9
.param vin_dc=0.4

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50

* MODULATOR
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
xmod vip vin clk vdd trim0 trim1 trim2 trim3 vrp vrn dout vdd 0 doorza_modulator
cdout dout 0 50f
.ic v(xmod.x1p)=0.9 v(xmod.x1n)=0.9 v(xmod.x2p)=0.9 v(xmod.x2n)=0.9

* COMPARATOR ON A RAMP
* The ramp starts a quarter period before the first rising edge and moves
* by one step a period.
vcmp vcmp 0 {vdd}
vramp ramp 0 pwl(0 -20m {period/4} -20m {period/4 + 40*period} 20m)
ecp cmp_p_src cm_cmp ramp 0 0.5
ecn cmp_n_src cm_cmp ramp 0 -0.5
vcm_cmp cm_cmp 0 0.9
* 10 kOhm of source resistance, as the decision bench gives the comparator
rcp cmp_p_src cmp_p 10k
rcn cmp_n_src cmp_n 10k
xcmp cmp_p cmp_n cmp_ck cmp_q cmp_qb vcmp 0 doorza_comparator
vrp_cmp vrp_cmp 0 {vrefp}
xlogic clk vcmp cmp_q cmp_qb cmp_ck cmp_up cmp_upb cmp_dn cmp_dnb cmp_join cmp_joinb
+ cmp_rst cmp_rstb cmp_dout vrp_cmp vcmp 0 doorza_rz_logic
* DAC switch gates of both integrators as the logic's load
cup cmp_up 0 60f
cupb cmp_upb 0 60f
cdn cmp_dn 0 60f
cdnb cmp_dnb 0 60f
cjoin cmp_join 0 30f
cjoinb cmp_joinb 0 30f
ccmp_dout cmp_dout 0 50f

.save v(clk) v(dout) v(cmp_dout) v(ramp) v(vip) v(vin)
.save v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
.save v(xmod.xint1.headp) v(xmod.xint1.headn) v(xmod.xint2.xcore.headp) v(xmod.xint2.xcore.headn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let tstop = 40.5 * 488.28125e-9
tran 0.1n $&tstop 0 2n
wrdata model_edges.dat v(clk) v(dout) v(xmod.xint1.headp) v(xmod.xint1.headn) v(xmod.xint2.xcore.headp) v(xmod.xint2.xcore.headn) v(cmp_dout) v(ramp) v(vip) v(vin) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
.endc
.end
