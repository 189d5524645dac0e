Doorza loop overloaded at 1.25 of full scale for 100 clock cycles
* One modulator copy at +0.4 V DC for 50 cycles, +1.0 V for the next 100, then
* +0.4 V again for 600 cycles, so that the recovery and the steady state after
* it both lie in the record. Each step lies a quarter period before a rising
* clock edge.

.include spice/doorza_int1.sp
.include spice/doorza_int2.sp
.include spice/doorza_modulator.sp
.include benches/trim_code.sp

.param period=488.28125n
.param vcm_in=0.9
.param vin_normal=0.4
.param vin_over=1.0
.param t_up={50*period}
.param t_down={150*period}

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
vip vip_src 0 pwl(0 {vcm_in+vin_normal/2} {t_up} {vcm_in+vin_normal/2} {t_up+1n} {vcm_in+vin_over/2}
+ {t_down} {vcm_in+vin_over/2} {t_down+1n} {vcm_in+vin_normal/2})
rip vip_src vip 100
vin vin_src 0 pwl(0 {vcm_in-vin_normal/2} {t_up} {vcm_in-vin_normal/2} {t_up+1n} {vcm_in-vin_over/2}
+ {t_down} {vcm_in-vin_over/2} {t_down+1n} {vcm_in-vin_normal/2})
rin vin_src vin 100

xmod vip vin clk vdd trim0 trim1 trim2 trim3 vrp vrn dout vdd 0 doorza_modulator
cdout dout 0 50f

.ic v(xmod.x1p)=0.9 v(xmod.x1n)=0.9 v(xmod.x2p)=0.9 v(xmod.x2n)=0.9
.save v(clk) v(dout) v(vip_src) v(vin_src) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let tstop = 750.5 * 488.28125e-9
tran 0.2n $&tstop 0 5n
let input = v(vip_src) - v(vin_src)
wrdata overload.dat v(clk) v(dout) input v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
* rusage in this ngspice gives wall-clock times alone, so the run's CPU
* time, and its wall time with it, are read from its own /proc entry.
shell python3 -c "import os; s = lambda p: open('/proc/%s/stat' % p).read().split(); a = s(os.getppid()); a = a if a[1] == '(ngspice)' else s(a[3]); tick = os.sysconf('SC_CLK_TCK'); up = float(open('/proc/uptime').read().split()[0]); print(''); print('ngspice_cpu_s = %.2f' % ((int(a[13]) + int(a[14])) / tick)); print('ngspice_wall_s = %.2f' % (up - int(a[21]) / tick))"
.endc
.end
