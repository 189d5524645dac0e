Design notes
============

Each failure met while building the transistor-level loop and drawing its
first integrator is listed with its cause and its fix. Figures are from
schematic simulations at the corner named, except where a note says that a
figure is extracted.

OTA
---

- The first cut's output common mode sat 93 mV high. The load-bias mirror
  (MBP) at W = 1 um gave 0.86 uA instead of 1 uA through the narrow-width
  effect, so the fixed load carried only 62 % of the current and the CMFB share
  ran out of range. MBP became 2/4 um and the split was set near 80/20.
- The 3-sigma input offset of the OTA was 3.26 mV with a 120 um2 input pair
  and a small CMFB load device carrying 1.5 uA. The pair grew to 180 um2 and
  the CMFB load became a long device at 0.8 uA, which gave 2.32 mV (30 seeds at
  tt, OTA alone).
- The CMFB phase margin fell to 51 deg at ff_hot once the sense resistors went
  to 1 MOhm. A 100 fF capacitor across each sense resistor cancels the sense
  pole, and the error pair's gm was halved, which gave 60 deg.
- The high-side swing at ss_cold was limited to 1.43 V. The second-stage PMOS
  was widened from 15 to 24 um.
- A CMFB load device was 50 mV from triode at ff_hot with a 30 um second-stage
  PMOS. It moved to 3/8 um with the second stage at 24 um, leaving 0.14 V.
- An OTA with its inputs tied to its outputs (unity or inverting gain of one)
  has a second operating point with the input pair starved and the outputs near
  ground; 15 of 30 mismatch samples of the first test bench landed there. In
  the integrators R1 and Rd1 set the input common mode, so they are not
  affected, but any bench that ties the inputs to the outputs needs a nodeset
  near 0.9 V.
- Both integrators missed 55 deg of phase margin at ff_hot, and the ota1
  and ota2 benches had read them 15 to 18 deg high. The benches opened each
  loop with a series voltage source at the OTA's gates and took
  T = -v(sum)/v(gate) alone, which is exact only where the gate's impedance
  is far above the summing node's. The input pair (2 x 180 um2) loads the
  summing node with a gate capacitance of the order of the node's own
  impedance near crossover, and the voltage-only ratio left that load off
  the loop. The benches now add a shunt current source into the gate side
  and combine the two runs by Middlebrook's double injection,
  T = (Tv Ti - 1) / (Tv + Ti + 2), for the differential and the CMFB loop,
  at the design code and at codes 0 and 15; a unit test runs the ota1
  bench's own lines on a known two-pole loop with a gate load, where the
  voltage-only lines read 101.5 deg against the exact 65.6. Read so
  (``signoff sim`` of ota1 and ota2 on the schematic, with the 12.25 kOhm
  nulling resistor, 1.41 x 52 um), the margins were 59.05 / 56.20 deg at tt,
  65.43 / 62.99 at ss_cold and 53.54 / 50.40 at ff_hot (ota1 / ota2,
  code 8), and 48.46 deg for ota2 at ff_hot and code 15, where the largest
  integrating capacitor gives the summing node its largest feedback factor
  and so the highest crossover. The drawn first integrator, opened at its
  input pair's gates in a scratch copy of its extracted netlist, read
  51.58 deg at tt and 46.88 at ff_hot. The nulling resistor had been sized
  on the voltage-only ratio: its left-half-plane zero,
  1/(2 pi Cc (RZ - 1/gm5)), lay above 10 MHz with Cc at 1.27 pF, past the
  crossover. A sweep of the resistor in scratch copies of the
  OTA netlist (ota2 at ff_hot, code 15) gave 56.95 deg at 1.41 x 70 um,
  64.28 at 1.41 x 90 um and 67.41 at 1.41 x 120 um, with the crossover
  rising from 7.9 MHz at 1.41 x 52 um to 12.2 MHz at 1.41 x 120 um as the
  zero comes down onto it. The resistor
  is now 0.69 x 52 um of the same poly, 25.0 kOhm at tt (an operating
  point of the kit device), which brings the zero down to the crossover
  region and keeps the drawn device's length and so its place in the
  layout. The DC gain, the CMFB loop's crossover and the
  Miller capacitors are unchanged. With it the ota benches read 79.43 /
  76.41 deg at tt, 86.28 / 83.46 at ss_cold and 72.95 / 69.73 at ff_hot
  (code 8), 68.02 deg lowest over the codes (ota2, ff_hot, code 15), and
  a loop crossover of 7.42 MHz lowest (ota1, ss_cold); the CMFB margins
  rose to 61.75 deg lowest. The drawn first integrator, redrawn with the
  narrower resistor and opened in the same scratch way, reads 71.12,
  77.37 and 65.30 deg at code 8 and 63.87 deg lowest (ff_hot, code 15).
  A scratch copy with the Miller capacitors at a quarter, as the planted
  fault draws them, read 16.09 deg at ff_hot. ``make crossings`` reads
  67.999 deg lowest (ota2, ff at 1.62 V and 85 C with R and C low,
  code 15), and 73.35 deg at ff, 1.62 V and 85 C with typical R and C
  (ota2, code 15).

Bias and DAC
------------

- ngspice stops at ss on a pfet_01v8 of W = 0.42 um and L = 20 um with
  "Pclm is not positive", a model check in that bin. The start-up pull-up uses
  W = 0.5 um.
- The kit's pfet_01v8 bins end at L = 20 um, so a 50 um device has no model.
  The pull-up is two 20 um devices in series, which also brings its current
  from 0.54 uA to 0.31 uA at tt.
- The first bias core (PMOS 8/2 um) gave 6.3 uA with the outputs 2.6 % above
  the core because of drain-voltage mismatch. The mirror moved to 16/4 um with
  a longer core resistor, which gives 4.99 uA with 1.5 % between core and
  outputs.
- A pfet_01v8 diode needs 1.1 to 1.27 V at ss_cold, which starves the
  degenerated side of the beta multiplier at 1.5 V. The bias mirrors are
  pfet_01v8_lvt, with 64 um2 a device for matching.
- The heads float between a head switch opening and the joining gate closing,
  and keep driving the DAC resistors. Every nanosecond of that gap adds about
  0.57 % to the pulse charge, the same for up and down, so it is a gain error.
  The closing gap is held near or under 1 ns at ss_cold.

Comparator and RZ logic
-----------------------

- A single RC delay stage gave Td 0.28 ns apart on the rising and falling
  clock edges, because the sensing inverter's threshold is not at mid-supply.
  Td is now two equal inverting RC stages, each followed by a sharpening
  inverter, so each edge sees one rising and one falling ramp.
- With the head enables waiting on the joining gate's complement alone, DAC
  pulses came out 0.4 to 0.8 ns short of the clock's high time. A delayed
  window tap now opens the heads only after the joining gate has closed, and
  widened pfets in that chain removed 0.08 ns of rise and fall skew.
- The NAND latch loaded the StrongARM outputs by a gate capacitance that
  depended on the latch state, so at +-1 mV the comparator repeated its last
  decision. Two inverters on each side now give equal loads, and the residual
  is under 0.1 mV.
- Head charge keeps draining through the DAC resistors until the joining gate
  closes, which made pulses 0.42 ns long at tt and 0.69 ns at ss_cold. The
  head switches now close about 0.35 ns early, which leaves 0.08 ns or less.
- The comparator's offset is about 4 mV rms at tt (ten seeds), above the few
  millivolts aimed at. It is shaped by both integrators and moves no row; the
  fix, if needed, is larger latch devices at some cost in decision time.
- A maximum time step near 1 ns made ngspice take wrong comparator decisions
  below about 5 mV of input in the block bench, which ran with 50 ps. The loop
  bench runs with a 5 ns maximum step to stay within the CI time, so its
  decisions at the smallest inputs are not exact.
- Once the enable flip-flop gated the clock, the decision bench counted Td
  from the window's third rise, which came one edge later than the clock's
  third rise, and read Td a period long. It now steps en after the
  operating point and finds each window edge after its own clock edge.
  Its first run then missed one decision at 0.1 mV at ff with resistors
  and capacitors high (decision time read 489 ns), on the comparator's
  third decision after the operating point, while it still settled. The
  count now starts at the fifth rising edge (1.14 ns at that crossing).

Benches
-------

- The offset bench read 0.75 mV with ngspice's default tolerance and
  -0.14 mV with reltol = 1e-4 on the same circuit, because the drift it
  measures is a few millivolts on swings of half a volt. The bench sets
  reltol = 1e-4 itself, and its read-back test recovers an added 3 mV within
  1 %.
- The offset bench first started its integrators by ``.ic`` on the outputs.
  With mismatch, the operating point then holds the OTA's first stage railed,
  and on release the outputs slewed to a rail in a few samples, which read
  offsets above 100 mV. A reset switch straight across each capacitor put the
  OTA in unity feedback, where some samples settled in the starved state. The
  bench now holds each integrator at a gain of about -12 through a kit nfet and
  1 MOhm until 20 ns, and 30 samples at tt read 6.9 mV (3 sigma).
- In the noise bench the window-open state first read 2.5 mV: the DAC current
  had no DC balance, so the 100 GOhm servo railed the OTA. The bench now
  applies 1.6 V of differential input in that state, which balances the DAC
  current exactly because R1 is twice Rd1.
- A loop-gain phase unwrapped from 1 Hz can carry a whole turn. With the Miller
  capacitors at a quarter of their value the CMFB margin read 386 deg. Both
  margins are now wrapped into -180 to 180 deg.
- The loop bench first read the vrefp pin current (the reference current that
  is not the DAC's) as its mean while the DAC window was closed. The zero-volt
  sense source joins the 10 nF bypass capacitor to the pin's own capacitance,
  and the trapezoidal rule rang there by about 100 uA from step to step, so
  the mean read 2.0 to 2.4 uA at tt depending on the bench. The figure is now
  taken in the operating point at the start of the run, where the window is
  closed, and reads 2.00 uA at tt in both loop benches (CI sign-off run).

Drawn first integrator
----------------------

- The kit's generators draw res_high_po only in fixed widths (0.35, 0.69,
  1.41 um and up), and LVS compares the extracted fixed-width device by name.
  The 1 um R1 and Rd1 units could not be drawn, so every unit is now a
  res_high_po_1p41 strip of 270.17 um, which gives the same 62.5 kOhm in
  ngspice. The OTA's nulling and sense resistors take the fixed-width names
  of the widths that they already had. The wider strips add capacitance on
  the summing nodes, and the first integrator's loop bandwidth at tt on the
  schematic moved from 6.62 MHz (sign-off run of the first loop) to 6.58 MHz
  (CI sign-off run of the drawn integrator).
- The MIM spacing rule to other metal3 (capm.11) leaves room to reach a
  bottom plate only on the side where the plate extends past the MIM, so the
  bottom plates of C1 are joined in the channels on their right-hand side,
  with two metal2 crossings under the array.
- A via4 cannot land on the MIM's top-plate contact. Each top plate gets a
  metal4 tab into the gap below it, and the via to the metal5 summing straps
  sits on the tab.
- The pfets and joining devices of the DAC are drawn without bottom gate
  contacts, and the generator then centres them 0.155 to 0.18 um lower. Their
  cells are placed that much higher to stay on the wiring grid.
- A second ``gds write`` in one Magic session drops the resistor marker layer,
  and the strips then extract as generic poly resistors. The layout script
  writes the GDS once, at its end.
- The first noise bench of the drawn cell used the bias block and the second
  integrator as they sit in the loop. Sign-off holds a row of kind analog to
  drawn cells only, so it judged the row on schematics. The bench now loads
  the cell with the second integrator's input resistors and biases it with a
  bench current of 3.4 uA (the bias block's output at ss_cold) and a bench
  vcm. It then leaves out the noise of the bias block and of the second
  integrator. At ss_cold it reads 24.0 uVrms on the schematic
  (``signoff sim signoff/doorza_int1.toml noise --corner ss_cold
  --schematic``) and 23.6 uVrms extracted (CI sign-off run), against
  30.5 uVrms for the schematic bench of the models configuration (same CI
  run), which keeps both. A scratch copy of the bench with the second
  integrator put back and the bench bias kept, run once on the schematic at
  ss_cold and not committed, read 26.0 uVrms, so the bias block accounts for
  most of the difference. The models configuration's noise row therefore
  stays the one that covers the whole chain.
- The extracted first integrator carries about 0.29 pF across C1 that is
  not on silicon. Magic counts the metal4-over-metal3 overlap term
  (0.084 fF/um2 in its extraction rules) between the two plates of every
  MIM unit, although the top plate lies between those layers and screens
  that field. Single cap_mim_m3_1 units drawn by the kit's generator and
  extracted on their own with the sign-off's settings (capacitance only,
  cthresh 0) carry 9.5, 35.8, 70.9 and 139 fF between their plates beside
  the device at 10, 20, 28.38 and 40 um a side, so four 28.38 um units a
  side give 0.28 pF. C1 and C2 are drawn at their design value and never
  reduced by this term, because a C1 made smaller by it would be about 6 %
  small on silicon while a drawn C2 would carry the same term.
- The capacitor trim made C1 an 8 x 8 grid with a column of trim switches
  on each side, and the cell grew from 292 x 171 um (49,903 um2) to
  392 x 182 um (71,299 um2, ``signoff run signoff/doorza_int1.toml``). A
  single unit has its centroid where it stands, so the bit-0 units of C1p
  and C1n take the two cells nearest the array's centre, one the other's
  image under a turn of 180 degrees about it, 2.5 columns and half a row
  off. Every other bit of each side has its centroid at the centre.
- The bottom-plate vias first failed via2.4a in Magic (metal2 overlap of
  via2 in one direction), because the metal2 stub to the column line ended
  flush with the via's pad. The stub now runs 0.3 um past the via's centre
  (Magic's DRC of the capacitor cell alone, in a scratch session).
- The switch cells' links first failed met2.2, met3.2 and met3.6 in Magic and
  KLayout (``signoff run signoff/doorza_int1.toml --only drc``). The first
  spines ended under the far cells' links, and the output link of the near
  cells sat 0.6 um from the output line's own via on the same spine, which
  left a 0.12 um notch in the spine. The spines now reach 11.2 um, and every
  link lands at least 0.78 um from the via of its own line and 0.53 um from
  any line that crosses its spine.
- The trim driver first failed nwell.2a, because each pfet kept its own
  well 1.1 um from the next, and LVS found its nfets' sources tied to vss
  only through the substrate, because the left column's vss line stopped
  8 um short of the driver's rail (same run). One n-well now covers the
  pfet row and the vss line reaches the rail.
- On the first cut, the line bundle of each switch column read sump, sumn,
  outp, outn, so sumn lay beside outp in both columns, and the extracted
  coupling from outp to sumn was 20.9 fF against 4.4 fF from outn to sump
  (``signoff extract signoff/doorza_int1.toml doorza_int1``, capacitances
  summed by pair of nets). The bundle now reads outp, sump, sumn, outn, so
  each summing line lies beside its own output, and the two read 4.8 and
  4.1 fF.
- Extracted at tt, C1 reads 6.910 pF at code 8 against 6.522 pF on the
  schematic, and 6.808 pF for the cell before the trim (AC at 1 MHz with
  1 V on the output and the summing node held at 0.9 V, a scratch deck on
  the extracted netlist). The metal4-over-metal3 term accounts for 269 fF of
  the difference: 198 fF on the four fixed units and 8.9 fF on each of the
  eight selected trim units. The rest is 53 fF of wiring between the summing
  node and the output, 45 fF from the seven deselected units, whose nodes sit
  on the output and couple 6.4 fF each to the summing node, mostly through
  MS's interleaved stripes, and 18 fF from the selected units' nodes to the
  output. Codes 0 and 15 read 5.129 and 8.463 pF (4.781 and 8.046 pF on the
  schematic), 0.742 and 1.225 of code 8 against 0.733 and 1.233 by design. The
  119 fF beyond the overlap term are on silicon too, 1.8 % of C1, so a drawn
  second integrator needs the same switch columns for C1 and C2 to track.
- With this cell extracted and the second integrator still a schematic, the
  trim bench's residual reads 4.90, 4.33 and 4.29 % at tt, ss_cold and
  ff_hot (codes 6, 1 and 15), against 1.36, 2.71 and 1.91 % from the
  schematic of the first integrator (``signoff sim signoff/doorza.toml trim
  --corner tt`` and the other two corners).
- The loop bench at tt with the redrawn cell extracted reads 0 % FS,
  7.292 ns and 89.51 uA, against 0 % FS, 7.29 ns and 89.49 uA before the
  trim (``signoff sim signoff/doorza.toml loop --corner tt``). It took
  12.6 minutes of wall time on a machine shared with four other
  simulations, against the bench's limit of 20.

Model
-----

- The first model ran in Icarus and took 23 s for 2^16 periods with every
  impairment, which puts the model bench near 9 minutes a corner. The same
  sources built by Verilator take 0.25 s a run after a 9 s build, and gave
  the same 65,536 bits as Icarus for a run without seeded noise or jitter.
  The model and agreement benches use Verilator.
- The testbench first read V1 and V2 at each rising edge before the model had
  advanced its states to that time, so every state lagged by the closed half
  period. The known-answer test of the integrator steps found it. The
  model's read functions now advance the states first.
- The first density correction had the wrong sign. The known-answer test of
  the model's DC density (corrected density within 1/N of the input) caught
  it.
- The DAC levels were first read as the voltage across the DAC resistors,
  which carries the summing nodes' error. They came out at -0.790 V and
  +0.773 V at tt, and the model's DC transfer showed a 2.9 % gain error and a
  1.1 % FS offset, against 0.56 % and 0.00 % on the transistors (DC transfer
  run). The model makes the summing nodes' error itself from the OTA's
  bandwidth, so the levels are now the head voltages, at -0.798 V and
  +0.798 V, and the model's gain error at tt is 0.66 % (model bench at tt).
- The comparator, given a slow ramp at its input, decides with a memory of
  its last decisions near its trip point: at ff_hot its decisions were mixed
  over +-4 mV. The ramp of the model's edge run was widened to +-20 mV, and
  the trip point is taken from the count of 0 decisions. In the loop the
  comparator's error is shaped twice and V2 moves by tens of millivolts a
  period.
- The comparator's first decision on the ramp read 1 at -4 mV at tt,
  because it comes before the comparator has settled from the operating
  point. The first two decisions are no longer counted.
- Doubling the edge asymmetry about the mean of the two edges gave a
  negative rising edge at tt (0.42 ns against 1.58 ns). The slower edge now
  grows by the difference.
- A jitter or asymmetry loss taken near one amplitude wandered by about a
  decibel with the loop's patterns (-0.09 dB of jitter loss at tt in the first
  run). Each impairment now gets the whole sweep with the same seeds, its loss
  is the difference of the two peaks, and the mean difference over the sweep
  is printed beside it.
- The sweep first stopped at -2 dBFS, where ss_cold was still rising. It now
  reaches -1 dBFS.
- The model first took R1/Rd1 and R2/Rd2 as the ratios of their unit counts,
  so a slip in a DAC resistor could not have reached it. It now fits each
  integrator's 1/(R C) and DAC ratio from the steps of its output over the
  periods of the loop run. At tt the fit gives 2.001 and 0.744 (model bench
  at tt).
- Two slips were tried as the model's planted fault before the one that is
  kept. A bias copy for the first OTA at a quarter of its width (loop
  bandwidth 1.5 to 1.9 MHz) left the model's peak SNDR at 72 dB, because the
  loop tolerates one slow integrator. A tail device at a tenth of its width
  stopped the first OTA, so the ota1 bench's measure failed instead of a
  figure moving. The second DAC's resistors at twice their length halve the
  second feedback coefficient, and the peak SNDR falls to 59, 64 and 53 dB
  at tt, ss_cold and ff_hot (``signoff sim`` of the model bench on a patched
  copy).

Datasheet runs and CI
---------------------

- The CI run on commit 85d293c, whose circuits, benches and rows are those
  of the green run on 42c9d87, ended in an error: the loop bench at
  ff_hot, the loop_duty bench at every corner and the agree bench at
  ff_hot passed their allowances of 30 and 40 minutes, so dc, eld,
  dc_duty and the agreement gave no value. The machine ran the same decks
  about 1.4 to 1.9 times slower than in the run before (the powerdown
  bench 27 to 29 minutes a corner against 14 to 18, the loop bench 28 to
  29 against 21 to 22, read from the runs' file times). patience = 2 in
  signoff/doorza.toml now doubles every allowance. The CI run on commit
  62b8b8d with it was green in 77 minutes: rows 2,254 s and faults
  2,202 s, against 2,731 s and 3,478 s in the run on 42c9d87, on the same
  circuits. Read from that run's file times, the loop and loop_duty
  benches took 17 to 19 minutes a corner (60 allowed), the agree bench 20
  to 22 (80) and the powerdown bench 14 to 15 (60).
- The decimator's constraints timed bit_in as if dout settled within Td of
  the rising edge (10 ns of maximum input delay), while dout changes about
  Td after the falling edge, so the setup slack (386.77 ns at the slow
  Liberty) overstated the interface's margin by about half a period. The
  maximum input delay is now 275 ns, half the period plus Td and a margin
  over the latest change in the project's whole-loop runs (254.99 ns after
  the rising edge), and the flow reads 209.20 ns of setup slack.
- The overload recovery was first counted with 16- and 32-cycle windows,
  which never stay within 2 % FS of 0.5: the recovered loop moves between
  patterns one bit apart, and one bit is 6.25 % FS of 32 cycles. The count
  now uses 128-cycle windows, where one bit is 1.56 % FS, and gives the
  cycles until every integrator output is back within 0.5 V of 0.9 V beside
  it.
- The loop-gain plot's first copy deck, built with the kit's combined
  library by the project's standalone deck writer, read 6.49 MHz and
  87.9 deg at tt against the ota1 bench's 6.58 MHz and 90.2 deg, because the
  two load the kit's models differently. The plot's deck now runs through
  ``signoff sim`` like the bench.
- The first CI run of this work stopped at once. An apostrophe in the
  message of a ``${FLOW_HOME:?...}`` check in ``.ci/run`` opened a quote
  that the shell never closed. The message was reworded.
- CI took 28 minutes on the power-down landing, 2 short of its 30. The
  divider fault reran the 6-minute power-down deck at every corner and the
  read-back test ran two converting whole-loop decks one after the other.
  Both now use the 1 ms sleep deck (about 25 s a corner), and the power-down
  deck sleeps 16 periods instead of 60. The next CI run took 21 minutes
  55 seconds (rows 914 s, faults 268 s, unit tests 115 s). The rows are
  bound by the whole-loop benches: loop, loop_duty and powerdown took about
  6 minutes a corner each, and agree runs the same loop before its model.

- The first CI run of the trim, on a commit not kept in history, took 83
  minutes against the plan's 30.
  With the trim switches in both integrators the whole-loop benches take 13
  to 20 minutes a corner instead of about 6, and the faults stage runs the
  rows once more on a clean copy before planting its faults (rows 2,178 s,
  faults 2,672 s). Not yet mended; it stands on the pending list.
- The same run ended in SIGNOFF FAIL on the trim fault: it was judged on
  the extracted residual row, which fails without the fault too (the
  extraction's MIM top-plate term, design review M2), so sign-off could not
  count it as caught. The fault is now judged on the search with the first
  integrator from its schematic, a row that passes clean (1.36, 2.71 and
  1.91 %) and read 13.29, 20.55 and 28.08 % with the fault in that run.
- The CI run of the change of R2 gave no agreement figure at ff_hot. The
  ``agree`` bench runs the loop bench's whole loop, then its edge deck and
  the model, and was allowed 25 minutes, less than the loop bench's own 30.
  With four simulator-accuracy runs beside that CI run (one of them at
  normal priority) its loop took 21 minutes at each corner and the whole
  bench 24 and 25 minutes at tt and ss_cold; at ff_hot the command was
  ended at 25 minutes and sign-off counted the row as an error. The bench
  is now allowed 40 minutes. Run by ``signoff sim signoff/doorza.toml
  agree --corner ff_hot`` beside the same accuracy runs and a DC transfer
  run, it took 24 minutes and read 0.056 % FS, and in the next CI run (on
  commit 3b11ab7) it read the same and took 24 to 25 minutes a corner.

- The transistor tone at reltol 1e-3 (``make accuracy``, tt, code 8,
  with the second DAC coefficient at 2.5, on a commit not kept in history)
  read 65.47 dB SNDR and -75.6 dBc H2, 5.5 dB under the
  model without noise at the same point (70.93 dB, -98.6 dBc;
  doc/accuracy.rst). The run at 1e-4 that would separate the simulator's
  step from the circuit was stopped before it ended, so the cause is still
  open (pending list). The DC window moved by 0.15 % FS between 1e-3 and
  1e-4, inside every DC row's margin, and the loop benches keep 1e-3.
- On the present circuit (commit b65820c) the same tone at 1e-3 reads
  67.11 dB, 4.2 dB under the model without noise (71.30 dB), and the DC
  window moved by 0.14 % FS between 1e-3 and 1e-4. The tone at 1e-4 stopped
  at its 180-minute limit after about 2 hours 48 minutes of CPU, and the
  DC window at 1e-4 outlasted its 60-minute limit; the limits are now 300
  and 150 minutes. The gap's cause is still open (pending list).

Power-down
----------

- A deck written outside ``signoff`` without its start-up file (which sets
  ``ngbehavior=hsa``) read the ota1 bench at 6.48 MHz and 87.9 deg at tt
  against 6.58 MHz and 90.1 deg. Scratch runs of the bias now use a copy of
  that file, after which the figures agree to the last digit. This is also
  why the loop-gain plot's first copy deck read low.
- When enb falls at wake-up, the kick node of the start-up is pulled to
  about -0.35 V through the gate capacitance of the long pull-up, which
  delays the kick by about 100 ns (it passes 0.6 V after 121, 177 and 87 ns
  at tt, ss_cold and ff_hot). The core still reaches 5 % of its current
  within 1.05 us at every corner, so it was left as it is.
- The divider is cut at its vrefn end, so vcm rises to vrefp while the macro
  sleeps. It reaches only the OTAs' CMFB gates, which draw nothing.
- An algebraic sum of the currents into vdd, vrefp and vrefn hides the
  divider current, which enters at vrefp and leaves at vrefn. The off-current
  row therefore sums each pin's magnitude. The planted fault (the divider's
  cut nfet tied on, about 2 uA asleep) would pass a signed sum.
- The start-up is level-sensitive, so no one-line slip makes it fire on a
  supply ramp alone. With the kick's pull-up held off, a 10 us ramp already
  leaves the core at 0 uA at tt and ss_cold and fails the locked start-up
  row. The planted fault of the enable path is the divider cut instead.
- Drawing the reset switches, each pfet's n-tap contact first failed li.3
  (local interconnect spacing) in KLayout and Magic: its pad was centred on
  the top of the generator's tap ring and left a 0.04 um notch at the ring's
  inner edge. The contact moved 0.1 um outward onto the ring's side.
- The reset switches were first lvt transmission gates closed for the whole
  sleep. After a supply ramp with en low, the unbiased OTAs' second-stage
  pfets drifted on and held both integrator outputs at vdd, and the closed
  gate let that drive the input through R1: 7.9 uA at tt and 17 uA at
  ff_hot (``modes_ramp`` runs of the first cut). With vdd at 0 the gate's
  pfet, its well on vdd, was on with its gate at 0 V and let a driven input
  forward-bias the well: 5.2 uA flowed out of the macro into vdd at tt. Each
  switch is now one lvt nfet, and the shorts close only while en is high and
  the enable flip-flop has not yet set (rstb is a NAND of en and the flop's
  complement), from en rising to the first falling clock edge.
- With the shorts open, the same railed OTA outputs still reach the second
  DAC's heads through R2 and Rd2 and forward-bias the head switches' wells
  on vrefp, so vdd current flows into vrefp while the macro settles after a
  power-up with en low (0.34 uA at tt, 1.94 uA at ff_hot, 50 us after a
  10 us ramp, ``modes_ramp`` on an earlier cut). That reading was taken
  while the unbiased nodes were still drifting on leakage. Read at rest,
  1 ms after a power-up, the macro draws 16 nA at tt and 0.26 uA at ff_hot
  (``sleep`` bench), and the summed current falls under 1 uA for good
  within 31 us of the ramp's start at every corner (``make sleep-settling``,
  doc/sleep.rst). No sleep clamp in the OTA is needed.
- The first sleep deck read 5.66 uA at tt under the sign-off's start-up
  file against 16 nA in plain ngspice. The unconnected retiming flip-flop
  of that cut of the logic sat balanced at 0.8 V for the whole millisecond,
  because Gear's 1 us steps after a one-step power-up damp a latch's
  regeneration, so the metastable point looked stable. The deck now sets
  breakpoints every 2 ns over its first microsecond, and a run with 1 ns
  steps throughout agrees with it.
- With vdd at 0 the head switches' gates can only sit at vrefp, and the
  0.35 um lvt head switches leaked about 1.7 uA each at ff_hot. vrefp drew
  4.8 uA with a 0.3 V input, and 3.1 uA of it flowed out into vdd through
  the first OTA's output pfets, by way of the second DAC's heads, Rd2 and R2
  (``modes_vdd_off`` at ff_hot, and a scratch cut of it with a sense source
  in each block's supply). Lengthening the driver-rail switch from
  60/0.15 um to 90/0.5 um made no difference (9.5 uA on an earlier cut).
- The head switches are now 64/0.75 um, which keeps their on-resistance at
  ss_cold and leaks about 20 times less at ff and 85 C. That alone took
  vrefp to 0.43 uA at ff_hot, but 0.26 uA still reached vdd through the
  first OTA. The second integrator now holds its inputs (the first
  integrator's outputs) at vss while vdd is down, from an inverter on vrefp
  like the logic's, so the second DAC's leakage returns to vss (schematic
  scratch runs at ff_hot: vrefp 0.44 uA, -1.8 nA out into vdd).
- The longer head switches carry about four times the gate charge. The upb
  and dnb drivers are twice as wide, which holds the closing gap at ss_cold
  under 1 ns and the loop delay within 0.21 ns of what it was. The supply
  current at tt rose by 1.2 uA, to 89.49 uA with the extracted cell
  (``signoff sim`` of the loop bench at tt).
- A shared series lvt pfet above the head switches, off with vdd down, was
  weighed instead. At 0.35 um it stacks too little (1.5 uA for one DAC in a
  device run at ff and 85 C, against 3.4 uA unstacked), and a 0.75 um
  device wide enough for the on-resistance needs about 200 um of gate a DAC.
- In a dip of vdd to 0.6 V the logic still drives upb and dnb to about
  0.4 V, so the pfet heads conduct, as before. The hold then also clamps the
  first OTA's outputs, which raised the dip's vrefp current from 6.5 to
  8.8 uA and its vdd current from 23 to 40 uA at ff_hot (schematic scratch
  runs). No current flows between vrefp and vrefn in the dip's steady
  state.
- The vdd-off run first read 1.2 nA out into vdd at tt from 60 to 100 us,
  against its 1 nA limit. That was the second OTA's unbiased nodes settling
  from the deck's starting state (they sit near -0.26 V), which fell to
  0.22 nA by 400 us while vrefp stayed flat at 1.6 nA. The run now holds
  vdd at 0 for 400 us and reads the last 100 us, as the sleep deck reads
  its current at rest.
- The offset bench's read-back of 3 mV read -2.81 mV once the logic had its
  enable flip-flop. With en tied high the operating point left the
  flip-flop in either state of its hold loop, and the two runs of the bench
  started differently. The bench now steps en 1 ns into the run, so the
  flip-flop starts cleared, and the read-back gives -3.01 mV.
- The driver-supply switch of the upb and dnb drivers (an hvt pfet from vdd)
  was first 60/0.15 um. It was lengthened to 90/0.5 um against its leakage
  with vdd down, which made no difference at ff_hot (9.5 uA from vrefp
  either way, scratch run), because the leakage is the head switches'.
- The flip-flop that retimed dout on the rising edge of join gave the
  right bits in the schematic loop, but in the loop with the drawn first
  integrator its output differed from the latch's bit on many cycles, and
  the DC error read 42 % FS at tt, 4 % at ss_cold and 0 at ff_hot (a CI run
  on a clean clone). A 30.5-period copy of the loop deck at tt with the
  extracted cell and the loop bench's 5 ns maximum step read dout stuck at
  1 while q was 0 on 3 of 29 cycles at +0.4 V and 11 of 29 at -0.4 V. On
  one such cycle (capture at 3.790 us) ngspice crossed the whole capture
  edge in one 1.09 ns step, in which join rose from 0 to 1.47 V and the
  retiming clock from 0 to 1.63 V, while the master fell from 1.80 to
  0.15 V and the slave kept its old 1. The transmission gate into the slave
  had joined two driven nodes of opposite value (the master's 0.42 um
  inverter against the slave's 1 um load), so the outcome within one long
  step depended on the step, which the extracted loads moved. With a
  0.1 ns maximum step the same edge captured correctly (0 misreads in 58
  cycles).
- dout is now taken by a static NAND SR latch whose set and reset gates are
  NAND3s of q or qb with retime_join (the inverse of join_enb) and ckb. The
  latch is open only from the window's close to the next rising clock
  edge, so dout changes a few gate delays after the heads are off and holds
  across the rising edge, and no node is driven from two sides. q and qb
  each drive one gate of equal size, and the spare inverter that balanced
  the old flip-flop's load is gone. In the loop with the extracted cell
  dout matched the fed-back bit on every cycle at all three corners
  (``signoff sim`` of the loop bench, read against the DAC pulse's sign).
- With dout retimed, the bounce run read an opening spread of 10.03 ps at
  ss_cold, and the opening delay fell by about 18 ps as the comparator's
  input grew from 7 to 105 mV. The comparator's load on ck changes while it
  decides, and ck also started the Td line. The Td line now starts from its
  own buffer on ckb (M51, on the delay line's supply), which gave 7.68 ps
  (``modes_bounce`` at ss_cold).
- That bounce figure depended on the time step. With steps of up to 1 ns
  the Td ramps were integrated with different step sequences on cycles
  where the comparator switched, which put up to 40 ps on the opening with
  an ideal supply (40.6 ps at ss_cold against 8.3 ps with 1 nH and
  0.5 Ohm, 100-period scratch cuts of the deck). With the step held under
  0.05 ns for 13 ns after each clock edge the real and ideal supplies read
  6.0 and 5.8 ps, so the coupling through the supply is negligible and the
  bounce deck now sets those breakpoints.
- The remaining 6 ps was real. In the head-enable NAND3 that does not fire,
  the node between window_delay's nfet and q's nfet floated and kept the
  previous cycle's bit (near vdd less a threshold if the bit held, 0 V if it
  changed), so window_delay, driven by the long M25, saw a heavier load on
  changed cycles and arrived 10 ps later at ss_cold. M52 and M53 clear
  both nodes while join is high, which brought the opening spread to
  0.47 ps at ss_cold and 0.43 ps at tt (fine-step scratch cuts) with the
  loop delay and supply current at tt unchanged (7.288 ns, 89.50 uA).
- Drivers of upb and dnb supplied from vrefp failed at ff_hot in a variant
  of the logic: an lvt head switch with vrefp on its gate leaks about
  1.7 uA, and vdd pfets with 1.3 V on their gates leak 9 to 22 uA each (logic
  vdd current 33.5 uA against 4.6 uA). The drivers now run from a rail that
  is vdd through an hvt pfet while vdd is up and vrefp when it is down.
- joinb on that switched rail drew a crowbar current in a dip of vdd to
  0.6 V, because join then sits at 0.6 V; the rail sagged to 1.04 V and the
  heads conducted 5 to 10 uA. joinb is driven from vdd again.
- Minimum-length pfet_01v8 leaks about 52 nA per um at ff and 85 C, so the
  logic first leaked 1.1 uA asleep. Devices that are off while asleep are
  0.17 um long with 20 % more width, or hvt; the logic then leaks 87 nA at
  ff_hot.
- pfet_01v8_hvt at W = 0.42 um, L = 0.5 um leaks 18 nA at ss and -40 C in
  the kit's model; W = 0.5 um is clean.
- Lengthening the window's last stages to 0.17 um made the pulse 0.13 ns
  longer at ss_cold. The stage before the window stays at 0.15 um and the
  window's own pfet is hvt, which keeps the width within 0.03 ns of the
  old logic at every corner.
- The delay line's supply resistor at 1.31 kOhm moved the closing edge by
  0.21 ns; 623 Ohm is the final value. A pfet_01v8 vdd-off detector
  flipped at 0.6 V at ss_cold; an lvt pfet with a 2 um nfet stays high
  through a 0.6 V dip.

(The figures in the notes above on the logic are from block benches and
scratch decks of the logic at the corners named, on the schematic.)

- The supply current at tt rose to 89.49 uA with the 64/0.75 um head
  switches, against the 88.1 uA of the loop before the power modes. Three
  attempts were made to bring it back, each with the loop bench at tt on the
  schematic (``signoff sim signoff/doorza.toml loop --corner tt
  --schematic``), where the same circuit reads 90.65 uA.
- Heads of 16/0.75 um with the upb and dnb drivers halved saved 1.17 uA, but
  the noise row at ss_cold rose from 29.7 to 90.6 uVrms against 60
  (``noise`` at ss_cold on the schematic). A head switch carries the DAC's
  DC current while the window is open, so its flicker noise appears across
  it as a voltage that grows with its on-resistance and falls with its area.
  At 0.8 kOhm and 12 um2 the open state read 126 uVrms. The heads stay at
  64/0.75 um.
- The common-mode divider carried 2 uA from vrefp into vrefn. Its eight
  units are now 300 kOhm each (0.33 uA), which saved 1.65 uA on the
  schematic (89.00 uA) with the loop delay, DC error and wake-up unchanged at
  every corner and the noise row lower (25.4, 26.1 and 26.7 uVrms at tt,
  ss_cold and ff_hot; ``signoff sim ... loop noise powerdown --corner
  tt,ss_cold,ff_hot --schematic``). vcm reaches only the CMFB gates, and its
  filter (1.5 pF) now settles with a 0.9 us time constant, well inside the
  wake-up's first cycle.
- With 0.33 uA in the divider, the old planted fault (its cut nfet tied on
  while asleep) reads 0.34 uA against the 1 uA off-current row and is no
  longer caught. The fault of the enable path is now the first OTA's bias
  clamp MNC3 on en instead of enb, which holds ibias1 at vss while the macro
  converts; the wake-up reads 201 cycles against 200 at tt (``powerdown`` on
  the schematic with the patch applied to a copy).
- The size note of the reset switches claimed a few kOhm at ss_cold. A
  device run of the lvt 2/0.15 um nfet on the 0.9 V common mode reads
  1.8 kOhm at tt, 0.83 kOhm at ff_hot and 190 kOhm at ss_cold, where body
  effect leaves about 0.2 V of drive, so at ss_cold the short empties C1 only
  in part before the first falling edge. The wake-up reads 0 cycles at every
  corner all the same, and the note now gives the measured values.

Capacitor trim
--------------

- A summing-side switch of the reset switch's size (lvt 2/0.15 um) reads
  173 kOhm at ss_cold on a 0.9 V summing node. The unit switch is lvt
  40/0.15 um in four fingers, 3.49 kOhm at ss_cold against the 4 kOhm limit
  (device runs at ss_cold).
- A native nfet (nfet_03v3_nvt) reaches 2.5 kOhm at W = 1 um but leaks 82 nA
  a device at ff_hot with -0.4 V on its gate, and an lvt pfet of 8/0.35 um
  reaches 3.1 kOhm but puts a diffusion on the summing node that would
  forward-bias into its well with vdd off and the input up. Both were
  rejected (device runs at ff_hot and ss_cold).
- The selected units load the summing nodes, so the first integrator's loop
  at tt fell from 6.58 to 5.93 MHz and its phase margin from 90.1 to 75.9 deg
  at code 8, within their rows (``ota1`` at tt on the schematic).
- With one switch cell a unit in both integrators the modulator gained 152
  MOSFETs, and every iteration of the loop deck took 1.84 times as long
  (7.6 against 3.9 minutes for the loop bench at tt). The drawn first
  integrator keeps one switch beside each unit, to keep each unit node
  short. The second integrator, a schematic, now has one instance a bit of
  the same unit switch with m = 2^k, which loads its nodes as the units do.
- A first cut of those lumped switches put the parking nfets into one
  device of 2^k fingers of 0.42 um at L = 0.5 um, and ngspice stopped on a
  BSIM4 parameter check of that bin (Pclm negative) in every deck with the
  modulator (``tclsh tests/all.tcl``, the sleep and offset read-back tests).
  The m = 2^k copies of the unit device simulate without it.
- A scratch configuration that simulated the first integrator's schematic
  as a listed cell stopped the trim bench with "redefinition of .subckt",
  because sign-off then puts the cell's sub-cells into its netlist and the
  search deck includes the same schematic for its second run. CI lists the
  drawn cell, whose netlist is flat, and is not affected.
- Tcl's ``string is double`` accepts "nan", so the trim search's parser
  reads figures by a numeric pattern instead.
- At ff_hot the AC fit gives g of about 1.25 at code 8, and the search lands
  on code 15, the top of the range (schematic). The extracted C1's 0.29 pF
  leaves g1 near 0.97 there, within the row but with little range left.
- The CMFB margin at ff_hot is 61.65 deg (ota1) and 61.0 deg (ota2) at code
  8, and codes 0 to 15 move it by less than 0.5 deg, against the design goal
  of 66 deg. A 1 MOhm resistor from cms to vcm at the integrator level gave
  67.2 to 67.3 deg at ff_hot in scratch copies of the benches, with the
  differential figures within 0.04 dB and 0.2 deg, at the cost of a slower
  CMFB loop (its crossing fell from 0.69 to 0.49 MHz). It is not built: it
  adds a 1 MOhm resistor to the drawn first integrator and needs the
  wake-up and mode records run again.
- The trimmed peak SNDR first read 69.64, 69.82 and 70.52 dB at tt,
  ss_cold and ff_hot against the 70 dB row (model bench, first integrator
  extracted, in the CI run of the trim on a commit not kept in history),
  with the second DAC coefficient at 2.5 against x1. A one-bit quantizer
  does not see the scale of x2, so the noise transfer depends on that
  coefficient over g1, and a trim that brings g1 to 1 left the loop at 2.5,
  on the falling side of its peak: scratch sweeps of the ideal model read
  a peak of 72.9 dB near 2.94 and 70.9 dB at 2.5, and at 2.5 the best g
  was near 0.85. A second attempt, a scratch copy of the search aimed at
  g = 0.9, read 71.07 and 71.39 dB at tt and ss_cold, but would need the
  trim range widened to about 1.37 of the design capacitance. The third,
  built, makes R2 equal to Rd2 (four 78.125 kOhm units a side, 312.5 kOhm),
  a ratio of like units that puts the coefficient at 3.33; the ideal
  model's peak is near 72.5 dB and flat from about 3.2 to 3.5, so the
  trimmed g1 of 0.95 to 1.05 stays on it. The model bench then read 72.47,
  72.47 and 72.69 dB (``signoff sim`` of the model bench at each corner
  before the change was committed; the CI figures are in the README). The
  DAC current does not change, and x2 swings 3/4 as far.
- With the coefficient at 3.33 the quantization floor fell and the 100 ps
  rms jitter's noise did not, so the SNDR loss with jitter at tt rose from
  0.64 to about 2.1 dB while the SNDR with jitter rose from about 70.0 to
  71.0 dB (the same runs). The loss is a stretch row, printed and gating
  nothing. Of the records outside CI made before this change, the model at
  the crossings, the DC transfer and the overload run were run again on
  it, and the simulator-accuracy runs started again (doc/accuracy.rst marks
  any that had not ended); the crossings, modes and sleep records were not
  (README, Power modes).
- The model's DC gain error at ss_cold reads +0.32 % (CI), against +0.54 %
  on the transistors (``make dc-transfer``, both on commit b65820c); at tt
  they read +0.62 and +0.60 %. The gap at ss_cold came with the trim
  circuit: the first CI run of the trim read +0.36 % on the model, where
  the record before the trim had +0.62 % on the model and +0.60 % on the
  transistors. The cause is not separated; the agreement row at +-0.4 V
  reads 0.116 % FS at ss_cold against its 1 %.
