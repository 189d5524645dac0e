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
current is zero. By the impulse-invariant transform for a pulse over the first
half period the loop filter is -(2 + 2.5s)/s^2, so the DAC gains are 2 at the
input and 2.5 after the first integrator.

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
| DC error at +-0.4 V, 200 cycles (% FS) | loop | extracted | 0 | 1 | 0 | 2 |
| DC error at 49.5 % clock duty (% FS) | loop_duty | extracted | 1 | 1 | 1 | 2 |
| excess loop delay, worst cycle (ns) | loop | extracted | 7.29 | 11.48 | 5.58 | 24 |
| supply current, DAC reference current excluded (uA) | loop | extracted | 89.5 | 63.3 | 124.8 | 160 at tt |
| of which vdd (uA) | loop | extracted | 87.5 | 61.5 | 122.6 | |
| of which vrefp, DAC idle (uA) | loop | extracted | 2.00 | 1.82 | 2.24 | |
| first OTA gain at 10 Hz with its load (dB) | ota1 | schematic | 72.2 | 71.4 | 70.6 | 60 |
| first integrator loop UGB (MHz) | ota1 | schematic | 6.58 | 5.37 | 8.20 | 4 |
| first integrator phase margin (deg) | ota1 | schematic | 90.1 | 93.7 | 86.8 | 55 |
| first OTA CMFB phase margin (deg) | ota1 | schematic | 66.5 | 70.5 | 62.6 | 55 |
| second OTA gain at 10 Hz with its load (dB) | ota2 | schematic | 77.4 | 76.5 | 75.5 | 60 |
| second integrator loop UGB (MHz) | ota2 | schematic | 6.93 | 5.65 | 8.62 | 4 |
| second integrator phase margin (deg) | ota2 | schematic | 89.8 | 93.7 | 85.9 | 55 |
| second OTA CMFB phase margin (deg) | ota2 | schematic | 66.3 | 70.5 | 62.1 | 55 |
| bias current after a supply ramp from 0 V (uA) | startup | schematic | 4.98 | 3.42 | 7.04 | 1 |
| input-referred noise, 20 Hz to 16 kHz, .noise estimate (uVrms) | noise | schematic | 25.7 | 29.7 | 27.7 | 60 |
| the same, drawn cell alone with a 3.4 uA bench bias (uVrms) | noise | cell, extracted | 25.9 | 23.5 | 27.7 | 60 |
| input offset, mean +- 3 sigma of 30 mismatch samples, larger side (mV) | offset | schematic | 5.30 | | | 12 |
| area of the drawn first integrator (um2) | lvs | cell, extracted | 49,903 | | | budget 100,000 |
| peak SNDR in the 16 kHz band (dB) | model | model | 70.96 | 72.70 | 68.75 | 66 |
| SNDR loss with 100 ps rms jitter (dB), stretch, unmet | model | model | 1.29 | 1.35 | 1.06 | 1 |
| SNDR loss with the DAC's edge asymmetry doubled (dB), stretch | model | model | 0.00 | 0.56 | -0.71 | 1 |
| model against transistors, corrected density at +-0.4 V (% FS) | agree | model, extracted | 0.020 | 0.117 | 0.071 | 1 |
| model DC gain error, -0.7 to +0.7 V (%) | model | model | 0.703 | 0.485 | 0.398 | |
| off current at rest, vdd + vrefp + vrefn, en low (uA), project row | sleep | extracted | 0.0079 | 0.0026 | 0.261 | 1 |
| wake-up after en rises (cycles), project row | powerdown | extracted | 0 | 0 | 0 | 200 |
| decimator testbench failures | decimator | RTL | 0 | | | 0 |
| decimator outputs unknown after reset | decimator | RTL | 0 | | | 0 |
| decimator route violations | flow | layout | 0 | | | 0 |
| decimator setup slack, slow / fast Liberty (ns) | flow | layout | 386.77 / 387.70 | | | 0 |
| decimator hold slack, slow / fast Liberty (ns) | flow | layout | 0.580 / 0.152 | | | 0 |

The power-down rows are the project's own. The off current is read at
rest by the `sleep` bench, 1 ms after a power-up from 0 V with en low, and
the wake-up by the `powerdown` bench, which converts, sleeps for 16 periods
and wakes. Against the run before the power modes, the supply current at tt
rose from 88.1 to 89.5 uA, because the longer head switches that keep the
reference from leaking into vdd with vdd off carry about four times the
gate charge (`signoff/pending` keeps that against the 88.1 uA aimed at),
and the loop delay at ss_cold from 11.18 to 11.48 ns. The offset at
ss_cold and ff_hot is not rerun here: sign-off runs its mismatch samples
at tt only.

The drawn first integrator has zero DRC errors in KLayout's and Magic's full
rules and matches its schematic in LVS. With it extracted in the loop, the
excess loop delay at ss_cold stays under the design budget of 12 ns. The
supply current counts the vrefp
pin current that is not the DAC's (the common-mode divider in the bias),
read in the operating point at the start of the loop run, where the DAC
window is closed. Both configurations end in `SIGNOFF PASS`, with all
four planted faults caught.

The whole CI run on a clean clone of commit 826a7c6 took 21 minutes 55
seconds on 8 cores: building the netlists, the GDS and the extracted
netlist a few seconds, unit tests 115 s, `signoff/doorza_int1.toml` 16 s,
and `signoff/doorza.toml` 1,183 s, of which its rows 914 s and its four
faults 268 s (each stage's time as make and signoff printed it). That is
within the shares of the plan: build and unit tests 3 minutes, rows 18,
faults 5 and the drawn cells' configurations 4.

The DC error reads 0 or 1 % FS (one bit in 200) because a second-order loop
at a DC input of half full scale settles into a periodic pattern whose
density is 0.5 or one bit from it.
The noise is an estimate, because ngspice has no periodic noise analysis: the
noise power of the first integrator with its DAC is averaged over the two
states the DAC spends half of each period in. The drawn cell's noise row
leaves out the noise of the bias block and of the second integrator, which
the schematic row carries, so the schematic row is the one for the whole
chain.

The jitter stretch row is unmet, as the plan expected for a return-to-zero
pulse, whose two edges both jitter. It gates nothing and stands on the
pending list (`signoff/pending`), which CI prints. An asymmetry loss below
zero means no loss that the SNDR's spread of about a decibel from one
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
It also runs the nine DC inputs of the DC transfer run. A corner takes about
2 minutes. Each command deck puts the netlist first, leaves out the
project's copy of any cell that the netlist holds, and fails on a subcircuit
redefinition. The `agree` bench runs the loop bench's two copies at
+-0.4 V and the model over the same 50 + 200 periods, and compares the
densities corrected by the first integrator's change of state.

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
first integrator's change of state. The gain error is +0.559 % at tt and
+0.598 % at ss_cold, the offset under 0.002 % FS, and the largest error
against the input 0.45 and 0.57 % FS (`doc/dc_transfer.rst`, 18 minutes with
four runs side by side). The model's gain error on the same inputs is
+0.661 % and +0.618 % (CI run). `make overload` drives +1.0 V (1.25 of full
scale) for 100 cycles and then +0.4 V at tt. Every 128-cycle window reads
within 2 % FS of 0.5 from 26 cycles after the step on, and every integrator
output is back within 0.5 V of 0.9 V after 22 cycles (`doc/overload.rst`).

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
so its driver switches after the DAC's heads are off, and the Td delay
line runs from its own RC-filtered supply and clock buffer. The deck holds
the time step under 0.05 ns for 13 ns after each clock edge, because at the
loop benches' 1 ns step the Td ramps' integration error alone read up to
40 ps on cycles whose bit changed. The sleep settling (`make
sleep-settling` on the same commit, `doc/sleep.rst`) gives the summed pin
current after a power-up with en low (peak 3.9, 2.7 and 5.9 uA at tt,
ss_cold and ff_hot, under 1 uA after 11.8, 10.4 and 14.8 us) and after en
falls (peak under 1.9 uA, under 1 uA after 0.9 us).

## Drawn first integrator

doorza_int1 is drawn whole by one Magic script, `layout/doorza_int1.tcl`,
from the kit's device generators with explicit wiring: 292 x 171 um
(49,903 um2).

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
- C1 is two columns of four MIM units reading A B B A beside B A A B
  (A = C1p, B = C1n), top plates on the summing nodes.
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
headroom; the loop at tt and ss_cold with 1 kOhm on each reference pin;
start-up from supply ramps of 1 us and 1 ms and after a dip to 0.6 V for
10 us at ss_cold and ff_hot; and the comparator's decision time at 1 mV and
0.1 mV against Td at ff_hot. The record was renewed on commit f9ca3bc,
after the power-mode work. Every figure with a limit was met. The decision
bench itself was mended first, because the enable flip-flop now gates the
first clock edges (design notes, Benches). `doc/crossings.rst` holds every
figure with the command that made it.

## Ports of doorza_modulator

| port | direction | level |
|---|---|---|
| vinp, vinn | in | +-0.8 V differential full scale, common mode 0.9 V |
| clk | in | 2.048 MHz, duty 50 +- 0.5 %, 0 to vdd |
| vrefp, vrefn | in | 1.3 V and 0.5 V, source impedance of 100 Ohm or less with a bypass capacitor |
| en | in | 1 converts, 0 powers the macro down; static, 0 to vdd |
| dout | out | NRZ bit, 1 for positive input, decided at a rising clock edge and changing a few ns after the window closes (about Td after the falling edge), so it is stable across the next rising edge; 0 while asleep |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

The reference limit matters because each window draws 3.2 uA through the first
DAC and 1.3 uA through the second from vrefp and returns it into vrefn. The
common-mode divider draws a further 1.8 to 2.2 uA from vrefp into vrefn at all
times. The pulse width is the clock's high time, so duty error is gain error.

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
| `make tone` | the loop at tt with the extracted first integrator and a 1 kHz tone at -6 dBFS over one tone period, filtered by sinc3 over 64 and fitted to a sine (outside CI) |
| `make plot` | `doc/dac_current.png` from the tone run |
| `make layout-plot` | `doc/doorza_int1_layout.png` from the GDS |
| `make model-plot` | the model bench at the three corners, then `doc/model_sndr.png` and `doc/model_spectrum.png` |
| `make dc-transfer` | the DC transfer run of the extracted loop, written to `doc/dc_transfer.rst` (outside CI) |
| `make overload` | the overload recovery run of the extracted loop, written to `doc/overload.rst` (outside CI) |
| `make modes` | the power-mode cases of the extracted loop at three corners, written to `doc/modes.rst` (outside CI, about an hour with two cases at a time) |
| `make sleep-settling` | the summed pin current after a power-up with en low and after en falls, at three corners, written to `doc/sleep.rst` (outside CI, about 7 minutes) |
| `make plot-loop-gain` | `doc/ota1_loop_gain.png` from the ota1 bench's circuit at tt |
| `make pending` | prints the pending list |

## Runs outside CI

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
