.. Written by scripts/sleep_settling.tcl (make sleep-settling); rerun it rather than edit this file.

Sleep current and its settling
==============================

With en low the bias is off and the OTA outputs are left unbiased, so they
drift on leakage to their resting levels over about a millisecond. The
current into vdd, vrefp and vrefn therefore settles slowly, and the
off-current row (1 uA at most) is read at rest by the CI bench
benches/sleep.sp, which powers the macro up from 0 V with en low in one
step and reads each pin over the last 204 clock periods of 1 ms.
This record shows the settling itself, in two cases with the clock
running at full swing throughout:

- power-up: vdd, vrefp and vrefn ramp together from 0 V over 10 us with en
  low (benches/sleep_power_up.sp), times counted from the start of the ramp;
- en falls: the macro converts +0.3 V for 40 periods from its operating
  point, then en falls (benches/sleep_entry.sp), times counted from the fall.

Both runs last 1 ms after the event, with the macro at +0.3 V DC, the first
integrator drawn and extracted (capacitance only) and the other cells as
schematics. Each pin's current is averaged over every whole clock period
that starts at or after the event, and the magnitudes of the three means
are summed. The references are read at the pins, because during the ramp
the current in each reference source also charges its 10 nF bypass. After
a power-up the peak falls within the ramp and includes the charging of the
macro's own capacitance. After en falls it is the first whole period,
while the bias collapses. The settling time is the end of the last period
whose sum is 1 uA or more (0 when none is). The rest is taken over
the last 204 periods of the run, at the pins and, as the CI bench
reads it, in the reference sources. The CI bench's own figure is given
beside the power-up case.

=======  ================  =========  ============  =====================  ===============  ==================  =============
corner   case              peak (uA)  peak at (us)  under 1 uA after (us)  rest, pins (uA)  rest, sources (uA)  CI bench (uA)
=======  ================  =========  ============  =====================  ===============  ==================  =============
tt       power-up, en low  3.924      0.6           11.8                   0.0082           0.0082              0.0079
tt       en falls          1.461      0.4           0.9                    0.0028           0.0028
ss_cold  power-up, en low  2.684      0.6           10.4                   0.0019           0.0019              0.0026
ss_cold  en falls          1.859      0.4           0.9                    0.0012           0.0012
ff_hot   power-up, en low  5.871      3.1           14.8                   0.2591           0.2591              0.2612
ff_hot   en falls          1.451      0.4           0.9                    0.2590           0.2590
=======  ================  =========  ============  =====================  ===============  ==================  =============

- tt: tt, 1.8 V, 27 C
- ss_cold: ss, 1.62 V, -40 C, resistors and capacitors high
- ff_hot: ff, 1.98 V, 85 C, resistors and capacitors low

At tt and ss_cold the current still falls at 1 ms. Each rest figure holds for
its own start: the two cases need not come to the same rest, because the
latches and the unbiased nodes can settle into different states, and a
power-up with a slower vdd ramp can come to another rest again. The CI bench
reads the power-up in one step.

Commands
--------

- ``signoff sim datasheet/runs.toml sleep_power_up sleep_entry --corner tt,ss_cold,ff_hot -j 3`` (exit status 0, 18.2 minutes, 3 runs side by side)
- ``signoff sim signoff/doorza.toml sleep --corner tt,ss_cold,ff_hot -j 3`` (exit status 0, 1.2 minutes, 3 runs side by side)
