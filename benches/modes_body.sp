* One modulator for the power-mode runs outside CI. The including deck
* supplies vdd_pin and vss_pin, en and clk, and sets cdout. Each reference
* current is read in its own source, beyond the 100 Ohm from the pin.

.include spice/doorza_int1.sp
.include spice/doorza_int2.sp
.include spice/doorza_modulator.sp
.include benches/trim_code.sp

.param vcm_in=0.9

* The bypass loops ring from step to step under the trapezoidal rule.
.options method=gear

* REFERENCES AND INPUT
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

xmod vip vin clk en trim0 trim1 trim2 trim3 vrp vrn dout vdd_pin vss_pin
+ doorza_modulator
cdout dout 0 {cdout}
.ic v(xmod.x1p)=0.9 v(xmod.x1n)=0.9 v(xmod.x2p)=0.9 v(xmod.x2n)=0.9

.save v(clk) v(dout) v(en) v(vdd_pin) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
.save i(vdd) i(vrp) i(vrn) v(xmod.xint1.headp) v(xmod.xint1.headn) v(xmod.sum1p) v(xmod.sum1n)
.save v(xmod.ibias1)
