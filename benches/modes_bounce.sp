Doorza with an inductive supply and a heavy dout load
* 1 nH and 0.5 Ohm in each of vdd and vss, the macro's own decoupling only,
* 0.5 pF on dout, and +0.137 V at the input so that the bit changes on some
* cycles and not on others.

.param period=488.28125n
.param vin_dc=0.137 cdout=0.5p

vdd vdd_src 0 {vdd}
ldd vdd_src vdd_mid 1n
rdd vdd_mid vdd_pin 0.5
vss vss_src 0 0
lss vss_src vss_mid 1n
rss vss_mid vss_pin 0.5
ven en_src 0 {vdd}
ren en_src en 50
vclk clk_src 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50

* TIME STEPS ON THE WINDOW EDGES
* Steps of up to 1 ns on the Td ramps move the window's edges by tens of ps,
* and more steps are taken on cycles where the comparator switches, so the
* error reads as a data-dependent delay. A source of breakpoints holds the
* step under 0.05 ns around each clock edge until the heads have switched.
.include benches/bounce_steps.sp

.include benches/modes_body.sp
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let tstop = 100.5 * 488.28125e-9
tran 0.05n $&tstop 0 1n
wrdata modes.dat v(clk) v(dout) v(en) v(vdd_pin) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) i(vdd) i(vrp) i(vrn) v(xmod.xint1.headp) v(xmod.xint1.headn) v(xmod.sum1p) v(xmod.sum1n) v(xmod.ibias1)
.endc
.end
