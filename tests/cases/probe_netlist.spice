* Flat netlist in the form of an extraction, with headp but no headn
.subckt doorza_int1 vinp vinn outp outn sump sumn vss
X0 headp a_10_20# vss sky130_fd_pr__res_high_po_1p41 l=270.17
X1 a_10_20#
+ sump vss sky130_fd_pr__res_high_po_1p41 l=270.17
.ends
.subckt other headn
R1 headn 0 1k
.ends
