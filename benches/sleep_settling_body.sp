* One modulator for the sleep settling runs outside CI. The including deck
* supplies vdd, vrp_src, vrn_src, en and clk. Each reference current is read
* twice: in its source beyond the 100 Ohm, and at the pin, where the
* bypass's charging current during a supply ramp is left out.

.include spice/doorza_int1.sp
.include spice/doorza_int2.sp
.include spice/doorza_modulator.sp
.include benches/trim_code.sp

.param period=488.28125n
.param vcm_in=0.9
.param vin_dc=0.3

* The bypass loops ring from step to step under the trapezoidal rule.
.options method=gear

* REFERENCES AND INPUT
rrp vrp_src vrp 100
crp vrp 0 10n
vrp_pin vrp vrp_macro 0
rrn vrn_src vrn 100
crn vrn 0 10n
vrn_pin vrn vrn_macro 0
vip vip_src 0 {vcm_in+vin_dc/2}
rip vip_src vip 100
vin vin_src 0 {vcm_in-vin_dc/2}
rin vin_src vin 100

xmod vip vin clk en trim0 trim1 trim2 trim3 vrp_macro vrn_macro dout vdd 0
+ doorza_modulator
cdout dout 0 50f

.save v(clk) v(en) i(vdd) i(vrp) i(vrn) i(vrp_pin) i(vrn_pin)
