* Supply, reference, input and DAC controls of the integrator benches. The
* parameter window sets the first DAC's state.

* SUPPLY, REFERENCE AND INPUT
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrp 100
crp vrp 0 10n
vrn vrn_src 0 {vrefn}
rrn vrn_src vrn 100
crn vrn 0 10n
vcm_in cm_src 0 0.9
* With the window open, 1.6 V of input balances the DAC current, because
* R1 is twice Rd1; otherwise the servo would rail the OTA.
vdiff diff 0 dc {window*2*(vrefp-vrefn)} ac 0
evip vip_src cm_src diff 0 0.5
evin vin_src cm_src diff 0 -0.5
rip vip_src vip 100
rin vin_src vin 100

* FIRST DAC JOINED, OR OPEN WITH UP WHEN window = 1
vup up 0 {window*vdd}
vupb upb 0 {vdd-window*vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vjoin join 0 {vdd-window*vdd}
vjoinb joinb 0 {window*vdd}

* RESET SWITCHES OPEN
vrst rst 0 0

.include benches/trim_code.sp
