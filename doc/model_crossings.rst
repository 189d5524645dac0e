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

- ss_cold_rc_low: ss, 1.62 V, -40 C, resistors and capacitors low. Command: ``signoff sim crossings/crossings.toml model --corner ss_cold_rc_low --out build/signoff/model_crossings_ss_cold_rc_low`` (exit status 0, 6.8 minutes)
- ff_hot_rc_high: ff, 1.98 V, 85 C, resistors and capacitors high. Command: ``signoff sim crossings/crossings.toml model --corner ff_hot_rc_high --out build/signoff/model_crossings_ff_hot_rc_high`` (exit status 0, 5.1 minutes)

===================  ==============  ==============  ======
figure               ss_cold_rc_low  ff_hot_rc_high  limit
===================  ==============  ==============  ======
sndr_peak_db         70.05 (met)     71.99 (met)     min 66
peak_dbfs            -1.0            -2.0
sndr_lowest_db       68.36           68.65
lowest_dbfs          -3.0            -6.0
g1                   1.3356          0.7252
g2                   1.3355          0.7156
trim_code            15              0
g1_trim              1.0911          0.9807
g2_trim              1.0898          0.9691
sndr_trim_peak_db    72.11 (met)     72.46 (met)     min 70
trim_peak_dbfs       -1.5            -2.0
sndr_trim_lowest_db  68.83 (met)     69.39 (met)     min 66
trim_lowest_dbfs     -6.0            -6.0
bandwidth1_mhz       10.869          7.104
bandwidth1_trim_mhz  10.517          7.632
bandwidth2_mhz       11.541          7.577
bandwidth2_trim_mhz  11.144          8.242
open_delay_ns        7.643           6.332
jitter_loss_db       0.87            0.35
asym_loss_db         0.25            0.40
===================  ==============  ==============  ======

Figures missing or missed: 0
