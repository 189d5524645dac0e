* First integrator opened for the stability, noise and offset benches

* The OTA gates (gatep, gaten) and the CMFB sense and gate pins (cms, cmg) are
* separate ports, so the stability bench can open both loops. The drawn cell
* has no ideal elements, so the estimated wire loads live here.
.subckt doorza_int1_core vinp vinn outp outn sump sumn gatep gaten cms cmg
+ vrefp vrefn up upb dn dnb join joinb rst vcm ibias vdd vss
xpassives vinp vinn outp outn sump sumn headp headn vss doorza_int1_passives
xota gatep gaten outp outn vcm cms cmg ibias vdd vss doorza_ota
xdac headp headn vrefp vrefn up upb dn dnb join joinb vss doorza_dac
xreset sump outp sumn outn rst vss doorza_reset

* estimated wire loads
cw_sump sump vss 30f
cw_sumn sumn vss 30f
cw_outp outp vss 40f
cw_outn outn vss 40f
cw_headp headp vss 20f
cw_headn headn vss 20f
.ends doorza_int1_core
