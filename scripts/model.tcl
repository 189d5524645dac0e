#!/usr/bin/env tclsh
# Model bench: runs the block decks at this corner, sets the real-number
# model from their figures, and sweeps a tone's amplitude around the peak
# SNDR with and without 100 ps of jitter and with the DAC's edge asymmetry
# doubled. It then searches the capacitor trim code, runs the OTA and edge
# decks again at that code, and sweeps the trimmed model.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here model_parameters.tcl]
source [file join $here model_run.tcl]
source [file join $here spectrum.tcl]
source [file join $here density.tcl]
source [file join $here model_trim.tcl]

set settle 256
set length 65536
set tone_bin 31            ;# 968.75 Hz
set band_bin 512           ;# 16 kHz
set full_scale 0.8         ;# V differential
set sweep_dbfs {-12 -9 -7 -6 -5 -4 -3 -2 -1.5 -1}
set jitter 100e-12         ;# rms on each window edge
set trim_dbfs {-7 -6 -5 -4 -3 -2 -1.5 -1}

proc fail {message} {
    global trim_runs
    if {[info exists trim_runs]} {
        model_trim::stop $trim_runs
    }
    puts stderr "model: $message"
    exit 1
}

if {[catch {command_deck::environment} folders]} {
    fail $folders
}
set directory [lindex $folders 0]
set seed [expr {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : 1}]

# BLOCK RUNS
if {[catch {
    set parameters [model_parameters::from_blocks $root $directory]
    dict set parameters SEED $seed
    set variants [dict create \
        nominal $parameters \
        jitter [dict replace $parameters JITTER $jitter] \
        asymmetry [model_parameters::asymmetric $parameters]]
} message]} {
    fail $message
}
dict for {name value} $parameters {
    puts stderr [format "parameter %-13s %.6g" $name $value]
}

# TRIM SEARCH
# The search is the trim bench's own AC run of both integrators at every
# code, repeated here because benches share no results. The edge deck at the
# chosen code runs in the background while the model runs at code 8, which
# keeps the bench within 5 minutes a corner. A failure here is reported
# after the figures at code 8.
set trim_error ""
if {[catch {
    set search_folder [file join $directory trim_search]
    file mkdir $search_folder
    set code [dict get [trim_search::run $root $search_folder] drawn code]
    set trim_runs [model_trim::start $root $directory $code]
} message]} {
    set trim_error $message
}

# MODEL RUNS
proc sndr_at {binary path dbfs} {
    global settle length tone_bin band_bin full_scale
    set amplitude [expr {$full_scale * pow(10.0, $dbfs / 20.0)}]
    set frequency [expr {$tone_bin * 2.048e6 / $length}]
    set bits [model_run::bits $binary $path [dict create periods [expr {$settle + $length}] \
        amplitude $amplitude frequency $frequency]]
    return [spectrum::analyse [spectrum::bipolar $bits $settle $length] $tone_bin $band_bin]
}

# Sweep and spectrum records for the datasheet's plots
proc write_records {directory points impaired peak_result} {
    global length band_bin
    set channel [open [file join $directory sweep.txt] w]
    puts $channel "# dbfs nominal_db jitter_db asymmetry_db"
    foreach point $points jitter [dict get $impaired jitter] asymmetry [dict get $impaired asymmetry] {
        puts $channel [format "%.1f %.2f %.2f %.2f" [lindex $point 0] [lindex $point 1] [lindex $jitter 1] [lindex $asymmetry 1]]
    }
    close $channel
    # A full-scale sine's bin reads 0 dBFS.
    set scale [expr {(0.35875 * $length / 2.0) ** 2}]
    set channel [open [file join $directory spectrum.txt] w]
    puts $channel "# hz dbfs"
    set k 0
    foreach power [dict get $peak_result powers] {
        if {$k > 0} {
            puts $channel [format "%.2f %.2f" [expr {$k * 2.048e6 / $length}] [expr {10.0 * log10(max($power / $scale, 1e-20))}]]
        }
        incr k
    }
    close $channel
}

if {[catch {
    foreach variant {nominal jitter asymmetry} {
        set binaries($variant) [model_run::build [file join $directory model_$variant] [dict get $variants $variant]]
    }

    set points {}
    foreach dbfs $sweep_dbfs {
        set result [sndr_at $binaries(nominal) [file join $directory bits_nominal.txt] $dbfs]
        set sndr [dict get $result sndr_db]
        lappend points [list $dbfs $sndr]
        set results($dbfs) $result
        puts stderr [format "nominal %5.1f dBFS %6.2f dB" $dbfs $sndr]
    }
    lassign [spectrum::peak $points] peak_dbfs peak_sndr

    # Each impairment gets the same sweep and seeds, because the SNDR of a
    # single amplitude wanders by about a decibel with the loop's patterns.
    foreach variant {jitter asymmetry} {
        set impaired {}
        set differences {}
        foreach dbfs $sweep_dbfs point $points {
            set sndr [dict get [sndr_at $binaries($variant) [file join $directory bits_$variant.txt] $dbfs] sndr_db]
            lappend impaired [list $dbfs $sndr]
            lappend differences [expr {[lindex $point 1] - $sndr}]
            puts stderr [format "%-9s %5.1f dBFS %6.2f dB" $variant $dbfs $sndr]
        }
        set peak($variant) [lindex [spectrum::peak $impaired] 1]
        dict set sweeps $variant $impaired
        set mean_loss($variant) [expr {[tcl::mathop::+ {*}$differences] / [llength $differences]}]
    }
    write_records $directory $points $sweeps $results($peak_dbfs)

    # DC transfer as the transistor run of the datasheet takes it: nine
    # inputs, 50 + 600 periods, densities corrected by the change of V1
    set sums {0.0 0.0 0.0 0.0 0}
    foreach input {-0.7 -0.525 -0.35 -0.175 0.0 0.175 0.35 0.525 0.7} {
        set path [file join $directory dc]
        set bits [model_run::bits $binaries(nominal) $path.bits [dict create periods 651 dc $input states $path.states]]
        set corrected [dict get [density::corrected $bits [density::states $path.states] 50 600 [dict get $parameters A1]] corrected]
        lassign $sums sx sy sxx sxy n
        set x [expr {$input / $full_scale}]
        set sums [list [expr {$sx + $x}] [expr {$sy + $corrected}] [expr {$sxx + $x * $x}] [expr {$sxy + $x * $corrected}] [incr n]]
    }
    lassign $sums sx sy sxx sxy n
    set dc_slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set dc_offset [expr {($sy - $dc_slope * $sx) / $n}]
} message]} {
    fail $message
}

# FIGURES AT THE DESIGN CODE
puts [format "sndr_peak_db = %.2f" $peak_sndr]
puts [format "peak_dbfs = %.1f" $peak_dbfs]
puts [format "sndr_jitter_db = %.2f" $peak(jitter)]
puts [format "jitter_loss_db = %.2f" [expr {$peak_sndr - $peak(jitter)}]]
puts [format "jitter_mean_loss_db = %.2f" $mean_loss(jitter)]
puts [format "sndr_asym_db = %.2f" $peak(asymmetry)]
puts [format "asym_loss_db = %.2f" [expr {$peak_sndr - $peak(asymmetry)}]]
puts [format "asym_mean_loss_db = %.2f" $mean_loss(asymmetry)]
puts [format "dc_gain_error_pct = %.3f" [expr {100.0 * ($dc_slope - 1.0)}]]
puts [format "dc_offset_pct_fs = %.3f" [expr {100.0 * $dc_offset}]]
puts [format "input_kohm = %.1f" [dict get $model_parameters::blocks(integrators) input_kohm]]
puts [format "a1_ac_per_us = %.4f" [expr {1e-6 * [dict get $model_parameters::blocks(integrators) a1]}]]
puts [format "a1_per_us = %.4f" [expr {1e-6 * [dict get $parameters A1]}]]
puts [format "ratio1 = %.4f" [dict get $parameters RATIO1]]
puts [format "a2_per_us = %.4f" [expr {1e-6 * [dict get $parameters A2]}]]
puts [format "ratio2 = %.4f" [dict get $parameters RATIO2]]
puts [format "gain1_db = %.1f" [expr {20.0 * log10([dict get $parameters GAIN1])}]]
puts [format "bandwidth1_mhz = %.3f" [expr {1e-6 * [dict get $parameters BANDWIDTH1]}]]
puts [format "gain2_db = %.1f" [expr {20.0 * log10([dict get $parameters GAIN2])}]]
puts [format "bandwidth2_mhz = %.3f" [expr {1e-6 * [dict get $parameters BANDWIDTH2]}]]
puts [format "clip1_v = %.3f" [dict get $parameters CLIP1]]
puts [format "clip2_v = %.3f" [dict get $parameters CLIP2]]
puts [format "noise_nv_per_rthz = %.1f" [expr {1e9 * [dict get $parameters NOISE_DENSITY]}]]
puts [format "open_delay_ns = %.3f" [expr {1e9 * [dict get $parameters OPEN_DELAY]}]]
puts [format "close_delay_ns = %.3f" [expr {1e9 * [dict get $parameters CLOSE_DELAY]}]]
puts [format "rise_ns = %.3f" [expr {1e9 * [dict get $parameters RISE]}]]
puts [format "fall_ns = %.3f" [expr {1e9 * [dict get $parameters FALL]}]]
puts [format "dac1_one_v = %.4f" [dict get $parameters DAC1_ONE]]
puts [format "dac1_zero_v = %.4f" [dict get $parameters DAC1_ZERO]]
puts [format "dac2_one_v = %.4f" [dict get $parameters DAC2_ONE]]
puts [format "dac2_zero_v = %.4f" [dict get $parameters DAC2_ZERO]]
puts [format "comparator_offset_mv = %.3f" [expr {1e3 * [dict get $parameters OFFSET]}]]
lassign [model_trim::coefficients $parameters] g1 g2
puts [format "g1 = %.4f" $g1]
puts [format "g2 = %.4f" $g2]
lassign [model_trim::lowest $points -6 -1] lowest_dbfs lowest_sndr
puts [format "sndr_lowest_db = %.2f" $lowest_sndr]
puts [format "lowest_dbfs = %.1f" $lowest_dbfs]
flush stdout

# TRIMMED
if {$trim_error ne ""} {
    fail "trim: $trim_error"
}
if {[catch {
    set trimmed [model_trim::finish $trim_runs]
    unset trim_runs
    dict set trimmed SEED $seed
    dict for {name value} $trimmed {
        puts stderr [format "trimmed %-13s %.6g" $name $value]
    }
    set binaries(trim) [model_run::build [file join $directory model_trim] $trimmed]

    set trim_points {}
    foreach dbfs $trim_dbfs {
        set sndr [dict get [sndr_at $binaries(trim) [file join $directory bits_trim.txt] $dbfs] sndr_db]
        lappend trim_points [list $dbfs $sndr]
        puts stderr [format "trimmed %5.1f dBFS %6.2f dB" $dbfs $sndr]
    }
    model_trim::write_sweep [file join $directory sweep_trim.txt] $code $trim_points
    lassign [spectrum::peak $trim_points] trim_peak_dbfs trim_peak_sndr
    lassign [model_trim::lowest $trim_points -6 -1] trim_lowest_dbfs trim_lowest_sndr
} message]} {
    fail "trim: $message"
}
lassign [model_trim::coefficients $trimmed] g1_trim g2_trim

puts [format "trim_code = %d" $code]
puts [format "g1_trim = %.4f" $g1_trim]
puts [format "g2_trim = %.4f" $g2_trim]
puts [format "sndr_trim_peak_db = %.2f" $trim_peak_sndr]
puts [format "trim_peak_dbfs = %.1f" $trim_peak_dbfs]
puts [format "sndr_trim_lowest_db = %.2f" $trim_lowest_sndr]
puts [format "trim_lowest_dbfs = %.1f" $trim_lowest_dbfs]
puts [format "bandwidth1_trim_mhz = %.3f" [expr {1e-6 * [dict get $trimmed BANDWIDTH1]}]]
puts [format "bandwidth2_trim_mhz = %.3f" [expr {1e-6 * [dict get $trimmed BANDWIDTH2]}]]
