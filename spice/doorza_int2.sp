* Second integrator of the Doorza loop

* OPEN CORE
.subckt doorza_int2_core vinp vinn outp outn sump sumn gatep gaten cms cmg
+ vrefp vrefn up upb dn dnb join joinb rst trim0 trim1 trim2 trim3 vcm ibias
+ vdd vss

* input resistors, 4 x 78.125 kOhm units a side (312.5 kOhm): R2 = Rd2, a
* ratio of like units, puts the second DAC coefficient at 2.5 x 4/3 = 3.33
* against x1, where the loop's peak SNDR is flat over the trimmed g of 0.95
* to 1.05 (at 2.5 the best g was near 0.85); the DAC current is unchanged
xr2p1 vinp r2p_a vss sky130_fd_pr__res_high_po w=1 l=239.34
xr2p2 r2p_a r2p_b vss sky130_fd_pr__res_high_po w=1 l=239.34
xr2p3 r2p_b r2p_c vss sky130_fd_pr__res_high_po w=1 l=239.34
xr2p4 r2p_c sump vss sky130_fd_pr__res_high_po w=1 l=239.34
xr2n1 vinn r2n_a vss sky130_fd_pr__res_high_po w=1 l=239.34
xr2n2 r2n_a r2n_b vss sky130_fd_pr__res_high_po w=1 l=239.34
xr2n3 r2n_b r2n_c vss sky130_fd_pr__res_high_po w=1 l=239.34
xr2n4 r2n_c sumn vss sky130_fd_pr__res_high_po w=1 l=239.34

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

* C2 is 30 units of 0.2083 pF a side at code 8, the design value of 6.250 pF.
* The fixed 22 units are 4 caps of 1.146 pF, top plate on the summing node as
* in the first integrator.
xc2p1 sump outp sky130_fd_pr__cap_mim_m3_1 w=23.79 l=23.79 mf=1
xc2p2 sump outp sky130_fd_pr__cap_mim_m3_1 w=23.79 l=23.79 mf=1
xc2p3 sump outp sky130_fd_pr__cap_mim_m3_1 w=23.79 l=23.79 mf=1
xc2p4 sump outp sky130_fd_pr__cap_mim_m3_1 w=23.79 l=23.79 mf=1
xc2n1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=23.79 l=23.79 mf=1
xc2n2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=23.79 l=23.79 mf=1
xc2n3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=23.79 l=23.79 mf=1
xc2n4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=23.79 l=23.79 mf=1

* trim units, bit k has 2^k of them, their top plates joined on one node a bit
xcu2p0_0 ap0 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p1_0 ap1 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p1_1 ap1 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p2_0 ap2 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p2_1 ap2 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p2_2 ap2 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p2_3 ap2 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p3_0 ap3 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p3_1 ap3 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p3_2 ap3 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p3_3 ap3 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p3_4 ap3 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p3_5 ap3 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p3_6 ap3 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2p3_7 ap3 outp sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n0_0 an0 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n1_0 an1 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n1_1 an1 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n2_0 an2 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n2_1 an2 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n2_2 an2 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n2_3 an2 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n3_0 an3 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n3_1 an3 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n3_2 an3 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n3_3 an3 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n3_4 an3 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n3_5 an3 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n3_6 an3 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1
xcu2n3_7 an3 outn sky130_fd_pr__cap_mim_m3_1 w=10.06 l=10.06 mf=1

xota gatep gaten outp outn vcm cms cmg ibias vdd vss doorza_ota
xdac headp headn vrefp vrefn up upb dn dnb join joinb vss doorza_dac
xreset sump outp sumn outn rst vss doorza_reset

* TRIM SWITCHES
* A selected unit joins the summing node; a deselected one has both plates on
* the output.
xtrim trim0 trim1 trim2 trim3 t0 t1 t2 t3 tb0 tb1 tb2 tb3 vdd vss
+ doorza_trim_driver
* Each bit's switches are one instance of the unit switch of
* doorza_trim_switch with m = 2^k (lvt 40/0.15 um in 4 fingers to the summing
* node, 3.5 kOhm at ss cold a unit; 0.42/0.5 um to park the plates), so the
* schematic loads the nodes as the units do and simulates faster.
xmsp0 sump t0 ap0 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=40 nf=4 m=1
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xmpp0 outp tb0 ap0 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
xmsp1 sump t1 ap1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=40 nf=4 m=2
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xmpp1 outp tb1 ap1 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=2
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
xmsp2 sump t2 ap2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=40 nf=4 m=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xmpp2 outp tb2 ap2 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
xmsp3 sump t3 ap3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=40 nf=4 m=8
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xmpp3 outp tb3 ap3 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
xmsn0 sumn t0 an0 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=40 nf=4 m=1
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xmpn0 outn tb0 an0 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
xmsn1 sumn t1 an1 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=40 nf=4 m=2
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xmpn1 outn tb1 an1 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=2
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
xmsn2 sumn t2 an2 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=40 nf=4 m=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xmpn2 outn tb2 an2 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
xmsn3 sumn t3 an3 vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=40 nf=4 m=8
+ ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xmpn3 outn tb3 an3 vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 m=8
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476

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
+ rst trim0 trim1 trim2 trim3 vcm ibias vdd vss
xcore vinp vinn outp outn sump sumn sumn sump cms cms vrefp vrefn up upb dn dnb
+ join joinb rst trim0 trim1 trim2 trim3 vcm ibias vdd vss doorza_int2_core
.ends doorza_int2
