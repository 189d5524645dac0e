.. Written by scripts/model_crossings.tcl (make model-crossings); rerun it rather than edit this file.

Model at the crossings
======================

The model bench runs at two process crossings: slow transistors with
resistors and capacitors low, which adds the longest loop delay to the
largest loop coefficient, and fast transistors with resistors and
capacitors high. Its block decks run on the schematic of
crossings/crossings.toml (no cell is extracted). Each run gives the
figures at the design code 8 and at the code that its own trim search
chooses. The lowest SNDR is taken from -6 to -1 dBFS. A figure is
marked met or missed where the specification or a project row of
the models configuration gives it a limit.

- ss_cold_rc_low: ss, 1.62 V, -40 C, resistors and capacitors low. Command: ``signoff sim crossings/crossings.toml model --corner ss_cold_rc_low --out build/signoff/model_crossings_ss_cold_rc_low`` (exit status 0, 4.3 minutes)
- ff_hot_rc_high: ff, 1.98 V, 85 C, resistors and capacitors high. Command: ``signoff sim crossings/crossings.toml model --corner ff_hot_rc_high --out build/signoff/model_crossings_ff_hot_rc_high`` (exit status 0, 4.2 minutes)

===================  ==============  ==============  ======
figure               ss_cold_rc_low  ff_hot_rc_high  limit
===================  ==============  ==============  ======
sndr_peak_db         67.27 (met)     72.54 (met)     min 66
peak_dbfs            -7.0            -1.5
sndr_lowest_db       60.28           70.08
lowest_dbfs          -1.0            -5.0
g1                   1.3349          0.7250
g2                   1.3411          0.7120
trim_code            15              0
g1_trim              1.0907          0.9799
g2_trim              1.0917          0.9628
sndr_trim_peak_db    68.95 (missed)  69.97 (missed)  min 70
trim_peak_dbfs       -6.0            -1.5
sndr_trim_lowest_db  65.38 (missed)  67.91 (met)     min 66
trim_lowest_dbfs     -3.0            -4.0
bandwidth1_mhz       7.757           4.690
bandwidth1_trim_mhz  7.626           4.838
bandwidth2_mhz       8.091           4.897
bandwidth2_trim_mhz  7.947           5.073
open_delay_ns        7.630           6.316
jitter_loss_db       0.83            1.38
asym_loss_db         -0.27           -0.01
===================  ==============  ==============  ======

Figures missing or missed: 3
