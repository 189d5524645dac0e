* First integrator of the Doorza loop

* RESISTORS AND CAPACITORS
* Every resistor is one 62.5 kOhm strip of the drawn array: R1 is 4 units a
* side and Rd1 2 units, so R1/Rd1 = 2 is a ratio of like units. The strips are
* 1.41 um wide because the kit draws res_high_po only in fixed widths.
* headn feeds sump: with q = 1 (up) the sump side sees vrefn and the input is
* reduced.
.subckt doorza_int1_passives vinp vinn outp outn sump sumn headp headn vss
xr1p1 vinp r1p_a vss sky130_fd_pr__res_high_po_1p41 l=270.17
xr1p2 r1p_a r1p_b vss sky130_fd_pr__res_high_po_1p41 l=270.17
xr1p3 r1p_b r1p_c vss sky130_fd_pr__res_high_po_1p41 l=270.17
xr1p4 r1p_c sump vss sky130_fd_pr__res_high_po_1p41 l=270.17
xr1n1 vinn r1n_a vss sky130_fd_pr__res_high_po_1p41 l=270.17
xr1n2 r1n_a r1n_b vss sky130_fd_pr__res_high_po_1p41 l=270.17
xr1n3 r1n_b r1n_c vss sky130_fd_pr__res_high_po_1p41 l=270.17
xr1n4 r1n_c sumn vss sky130_fd_pr__res_high_po_1p41 l=270.17
xrd1p1 headn rdp_a vss sky130_fd_pr__res_high_po_1p41 l=270.17
xrd1p2 rdp_a sump vss sky130_fd_pr__res_high_po_1p41 l=270.17
xrd1n1 headp rdn_a vss sky130_fd_pr__res_high_po_1p41 l=270.17
xrd1n2 rdn_a sumn vss sky130_fd_pr__res_high_po_1p41 l=270.17

* 4 x 1.628 pF units a side, top plate on the summing node
xc1p1 sump outp sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1p2 sump outp sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1p3 sump outp sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1p4 sump outp sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1n1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1n2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1n3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
xc1n4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=28.38 l=28.38 mf=1
.ends doorza_int1_passives

* DRAWN INTEGRATOR
* The summing nodes are ports for benches that hold the operating point with a
* servo across each capacitor; the modulator leaves them open.
.subckt doorza_int1 vinp vinn outp outn sump sumn vrefp vrefn up upb dn dnb
+ join joinb rst vcm ibias vdd vss
xpassives vinp vinn outp outn sump sumn headp headn vss doorza_int1_passives
xota sumn sump outp outn vcm cms cms ibias vdd vss doorza_ota
xdac headp headn vrefp vrefn up upb dn dnb join joinb vss doorza_dac
xreset sump outp sumn outn rst vss doorza_reset
.ends doorza_int1
