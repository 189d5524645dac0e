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

Command: ``signoff sim datasheet/runs.toml dc_transfer --corner tt,ss_cold --at vin=-0.7,-0.525,-0.35,-0.175,0,0.175,0.35,0.525,0.7 -j 4`` (exit status 0, 86 minutes)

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
tt       +0.601          +0.0025        +0.020       0.460                 0.0504    0.1007  0.1747
ss_cold  +0.535          -0.0097        -0.078       0.434                 0.0368    0.0000  0.0370
=======  ==============  =============  ===========  ====================  ========  ======  =============

tt
--

=========  =======  ========  =========  ============  ===========  ===========  ========  =======
input (V)  density  dV1 (mV)  corrected  error (% FS)  V1 peak (V)  V2 peak (V)  wall (s)  CPU (s)
=========  =======  ========  =========  ============  ===========  ===========  ========  =======
-0.700     -0.8800  -57.1     -0.87960   -0.460        0.356        0.232        1423      972
-0.525     -0.6600  +92.9     -0.66065   -0.440        0.307        0.116        1429      983
-0.350     -0.4400  +77.9     -0.44054   -0.304        0.271        0.103        1470      1020
-0.175     -0.2200  +46.3     -0.22032   -0.157        0.218        0.093        1471      1030
+0.000     +0.0000  +4.1      -0.00003   -0.003        0.131        0.074        1066      889
+0.175     +0.2200  -32.8     +0.22023   +0.148        0.214        0.091        1132      960
+0.350     +0.4433  +335.3    +0.44100   +0.350        0.266        0.100        1185      1024
+0.525     +0.6600  -81.9     +0.66057   +0.432        0.325        0.134        1099      938
+0.700     +0.8800  +63.7     +0.87956   +0.456        0.355        0.233        963       960
=========  =======  ========  =========  ============  ===========  ===========  ========  =======

ss_cold
-------

=========  =======  ========  =========  ============  ===========  ===========  ========  =======
input (V)  density  dV1 (mV)  corrected  error (% FS)  V1 peak (V)  V2 peak (V)  wall (s)  CPU (s)
=========  =======  ========  =========  ============  ===========  ===========  ========  =======
-0.700     -0.8800  -76.3     -0.87935   -0.434        0.316        0.135        787       784
-0.525     -0.6600  +37.7     -0.66032   -0.407        0.275        0.093        817       815
-0.350     -0.4400  +22.6     -0.44019   -0.269        0.224        0.078        933       930
-0.175     -0.2200  +30.7     -0.22026   -0.151        0.186        0.073        1014      1012
+0.000     +0.0000  +11.2     -0.00010   -0.010        0.122        0.060        1009      1006
+0.175     +0.2200  -43.2     +0.22037   +0.162        0.186        0.074        955       953
+0.350     +0.4400  -8.6      +0.44007   +0.257        0.228        0.078        887       885
+0.525     +0.6600  +19.3     +0.65983   +0.358        0.277        0.093        755       754
+0.700     +0.8800  +108.3    +0.87907   +0.407        0.318        0.144        752       751
=========  =======  ========  =========  ============  ===========  ===========  ========  =======

dV1 is the change of V1 over the counted window. The peaks are the largest
excursion of either side of each integrator from 0.9 V in that window. The
times are those of each ngspice run, with 4 runs side by side.

Runs or checks that failed: 0
