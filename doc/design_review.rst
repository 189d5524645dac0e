Design review
=============

The plan was reviewed before any design work by reading and arithmetic, with a
behavioural run of the loop's state equations and, for R8 and R9, an ngspice
operating point of single kit devices. A second reading of the plan and the
specification added S1 and S2. Each finding that held is listed with its fix
and with the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 35 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The integrator's loop gain is near -25 dB at 10 Hz because the
       integrating capacitor has no DC path, so a 60 dB gain could never be
       read from it, and the operating point rails the OTA.
     - high
     - The gain figure is the OTA's own gain (output over gate voltage) at
       10 Hz with its load. Bandwidth and phase margin come from the loop gain
       at its upper crossover. A 100 GOhm servo across each integrating
       capacitor holds the operating point below 1 Hz.
     - ``ota1`` and ``ota2`` benches, every corner
   * - R2
     - The first integrator alone has no DC operating point, so a mismatch
       run of its output rails for most samples.
     - high
     - The outputs start at 0.9 V by ``.ic``, the DAC toggles up and down over
       four periods, and the drift at 0 and +5 mV of input is interpolated to
       zero drift.
     - ``offset`` bench (30 samples); its read-back test adds 3 mV at the input
   * - R3
     - States scaled at the typical corner alone need about 1.0 V per side on
       the second integrator at ff_hot.
     - medium
     - k1 = 0.3 and k2 = 0.1, with C1 = 6.51 pF, C2 = 6.25 pF, R2 = 234.4 kOhm
       and Rd2 = 312.5 kOhm. The DAC resistors sit in their integrators.
       With the capacitor trim R2 became 312.5 kOhm, equal to Rd2, so k2 is
       0.075 and the second DAC coefficient 3.33 against x1 (V7); x2
       swings 3/4 as far.
     - ``loop`` bench prints the largest excursion of each integrator output
       (``v1_peak_v``, ``v2_peak_v``); the ``model`` bench clips each
       integrator at the swing of its DC sweep (``clip1_v``, ``clip2_v``)
   * - R4
     - gm/Cc follows 1/(RC), so a 5 MHz design reads below 4 MHz at ss_cold.
     - medium
     - Loop bandwidth designed for 4.5 MHz at ss_cold. The compensation uses
       the kit's MIM capacitor and poly resistor, so it tracks the integrator.
     - ``ota1`` and ``ota2`` at every corner
   * - R5
     - Two modulator copies on one supply read twice the current.
     - medium
     - Each copy has its own supply source, and the larger current is printed.
     - ``loop`` bench
   * - R6
     - A 1050-cycle agreement run with three copies exceeds the CI time.
     - medium
     - Agreement is taken at +-0.4 V over the loop's 50 + 200 cycles, each
       density corrected by the first integrator's change of state.
     - ``agree`` bench, row ``agreement``
   * - R7
     - An input pair sized for flicker alone gives 15.8 mV of 3-sigma offset.
     - medium
     - Input pair of 95 um2 or more a device, loads of 100 um2 or more (200 um2
       for lvt).
     - ``offset`` bench
   * - R8
     - A joining gate of 1.8 V devices is off at 0.9 V at ss_cold and 1.62 V,
       so the heads drain through the DAC resistors and every pulse gains
       2.5 to 4.5 percent.
     - high
     - The joining gate is an lvt transmission gate, and every head switch
       stays under 250 Ohm at ss_cold. There is no dummy switch.
     - ``loop`` bench prints the head voltage 10 ns after the window closes
       (``head_mv``); ``dc`` row at ss_cold
   * - R9
     - A long pfet_01v8 needs 1.27 V of VSG at ss_cold, which puts the input
       pair's drain below its source.
     - high
     - The PMOS that set the first-stage output are pfet_01v8_lvt.
     - ``ota1`` and ``ota2`` at ss_cold; the 1.5 V crossing run
       (``make crossings``, recorded in the crossings record)
   * - R10
     - Through 1 kOhm on each reference pin the DAC current drops the
       reference by about 9 mV, 0.6 percent of full scale at +-0.4 V.
     - medium
     - Every bench feeds the reference through 100 Ohm with a 10 nF bypass,
       and the datasheet states that limit.
     - ``loop`` bench sources; the 1 kOhm crossing run at tt and ss_cold
       (``make crossings``)
   * - R11
     - Both return-to-zero edges jitter, so 100 ps rms costs 1.2 to 2.4 dB
       against the 1 dB stretch row.
     - medium
     - None. It is the known price of a return-to-zero pulse, and the stretch
       row is printed unmet with its figure.
     - ``model`` bench, stretch row ``jitter``
   * - R12
     - A Td of 8 ns doubles at ss_cold, giving about 22 ns of loop delay.
     - medium
     - Td near 6 ns at tt and at most 20 ns of loop delay at ss_cold, with Td
       at ff_hot at least twice the comparator's decision time.
     - ``loop`` bench ``eld_ns`` at every corner; the ``decision`` crossing
       run compares Td with the decision time at 1 mV and 0.1 mV
   * - R13
     - A 2 uA beta-multiplier core gives 1.1 to 1.4 uA at ss_cold, too near
       the 1 uA start-up row.
     - low
     - Core at 4 uA or more at tt.
     - ``startup`` bench
   * - R14
     - The pulse width equals the clock's high time, so duty error is gain
       error.
     - low
     - Duty of 50 +- 0.5 percent in the port table, exact in the benches.
     - ``loop`` bench clock source; see S2
   * - R15
     - The length of the model's record was ambiguous.
     - low
     - The model's spectrum takes 2^16 clock periods of bitstream an amplitude.
     - ``model`` bench
   * - S1
     - The drawn first integrator has no configuration that holds it to DRC
       and LVS, so a layout with a spacing error or an extra resistor strip
       could pass every figure.
     - high
     - The drawn first integrator gets a configuration of kind analog with
       its layout script, LVS schematic and extracted benches, and the loop
       bench's delay row uses that netlist.
     - configuration ``doorza_int1`` (DRC, LVS, noise on the extracted
       cell); ``loop`` and ``loop_duty`` simulate the extracted cell
   * - S2
     - The clock's allowed duty error of +-0.5 percent is gain error of up to
       0.5 percent of full scale at +-0.4 V, which the DC budget did not carry.
     - medium
     - The DC row is also held with a 49.5 percent duty, the end of the range
       that adds to the circuit's own gain error (switch and reference
       resistance shorten the charge). The loop reads 1 percent of full scale
       there at every corner, against 2.
     - ``loop_duty`` bench, row ``dc_duty`` of the project's own
       configuration

Review of the first transistor loop
-----------------------------------

The first whole loop was read as netlists and waveforms and its sign-off was
run on a clean clone. These findings followed.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 35 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V1
     - The leaf schematics were written by scripts from size tables, as
       devices on a grid joined only by net labels, so the topology could
       not be read from them.
     - medium
     - The schematics are drawn by hand with wires and are the sources, each
       size with its reason beside the device. The generators and their
       comparison are gone, and the OTA fault patches the schematic.
     - netlists compared device by device before and after the redraw; the
       ``ota1`` figures at tt unchanged
   * - V2
     - The common-mode divider in the bias draws about 2 uA from the
       reference pins, and the supply-current figure counted only vdd.
     - low
     - The loop bench reads the vrefp pin current while the DAC window is
       closed (``vrefp_other_ua``) and adds it to ``idd_ua``; ``vdd_ua`` is
       printed beside it.
     - ``loop`` bench, row ``idd``
   * - V3
     - At +-0.4 V the loop settles into a periodic pattern and the DC row
       reads exactly 0, which hides any gain error under 1 percent of full
       scale.
     - medium
     - Nine DC inputs from -0.7 V to +0.7 V over 50 + 600 cycles at tt and
       ss_cold, each density corrected by the first integrator's change of
       state.
     - DC transfer run (``make dc-transfer``, recorded in the DC transfer
       record and the datasheet)
   * - V4
     - Start-up was shown only for a 10 us ramp from 0 V.
     - low
     - Ramps of 1 us and 1 ms and a dip of the supply to 0.6 V for 10 us, at
       ss_cold and ff_hot. The bias restarts in every case.
     - ``startup_cases`` crossing run (``make crossings``)
   * - V5
     - Nothing drives the loop past full scale, so the overload recovery is
       unknown.
     - medium
     - +1.0 V for 100 cycles, then +0.4 V at tt, counting the cycles until the
       density is back within 2 percent of full scale.
     - overload run (``make overload``, recorded in the overload record and
       the datasheet)
   * - V14
     - Voltage-only injection left the gate load off; true margins missed 55
       deg at ff_hot.
     - high
     - Double injection; nulling resistor 25 kOhm.
     - ``ota1``, ``ota2`` rows; known-loop test; ``make crossings``

Review of the plan for the drawn integrator, the model and the decimator
------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 35 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - L1
     - A fixed-step model in Icarus takes about 2.7 us a step, so 2^16
       periods at Ts/256 take minutes an amplitude, and a fixed step rounds a
       100 ps jitter to nothing or to a whole step.
     - high
     - The model advances its states exactly from event to event (clock,
       window and DAC edges) at real-valued times, with a closed-form update
       of each mode between events, and runs under Verilator.
     - ``model`` bench time (about 2 minutes a corner); the model's
       known-answer tests in ``test_model.tcl`` (integrator steps against
       the equations, DC density within 1/N, tone amplitude, white jitter
       floor against theory within 1 dB)
   * - L2
     - The extracted netlist is flat, so the loop bench's probe of the heads
       through the integrator's inner level no longer exists and every loop
       row would fail with "no such vector".
     - high
     - headp, headn, sump and sumn are labelled in the drawn cell's top
       level. The loop benches probe the heads by their flat names and the
       summing nodes through the modulator's nets.
     - unit test ``test_probes.tcl`` finds every probed name in the extracted
       netlist; ``loop`` and ``loop_duty`` on the extracted cell
   * - L5
     - Dummies that share a diffusion with the quad or the load row, and
       dummy strips with a floating end, count as extra devices in LVS.
     - medium
     - Every MOS dummy has its own diffusion with all terminals on one net
       (vss for NMOS, vdd for PMOS in the vdd well), and both ends of each
       dummy strip are on vss.
     - LVS of the drawn cell
   * - L3
     - A command bench that includes the first integrator's SPICE file before
       ``$SIGNOFF_NETLIST`` keeps the schematic, with only a warning.
     - medium
     - Every command deck starts with ``$SIGNOFF_HEADER`` and
       ``$SIGNOFF_NETLIST``. The project's copy of a cell that the netlist
       holds is left out, and any redefinition warning fails the run.
     - ``model`` and ``agree`` benches (``scripts/command_deck.tcl``)
   * - L4
     - With the bit taken as +-1, a sinc3 by 64 spans +-2^18, so a signed
       19-bit word wraps at positive full scale.
     - medium
     - The word is the filtered 0/1 stream less 2^17. The decimator bench
       adds all-ones, all-zeros and overload streams against a wide-integer
       reference.
     - ``decimator`` bench; its planted fault of 18-bit sums is caught

Review of the signed-off modulator
----------------------------------

The signed-off netlists, the drawn first integrator and the model's fitted
parameters were read, and the whole design was read as a designer would.
These findings concern the power modes. V7 and V8 (capacitor trim and the
transistor spectra) follow in the next section.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 35 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V6
     - The DAC's pfet switches had their n-well on vdd and a source or drain
       on vrefp or a head. With vrefp up and vdd at 0 the well diode
       conducted about 3.4 mA from vrefp into vdd at tt.
     - high
     - Every pfet of both DACs (head switches and the joining gate's pfet)
       has its n-well on vrefp. In the drawn cell their wells are tied to the
       vrefp line and lie about 87 um from the nearest vdd well (the OTA's),
       read from the GDS.
     - LVS of the drawn cell (a scratch GDS with the wells left on vdd fails
       on the pfet bodies); ``modes_vdd_off`` run (``make modes``)
   * - V9
     - dout switched a few ns after the rising edge, while the Td delay line
       timed the window's opening, so with a real supply the opening moved on
       the cycles where the bit changed.
     - medium
     - The delay line has its own RC-filtered supply (623 Ohm and about
       3.1 pF) and its own clock buffer. dout is retimed by an SR latch that
       is open only from the window's close to the next rising edge, which
       normally keeps dout's driver still while the heads are on and holds
       dout across the rising edge (see V11); a whole-loop run outside the
       project's benches, with one mismatch sample of the kit's models,
       showed the latch changing state as the window opened.
     - ``modes_bounce`` run, 1 nH and 0.5 Ohm in vdd and vss and 0.5 pF on
       dout (``make modes``, doc/modes.rst)
   * - V10
     - There was no way to power the macro down, and with the clock stopped
       high the DAC kept its current and both integrators railed with
       nothing to reset them.
     - high
     - The en pin: bias and start-up off, ibias1 and ibias2 at vss, the
       divider cut, the clock gated at the logic's input, the window closed,
       dout held at 0, and the integrating capacitors shorted from en rising
       until the first falling clock edge. The start-up is level-sensitive,
       so it fires whenever en is high and the core is off.
     - rows ``off_current`` (``sleep`` bench) and ``wakeup``
       (``powerdown`` bench) and the planted fault of the divider cut; mode
       runs (``make modes``)

Review of the plan for the modes
--------------------------------

The plan for the power modes was read against the netlists and the last
sign-off run's logs, by reading and arithmetic. N1 and N2 concern the
capacitor trim, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 35 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - N3
     - An off current read by a sense source between the 10 nF bypass and
       the pin rings under the trapezoidal rule by 40 % of a 1 uA row, and
       vrefn had no sense.
     - medium
     - The sleep deck reads each reference in its own source on the far
       side of the 100 Ohm, averages over 204 whole clock periods and
       integrates by Gear's method. The figure sums the pins' magnitudes,
       because a divider current from vrefp into vrefn cancels in a signed
       sum.
     - ``sleep`` bench; read-back test ``test_sleep_readback.tcl``
       (a 0.5 uA load on vrefp must read back within 0.05 uA)
   * - N4
     - A stopped clock does not hold the integrators, and shorts released at
       en rising before the clock starts let the input rail them.
     - medium
     - en is taken into the clock domain by a flip-flop on the falling clock
       edge, so the shorts release and the first window opens on clock
       edges after en rises. The datasheet states that a stop in either
       phase loses the state, with the recovery after a 50 us stop.
     - ``modes_wake`` (clock starting 20 us after en, with +0.3 V applied)
       and ``modes_clock_stop`` runs (``make modes``)
   * - N5
     - With vdd at 0 every gate driven from the logic is at 0 V, so pfets
       with their wells on vrefp would turn on and pass about 7 uA.
     - high
     - The last drivers of upb and dnb are supplied from a rail that is vdd
       while vdd is up and vrefp when it is down, so the head switches are
       off either way; the divider is cut by an nfet whose gate is in the
       vdd domain. The joining gate's pfet is driven from vdd: with vdd at 0
       it joins the two heads, which carries no reference current. The head
       switches are 64/0.75 um lvt, which leak about 20 times less than at
       0.35 um, and the second integrator holds its inputs at vss while vdd
       is down, so the second DAC's leakage cannot reach vdd through the
       first OTA.
     - ``modes_vdd_off`` run at tt, ss_cold and ff_hot (``make modes``)

Review of the power-down work
-----------------------------

The landed power-down work was read as netlists, decks and sign-off logs,
with runs of the sleep at its steady state, of the macro with vdd at 0, and
of DC inputs on the extracted loop that the project never used.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 35 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V11
     - The retiming flip-flop that misread bits stayed in the logic with
       nothing on its output, switching every cycle on the logic's vdd, and
       its slave node was driven by the master and by an inverter on doutb
       in turn.
     - medium
     - The misread was found (a transmission gate that joined two driven
       nodes of opposite value, resolved differently by each time step; see
       the design notes). The flip-flop and the spare inverter are removed.
       dout is taken by a static SR latch open only from the window's close
       to the next rising edge, and q and qb each drive one gate of equal
       size.
     - ``loop`` and ``loop_duty`` benches (dout is what they count);
       ``modes_bounce`` run at tt and ss_cold (``make modes``)
   * - V12
     - The off-current row read 16 periods from 20 us after en fell, while
       the sleeping macro settles on leakage over about 1 ms, so it read a
       transient.
     - medium
     - The ``sleep`` deck powers the macro up from 0 V with en low, runs
       1 ms with the clock over the reading and reads each pin over the last
       204 periods. The power-down deck keeps the wake-up. The settling
       after a power-up and after en falls is recorded at three corners.
     - row ``off_current`` (``sleep`` bench), divider fault and read-back
       test on it; ``make sleep-settling`` (doc/sleep.rst)
   * - V13
     - CI took 28 of its 30 minutes: the divider fault reran the 6-minute
       power-down deck at every corner, and the unit tests ran two
       whole-loop decks one after the other.
     - high
     - The divider fault and the read-back test run on the sleep deck
       (under half a minute a corner), the power-down deck sleeps 16
       periods instead of 60, and make prints each stage's time.
     - CI time by stage in the README

Review of the plan for the drawn blocks and the macro
-----------------------------------------------------

The plan for the remaining drawn blocks and the macro was read against the
built project and its last sign-off run. M3 and M4 concern blocks that are
not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 35 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - M1
     - CI had 2 of its 30 minutes left, and extracting more blocks slows
       every whole-loop bench.
     - high
     - Faults aim at the shortest bench that shows them and the unit tests
       run no converting whole-loop deck (V13). The shares for the drawn
       blocks are kept in view at each landing.
     - CI time by stage in the README
   * - M2
     - The 0.29 pF that the extracted first integrator carries across C1
       is Magic's metal4-over-metal3 overlap term counted through the MIM's
       top plate, not a capacitance on silicon.
     - high
     - C1 and C2 are drawn at their design value and never reduced by the
       term. The term is recorded with the unit sizes that show it (design
       notes).
     - scratch extraction of single MIM units of 10, 20, 28.38 and 40 um
   * - M3
     - The modulator's SPICE holds 13 estimated wire loads, so it cannot
       serve as the macro's LVS schematic.
     - medium
     - The estimates move to a bench include when the macro is drawn. Not
       built yet.
     - macro LVS, when drawn
   * - M4
     - A DC row at +-0.4 V on the drawn macro cannot see what the macro
       adds, because the loop locks into a pattern there and every copy has
       an ideal supply.
     - medium
     - The macro's own configuration runs a short deck with 1 nH and
       0.5 Ohm in each supply and 0.5 pF on dout. Not built yet.
     - macro configuration, when drawn

Review of the capacitor trim and the transistor spectra
-------------------------------------------------------

V7 and V8 come from the same reading of the signed-off modulator; N1 and N2
from a reading of the plan for the trim before it was built. The figures
below name their runs; the trim bench's and the model bench's figures at
every corner are those of the last CI run, given in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 35 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V7
     - The model's loop coefficient g was 0.93, 0.75 and 1.18 at tt,
       ss_cold and ff_hot, so at ff_hot the SNDR from -3 to -1 dBFS fell
       under 66 dB and the peak row passed alone. Slow transistors with R
       and C low were never run.
     - high
     - A 4-bit trim of C1 and C2 together. With the second DAC coefficient
       at 2.5 the best g was near 0.85, so a trim to g = 1 gave away about
       1.5 dB and the trimmed peak row (70 dB) was missed at tt and ss_cold.
       R2 was made equal to Rd2, which puts the coefficient at 3.33 against
       x1, where the peak is flat over the trimmed g (design notes,
       Capacitor trim). The trimmed peak and the trimmed lowest SNDR from
       -6 to -1 dBFS are met at every corner and at both crossings.
     - ``trim`` bench; ``model`` bench's trimmed rows; ``make
       model-crossings`` (doc/model_crossings.rst)
   * - V8
     - The SNDR came from the linear model alone, compared with transistors
       on DC densities only, and the loop benches run at the default
       reltol.
     - medium
     - Transistor spectra at reltol 1e-4 at tt and ff_hot, -6 and -1 dBFS,
       beside the model at the same point: not yet made (about 3.4 hours
       of CPU each; pending list). A tone and a DC window at reltol 1e-3
       and 1e-4 (doc/accuracy.rst, runs not ended marked there): the tone
       at 1e-3 reads 4.2 dB under the model without noise, and the tone at
       1e-4 that would separate the simulator's step from the circuit did
       not end.
     - ``make spectra``, ``make accuracy`` (outside CI)
   * - N1
     - One 3-bit code could not bring both integrators within 4 %, because
       the drawn C1 carries 0.29 pF that C2 lacks and the step at code 0
       was 1/11.
     - high
     - A 4-bit code, C = C_design (22 + code) / 30, chosen on the larger of
       the two errors. C1 stays at its design value (M2), so while the
       second integrator is a schematic the extracted residual misses 4 %
       by the extraction term (a 'tool:' row on the pending list), and the
       schematic of the first integrator gives 1.65, 2.67 and 2.13 % at tt,
       ss_cold and ff_hot (trim bench, CI).
     - ``trim`` bench, residual row
   * - N2
     - A deselected unit parked between the summing node and vcm would
       lower the feedback factor to 0.56 and the loop bandwidth to about
       3.4 MHz at ss_cold, and an edge fit at every code would take the
       model bench past 5 minutes.
     - high
     - A deselected unit has both plates on the output and its switch on
       the summing side. The search is an AC point a code, and the edge,
       ota1 and ota2 decks run once more at the chosen code. The trim
       bench prints each integrator's loop bandwidth at that code.
     - ``trim`` bench, bandwidth rows
