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

- ss_cold_rc_low: ss, 1.62 V, -40 C, resistors and capacitors low. Command: ``signoff sim crossings/crossings.toml model --corner ss_cold_rc_low --out build/signoff/model_crossings_ss_cold_rc_low`` (exit status 0, 3.7 minutes)
- ff_hot_rc_high: ff, 1.98 V, 85 C, resistors and capacitors high. Command: ``signoff sim crossings/crossings.toml model --corner ff_hot_rc_high --out build/signoff/model_crossings_ff_hot_rc_high`` (exit status 0, 3.5 minutes)

===================  ==============  ==============  ======
figure               ss_cold_rc_low  ff_hot_rc_high  limit
===================  ==============  ==============  ======
sndr_peak_db         70.15 (met)     71.86 (met)     min 66
peak_dbfs            -6.0            -3.0
sndr_lowest_db       67.71           67.88
lowest_dbfs          -2.0            -6.0
g1                   1.3354          0.7252
g2                   1.3352          0.7147
trim_code            15              0
g1_trim              1.0910          0.9803
g2_trim              1.0896          0.9685
sndr_trim_peak_db    71.79 (met)     72.23 (met)     min 70
trim_peak_dbfs       -2.0            -2.0
sndr_trim_lowest_db  70.00 (met)     69.57 (met)     min 66
trim_lowest_dbfs     -1.0            -6.0
bandwidth1_mhz       7.788           4.707
bandwidth1_trim_mhz  7.656           4.857
bandwidth2_mhz       8.112           4.909
bandwidth2_trim_mhz  7.968           5.088
open_delay_ns        7.634           6.506
jitter_loss_db       1.29            0.66
asym_loss_db         -0.05           -0.04
===================  ==============  ==============  ======

Figures missing or missed: 0
