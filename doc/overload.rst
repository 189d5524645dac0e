.. Written by scripts/overload.tcl (make overload); rerun it rather than edit this file.

Overload recovery
=================

The whole loop is run at tt (1.8 V, 27 C) with the first integrator drawn
and extracted (capacitance only) and the other cells as schematics, one
modulator copy, vrefp at 1.3 V and vrefn at 0.5 V through 100 Ohm. The input
is +0.4 V differential for 50 clock cycles, +1.0 V (1.25 of full scale) for
the next 100 and +0.4 V again for 600 cycles. Each step is placed a quarter
period before a rising clock edge.

Recovery is counted in clock cycles from the first rising edge after the
step back to +0.4 V. Cycle k is recovered when the density of the 128 bits
from cycle k on lies within 2 % FS of 0.5. The count is the first cycle
after which every later cycle is recovered, and at least 256 windows must
follow it in the record. Because the window starts at the cycle counted,
its length adds nothing to the count.

The window must be long enough for the recovered loop to stay inside the
band. A recovered loop at 0.5 FS still gains or loses a bit in a short
window as its pattern shifts, and one bit in W cycles is 200 / W % FS:
6.25 % FS for 32 cycles and 1.56 % FS for 128 cycles, the shortest
power of two for which one bit lies inside 2 % FS. The table gives the
largest deviation of each window from one 128-cycle window past the
recovered cycle to the end of the record. A 128-cycle window lets one
stray bit of the transient in, so the state count is given beside it. It
is the number of cycles until every side of both integrators stays within
0.5 V of 0.9 V, the range that the states are scaled to.

Command: ``signoff sim datasheet/runs.toml overload --corner tt`` (exit status 0, 19 minutes)

==============================================================  =======  ====
figure                                                          value    unit
==============================================================  =======  ====
cycles at +1.0 V                                                100
cycles to recover, 128-cycle window                             28
cycles until every integrator side stays within 0.5 V of 0.9 V  26
density from one window past the recovered cycle to the end     0.5052
largest deviation of a 32-cycle window, likewise                6.25     % FS
largest deviation of a 64-cycle window, likewise                3.125    % FS
largest deviation of a 128-cycle window, likewise               1.5625   % FS
x1p, largest excursion from 0.9 V in the overload               -0.8941  V
x1n, largest excursion from 0.9 V in the overload               0.8898   V
x2p, largest excursion from 0.9 V in the overload               0.9091   V
x2n, largest excursion from 0.9 V in the overload               -0.8978  V
x1p, largest excursion while recovering                         -0.8994  V
x1n, largest excursion while recovering                         0.8904   V
x2p, largest excursion while recovering                         0.9095   V
x2n, largest excursion while recovering                         -0.9018  V
ngspice wall time                                               1109.3   s
ngspice CPU time                                                1101.7   s
==============================================================  =======  ====

The overload lasts from the step up to the step down, and recovering from
the step down to the recovered cycle.

Bits from 8 cycles before the step down to 16 cycles past the recovered
cycle, with a bar before the first edge after the step:

    11111111 | 11111111111111111111111111000001111110111011

Runs or checks that failed: 0
