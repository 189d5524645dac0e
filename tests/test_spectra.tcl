source [file join $root scripts spectra.tcl]
set pi [expr {acos(-1)}]
set length 8192

# KNOWN ANSWERS
# A tone on bin 5 with a second harmonic and a third, smaller tone in band
proc tones {first second third} {
    global pi length
    set values {}
    for {set n 0} {$n < $length} {incr n} {
        lappend values [expr {$first * sin(2 * $pi * 5 * $n / $length + 0.3)
                             + $second * sin(2 * $pi * 10 * $n / $length)
                             + $third * sin(2 * $pi * 41 * $n / $length) + 0.01}]
    }
    return $values
}
set result [spectra::hann [tones 0.5 0.005 0.0] 5 64]
check "Hann SNDR of a tone and its second harmonic" [near [dict get $result sndr_db] 40.0 0.01] [dict get $result sndr_db]
check "Hann second harmonic" [near [dict get $result h2_dbc] -40.0 0.01] [dict get $result h2_dbc]
check "Hann amplitude in dBFS" [near [dict get $result amplitude_dbfs] [expr {20 * log10(0.5)}] 0.01] [dict get $result amplitude_dbfs]
check "Hann leaves an offset out of the band's noise" [expr {[dict get $result h3_dbc] < -200}] [dict get $result h3_dbc]
set result [spectra::hann [tones 0.5 0.005 0.005] 5 64]
check "Hann SNDR with a second tone in band" [near [dict get $result sndr_db] [expr {40.0 - 10 * log10(2)}] 0.01] [dict get $result sndr_db]
set result [spectra::hann [tones 0.5 0.005 0.005] 5 39]
check "Hann leaves a tone above the band out" [near [dict get $result sndr_db] 40.0 0.01] [dict get $result sndr_db]
check "Hann band edge of 16 kHz at 8192 points" [expr {[spectra::band_bin 8192] == 64}]
check "Hann band edge of 16 kHz at 4096 points" [expr {[spectra::band_bin 4096] == 32}]

# REFUSED INPUTS
check "Hann refuses a length that is not a power of two" [catch {spectra::hann [lrange [tones 0.5 0.005 0.0] 0 999] 5 64}]
check "Hann refuses a tone whose third harmonic leaves the band" [catch {spectra::hann [tones 0.5 0.005 0.0] 30 64}]
check "Hann refuses a tone next to the offset's bins" [catch {spectra::hann [tones 0.5 0.005 0.0] 2 64}]

# RECORDS
set folder [file join $root build test_spectra]
file mkdir $folder
set channel [open [file join $folder run.log] w]
puts $channel "parameter A1            614400\nparameter SEED          1\nnoise line"
close $channel
set parameters [spectra::model_parameters [file join $folder run.log]]
check "model parameters from a bench log" [expr {[dict get $parameters A1] == 614400 && [dict get $parameters SEED] == 1}]
set channel [open [file join $folder empty.log] w]
puts $channel "nothing here"
close $channel
check "a log without parameters is refused" [catch {spectra::model_parameters [file join $folder empty.log]}]
set channel [open [file join $folder sweep.txt] w]
puts $channel "# dbfs nominal_db jitter_db asymmetry_db\n-6.0 70.10 69.00 69.50\n-1.0 66.20 65.00 65.90"
close $channel
check "model sweep read at -1 dBFS" [expr {[spectra::sweep_at [file join $folder sweep.txt] -1] == 66.20}]
check "model sweep without the level is refused" [catch {spectra::sweep_at [file join $folder sweep.txt] -3}]
set channel [open [file join $folder post.log] w]
puts $channel "sndr_db = 68.50\namplitude_dbfs = -6.01\nstray text = x"
close $channel
set figures [spectra::read_figures [file join $folder post.log]]
check "figures of a post log" [expr {[dict get $figures sndr_db] == 68.5 && ![dict exists $figures stray]}]

# ACCURACY ROWS
# Three of the four runs have their post logs; the DC run at 1e-4 has none.
set runs [file join $folder accuracy]
file delete -force $runs
foreach {bench rtol text} {
    accuracy_tone 0.001 "sndr_db = 65.10\nh3_dbc = -72.00"
    accuracy_tone 0.0001 "sndr_db = 67.30\nh3_dbc = -74.00"
    accuracy_dc 0.001 "density = 0.1720\ndensity_corrected = 0.17243\nerror_pct = 0.118"
} {
    set run [file join $runs spec $bench tt_rtol_$rtol]
    file mkdir $run
    close [open [file join $run run.sp] w]
    set channel [open [file join $run post.log] w]
    puts $channel $text
    close $channel
}
file mkdir [file join $runs spec accuracy_dc tt_rtol_0.0001]
lassign [spectra::accuracy_rows $runs 1] tone_rows dc_rows
check "accuracy tone rows read both runs" [expr {[lindex $tone_rows 1 1] eq "67.30"}] $tone_rows
check "an unfinished run is written as not finished" [expr {[lindex $dc_rows 1 1] eq "not finished"}] $dc_rows
check "an unfinished run stops the full record" [catch {spectra::accuracy_rows $runs}]
set channel [open [file join $runs spec accuracy_dc tt_rtol_0.0001 post.log] w]
puts $channel "density = 0.1720"
close $channel
check "a post log without its figures stops the record" [catch {spectra::accuracy_rows $runs 1}]
