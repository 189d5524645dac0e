Simulator accuracy
==================

Written by scripts/spectra.tcl (``spectra.tcl accuracy``) from ``make accuracy``
on commit b65820c, the loop with the drawn first integrator extracted and
the trim at code 8, and from the model bench's log of the CI run at tt on
the same circuit. Command: ``signoff sim datasheet/runs.toml accuracy_tone
accuracy_dc --corner tt --at rtol=1e-3,1e-4 -j 4``.

One -6 dBFS tone over 64 + 4096 periods (bin 3, 1500 Hz, Hann window, SNDR
over bins 2 to 32) and one DC window at +0.137 V over 50 + 1000 periods, at
tt, each at reltol 1e-3 and 1e-4. The runs shared the machine with a whole
CI run for part of their time, so the wall times are upper bounds. A row
marked not finished had no post log when this record was written: its run
had stopped at its time limit or had not ended.
A run that stopped at its time limit beside CI was started again, with
the same command narrowed to its bench and reltol, and its folder put in
place of the stopped one.

======  ============  ============  ============
reltol  SNDR (dB)     H3 (dBc)      wall (min)
======  ============  ============  ============
0.001   67.11         -81.5         141
0.0001  not finished  not finished  not finished
======  ============  ============  ============

======  =======  =================  ============  ==========
reltol  density  corrected density  error (% FS)  wall (min)
======  =======  =================  ============  ==========
0.001   0.1720   0.17243            +0.118        27
0.0001  0.1720   0.17106            -0.019        85
======  =======  =================  ============  ==========

The model with the model bench's parameters at tt, over the same periods,
tone and window, with its noise set to zero (a transient has no device
noise) and with it:

=============  =========  ========  ========
model          SNDR (dB)  H2 (dBc)  H3 (dBc)
=============  =========  ========  ========
without noise  71.30      -102.6    -93.8
with noise     69.75      -94.0     -90.1
=============  =========  ========  ========

