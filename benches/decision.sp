Doorza comparator decision time against the window delay Td
* The comparator input changes sign every period during reset, so the latch
* toggles on every rising edge. The decision time runs from the clock pin to
* the latch output at half supply, and Td from the clock pin to the delayed
* window that enables the DAC drivers. Each figure is the worst of the counted
* edges, at 1 mV and then at 0.1 mV of differential input.

.param period=488.28125n
.param overdrive=1m

vdd vdd 0 {vdd}
* en steps up after the operating point, so the enable flip-flop starts
* cleared and sets on the first falling clock edge. The comparator then
* clocks from the second rising edge, and its first decisions still carry
* its settling from the operating point, so the count starts at the fifth.
ven en 0 pwl(0 0 1n {vdd})
vclk clk_src 0 pulse(0 {vdd} {period/4} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50

* INPUT TOGGLING DURING RESET
vinp inp_src 0 pulse({0.9-overdrive/2} {0.9+overdrive/2} {3*period/4} 1n 1n {period-1n} {2*period})
vinn inn_src 0 pulse({0.9+overdrive/2} {0.9-overdrive/2} {3*period/4} 1n 1n {period-1n} {2*period})
rinp inp_src inp 10k
rinn inn_src inn 10k

xcmp inp inn ck q qb vdd 0 doorza_comparator
vrp vrp 0 {vrefp}
xlogic clk en q qb ck up upb dn dnb join joinb rst rstb dout vrp vdd 0
+ doorza_rz_logic

* DAC switch gates of both integrators as the load
cup up 0 60f
cupb upb 0 60f
cdn dn 0 60f
cdnb dnb 0 60f
cjoin join 0 30f
cjoinb joinb 0 30f
cdout dout 0 50f

.control
set num_threads=1
let tstop = 8.3 * 488.28125e-9
let t3 = 4.25 * 488.28125e-9
let t4 = 5.25 * 488.28125e-9
let t5 = 6.25 * 488.28125e-9
tran 0.02n $&tstop 0 0.1n
let level = 0.5 * v(vdd)[0]
meas tran td3 trig v(clk) val=$&level rise=5 targ v(xlogic.window_delay) val=$&level rise=1 td=$&t3
meas tran td4 trig v(clk) val=$&level rise=6 targ v(xlogic.window_delay) val=$&level rise=1 td=$&t4
meas tran q3 trig v(clk) val=$&level rise=5 targ v(q) val=$&level cross=1 td=$&t3
meas tran q4 trig v(clk) val=$&level rise=6 targ v(q) val=$&level cross=1 td=$&t4
meas tran q5 trig v(clk) val=$&level rise=7 targ v(q) val=$&level cross=1 td=$&t5
let decide_1mv = max(max(q3, q4), q5)
let td = max(td3, td4)

alterparam overdrive=0.1m
reset
tran 0.02n $&tstop 0 0.1n
let level = 0.5 * v(vdd)[0]
meas tran p3 trig v(clk) val=$&level rise=5 targ v(q) val=$&level cross=1 td=$&t3
meas tran p4 trig v(clk) val=$&level rise=6 targ v(q) val=$&level cross=1 td=$&t4
meas tran p5 trig v(clk) val=$&level rise=7 targ v(q) val=$&level cross=1 td=$&t5
let td_ns = 1e9 * tran1.td
let decide_1mv_ns = 1e9 * tran1.decide_1mv
let decide_100uv_ns = 1e9 * max(max(p3, p4), p5)
let td_over_decide = td_ns / decide_100uv_ns
print td_ns decide_1mv_ns decide_100uv_ns td_over_decide
.endc
.end
