Doorza datasheet
================

Doorza is a second-order continuous-time delta-sigma modulator for SKY130
with a single-bit quantizer and a return-to-zero resistor DAC, and a sinc3
decimator by 64 that turns its bitstream into 19-bit words. It converts a
16 kHz band at an oversampling ratio of 64, clocked at 2.048 MHz, with a full
scale of +-0.8 V differential set by the reference pins. Each feedback pulse
lasts the clock's high time and returns to zero while the comparator resets,
so every pulse carries one rising and one falling edge and the pulse charge
does not depend on the comparator.

The modulator is an analog macro of five blocks: two active-RC integrators
with fully differential two-stage Miller OTAs, a StrongARM comparator with an
SR latch, the return-to-zero logic with its delayed window, and a
beta-multiplier bias. The first integrator is drawn and extracted. The
decimator is synthesisable SystemVerilog and has been placed and routed on
sky130hd.

Block diagram
-------------

::

                 R1    C1                 R2    C2
  vinp, vinn ---/\/\--+--||--+    x1  ---/\/\--+--||--+   x2   +------------+
                      |      |                 |      |  ----> | comparator |--- q, qb
                Rd1 /\/\  OTA1 --------+  Rd2 /\/\  OTA2       +------------+     |
                      |                |        |                    ^ ck         v
                  DAC1 heads           |    DAC2 heads               |     +-------------+
                      ^                |        ^                    +-----|  RZ logic   |<-- clk
                      +---- up, dn, join (break-before-make) --------------|  Td window  |--> dout
                                                                           +-------------+
                                                                                  |
  bias: beta multiplier with start-up -> ibias1, ibias2                           v
  vcm = (vrefp + vrefn) / 2                                     doorza_sinc3 -> word, valid

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Cell
     - Direction
     - Description
   * - vinp, vinn
     - doorza_modulator
     - in
     - analog input, +-0.8 V differential full scale, common mode 0.9 V
   * - clk
     - doorza_modulator
     - in
     - 2.048 MHz clock, 0 to vdd
   * - vrefp, vrefn
     - doorza_modulator
     - in
     - references, 1.3 V and 0.5 V
   * - en
     - doorza_modulator
     - in
     - 1 converts, 0 powers the macro down; static, 0 to vdd
   * - trim[3:0]
     - doorza_modulator
     - in
     - capacitor trim code, static, 0 to vdd; C1 and C2 are
       (22 + code) / 30 of their design value, code 8 the design value
   * - dout
     - doorza_modulator
     - out
     - NRZ bit, 1 for a positive input. The bit decided at a rising clock
       edge appears a few ns after the window closes (about Td after the
       falling edge) and is valid across the next rising edge, where the
       decimator takes it. With mismatch the retiming latch can also
       change state as the window opens, so dout is to be sampled at the
       rising edge. 0 while the macro sleeps
   * - vdd, vss
     - doorza_modulator
     - supply
     - 1.62 to 1.98 V
   * - clk
     - doorza_sinc3
     - in
     - the modulator's clock
   * - rst_n
     - doorza_sinc3
     - in
     - synchronous reset, active low
   * - bit_in
     - doorza_sinc3
     - in
     - dout of the modulator
   * - word[18:0]
     - doorza_sinc3
     - out
     - signed word, the filtered 0/1 stream less 2^17, from -131,072 to
       +131,072
   * - valid
     - doorza_sinc3
     - out
     - high for one clock with each new word, at 32 kS/s

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - clock frequency
     -
     - 2.048
     -
     - MHz
   * - clock duty (the pulse width is the clock's high time, so duty error is
       gain error)
     - 49.5
     - 50
     - 50.5
     - %
   * - vrefp
     -
     - 1.3
     -
     - V
   * - vrefn
     -
     - 0.5
     -
     - V
   * - reference source resistance, each pin, with a bypass capacitor of
       10 nF or more
     -
     -
     - 100
     - Ohm
   * - input common mode
     -
     - 0.9
     -
     - V

Electrical characteristics
--------------------------

The three columns are the corners tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors
and capacitors low), each with vrefp = 1.3 V and vrefn = 0.5 V through 100 Ohm.
Min and max are over those corners and typ is tt. The source is one of:

- model: the real-number model (``model/doorza_modulator.sv``), with every
  parameter from the block simulations that the model bench runs at that
  corner, the first integrator extracted;
- extracted: the transistor loop with the first integrator drawn and
  extracted (capacitance only) and the other cells as schematics;
- schematic: xschem netlists of the leaf cells with junction areas and the
  integrators' open cores with estimated wire loads;
- RTL and layout: the decimator in Icarus, and its routed layout timed by
  OpenSTA.

The run column names what made the figure. "CI" is the whole ``signoff run``
of ``signoff/doorza.toml`` that ``.ci/run`` made on a clean clone of the
sources of this datasheet (its ``spec/values.csv`` and bench logs). Figures
from runs outside CI name their make target.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 10 10 14

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Source
     - Run
   * - peak SNDR in the 16 kHz band, 968.75 Hz tone, 2^16 periods (dB)
     - 71.61
     - 72.80
     - 72.80
     - 66 min
     - model
     - CI, ``model``
   * - input amplitude at that peak (dBFS)
     - -4.0
     - -3.0
     - -3.0
     -
     - model
     - CI, ``model``
   * - SNDR loss with 100 ps rms on each window edge (dB)
     - 0.22
     - 1.49
     - 1.49
     - 1 max, stretch, unmet
     - model
     - CI, ``model``
   * - SNDR loss with the DAC's edge asymmetry doubled (dB)
     - -0.84
     - 0.50
     - 0.50
     - 1 max, stretch
     - model
     - CI, ``model``
   * - model against transistors, corrected density at +-0.4 V (% FS)
     - 0.057
     - 0.057
     - 0.096
     - 1 max
     - model and extracted
     - CI, ``agree``
   * - DC error at +-0.4 V, 50 + 200 cycles (% FS)
     - 0
     - 0
     - 1
     - 2 max
     - extracted
     - CI, ``loop``
   * - DC error at +-0.4 V with a 49.5 % clock duty (% FS)
     - 0
     - 1
     - 1
     - 2 max
     - extracted
     - CI, ``loop_duty``
   * - DC gain error, fit over -0.7 V to +0.7 V (%), tt and ss_cold
     - +0.535
     - +0.601
     - +0.601
     -
     - extracted
     - ``make dc-transfer``
   * - DC offset, same fit (% FS), tt and ss_cold
     - -0.0097
     - +0.0025
     - +0.0025
     -
     - extracted
     - ``make dc-transfer``
   * - largest DC transfer error against the input (% FS), tt and ss_cold
     - 0.434
     - 0.460
     - 0.460
     -
     - extracted
     - ``make dc-transfer``
   * - DC gain error, same inputs and fit (%)
     - +0.333
     - +0.596
     - +0.596
     -
     - model
     - CI, ``model``
   * - overload recovery after 100 cycles at +1.0 V, back to +0.4 V (cycles),
       tt only
     -
     - 28
     -
     -
     - extracted
     - ``make overload``
   * - excess loop delay, clock edge to DAC current, worst cycle (ns)
     - 5.56
     - 7.31
     - 11.36
     - 24 max
     - extracted
     - CI, ``loop``
   * - supply current, the DAC's reference current excluded (uA)
     - 61.8
     - 87.9
     - 123.0
     - 160 max at tt
     - extracted
     - CI, ``loop``
   * - reference current into vrefp, mean at +-0.4 V (uA)
     - 2.67
     - 3.02
     - 3.23
     -
     - extracted
     - CI, ``loop`` records
   * - of which the common-mode divider, DAC idle (uA)
     - 0.306
     - 0.335
     - 0.376
     -
     - extracted
     - CI, ``loop``
   * - differential input resistance, 2 R1 (kOhm)
     - 448
     - 505
     - 555
     -
     - schematic
     - CI, ``model``
   * - input-referred noise, 20 Hz to 16 kHz, .noise estimate (uVrms)
     - 25.4
     - 25.4
     - 27.5
     - 60 max
     - schematic
     - CI, ``noise``
   * - input offset, mean +- 3 sigma, 30 mismatch samples, larger side (mV),
       tt only in CI
     -
     -
     - 6.75
     -
     - schematic
     - CI, ``offset``
   * - first integrator loop unity-gain frequency (MHz)
     - 7.42
     - 8.55
     - 10.23
     - 4 min
     - schematic
     - CI, ``ota1``
   * - first integrator phase margin (deg)
     - 72.9
     - 79.4
     - 86.3
     - 55 min
     - schematic
     - CI, ``ota1``
   * - first OTA gain at 10 Hz with its load (dB)
     - 71.1
     - 72.8
     - 72.8
     - 60 min
     - schematic
     - CI, ``ota1``
   * - second integrator loop unity-gain frequency (MHz)
     - 7.97
     - 9.07
     - 10.76
     - 4 min
     - schematic
     - CI, ``ota2``
   * - second integrator phase margin (deg)
     - 69.7
     - 76.4
     - 83.5
     - 55 min
     - schematic
     - CI, ``ota2``
   * - bias current after a supply ramp from 0 V (uA)
     - 3.42
     - 4.98
     - 7.04
     - 1 min
     - schematic
     - CI, ``startup``
   * - decimator testbench failures (count)
     -
     - 0
     -
     - 0 max
     - RTL
     - CI, ``decimator``
   * - decimator outputs unknown after reset (count)
     -
     - 0
     -
     - 0 max
     - RTL
     - CI, ``decimator``
   * - decimator route violations (count)
     -
     - 0
     -
     - 0 max
     - layout
     - CI, ``flow``
   * - decimator worst setup slack, slow and fast Liberty, 5 % derate (ns)
     - 209.20
     -
     - 212.03
     - 0 min
     - layout
     - CI, ``flow``
   * - decimator worst hold slack, slow and fast Liberty, 5 % derate (ns)
     - 0.182
     -
     - 0.668
     - 0 min
     - layout
     - CI, ``flow``

Notes on the table:

- The peak SNDR is the largest SNDR of a sweep from -12 to -1 dBFS, at
  trim code 8. At ff_hot at code 8, where the model bench fits g1 and g2 at
  1.16 and 1.23, the lowest SNDR from -6 to -1 dBFS is 69.45 dB, and
  68.46 dB at ss_cold, where they are 0.74 and 0.78: with the second DAC
  coefficient at 3.33 the whole R C spread holds 66 dB up to -1 dBFS at
  code 8 (Capacitor trim). The jitter stretch row is unmet at tt: the
  quantization floor fell with that coefficient and the
  jitter's noise did not (0.20 to 0.64 dB with the coefficient at 2.5). An
  asymmetry loss below zero means no loss that the SNDR's spread of about
  a decibel from one amplitude to the next can show.
- At +-0.4 V the loop settles into a periodic pattern and the DC row reads
  exactly 0. The DC transfer run shows the gain error that the row cannot
  see: +0.60 % at tt and +0.54 % at ss_cold on the transistors (``make
  dc-transfer`` on commit b65820c, before the nulling resistors went to
  25 kOhm), against +0.60 % and +0.36 % on the model (CI). The DAC's heads swing 0.798 V rather
  than 0.8 V and the pulse is a little shorter than half a period (the
  model bench's ``dac1_one_v`` and its edge figures).
- The DC transfer run corrects each density by the first integrator's change
  of state over the counted window, as the agreement bench does. Its record
  (``doc/dc_transfer.rst``) holds every input and corner.
- Overload recovery counts cycles until every 128-cycle window from that
  cycle on reads within 2 % FS of the input. Shorter windows never stay
  inside that band, because the recovered loop moves between patterns one
  bit apart. Every integrator output is back within 0.5 V of 0.9 V after
  26 cycles. Both integrators go from rail to rail during the overload. The
  record is ``doc/overload.rst``.
- The reference current into vrefp is the mean of the pin current over the
  200 counted cycles of both loop copies, a trapezoid mean over the loop
  bench's records of the CI run on these sources. The pins feed only the
  DAC heads and the common-mode divider, both of which return their current into vrefn, so the same
  current leaves by vrefn. While a window is open the first DAC draws about
  3.2 uA and the second 1.3 uA.
- The input resistance is read at 100 kHz at the input pins of the first
  integrator's open core. R1 moves with the kit's resistor corner.
- The offset's mismatch samples run at tt in CI. A separate
  ``signoff sim signoff/doorza.toml offset --corner ss_cold,ff_hot --samples 30``
  run, made before the capacitor trim and the common-mode divider of higher
  resistance and not repeated since, gave 6.52 mV at ss_cold and 5.94 mV at
  ff_hot.
- The decimator's slow Liberty is ss_n40C_1v60 and its fast Liberty
  ff_n40C_1v95, with maximum and minimum RC. It is clocked at 2.048 MHz.
  bit_in is constrained to arrive 275 ns after the rising edge, half a
  period plus Td and a margin, because dout changes about Td after the
  falling edge; the worst setup slack is 209.20 ns at the slow Liberty.

Power-down and supply sequencing
--------------------------------

en is a static control. With en high the macro converts. With en low the
bias and its start-up are off, the common-mode divider is cut, the clock is
gated at the logic's input, the window is closed and dout is held at 0.
en is taken into the clock domain by a flip-flop on the falling clock edge:
the integrating capacitors are shorted from en rising until that edge, and
the first window opens on the rising edge after it, so a macro whose clock
starts after en wakes exactly as one whose clock was running. The start-up
fires whenever en is high and the core carries no current.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Run
   * - off current, vdd + vrefp + vrefn, at rest 1 ms after a power-up
       from 0 V in one step with en low, clock running (uA)
     - 0.0079
     - 0.0026
     - 0.261
     - 1 max
     - CI, ``sleep`` (extracted)
   * - peak summed current after a power-up with en low (uA), and the time
       until it stays under 1 uA (us)
     - 3.92, 11.8
     - 2.68, 10.4
     - 5.87, 14.8
     -
     - ``make sleep-settling``
   * - peak summed current after en falls (uA), and the time until it stays
       under 1 uA (us)
     - 1.46, 0.9
     - 1.86, 0.9
     - 1.45, 0.9
     -
     - ``make sleep-settling``
   * - wake-up, first rising edge after en rises to the first cycle from
       which 200 cycles convert +0.3 V within 2 % FS (cycles)
     - 0
     - 0
     - 0
     - 200 max
     - CI, ``powerdown`` (extracted)
   * - the same with the clock starting 20 us after en (cycles)
     - 0
     - 0
     - 0
     - 200 max
     - ``make modes``
   * - the same after a 1 us low pulse on en, falling mid-window (cycles)
     - 0
     - 0
     - 0
     - 200 max
     - ``make modes``
   * - recovery after the clock stopped high for 50 us (cycles)
     - 1
     - 5
     - 2
     -
     - ``make modes``
   * - recovery after the clock stopped low for 50 us (cycles)
     - 6
     - 6
     - 5
     -
     - ``make modes``
   * - vrefp current with vdd at 0 and the references up (nA)
     - 1.58
     - 0.017
     - 442
     - 1000 max
     - ``make modes``
   * - current out of the macro into vdd at 0 V, same case (nA)
     - 0.23
     - 0.012
     - 0.66
     - 1 max
     - ``make modes``
   * - peak vdd current of a 10 us supply ramp with en low (uA)
     - 56
     - 37
     - 63
     -
     - ``make modes``
   * - window opening spread, bit changed against bit held, 1 nH and
       0.5 Ohm in each supply, 0.5 pF on dout (ps)
     - 0.34
     - 0.63
     - 0.20
     - 10 max
     - ``make modes``
   * - window closing spread, same case (ps)
     - 2.38
     - 1.70
     - 2.34
     - 10 max
     - ``make modes``

Notes on power-down:

- The sleeping macro settles on leakage over about a millisecond, as the
  unbiased OTA outputs drift, so the off current is read at rest. The
  figures hold for a power-up in one step, as the ``sleep`` bench makes
  it: the rest that the macro reaches depends on how the supply came up,
  and another start (a slower vdd ramp, for example) can rest with other
  nodes at vdd and draw more. At tt and ss_cold the current still falls
  at 1 ms. The settling record is ``doc/sleep.rst``.
- A stopped clock loses the integrators' state in either phase. With the
  clock stopped high the window stays open and the DAC drives both
  integrators to their rails; with it stopped low the input does. After
  the clock restarts the loop recovers as from an overload, within the
  cycles given above. The records are in ``doc/modes.rst``.
- No supply sequencing is needed. With the references up and vdd at 0 the
  head switches' gates are held at vrefp and the second integrator's inputs
  at vss, so vrefp draws leakage only and no current flows into vdd. A
  supply ramp with en low leaves the core off (ibias1 at 0 mV). A dip of
  vdd to 0.6 V for 10 us draws up to 14 uA from vrefp and 58 uA from vdd,
  and the loop converts again from the first cycle after vdd returns
  (``make modes``).
- The off current is the sum of each pin's magnitude, because the divider's
  current enters at vrefp and leaves at vrefn and would cancel in a signed
  sum. Each reference is read on the source side of its 100 Ohm.

Capacitor trim
--------------

R and C of the kit move together over its corners, so the loop
coefficient g = 1/(R C) over its design value ranges from about 0.78 at
ss_cold to 1.24 at ff_hot at the design capacitance. trim[3:0] sets both
integrating capacitors together to (22 + code) / 30 of their design value,
from 0.733 to 1.233 in steps of 1/30, with code 8 the design value. Each
side of each integrator has 22 fixed units and 15 switched units (1, 2, 4
and 8 of C/30) in a common-centroid array. A deselected unit has both
plates on the integrator's output and its switch (an lvt nfet of 3.5 kOhm
at ss_cold) on the summing side, so it loads the output and not the
summing node. The pins are static, and the trim draws only leakage.

The code is found at production test and held by the host, which writes
it to trim[3:0] before en rises. The rule is the trim bench's: 1/(R C) of
each integrator is measured at each code (the bench takes it from an AC
point at 100 kHz), and the code is chosen that makes the larger of
|g1 - 1| and |g2 - 1| least. Any measure of R C of the same poly resistor
and MIM capacitor on the die, mapped through the same rule, serves.

The trim figures of the CI run on these sources (the ``trim`` and
``model`` benches; the first integrator extracted unless the source says
schematic):

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 10 13

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - code chosen
     - 6
     - 1
     - 15
     -
     - extracted
   * - residual, larger of abs(g1 - 1) and abs(g2 - 1) (%)
     - 5.20
     - 4.31
     - 4.27
     - 4 max, unmet
     - extracted
   * - code chosen, first integrator from its schematic
     - 7
     - 2
     - 15
     -
     - schematic
   * - residual at that code (%)
     - 1.63
     - 2.69
     - 2.12
     - 4 max
     - schematic
   * - first / second integrator loop bandwidth at the extracted code (MHz)
     - 8.67 / 9.21
     - 7.67 / 8.28
     - 9.73 / 10.17
     - 4 min
     - schematic
   * - g1 / g2 fitted by the model bench at code 8
     - 0.915 / 0.962
     - 0.744 / 0.777
     - 1.162 / 1.229
     -
     - model
   * - g1 / g2 fitted by the model bench at its chosen code
     - 0.976 / 1.028
     - 0.954 / 1.007
     - 0.956 / 1.005
     -
     - model
   * - trimmed peak SNDR (dB)
     - 71.87
     - 72.59
     - 73.11
     - 70 min
     - model
   * - trimmed lowest SNDR, -6 to -1 dBFS (dB)
     - 68.88
     - 70.27
     - 69.46
     - 66 min
     - model
   * - lowest SNDR, -6 to -1 dBFS, code 8 (dB)
     - 68.46
     - 68.46
     - 69.45
     -
     - model
   * - first / second integrator phase margin, code 0 (deg)
     - 82.2 / 78.8
     - 88.8 / 85.6
     - 75.5 / 71.8
     - 55 min
     - schematic
   * - the same, code 15 (deg)
     - 77.3 / 74.5
     - 84.4 / 81.8
     - 71.0 / 68.0
     - 55 min
     - schematic
   * - first / second OTA common-mode loop phase margin, code 0 (deg)
     - 66.9 / 66.8
     - 71.3 / 71.3
     - 62.7 / 62.2
     - 55 min
     - schematic
   * - the same, code 15 (deg)
     - 66.7 / 66.4
     - 71.1 / 71.0
     - 62.4 / 61.8
     - 55 min
     - schematic

The residual with the first integrator extracted misses 4 % because the
extraction counts metal4 over metal3 through each MIM unit's top plate
(about 4.1 % of C1, design review M2), a term absent on silicon that the
second integrator, still a schematic, does not carry: with C1 read high,
the search settles between a low g1 and a high g2 (0.977 and 1.052 at tt).
The schematic column is the one for the circuit as it will be built, and
its row stands in for the extracted one, which stays on the pending list.
The common-mode phase margins at ff_hot are under the design goal of 66
degrees, which is not a limit.

The trimmed model's SNDR is given in the electrical table and drawn dashed
in the model curve below. The second DAC coefficient is 3.33 against x1
(R2 equal to Rd2), where the peak SNDR of this loop is flat over the
trimmed g1 of 0.95 to 1.05: the trim holds the peak between 71.9 and
73.1 dB at every corner, and the lowest SNDR from -6 to -1 dBFS between
68.9 and 70.3 dB. With the
coefficient at 2.5 the best g was near 0.85, and the trimmed peak read
69.64 and 69.82 dB at tt and ss_cold (design notes, Capacitor trim).

Decimator
---------

doorza_sinc3 has three integrators at the bit rate and three combs at the
word rate, all 19 bits wide with wraparound arithmetic. The gain is
64^3 = 2^18, so the filtered 0/1 stream spans 0 to 262,144, and the word is
that sum less 2^17. A stream of all ones reads +131,072 and one of all zeros
-131,072. Every register has the synchronous reset. valid goes high for one
clock every 64 clocks, and the newest bit in a word is the one taken 132
clocks before its strobe. The signal droop at f is
``|sin(64 pi f / fs) / (64 sin(pi f / fs))|^3``, 0.9952 at 1 kHz and 0.3087 at
15 kHz.

The stock flow on sky130hd placed 1,418 cells (197 flip-flops) on
12,472 um2 of core at 45 % utilisation (``tclsh flow/doorza_sinc3.tcl`` run
once outside CI, into a folder of its own, with the same sources as CI).

Curves
------

The model's SNDR against input amplitude at each corner and its spectrum at
the peak amplitude at ss_cold, the worst corner at code 8, were drawn by
``tclsh scripts/plot_model.tcl -analyse-only`` (the drawing step of
``make model-plot``) from the model bench's records of the CI run on these
sources.

.. image:: model_sndr.png

.. image:: model_spectrum.png

The first integrator's loop gain at tt at trim code 8 (``make plot-loop-gain``,
the ota1 bench's circuit on the schematic), read by double injection at the
OTA's gates. The loop crosses 0 dB at 8.55 MHz with a phase margin of
79.4 deg.

.. image:: ota1_loop_gain.png

The first DAC's differential resistor current over four periods of the tone
run at tt with the first integrator extracted (``make tone`` and
``make plot``). Each pulse returns to zero while the clock is low.

.. image:: dac_current.png

The drawn first integrator, 392 x 182 um (``make layout-plot``).

.. image:: doorza_int1_layout.png
