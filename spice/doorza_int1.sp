* First integrator of the Doorza loop

* RESISTORS AND CAPACITORS
* Every resistor is one 62.5 kOhm strip of the drawn array: R1 is 4 units a
* side and Rd1 2 units, so R1/Rd1 = 2 is a ratio of like units. The strips are
* 1.41 um wide because the kit draws res_high_po only in fixed widths.
* headn feeds sump: with q = 1 (up) the sump side sees vrefn and the input is
* reduced.
.subckt doorza_int1_passives vinp vinn outp outn sump sumn headp headn
+ ap0_0 ap1_0 ap1_1 ap2_0 ap2_1 ap2_2 ap2_3 ap3_0 ap3_1 ap3_2 ap3_3 ap3_4 ap3_5
+ ap3_6 ap3_7 an0_0 an1_0 an1_1 an2_0 an2_1 an2_2 an2_3 an3_0 an3_1 an3_2 an3_3
+ an3_4 an3_5 an3_6 an3_7
+ vss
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

* C1 is 30 units of 0.2171 pF a side at code 8, the design value of 6.512 pF.
* The fixed 22 units are 4 caps of 1.194 pF, top plate on the summing node.
xc1p1 sump outp sky130_fd_pr__cap_mim_m3_1 w=24.28 l=24.28 mf=1
xc1p2 sump outp sky130_fd_pr__cap_mim_m3_1 w=24.28 l=24.28 mf=1
xc1p3 sump outp sky130_fd_pr__cap_mim_m3_1 w=24.28 l=24.28 mf=1
xc1p4 sump outp sky130_fd_pr__cap_mim_m3_1 w=24.28 l=24.28 mf=1
xc1n1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=24.28 l=24.28 mf=1
xc1n2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=24.28 l=24.28 mf=1
xc1n3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=24.28 l=24.28 mf=1
xc1n4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=24.28 l=24.28 mf=1

* trim units, bit k has 2^k of them, top plate on the unit's own node
xcu1p0_0 ap0_0 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p1_0 ap1_0 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p1_1 ap1_1 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p2_0 ap2_0 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p2_1 ap2_1 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p2_2 ap2_2 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p2_3 ap2_3 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p3_0 ap3_0 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p3_1 ap3_1 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p3_2 ap3_2 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p3_3 ap3_3 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p3_4 ap3_4 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p3_5 ap3_5 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p3_6 ap3_6 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1p3_7 ap3_7 outp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n0_0 an0_0 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n1_0 an1_0 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n1_1 an1_1 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n2_0 an2_0 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n2_1 an2_1 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n2_2 an2_2 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n2_3 an2_3 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n3_0 an3_0 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n3_1 an3_1 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n3_2 an3_2 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n3_3 an3_3 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n3_4 an3_4 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n3_5 an3_5 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n3_6 an3_6 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
xcu1n3_7 an3_7 outn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=10.27 mf=1
.ends doorza_int1_passives

* DRAWN INTEGRATOR
* The summing nodes are ports for benches that hold the operating point with a
* servo across each capacitor; the modulator leaves them open.
.subckt doorza_int1 vinp vinn outp outn sump sumn vrefp vrefn up upb dn dnb
+ join joinb rst trim0 trim1 trim2 trim3 vcm ibias vdd vss
xpassives vinp vinn outp outn sump sumn headp headn
+ ap0_0 ap1_0 ap1_1 ap2_0 ap2_1 ap2_2 ap2_3 ap3_0 ap3_1 ap3_2 ap3_3 ap3_4 ap3_5
+ ap3_6 ap3_7 an0_0 an1_0 an1_1 an2_0 an2_1 an2_2 an2_3 an3_0 an3_1 an3_2 an3_3
+ an3_4 an3_5 an3_6 an3_7
+ vss doorza_int1_passives
xota sumn sump outp outn vcm cms cms ibias vdd vss doorza_ota
xdac headp headn vrefp vrefn up upb dn dnb join joinb vss doorza_dac
xreset sump outp sumn outn rst vss doorza_reset

* TRIM SWITCHES
* A selected unit joins the summing node; a deselected one has both plates on
* the output.
xtrim trim0 trim1 trim2 trim3 t0 t1 t2 t3 tb0 tb1 tb2 tb3 vdd vss
+ doorza_trim_driver
xswp0_0 sump outp ap0_0 t0 tb0 vdd vss doorza_trim_switch
xswp1_0 sump outp ap1_0 t1 tb1 vdd vss doorza_trim_switch
xswp1_1 sump outp ap1_1 t1 tb1 vdd vss doorza_trim_switch
xswp2_0 sump outp ap2_0 t2 tb2 vdd vss doorza_trim_switch
xswp2_1 sump outp ap2_1 t2 tb2 vdd vss doorza_trim_switch
xswp2_2 sump outp ap2_2 t2 tb2 vdd vss doorza_trim_switch
xswp2_3 sump outp ap2_3 t2 tb2 vdd vss doorza_trim_switch
xswp3_0 sump outp ap3_0 t3 tb3 vdd vss doorza_trim_switch
xswp3_1 sump outp ap3_1 t3 tb3 vdd vss doorza_trim_switch
xswp3_2 sump outp ap3_2 t3 tb3 vdd vss doorza_trim_switch
xswp3_3 sump outp ap3_3 t3 tb3 vdd vss doorza_trim_switch
xswp3_4 sump outp ap3_4 t3 tb3 vdd vss doorza_trim_switch
xswp3_5 sump outp ap3_5 t3 tb3 vdd vss doorza_trim_switch
xswp3_6 sump outp ap3_6 t3 tb3 vdd vss doorza_trim_switch
xswp3_7 sump outp ap3_7 t3 tb3 vdd vss doorza_trim_switch
xswn0_0 sumn outn an0_0 t0 tb0 vdd vss doorza_trim_switch
xswn1_0 sumn outn an1_0 t1 tb1 vdd vss doorza_trim_switch
xswn1_1 sumn outn an1_1 t1 tb1 vdd vss doorza_trim_switch
xswn2_0 sumn outn an2_0 t2 tb2 vdd vss doorza_trim_switch
xswn2_1 sumn outn an2_1 t2 tb2 vdd vss doorza_trim_switch
xswn2_2 sumn outn an2_2 t2 tb2 vdd vss doorza_trim_switch
xswn2_3 sumn outn an2_3 t2 tb2 vdd vss doorza_trim_switch
xswn3_0 sumn outn an3_0 t3 tb3 vdd vss doorza_trim_switch
xswn3_1 sumn outn an3_1 t3 tb3 vdd vss doorza_trim_switch
xswn3_2 sumn outn an3_2 t3 tb3 vdd vss doorza_trim_switch
xswn3_3 sumn outn an3_3 t3 tb3 vdd vss doorza_trim_switch
xswn3_4 sumn outn an3_4 t3 tb3 vdd vss doorza_trim_switch
xswn3_5 sumn outn an3_5 t3 tb3 vdd vss doorza_trim_switch
xswn3_6 sumn outn an3_6 t3 tb3 vdd vss doorza_trim_switch
xswn3_7 sumn outn an3_7 t3 tb3 vdd vss doorza_trim_switch
.ends doorza_int1
