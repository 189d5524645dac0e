Doorza trim search
* Two chains of both integrators closed with the bias: one with the cell
* doorza_int1 (the drawn cell where the netlist holds it) and one with its
* schematic core. A 100 GOhm servo across each integrating capacitor holds the
* operating point below 1 Hz, so at 100 kHz each gain is 1/(s R C).

.param window=0
.include spice/doorza_int1.sp
.include spice/doorza_int1_core.sp
.include spice/doorza_int2.sp
.include benches/bench_sources.sp

vck ck 0 0

* DRAWN FIRST INTEGRATOR
xbias vdd vrp vrn vcm ibias1 ibias2 vdd 0 doorza_bias
xint1 vip vin x1p x1n sum1p sum1n vrp vrn up upb dn dnb join joinb rst trim0
+ trim1 trim2 trim3 vcm ibias1 vdd 0 doorza_int1
rservo1p x1p sum1p 100G
rservo1n x1n sum1n 100G
xint2 x1p x1n x2p x2n sum2p sum2n sum2n sum2p cms2 cms2 vrp vrn up upb dn dnb
+ join joinb rst trim0 trim1 trim2 trim3 vcm ibias2 vdd 0 doorza_int2_core
rservo2p x2p sum2p 100G
rservo2n x2n sum2n 100G
xcmp x2p x2n ck q qb vdd 0 doorza_comparator

* SCHEMATIC FIRST INTEGRATOR
xbias_s vdd vrp vrn vcm_s ibias1_s ibias2_s vdd 0 doorza_bias
xint1_s vip vin x1p_s x1n_s sum1p_s sum1n_s sum1n_s sum1p_s cms1_s cms1_s vrp vrn
+ up upb dn dnb join joinb rst trim0 trim1 trim2 trim3 vcm_s ibias1_s vdd 0
+ doorza_int1_core
rservo1p_s x1p_s sum1p_s 100G
rservo1n_s x1n_s sum1n_s 100G
xint2_s x1p_s x1n_s x2p_s x2n_s sum2p_s sum2n_s sum2n_s sum2p_s cms2_s cms2_s vrp
+ vrn up upb dn dnb join joinb rst trim0 trim1 trim2 trim3 vcm_s ibias2_s vdd 0
+ doorza_int2_core
rservo2p_s x2p_s sum2p_s 100G
rservo2n_s x2n_s sum2n_s 100G
xcmp_s x2p_s x2n_s ck q_s qb_s vdd 0 doorza_comparator

.nodeset v(x1p)=0.9 v(x1n)=0.9 v(x2p)=0.9 v(x2n)=0.9
.nodeset v(x1p_s)=0.9 v(x1n_s)=0.9 v(x2p_s)=0.9 v(x2n_s)=0.9

.control
set num_threads=1
alter @vdiff[acmag]=1
let level = @vdd[dc]

* g is 1/(R C) over its design value, 614.4e3 /s for the first integrator
* and 512e3 /s for the second.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8)
  let level0 = bit0 * level
  let level1 = bit1 * level
  let level2 = bit2 * level
  let level3 = bit3 * level
  alter @vtrim0[dc] = level0
  alter @vtrim1[dc] = level1
  alter @vtrim2[dc] = level2
  alter @vtrim3[dc] = level3
  ac lin 1 100k 100k
  let input = v(vip) - v(vin)
  let g1_code$code = 2 * pi * 100e3 * mag((v(x1p) - v(x1n)) / input) / 614.4e3
  let g2_code$code = 2 * pi * 100e3 * mag((v(x2p) - v(x2n)) / (v(x1p) - v(x1n))) / 512e3
  let g1s_code$code = 2 * pi * 100e3 * mag((v(x1p_s) - v(x1n_s)) / input) / 614.4e3
  let g2s_code$code = 2 * pi * 100e3 * mag((v(x2p_s) - v(x2n_s)) / (v(x1p_s) - v(x1n_s))) / 512e3
  print g1_code$code g2_code$code g1s_code$code g2s_code$code
end
.endc
.end
