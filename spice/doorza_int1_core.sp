* First integrator opened for the stability, noise and offset benches

* The OTA gates (gatep, gaten) and the CMFB sense and gate pins (cms, cmg) are
* separate ports, so the stability bench can open both loops. The drawn cell
* has no ideal elements, so the estimated wire loads live here.
.subckt doorza_int1_core vinp vinn outp outn sump sumn gatep gaten cms cmg
+ vrefp vrefn up upb dn dnb join joinb rst trim0 trim1 trim2 trim3 vcm ibias
+ vdd vss
xpassives vinp vinn outp outn sump sumn headp headn
+ ap0_0 ap1_0 ap1_1 ap2_0 ap2_1 ap2_2 ap2_3 ap3_0 ap3_1 ap3_2 ap3_3 ap3_4 ap3_5
+ ap3_6 ap3_7 an0_0 an1_0 an1_1 an2_0 an2_1 an2_2 an2_3 an3_0 an3_1 an3_2 an3_3
+ an3_4 an3_5 an3_6 an3_7
+ vss doorza_int1_passives
xota gatep gaten outp outn vcm cms cmg ibias vdd vss doorza_ota
xdac headp headn vrefp vrefn up upb dn dnb join joinb vss doorza_dac
xreset sump outp sumn outn rst vss doorza_reset

* trim switches, as in the drawn cell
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

* estimated wire loads
cw_sump sump vss 30f
cw_sumn sumn vss 30f
cw_outp outp vss 40f
cw_outn outn vss 40f
cw_headp headp vss 20f
cw_headn headn vss 20f
.ends doorza_int1_core
