Doorza sleep settling after en falls
* The macro converts +0.3 V from its operating point until en falls in the
* 41st period, then sleeps with the clock running to 1 ms after en falls.

.param t_fall={40.5*period}
.csparam tstop={40.5*488.28125n+1m}

vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
vrn vrn_src 0 {vrefn}
ven en_src 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall+1n} 0)
ren en_src en 50
vclk clk_src 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50

.include benches/sleep_settling_body.sp
.ic v(xmod.x1p)=0.9 v(xmod.x1n)=0.9 v(xmod.x2p)=0.9 v(xmod.x2n)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* Steps of up to 20 ns, against 5 ns in the loop benches: the conversion
* only sets the state that the sleep starts from.
tran 0.2n $&tstop 0 20n
wrdata sleep_settling.dat v(clk) v(en) i(vdd) i(vrp_pin) i(vrn_pin) i(vrp) i(vrn)
.endc
.end
