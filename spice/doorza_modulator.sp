* Doorza second-order continuous-time modulator
.subckt doorza_modulator vinp vinn clk en trim0 trim1 trim2 trim3 vrefp vrefn
+ dout vdd vss

xint1 vinp vinn x1p x1n sum1p sum1n vrefp vrefn up upb dn dnb join joinb rst
+ trim0 trim1 trim2 trim3 vcm ibias1 vdd vss doorza_int1
xint2 x1p x1n x2p x2n vrefp vrefn up upb dn dnb join joinb rst trim0 trim1
+ trim2 trim3 vcm ibias2 vdd vss doorza_int2
xcmp x2p x2n ck q qb vdd vss doorza_comparator
xlogic clk en q qb ck up upb dn dnb join joinb rst rstb dout vrefp vdd vss
+ doorza_rz_logic
xbias en vrefp vrefn vcm ibias1 ibias2 vdd vss doorza_bias

* estimated wire loads
* The DAC controls run to both integrators.
cw_up up vss 30f
cw_upb upb vss 30f
cw_dn dn vss 30f
cw_dnb dnb vss 30f
cw_join join vss 30f
cw_joinb joinb vss 30f
cw_x1p x1p vss 30f
cw_x1n x1n vss 30f
cw_ck ck vss 15f
cw_q q vss 10f
cw_qb qb vss 10f
cw_vcm vcm vss 40f
cw_rst rst vss 20f
.ends doorza_modulator
