Doorza input-referred noise of the drawn first integrator with its DAC
* The extracted cell alone. A 100 GOhm servo across each integrating
* capacitor holds the operating point below 1 Hz, and the second integrator's
* input resistors load it as in the loop, ending on a source at its virtual
* ground. The bias is a bench current of 3.4 uA, the bias block's output at
* ss_cold and its lowest over the corners, and vcm is the midpoint of the
* reference. The noise of the bias block and of the second integrator is left
* out here; the schematic noise bench carries it.

.param window=0
.include spice/doorza_int1.sp
.include benches/bench_sources.sp

* BIAS
ibias vdd ibias1 3.4u
vcm vcm 0 {(vrefp+vrefn)/2}

* FIRST INTEGRATOR
xint1 vip vin x1p x1n sum1p sum1n vrp vrn up upb dn dnb join joinb rst trim0
+ trim1 trim2 trim3 vcm ibias1 vdd 0 doorza_int1
rservo1p x1p sum1p 100G
rservo1n x1n sum1n 100G

* SECOND INTEGRATOR INPUT, R2 of doorza_int2: 4 units a side
xr2p1 x1p r2p_a 0 sky130_fd_pr__res_high_po w=1 l=239.34
xr2p2 r2p_a r2p_b 0 sky130_fd_pr__res_high_po w=1 l=239.34
xr2p3 r2p_b r2p_c 0 sky130_fd_pr__res_high_po w=1 l=239.34
xr2p4 r2p_c ground2 0 sky130_fd_pr__res_high_po w=1 l=239.34
xr2n1 x1n r2n_a 0 sky130_fd_pr__res_high_po w=1 l=239.34
xr2n2 r2n_a r2n_b 0 sky130_fd_pr__res_high_po w=1 l=239.34
xr2n3 r2n_b r2n_c 0 sky130_fd_pr__res_high_po w=1 l=239.34
xr2n4 r2n_c ground2 0 sky130_fd_pr__res_high_po w=1 l=239.34
vground2 ground2 0 0.9

.nodeset v(x1p)=0.9 v(x1n)=0.9
.include benches/noise_states.sp
.end
