Doorza references up with vdd off, then a supply dip
* The references are up from the start while vdd stays at 0 V for 400 us,
* then ramps in 10 us with en following it. At 450 us vdd dips to 0.6 V for
* 10 us. vrefp must draw leakage only, and no current may flow out of the
* macro into vdd. The unbiased nodes start from the integrators' .ic and
* settle on leakage for a few hundred microseconds, so the reading is taken
* over the last 100 us before the ramp.

.param period=488.28125n
.param vin_dc=0.3 cdout=50f

vdd vdd_pin 0 pwl(0 0 400u 0 410u {vdd} 450u {vdd} 450.1u 0.6 460u 0.6 460.1u {vdd})
vss vss_pin 0 0
ben en_src 0 v = v(vdd_pin)
ren en_src en 50

* CLOCK
* The clock's level follows the supply, as it would from the same domain.
vfree free 0 pulse(0 1 {period/4} 1n 1n {period/2-1n} {period})
bclk clk_src 0 v = v(free) * v(vdd_pin)
rclk clk_src clk 50

.include benches/modes_body.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let tstop = 460.1e-6 + 402 * 488.28125e-9
tran 0.2n $&tstop 0 5n
wrdata modes.dat v(clk) v(dout) v(en) v(vdd_pin) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) i(vdd) i(vrp) i(vrn) v(xmod.xint1.headp) v(xmod.xint1.headn) v(xmod.sum1p) v(xmod.sum1n) v(xmod.ibias1)
.endc
.end
