.. Written by scripts/dc_transfer.tcl (make dc-transfer); rerun it rather than edit this file.

DC transfer
===========

The whole loop is run at nine DC inputs from -0.7 V to +0.7 V differential,
with the first integrator drawn and extracted (capacitance only) and the
other cells as schematics. Each run holds one modulator copy, with vrefp at
1.3 V and vrefn at 0.5 V through 100 Ohm, and counts the bits over 600 clock
cycles after 50 settling cycles. The raw density is 2 ones / N - 1.

A count over N cycles is quantized to 2 / N. We therefore correct each
density by the first integrator's change of state over the counted window,
with V1 = v(x1p) - v(x1n) read at the window's first and last rising clock
edge:

    corrected = density - (V1(end) - V1(start)) / (Vfs a1 N Ts),  a1 Ts = 0.3 g

The minus sign holds because the first integrator inverts. Vfs is 0.8 V and
g is the corner's R C product against tt. The error is the corrected
density less the input, in percent of full scale. A straight line is
fitted to the corrected density against the input in units of full scale,
and its slope less 1 is the gain error.

Command: ``signoff sim datasheet/runs.toml dc_transfer --corner tt,ss_cold --at vin=-0.7,-0.525,-0.35,-0.175,0,0.175,0.35,0.525,0.7 -j 4`` (exit status 0, 18 minutes)

- tt: tt, 1.8 V, 27 C, g = 1.0
- ss_cold: ss, 1.62 V, -40 C, resistors and capacitors high, g = 0.81

Fit
---

The residuals are rms, in % FS, of the corrected density, of the raw
density and of the density corrected with the opposite sign. The derived
sign must give the smallest.

=======  ==============  =============  ===========  ====================  ========  ======  =============
corner   gain error (%)  offset (% FS)  offset (mV)  largest error (% FS)  residual  raw     sign reversed
=======  ==============  =============  ===========  ====================  ========  ======  =============
tt       +0.559          -0.0001        -0.001       0.450                 0.0343    0.1007  0.1822
ss_cold  +0.598          -0.0014        -0.011       0.567                 0.0304    0.1354  0.2502
=======  ==============  =============  ===========  ====================  ========  ======  =============

tt
--

=========  =======  ========  =========  ============  ===========  ===========  ========  =======
input (V)  density  dV1 (mV)  corrected  error (% FS)  V1 peak (V)  V2 peak (V)  wall (s)  CPU (s)
=========  =======  ========  =========  ============  ===========  ===========  ========  =======
-0.700     -0.8800  -71.5     -0.87950   -0.450        0.309        0.318        210       210
-0.525     -0.6600  +17.4     -0.66012   -0.387        0.298        0.171        214       214
-0.350     -0.4400  +33.1     -0.44023   -0.273        0.285        0.150        214       214
-0.175     -0.2200  +43.7     -0.22030   -0.155        0.229        0.118        219       219
+0.000     +0.0000  +15.7     -0.00011   -0.011        0.139        0.095        211       211
+0.175     +0.2200  -26.4     +0.22018   +0.143        0.236        0.121        212       212
+0.350     +0.4433  +404.4    +0.44052   +0.302        0.280        0.142        211       211
+0.525     +0.6600  -21.8     +0.66015   +0.390        0.319        0.192        207       207
+0.700     +0.8800  +86.3     +0.87940   +0.440        0.303        0.316        223       223
=========  =======  ========  =========  ============  ===========  ===========  ========  =======

ss_cold
-------

=========  =======  ========  =========  ============  ===========  ===========  ========  =======
input (V)  density  dV1 (mV)  corrected  error (% FS)  V1 peak (V)  V2 peak (V)  wall (s)  CPU (s)
=========  =======  ========  =========  ============  ===========  ===========  ========  =======
-0.700     -0.8800  +70.5     -0.88060   -0.560        0.276        0.177        227       226
-0.525     -0.6600  -24.8     -0.65979   -0.354        0.258        0.117        234       233
-0.350     -0.4367  +363.9    -0.43979   -0.229        0.216        0.095        228       228
-0.175     -0.2200  +20.9     -0.22018   -0.143        0.191        0.090        220       220
+0.000     +0.0000  +18.3     -0.00016   -0.016        0.119        0.072        217       217
+0.175     +0.2200  +12.0     +0.21990   +0.115        0.191        0.089        221       221
+0.350     +0.4400  -9.0      +0.44008   +0.258        0.223        0.093        215       215
+0.525     +0.6600  +29.9     +0.65974   +0.349        0.260        0.118        208       208
+0.700     +0.8833  +310.3    +0.88067   +0.567        0.284        0.194        208       208
=========  =======  ========  =========  ============  ===========  ===========  ========  =======

dV1 is the change of V1 over the counted window. The peaks are the largest
excursion of either side of each integrator from 0.9 V in that window. The
times are those of each ngspice run, with 4 runs side by side.

Runs or checks that failed: 0
