* First integrator of the Doorza loop

* OPEN CORE
* The summing nodes (sump, sumn) and the OTA gates (gatep, gaten) are separate
* ports, as are the CMFB sense and gate pins, so the stability bench can open
* both loops. doorza_int1 joins them.
.subckt doorza_int1_core vinp vinn outp outn sump sumn gatep gaten cms cmg
+ vrefp vrefn up upb dn dnb join joinb vcm ibias vdd vss

* input resistors, 4 x 62.5 kOhm units a side
xr1p1 vinp r1p_a vss sky130_fd_pr__res_high_po w=1 l=191.24
xr1p2 r1p_a r1p_b vss sky130_fd_pr__res_high_po w=1 l=191.24
xr1p3 r1p_b r1p_c vss sky130_fd_pr__res_high_po w=1 l=191.24
xr1p4 r1p_c sump vss sky130_fd_pr__res_high_po w=1 l=191.24
xr1n1 vinn r1n_a vss sky130_fd_pr__res_high_po w=1 l=191.24
xr1n2 r1n_a r1n_b vss sky130_fd_pr__res_high_po w=1 l=191.24
xr1n3 r1n_b r1n_c vss sky130_fd_pr__res_high_po w=1 l=191.24
xr1n4 r1n_c sumn vss sky130_fd_pr__res_high_po w=1 l=191.24

* DAC resistors, 2 units a side, so R1/Rd1 = 2 is a ratio of like units
* headn feeds sump: with q = 1 (up) the sump side sees vrefn and the input is
* reduced.
xrd1p1 headn rdp_a vss sky130_fd_pr__res_high_po w=1 l=191.24
xrd1p2 rdp_a sump vss sky130_fd_pr__res_high_po w=1 l=191.24
xrd1n1 headp rdn_a vss sky130_fd_pr__res_high_po w=1 l=191.24
xrd1n2 rdn_a sumn vss sky130_fd_pr__res_high_po w=1 l=191.24

* integrating capacitors, 4 x 1.628 pF units a side
xc1p1 outp sump sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1p2 outp sump sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1p3 outp sump sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1p4 outp sump sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1n1 outn sumn sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1n2 outn sumn sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1n3 outn sumn sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1n4 outn sumn sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1

xota gatep gaten outp outn vcm cms cmg ibias vdd vss doorza_ota
xdac headp headn vrefp vrefn up upb dn dnb join joinb vdd vss doorza_dac

* estimated wire loads
cw_sump sump vss 30f
cw_sumn sumn vss 30f
cw_outp outp vss 40f
cw_outn outn vss 40f
cw_headp headp vss 20f
cw_headn headn vss 20f
.ends doorza_int1_core

* CLOSED INTEGRATOR
.subckt doorza_int1 vinp vinn outp outn vrefp vrefn up upb dn dnb join joinb
+ vcm ibias vdd vss
xcore vinp vinn outp outn sump sumn sumn sump cms cms vrefp vrefn up upb dn dnb
+ join joinb vcm ibias vdd vss doorza_int1_core
.ends doorza_int1
