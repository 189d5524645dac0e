* Second integrator of the Doorza loop

* OPEN CORE
.subckt doorza_int2_core vinp vinn outp outn sump sumn gatep gaten cms cmg
+ vrefp vrefn up upb dn dnb join joinb rst vcm ibias vdd vss

* input resistors, 3 x 78.125 kOhm units a side
xr2p1 vinp r2p_a vss sky130_fd_pr__res_high_po w=1 l=239.34
xr2p2 r2p_a r2p_b vss sky130_fd_pr__res_high_po w=1 l=239.34
xr2p3 r2p_b sump vss sky130_fd_pr__res_high_po w=1 l=239.34
xr2n1 vinn r2n_a vss sky130_fd_pr__res_high_po w=1 l=239.34
xr2n2 r2n_a r2n_b vss sky130_fd_pr__res_high_po w=1 l=239.34
xr2n3 r2n_b sumn vss sky130_fd_pr__res_high_po w=1 l=239.34

* DAC resistors, 4 units a side
* headp feeds sump: with q = 1 (up) the output is pulled down.
xrd2p1 headp rdp_a vss sky130_fd_pr__res_high_po w=1 l=239.34
xrd2p2 rdp_a rdp_b vss sky130_fd_pr__res_high_po w=1 l=239.34
xrd2p3 rdp_b rdp_c vss sky130_fd_pr__res_high_po w=1 l=239.34
xrd2p4 rdp_c sump vss sky130_fd_pr__res_high_po w=1 l=239.34
xrd2n1 headn rdn_a vss sky130_fd_pr__res_high_po w=1 l=239.34
xrd2n2 rdn_a rdn_b vss sky130_fd_pr__res_high_po w=1 l=239.34
xrd2n3 rdn_b rdn_c vss sky130_fd_pr__res_high_po w=1 l=239.34
xrd2n4 rdn_c sumn vss sky130_fd_pr__res_high_po w=1 l=239.34

* integrating capacitors, 4 x 1.5625 pF units a side
xc2p1 outp sump sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80 mf=1
xc2p2 outp sump sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80 mf=1
xc2p3 outp sump sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80 mf=1
xc2p4 outp sump sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80 mf=1
xc2n1 outn sumn sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80 mf=1
xc2n2 outn sumn sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80 mf=1
xc2n3 outn sumn sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80 mf=1
xc2n4 outn sumn sky130_fd_pr__cap_mim_m3_1 w=27.80 l=27.80 mf=1

xota gatep gaten outp outn vcm cms cmg ibias vdd vss doorza_ota
xdac headp headn vrefp vrefn up upb dn dnb join joinb vss doorza_dac
xreset sump outp sumn outn rst vss doorza_reset

* HOLD WITH VDD OFF
* With vdd down the head switches of this DAC leak from vrefp through Rd2 and
* R2 into the first OTA's outputs, whose pfets pass it on into vdd through
* their drain-to-well diodes. The inputs are held at vss instead, by an
* inverter on vrefp like the logic's.
* lvt pfet, turns on with vdd below about 0.6 V and vrefp up
xmoffp vdd_off vdd vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long nfet, holds vdd_off low through a 0.6 V dip, as the logic's M38n
xmoffn vdd_off vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum width, sinks only leakage; 0.5 um long against their own leakage
* onto x1 while converting
xmholdp vinp vdd_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdn vinn vdd_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire loads
cw_sump sump vss 30f
cw_sumn sumn vss 30f
cw_outp outp vss 40f
cw_outn outn vss 40f
cw_headp headp vss 20f
cw_headn headn vss 20f
.ends doorza_int2_core

* CLOSED INTEGRATOR
.subckt doorza_int2 vinp vinn outp outn vrefp vrefn up upb dn dnb join joinb
+ rst vcm ibias vdd vss
xcore vinp vinn outp outn sump sumn sumn sump cms cms vrefp vrefn up upb dn dnb
+ join joinb rst vcm ibias vdd vss doorza_int2_core
.ends doorza_int2
