# Doorza

Doorza is a second-order continuous-time delta-sigma modulator IP for the
audio and sensor ADC of a low-power SKY130 microcontroller. It converts a
16 kHz band at an oversampling ratio of 64 with a single-bit quantizer, clocked
at 2.048 MHz from the bench. Full scale is +-0.8 V differential, set by the
reference pins.

The feedback pulse returns to zero. Each DAC pulse is timed by a window that
is the buffered clock delayed by a fixed Td of about 6 ns, so every pulse lasts
exactly the clock's high time, carries one rising and one falling edge, and
does not depend on the comparator's decision time. While the window is closed
an lvt transmission gate joins the two DAC heads and the differential DAC
current is zero. The loop filter is -(2 + 3.33s)/s^2: the DAC gains are 2 at
the input and 3.33 after the first integrator, counted against x1 (R2 = Rd2).
The impulse-invariant transform of (1 - z^-1)^2 for a pulse over the first
half period gives 2.5 for the second; 3.33 is where the peak SNDR is flat over
the trimmed spread of the first integrator's 1/(R C), which divides that
coefficient (design review V7).

```
                 R1    C1                 R2    C2
  vinp, vinn ---/\/\--+--||--+    x1  ---/\/\--+--||--+   x2   +------------+
                      |      |                 |      |  ----> | comparator |--- q, qb
                Rd1 /\/\  OTA1 --------+  Rd2 /\/\  OTA2       +------------+     |
                      |                |        |                    ^ ck         v
                  DAC1 heads           |    DAC2 heads               |     +-------------+
                      ^                |        ^                    +-----|  RZ logic   |<-- clk
                      +---- up, dn, join (break-before-make) --------------|  Td window  |--> dout
                                                                           +-------------+
  bias: beta multiplier with start-up -> ibias1, ibias2; vcm = (vrefp + vrefn) / 2
```

## Results

Every figure below is made by the whole `signoff run` of
`signoff/doorza.toml` and `signoff/doorza_int1.toml` that CI ran on these
sources (their `spec/values.csv` and bench logs), except where a note says
otherwise. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and
capacitors high) and ff_hot (1.98 V, 85 C, resistors and capacitors low), each
with vrefp = 1.3 V and vrefn = 0.5 V. The source column says what was
simulated:

- extracted: the loop with the first integrator drawn and extracted
  (capacitance only) and the other cells as schematics;
- schematic: xschem netlists of the leaf cells with junction areas, the
  integrators' open cores with estimated wire loads;
- cell, extracted: the drawn first integrator alone, extracted;
- model: the real-number model, with every parameter from block simulations
  that its bench runs at the same corner, the first integrator extracted;
- RTL, layout: the decimator in Icarus, and its routed layout timed at the
  kit's slow and fast Liberty corners.

| figure | bench | source | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| DC error at +-0.4 V, 200 cycles (% FS) | loop | extracted | 0 | 0 | 1 | 2 |
| DC error at 49.5 % clock duty (% FS) | loop_duty | extracted | 1 | 1 | 0 | 2 |
| excess loop delay, worst cycle (ns) | loop | extracted | 7.31 | 11.36 | 5.56 | 24 |
| supply current, DAC reference current excluded (uA) | loop | extracted | 87.9 | 61.8 | 123.0 | 160 at tt |
| of which vdd (uA) | loop | extracted | 87.5 | 61.5 | 122.6 | |
| of which vrefp, DAC idle (uA) | loop | extracted | 0.335 | 0.306 | 0.376 | |
| first OTA gain at 10 Hz with its load (dB) | ota1 | schematic | 72.8 | 72.0 | 71.1 | 60 |
| first integrator loop UGB (MHz) | ota1 | schematic | 8.55 | 7.42 | 10.23 | 4 |
| first integrator phase margin (deg) | ota1 | schematic | 79.4 | 86.3 | 72.9 | 55 |
| first OTA CMFB phase margin (deg) | ota1 | schematic | 66.8 | 71.2 | 62.6 | 55 |
| second OTA gain at 10 Hz with its load (dB) | ota2 | schematic | 77.4 | 76.5 | 75.5 | 60 |
| second integrator loop UGB (MHz) | ota2 | schematic | 9.07 | 7.97 | 10.76 | 4 |
| second integrator phase margin (deg) | ota2 | schematic | 76.4 | 83.5 | 69.7 | 55 |
| second OTA CMFB phase margin (deg) | ota2 | schematic | 66.6 | 71.2 | 62.0 | 55 |
| first / second integrator phase margin at trim code 0 (deg), project row | ota1, ota2 | schematic | 82.2 / 78.8 | 88.8 / 85.6 | 75.5 / 71.8 | 55 |
| first / second integrator phase margin at trim code 15 (deg), project row | ota1, ota2 | schematic | 77.3 / 74.5 | 84.4 / 81.8 | 71.0 / 68.0 | 55 |
| first / second OTA CMFB phase margin at trim code 0 (deg), project row | ota1, ota2 | schematic | 66.9 / 66.8 | 71.3 / 71.3 | 62.7 / 62.2 | 55 |
| first / second OTA CMFB phase margin at trim code 15 (deg), project row | ota1, ota2 | schematic | 66.7 / 66.4 | 71.1 / 71.0 | 62.4 / 61.8 | 55 |
| bias current after a supply ramp from 0 V (uA) | startup | schematic | 4.98 | 3.42 | 7.04 | 1 |
| input-referred noise, 20 Hz to 16 kHz, .noise estimate (uVrms) | noise | schematic | 25.4 | 26.4 | 27.5 | 60 |
| the same, drawn cell alone with a 3.4 uA bench bias (uVrms) | noise | cell, extracted | 25.9 | 24.0 | 27.7 | 60 |
| input offset, mean +- 3 sigma of 30 mismatch samples, larger side (mV) | offset | schematic | 6.75 | | | 12 |
| area of the drawn first integrator (um2) | lvs | cell, extracted | 71,299 | | | budget 100,000 |
| peak SNDR in the 16 kHz band, code 8 (dB) | model | model | 72.80 | 71.61 | 72.05 | 66 |
| SNDR loss with 100 ps rms jitter (dB), stretch, unmet | model | model | 1.49 | 0.22 | 0.56 | 1 |
| SNDR loss with the DAC's edge asymmetry doubled (dB), stretch | model | model | 0.50 | -0.84 | 0.34 | 1 |
| model against transistors, corrected density at +-0.4 V (% FS) | agree | model, extracted | 0.057 | 0.096 | 0.075 | 1 |
| model DC gain error, -0.7 to +0.7 V (%) | model | model | 0.596 | 0.357 | 0.333 | |
| off current at rest after a power-up in one step, vdd + vrefp + vrefn, en low (uA), project row | sleep | extracted | 0.0079 | 0.0028 | 0.261 | 1 |
| wake-up after en rises (cycles), project row | powerdown | extracted | 0 | 0 | 0 | 200 |
| trim code chosen | trim | extracted | 6 | 1 | 15 | |
| trim residual, larger of abs(g1 - 1) and abs(g2 - 1) (%), project row, unmet | trim | extracted | 5.20 | 4.31 | 4.27 | 4 |
| the same from the schematic of the first integrator, at its codes 7, 2 and 15 (%), project row standing in | trim | schematic | 1.63 | 2.69 | 2.12 | 4 |
| first / second integrator loop bandwidth at that code (MHz), project row | trim | schematic | 8.67 / 9.21 | 7.67 / 8.28 | 9.73 / 10.17 | 4 |
| trimmed peak SNDR (dB), project row | model | model | 71.87 | 72.59 | 73.11 | 70 |
| trimmed lowest SNDR, -6 to -1 dBFS (dB), project row | model | model | 68.88 | 70.27 | 69.46 | 66 |
| lowest SNDR, -6 to -1 dBFS, code 8 (dB) | model | model | 68.46 | 68.46 | 69.45 | |
| decimator testbench failures | decimator | RTL | 0 | | | 0 |
| decimator outputs unknown after reset | decimator | RTL | 0 | | | 0 |
| decimator route violations | flow | layout | 0 | | | 0 |
| decimator setup slack, slow / fast Liberty (ns) | flow | layout | 209.20 / 212.03 | | | 0 |
| decimator hold slack, slow / fast Liberty (ns) | flow | layout | 0.668 / 0.182 | | | 0 |

The `ota1` and `ota2` benches open each integrator's differential loop and
its CMFB loop at the OTA's gates, where the input pair's gate capacitance
loads the summing node, and read the return ratio by Middlebrook's double
injection, T = (Tv Ti - 1) / (Tv + Ti + 2), from one run with a series
voltage source and one with a shunt current source; `tests/test_ota_loop.tcl`
checks those lines on a known loop with a gate load. Both loops are read at
the design code and at trim codes 0 and 15, and `make crossings` reads them
at ff, 1.62 V and 85 C too (doc/crossings.rst).

The power-down rows are the project's own. The off current is read at
rest by the `sleep` bench, 1 ms after a power-up from 0 V in one step with
en low (another start can reach another rest; datasheet, Power-down), and
the wake-up by the `powerdown` bench, which converts, sleeps for 16 periods
and wakes. The supply current at tt is 87.9 uA against the 88.1 uA of the
loop before the power modes: the longer head switches that keep the
reference from leaking into vdd with vdd off cost about 1.2 uA of gate
charge, and the common-mode divider now draws 0.33 uA instead of 2 uA
(design notes, Power-down). The offset at
ss_cold and ff_hot is not rerun here: sign-off runs its mismatch samples
at tt only.

The drawn first integrator has zero DRC errors in KLayout's and Magic's full
rules and matches its schematic in LVS. With it extracted in the loop, the
excess loop delay at ss_cold stays under the design budget of 12 ns. The
supply current counts the vrefp
pin current that is not the DAC's (the common-mode divider in the bias),
read in the operating point at the start of the loop run, where the DAC
window is closed. signoff/doorza_int1.toml ends in `SIGNOFF PASS`.
In the CI run on a clean clone of commit 62b8b8d, whose circuits, benches
and configurations these sources keep, signoff/doorza.toml ends in
`SIGNOFF OPEN`: every row is met but the trim residual with the first
integrator extracted, a project row that stands on the pending list with a
reason that starts with 'tool:' (the extraction's overlap term, design
review M2), and all five planted faults are caught. The jitter stretch row
is printed as unmet and gates nothing. That run read every figure as the
CI run on commit 42c9d87 did, which the tables here cite, but the
decimator's slacks, which follow its new input constraint. The CI
run on commit 85d293c, with the same circuits, benches and rows, ended in an
error because four rows' whole-loop benches passed their allowances on a
machine running about 1.4 to 1.9 times slower; every allowance is now
doubled (design notes, Datasheet runs and CI).

The run on 62b8b8d took 77 minutes on 8 cores against the plan's 30, with
nothing else running: unit tests 147 s, `signoff/doorza_int1.toml` 22 s and
`signoff/doorza.toml` 4,457 s, of which its rows 2,254 s and its five faults
2,202 s (each stage's time as make and signoff printed it). The run on
42c9d87, with the same circuits and benches, took 107 minutes (rows
2,731 s, faults 3,478 s). In the run on 62b8b8d the whole-loop benches took
17 to 22 minutes a corner under CI's own load (read from the run's file
times), against about 6 before the capacitor trim, and the wake-up fault
runs the power-down bench at each corner in turn. The CI time stands on the
pending list.

The DC error reads 0 or 1 % FS (one bit in 200) because a second-order loop
at a DC input of half full scale settles into a periodic pattern whose
density is 0.5 or one bit from it.
The noise is an estimate, because ngspice has no periodic noise analysis: the
noise power of the first integrator with its DAC is averaged over the two
states the DAC spends half of each period in. The drawn cell's noise row
leaves out the noise of the bias block and of the second integrator, which
the schematic row carries, so the schematic row is the one for the whole
chain.

The jitter stretch row is unmet at tt (1.49, 0.22 and 0.56 dB at tt,
ss_cold and ff_hot against 1 dB; model, CI run); it gates nothing and
stands on the pending list. With the second DAC coefficient at 3.33
the quantization floor fell and the noise of 100 ps rms on each window
edge did not, so the loss grew while the SNDR with jitter rose to 71.31,
71.40 and 71.49 dB. With the coefficient at 2.5 the same row read 0.64,
0.20 and 0.52 dB and the SNDR with jitter at tt about 70 dB (a CI run on a
commit not kept in history; design notes, Capacitor trim). The asymmetry
stretch row is met, at 0.50 dB at tt; a loss below zero means no loss that the SNDR's spread of about a decibel from one
amplitude to the next can show. The datasheet (`doc/datasheet.rst`) gives
every figure with its minimum, typical and maximum, and the DC transfer and
overload runs.

## Model

`model/doorza_modulator.sv` is a real-number SystemVerilog model of the loop.
Its four states are each integrator's ideal output and its output after the
OTA's closed-loop pole, and it holds them exactly from event to event (clock
edges, window edges, the ends of the DAC's ramps) at real-valued times. The
system is lower triangular, so each interval is a closed-form update of its
four modes with the input and the DAC pulse as straight lines. The model
adds each integrator's 1/(R C) and DAC ratio, the OTAs' gain and bandwidth,
each integrator's clipping, the window delays and the DAC's rising and
falling edges, the comparator's offset, the input-referred noise as seeded
samples and, when asked, a seeded jitter on each window edge.

The `model` bench (`scripts/model.tcl`) takes every parameter from decks that
it runs at its own corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`:

| parameter | deck |
|---|---|
| OTA gain and loop bandwidth | the `ota1` and `ota2` benches |
| input-referred noise | the `noise` bench |
| clipping, input resistance | `benches/model_integrators.sp` (DC sweep, AC at 100 kHz) |
| 1/(R C) and DAC ratio of each integrator, DAC levels, window delays and edges | `benches/model_edges.sp`, 40 periods of the loop at +0.4 V with the first integrator extracted, fitted period by period |
| comparator offset | the same deck, a lone comparator on a +-20 mV ramp |

It then builds the model with Verilator and sweeps a 968.75 Hz tone from -12
to -1 dBFS over 2^16 periods each, with the SNDR from tcllib's FFT and a
Blackman-Harris window, once as it is, once with 100 ps rms on each window
edge and once with the slower DAC edge grown by the difference of the two.
It also runs the nine DC inputs of the DC transfer run.

All of that is at the design code 8. The bench then runs the trim bench's
AC search itself (`scripts/trim_search.tcl`), runs the `ota1`, `ota2` and
edge decks again at the chosen code, and sweeps the trimmed model from -7 to
-1 dBFS. It prints the chosen code, g1 and g2 at code 8 and at that code
(each fitted 1/(R C) over its design value), the trimmed peak SNDR and the
lowest trimmed SNDR from -6 to -1 dBFS, and writes the trimmed sweep to
`sweep_trim.txt` beside `sweep.txt`. Clipping and noise keep their code-8
figures, because the swing comes from a DC sweep and the in-band noise moves
with C by far less than 0.1 dB. The edge deck at the chosen code runs in the
background while the model runs at code 8, and a corner takes about 3.5
minutes.

Each command deck puts the netlist first, leaves out the project's copy of
any cell that the netlist holds, and fails on a subcircuit redefinition.
The `agree` bench runs the loop bench's two copies at +-0.4 V and the model
over the same 50 + 200 periods, and compares the densities corrected by the
first integrator's change of state.

![Model SNDR against amplitude](doc/model_sndr.png)

![Model spectrum at ff_hot](doc/model_spectrum.png)

## Decimator

`rtl/doorza_sinc3.sv` is a sinc3 decimator by 64 with wraparound 19-bit
arithmetic and a synchronous active-low reset. Its word is the filtered 0/1
stream less 2^17, from -131,072 to +131,072, and `valid` is high for one
clock with each word.

| port | direction | description |
|---|---|---|
| clk | in | bit clock, 2.048 MHz |
| rst_n | in | synchronous reset, active low |
| bit_in | in | dout of the modulator |
| word[18:0] | out | signed word at 32 kS/s |
| valid | out | high for one clock with each new word |

The `decimator` bench (`scripts/decimator.tcl`) has the model write a 1 kHz
tone at 0.4 V, a 15 kHz tone at 0.04 V and +1.0 V of overload at its own run
time, adds all-ones and all-zeros streams, and runs the self-checking
testbench `verif/doorza_sinc3_tb.sv` in Icarus. It checks every word against
a wide-integer sinc3 convolution in the testbench, and each tone's amplitude
against the input times the filter's droop within 1 %. The reset test
`verif/doorza_sinc3_reset_tb.sv` counts outputs still unknown after reset.
The `flow` bench (`flow/doorza_sinc3.tcl`) runs the kit's stock OpenROAD flow
on sky130hd with CORNERS = slow fast (ss_n40C_1v60 and ff_n40C_1v95) and a
5 % derate, and times the routed layout one corner at a time.

## Runs of the extracted loop for the datasheet

`make dc-transfer` runs nine DC inputs from -0.7 V to +0.7 V over 50 + 600
cycles at tt and ss_cold, one copy a run, and corrects each density by the
first integrator's change of state. On commit b65820c the gain error is
+0.601 % at tt and +0.535 % at ss_cold, the offset under 0.01 % FS, and the
largest error against the input 0.46 and 0.43 % FS (`doc/dc_transfer.rst`,
86 minutes with four runs side by side and other runs beside them; each run
took about 4.6 times the CPU of the same run before the capacitor trim).
The model's gain error on the same inputs is +0.596 % and +0.357 % (CI
run): the model reads ss_cold's gain error 0.18 % low. `make overload` drives +1.0 V (1.25 of full
scale) for 100 cycles and then +0.4 V at tt. Every 128-cycle window reads
within 2 % FS of 0.5 from 28 cycles after the step on, and every integrator
output is back within 0.5 V of 0.9 V after 26 cycles (`doc/overload.rst`,
run on commit b65820c, 19 minutes).

## Power modes

en powers the macro down (datasheet, Power-down and supply sequencing). The
power-mode cases of the whole loop, with the first integrator extracted,
ran at tt, ss_cold and ff_hot by `make modes` on commit f9ca3bc
(`doc/modes.rst`):

| case | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| wake-up with the clock starting 20 us after en, +0.3 V applied (cycles) | 0 | 0 | 0 | 200 |
| wake-up after 20 us and after 1 us of sleep, en falling mid-window (cycles) | 0 / 0 | 0 / 0 | 0 / 0 | 200 |
| recovery after the clock stopped 50 us high / low (cycles) | 1 / 6 | 5 / 6 | 2 / 5 | |
| supply ramp with en low: peak vdd current (uA), ibias1 (mV) | 56, 0 | 37, 0 | 63, 0.006 | ibias1 100 |
| vdd at 0, references up: vrefp current (nA) | 1.58 | 0.017 | 442 | 1000 |
| vdd at 0, references up: current out into vdd (nA) | 0.23 | 0.012 | 0.66 | 1 |
| supply bounce: window opening / closing spread, bit changed against held (ps) | 0.34 / 2.38 | 0.63 / 1.70 | 0.20 / 2.34 | 10 |

The supply-bounce case has 1 nH and 0.5 Ohm in each of vdd and vss, the
macro's own decoupling only and 0.5 pF on dout. dout is retimed by an SR
latch that is open only from the window's close to the next rising edge,
which normally keeps dout's driver still while the DAC's heads are on; a
whole-loop run outside the project's benches, with one mismatch sample of
the kit's models, showed the latch changing state as the window opened,
with neither of its inputs active. The Td delay line runs from its own RC-filtered supply and clock
buffer. The deck holds
the time step under 0.05 ns for 13 ns after each clock edge, because at the
loop benches' 1 ns step the Td ramps' integration error alone read up to
40 ps on cycles whose bit changed. The sleep settling (`make
sleep-settling` on the same commit, `doc/sleep.rst`) gives the summed pin
current after a power-up with en low (peak 3.9, 2.7 and 5.9 uA at tt,
ss_cold and ff_hot, under 1 uA after 11.8, 10.4 and 14.8 us) and after en
falls (peak under 1.9 uA, under 1 uA after 0.9 us).

These mode and sleep records were made before the capacitor trim, the
common-mode divider of higher resistance (0.33 uA instead of 2 uA) and the
change of R2, and were not run again: with the trim switches a
whole-loop run takes about four to five times the CPU it took before, so
the record would hold the machine for several hours. The wake-up and off-current rows in the results above
are from the final circuit.

## Capacitor trim

trim[3:0] sets C1 and C2 together to (22 + code) / 30 of their design value
(datasheet, Capacitor trim). Each side of each integrator has 22 fixed units
and 15 switched ones, and a deselected unit has both plates on the output
with its switch on the summing side. The drawn first integrator places one
switch beside each unit. The second integrator, still a schematic, lumps
each bit's switches into one instance of the unit switch with m = 2^k,
because with one instance a unit in both cells the whole-loop decks ran
1.84 times slower.

The `trim` bench runs both integrators closed with the bias, steps the code
from 0 to 15 in one ngspice run with an AC point at 100 kHz a code, and
chooses the code that makes the larger of |g1 - 1| and |g2 - 1| least. It
runs the same search on the schematic of the first integrator, and the
ota1 and ota2 decks at the chosen code for each loop bandwidth. The model
bench runs the same search itself, then its edge, ota1 and ota2 decks again
at the chosen code, and sweeps the trimmed model from -7 to -1 dBFS.

In the CI run on these sources the trim bench chose codes 6, 1 and 15 at
tt, ss_cold and ff_hot. The loop bandwidth at that code is 8.67 / 9.21,
7.67 / 8.28 and 9.73 / 10.17 MHz (first / second integrator), against the
row's 4 MHz. The residual, the larger of |g1 - 1| and |g2 - 1|, reads
5.20, 4.31 and 4.27 % with the first integrator extracted against the
row's 4 %, and 1.63, 2.69 and 2.12 % from its schematic (codes 7, 2 and
15). Most of the difference is the extraction's metal4-over-metal3 term
through each MIM unit's top plate (design review M2), which is not on
silicon and which C2, still a schematic, does not carry: with C1 read
about 4 % high, the extracted search settles between a low g1 and a high
g2. It stays on the pending list with a reason that starts with 'tool:'.
C1 is drawn at its design value for the same reason, and not made smaller
by the extracted 0.29 pF.

The model bench runs the same search and reads a trimmed peak SNDR of
71.87, 72.59 and 73.11 dB against the row's 70 dB, and a trimmed lowest
SNDR from -6 to -1 dBFS of 68.88, 70.27 and 69.46 dB against 66 dB. The
peak row was missed twice with the second DAC coefficient at 2.5 (69.64,
69.82 and 70.52 dB in the first CI run of the trim, on a commit not kept
in history), because that loop's best g was near 0.85 and the trim brings
g to 1. R2 is now equal to Rd2, which puts the coefficient at 3.33 against
x1, where the peak is flat over the trimmed g (design notes, Capacitor
trim). At code 8 the lowest SNDR from -6 to -1 dBFS is 68.46, 68.46 and
69.45 dB, so with this coefficient ff_hot no longer needs the trim for
66 dB (63.80 dB at code 8 with the coefficient at 2.5). Both loops' phase
margins at codes 0 and 15 are in the results table; at ff_hot the
common-mode loops stay near 62 degrees, under the design goal of 66
degrees (pending list).

## Drawn first integrator

doorza_int1 is drawn whole by one Magic script, `layout/doorza_int1.tcl`,
from the kit's device generators with explicit wiring: 392 x 182 um
(71,299 um2).

![Drawn first integrator](doc/doorza_int1_layout.png)

- The resistor array at the bottom holds the 12 units of R1 and Rd1 as equal
  res_high_po strips of 1.41 x 270.17 um in the order dummy, A B C D A B B A
  D C B A, dummy (A = R1p, B = R1n, C = Rd1p, D = Rd1n), so every group has
  its centroid at the array's centre. Both ends of each dummy strip are on
  vss.
- The OTA sits at the left. Its input pair is a common-centroid quad of
  halves with a dummy at each row end and a substrate guard ring, its loads
  and CMFB loads share one row reading A B B A with dummies at the ends, and
  its second stage, Miller capacitors and nulling resistors are mirrored about
  its vertical axis. The CMFB sense resistors are 16 interleaved strips.
- C1 is an 8 x 8 grid of MIM cells on a 14.01 um pitch. Its fixed part,
  four 24.28 um units a side, fills the middle four columns as A B B A beside
  B A A B (A = C1p, B = C1n), with the top plates on metal5 straps to the
  summing nodes. The 15 trim units a side (10.27 um) fill the two outer
  columns on each side. The right band is the left band turned by 180
  degrees, so every bit of each side has its centroid at the array's centre,
  except bit 0, whose single unit of each side takes one of the two cells
  nearest the centre. Every bottom plate drops to a metal2 line of its
  column, and the lines rise to the output buses above the array. Rows from
  the top, where A and B alone are parts of a fixed unit, A3 is a trim unit
  of C1p's bit 3 and D is a dummy with both plates on the output:

      A3 B3 A  A  B  B  A3 B3
      B2 A2 A  A  B  B  B2 A2
      A3 B3 B  B  A  A  A3 B3
      B1 A0 B  B  A  A  D  A1
      A1 D  B  B  A  A  B0 B1
      B3 A3 B  B  A  A  B3 A3
      A2 B2 A  A  B  B  A2 B2
      B3 A3 A  A  B  B  B3 A3

- The trim switches stand in a column on each side of the array, one cell
  a unit and two cells a row, with the bundle of gate, summing and output
  lines between the two cells. Each unit node runs on metal4 from its plate
  to its cell. The trim driver sits above the output buses, its gate lines
  run across the top to both columns, and trim0 to trim3 are on the top
  edge.
- The DAC switches at the right are mirrored about their own axis with the
  joining gate on it. The two head wires differ in length by about 3 um.
- Every MOS dummy has its own diffusion with all terminals on one net (vss
  for NMOS, vdd for PMOS).

Every port is labelled on metal in the top cell, most of them at the cell
edge. sump and sumn are labelled on their summing tracks inside the cell, and
the inner nets headp and headn are labelled too, because the extracted
netlist is flat and the loop benches probe them. `signoff/doorza_int1.toml` holds the
cell to DRC, LVS and its noise row; in `signoff/doorza.toml` the cell has its
layout, so the loop benches simulate its extracted netlist.

## Crossings

Each block's shortest bench was run once at the crossings of the
specification's ranges by `make crossings`, on the schematic: ss at -40 C and
1.62 V with resistors and capacitors low, ff at 85 C and 1.62 V with them low
and high, ff at 85 C and 1.98 V with them high, and ss at -40 C and 1.5 V for
headroom, with the OTA benches at ff, 85 C and 1.62 V with typical R and C
as well; the loop at tt and ss_cold with 1 kOhm on each reference pin;
start-up from supply ramps of 1 us and 1 ms and after a dip to 0.6 V for
10 us at ss_cold and ff_hot; and the comparator's decision time at 1 mV and
0.1 mV against Td at ff_hot. The record was made on the circuit of commit
82f2895, with the nulling resistors at 25 kOhm. Every figure with a limit
was met; the integrators' lowest phase margin there is 67.999 deg (ota2,
ff at 1.62 V with R and C low, code 15). The decision
bench itself was mended first, because the enable flip-flop now gates the
first clock edges (design notes, Benches). `doc/crossings.rst` holds every
figure with the command that made it.

The model bench runs at ss with R and C low and at ff with R and C high, at
code 8 and at its own trimmed code, by `make model-crossings` on the
schematic, and `doc/model_crossings.rst` holds its figures with the command
that made them (run on the circuit of commit 42c9d87; every figure with a
limit met).

## Ports of doorza_modulator

| port | direction | level |
|---|---|---|
| vinp, vinn | in | +-0.8 V differential full scale, common mode 0.9 V |
| clk | in | 2.048 MHz, duty 50 +- 0.5 %, 0 to vdd |
| vrefp, vrefn | in | 1.3 V and 0.5 V, source impedance of 100 Ohm or less with a bypass capacitor |
| en | in | 1 converts, 0 powers the macro down; static, 0 to vdd |
| trim[3:0] | in | capacitor trim code, static, 0 to vdd; C1 and C2 are (22 + code) / 30 of their design value, code 8 the design value |
| dout | out | NRZ bit, 1 for positive input; the bit decided at a rising clock edge appears a few ns after the window closes (about Td after the falling edge) and is valid across the next rising edge, where the decimator takes it; with mismatch the retiming latch can also change state as the window opens, so dout is to be sampled at the rising edge; 0 while asleep |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

The reference limit matters because each window draws 3.2 uA through the first
DAC and 1.3 uA through the second from vrefp and returns it into vrefn. The
common-mode divider draws a further 0.31 to 0.38 uA from vrefp into vrefn
while the macro converts (loop bench, schematic, at ss_cold and ff_hot). The pulse width is the clock's high time, so duty error is gain error.

## Project

| folder | content |
|---|---|
| cells | xschem leaf cells (doorza_ota, doorza_comparator, doorza_rz_logic, doorza_dac, doorza_bias, doorza_reset), drawn by hand and the sources of their netlists |
| spice | integrators and modulator as SPICE subcircuits; doorza_int1 is the drawn cell's LVS schematic, doorza_int1_core its open form for the block benches |
| layout | the Magic script that draws doorza_int1 and the script of its picture |
| model | the real-number model of the modulator and its testbench |
| rtl | the sinc3 decimator |
| verif | the decimator's self-checking testbench and its reset test |
| flow | the decimator's OpenROAD flow script, its settings and constraints |
| datasheet | the configuration of the datasheet runs, read only by `signoff sim` |
| benches | ngspice testbenches and the pieces they share |
| crossings | the configuration of the crossing runs, read only by `signoff sim` |
| scripts | the loop bench's figures, the model, agreement and decimator benches, the datasheet runs, the crossing runs, the probe-name check, the tone run and the plots (Tcl) |
| signoff | sign-off configurations, the locked limits and the pending list |
| tests | unit tests of the project's own measurements, test cases and the planted faults |
| doc | datasheet, design review, design notes, the crossings, DC transfer and overload records, and plots |

Netlists are made from the schematics by xschem, the GDS from the layout
script by Magic, and the extracted netlist by `signoff extract`. None of them
is committed.

## Tools

The project needs ngspice 45, xschem and Magic with the SKY130 kit under
`PDK_ROOT`, Icarus Verilog and Verilator, Yosys and OpenROAD with its
flow scripts under `FLOW_HOME`, Tcl 8.6 with tcllib, KLayout's Python
module under `PYTHON_EXE` (layout picture only) and gnuplot (plots only). Sign-off is the machine's `signoff`
command, which runs KLayout, Magic and Netgen for DRC, LVS and extraction.
Only a last line of `SIGNOFF PASS` is signed off. A configuration whose
failures all stand on the pending list ends in `SIGNOFF OPEN`.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the cells, draws the first integrator and runs the loop at tt, printing bit density, loop delay and supply current; it says so first, and takes about 4 minutes |
| `make layout` | `build/gds/doorza_int1.gds` from `layout/doorza_int1.tcl` |
| `make extract` | the flat extracted netlist of doorza_int1 in `build/extracted` |
| `make test` | unit tests of the project's measurements, then the whole `signoff run` of `signoff/doorza_int1.toml` and of `signoff/doorza.toml` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, written to `doc/crossings.rst` (outside CI) |
| `make model-crossings` | the model bench on the schematic at ss with R and C low and at ff with R and C high, at code 8 and trimmed, written to `doc/model_crossings.rst` (outside CI, about 10 minutes) |
| `make tone` | the loop at tt with the extracted first integrator and a 1 kHz tone at -6 dBFS over one tone period, filtered by sinc3 over 64 and fitted to a sine (outside CI) |
| `make plot` | `doc/dac_current.png` from the tone run |
| `make layout-plot` | `doc/doorza_int1_layout.png` from the GDS |
| `make model-plot` | the model bench at the three corners, then `doc/model_sndr.png` (at code 8 and trimmed) and `doc/model_spectrum.png` |
| `make dc-transfer` | the DC transfer run of the extracted loop, written to `doc/dc_transfer.rst` (outside CI) |
| `make overload` | the overload recovery run of the extracted loop, written to `doc/overload.rst` (outside CI) |
| `make modes` | the power-mode cases of the extracted loop at three corners, written to `doc/modes.rst` (outside CI, about an hour with two cases at a time) |
| `make sleep-settling` | the summed pin current after a power-up with en low and after en falls, at three corners, written to `doc/sleep.rst` (outside CI, about 7 minutes) |
| `make plot-loop-gain` | `doc/ota1_loop_gain.png` from the ota1 bench's circuit at tt |
| `make spectra` | four transistor tones at reltol 1e-4, tt and ff_hot, -6 and -1 dBFS, 64 + 8192 periods (outside CI, about 3.4 hours of CPU each, four side by side); `tclsh scripts/spectra.tcl report` writes `doc/spectra.rst` from them |
| `make accuracy` | a tone and a DC window at tt at reltol 1e-3 and 1e-4 (outside CI; at 1e-4 the tone takes over two hours of CPU and the DC window about an hour); `tclsh scripts/spectra.tcl accuracy` writes `doc/accuracy.rst` from them |
| `make pending` | prints the pending list |

## Runs outside CI

`make spectra` (the loop with the first integrator extracted, reltol 1e-4,
a tone on bin 5 at -6 and -1 dBFS, 64 + 8192 periods, at tt and ff_hot)
has not produced a record. Each of its four runs takes about 3.4 hours of
CPU. A first start reached 2 hours 25 minutes each before the machine was
restarted and its outputs were lost, and a second start was stopped because
it could not end in the time left; both ran the loop with the second DAC
coefficient at 2.5, on commits not kept in history. None has been started
on the present circuit. The model's SNDR has still not been set beside a
transistor spectrum of this length (pending list).

`make accuracy` ran the loop at tt, with the first integrator drawn and
extracted and the trim at code 8, on commit b65820c: a -6 dBFS tone over 64 + 4096 periods and a DC window at +0.137 V
over 50 + 1000 periods, each at reltol 1e-3 and 1e-4. The record,
`doc/accuracy.rst`, is written by `tclsh scripts/spectra.tcl accuracy`
from those runs and from the model bench's log of the CI run at tt, which
it runs again over the same periods, tone and window. The tone at
reltol 1e-4 stopped at its 180-minute limit after about 2 hours 48
minutes of CPU, with CI beside it for part of that time. Both DC windows,
started beside a whole CI run, stopped at their 60-minute limit and were
run again narrowed to their bench; the one at 1e-4 stopped at that limit
once more and ended in a third run, alone at its reltol, with a
150-minute limit.
The record marks every run that had not ended when it was written.

At reltol 1e-3 the tone reads 67.11 dB SNDR with its second and third
harmonics at -80.4 and -81.5 dBc, against 71.30 dB, -102.6 and -93.8 dBc
for the model without noise over the same periods, tone and window
(69.75 dB with the model's noise): 4.2 dB under the model without noise.
The harmonics together lie some 11 dB under the noise and distortion in
the band, so the gap is the floor. Whether the simulator's step accounts
for it, as the design review V8 expects, needs the tone at 1e-4 or the
spectra, neither of which ended (pending list). The transistors' second
harmonic stands 22 dB over the model's; its cause (the comparator's
memory, a resistor's voltage coefficient or the simulator's step) is not
separated. The DC window's corrected density reads +0.118 % FS off the
input at 1e-3 and -0.019 % FS at 1e-4. A shift of 0.14 % FS leaves the DC
rows (whole percent against 2 %) and the agreement row (1 % FS) where they
are, so the loop benches keep 1e-3.

The same runs with the second DAC coefficient at 2.5 (a commit not kept in
history) read 65.47 dB for the tone at 1e-3, against 70.93 dB on the model
without noise, and +0.118 and -0.035 % FS for the DC window at 1e-3 and
1e-4.

`make tone` ran the whole loop at tt, with the first integrator extracted and
the other cells as schematics, with a 1 kHz tone at -6 dBFS (0.4 V
differential peak), 64 settling periods and then one tone period of 2048
clock periods, in 958 s of ngspice (beside other runs). The bitstream,
filtered by sinc3 over 64 with its first two words dropped, gave 30 words, to
which a 1 kHz sine was fitted:

| figure | value |
|---|---|
| fitted amplitude (of full scale, input 0.5) | 0.5007 |
| amplitude error | +0.13 % |
| offset | -0.006 % FS |
| rms residual of the 30 words | 0.015 % FS |

Thirty words are far too few for a spectrum, so the residual is a check that
the loop follows a tone, not an SNDR figure. The peak SNDR row belongs to the
model.

`make plot` drew `doc/dac_current.png` from the same run: the clock and the
first DAC's differential resistor current over four periods, and the first
rising edge at a finer scale. Every pulse returns to zero while the clock is
low, and the current edge follows the clock edge by the excess loop delay
(about 7 ns at tt).

![DAC current](doc/dac_current.png)
