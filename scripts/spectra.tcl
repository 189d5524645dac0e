#!/usr/bin/env tclsh
# usage: spectra.tcl tone SETTLE COUNTED TONE_BIN ?folder?
#        spectra.tcl dc ?folder?
#        spectra.tcl model MODEL_LOG DBFS ...   (with and without the model's noise)
#        spectra.tcl report SPECTRA_RUNS ACCURACY_RUNS MODEL_RUNS COMMIT
#        spectra.tcl accuracy ACCURACY_RUNS MODEL_LOG COMMIT

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here echo_run.tcl]
source [file join $here rst_table.tcl]
package require math::fourier

namespace eval spectra {
    variable band_hz 16000.0
    variable rate 2.048e6
}

# HANN SPECTRUM
# A tone on a whole bin k of a Hann window lands in bins k-1..k+1 alone, and
# an offset in bins 0 and 1, so the band's noise is read from bin 2 up.
proc spectra::hann {values tone_bin band_bin} {
    set length [llength $values]
    if {$length < 64 || ($length & ($length - 1)) != 0} {
        error "a spectrum needs a power-of-two length of at least 64, got $length"
    }
    if {$tone_bin < 3 || 3 * $tone_bin + 1 > $band_bin || $band_bin >= $length / 2} {
        error "tone bin $tone_bin and band edge $band_bin do not fit $length points"
    }
    set step [expr {2.0 * acos(-1.0) / $length}]
    set weighted {}
    set energy 0.0
    set n 0
    foreach value $values {
        set weight [expr {0.5 - 0.5 * cos($step * $n)}]
        lappend weighted [expr {$value * $weight}]
        set energy [expr {$energy + $weight * $weight}]
        incr n
    }
    set powers {}
    foreach bin [math::fourier::dft $weighted] {
        lassign $bin re im
        lappend powers [expr {$re * $re + $im * $im}]
    }
    set powers [lrange $powers 0 [expr {$length / 2}]]

    set band {}
    foreach k {1 2 3} {
        set sum 0.0
        for {set j [expr {$k * $tone_bin - 1}]} {$j <= $k * $tone_bin + 1} {incr j} {
            set sum [expr {$sum + [lindex $powers $j]}]
        }
        set harmonic($k) $sum
    }
    set noise 0.0
    for {set j 2} {$j <= $band_bin} {incr j} {
        if {abs($j - $tone_bin) > 1} {
            set noise [expr {$noise + [lindex $powers $j]}]
        }
    }
    if {$noise <= 0.0 || $harmonic(1) <= 0.0} {
        error "the spectrum has no tone or no noise in the band"
    }
    set scale [expr {$length * $energy}]
    return [dict create \
        sndr_db [expr {10.0 * log10($harmonic(1) / $noise)}] \
        amplitude_dbfs [expr {10.0 * log10(4.0 * $harmonic(1) / $scale)}] \
        h2_dbc [expr {10.0 * log10(max($harmonic(2), 1e-30) / $harmonic(1))}] \
        h3_dbc [expr {10.0 * log10(max($harmonic(3), 1e-30) / $harmonic(1))}] \
        powers_dbfs [lmap power $powers {expr {10.0 * log10(max(4.0 * $power / $scale, 1e-30))}}]]
}

proc spectra::band_bin {counted} {
    variable band_hz
    variable rate
    return [expr {int($band_hz * $counted / $rate)}]
}

# FIGURES OF A TONE RUN
proc spectra::tone_figures {directory settle counted tone_bin} {
    set table [wave::read [file join $directory tone.dat]]
    lassign [lrange [dict keys $table] 1 end] clock output
    lassign [wave::bits [dict get $table time] [dict get $table $clock] [dict get $table $output]] rises bits
    if {[llength $bits] < $settle + $counted} {
        error "[llength $bits] clock periods, needs [expr {$settle + $counted}]"
    }
    set values [lmap bit [lrange $bits $settle [expr {$settle + $counted - 1}]] {expr {2.0 * $bit - 1.0}}]
    set result [hann $values $tone_bin [band_bin $counted]]
    set channel [open [file join $directory bits.txt] w]
    puts $channel [join [lrange $bits $settle [expr {$settle + $counted - 1}]] \n]
    close $channel
    set channel [open [file join $directory spectrum.txt] w]
    puts $channel "# hz dbfs"
    set k 0
    foreach level [dict get $result powers_dbfs] {
        if {$k > 0} {
            puts $channel [format "%.2f %.2f" [expr {$k * $spectra::rate / $counted}] $level]
        }
        incr k
    }
    close $channel
    foreach name {sndr_db amplitude_dbfs h2_dbc h3_dbc} {
        puts [format "%s = %.2f" $name [dict get $result $name]]
    }
}

# THE MODEL AT THE SAME POINT
# The model bench's log lists its parameters; the model then runs the
# transistor deck's tone, length and window, with the bench's seed.
# Name and value pairs of a log's lines that match pattern, as a dict
proc spectra::log_pairs {path pattern} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set pairs [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp $pattern $line -> name value]} {
            dict set pairs $name $value
        }
    }
    close $channel
    return $pairs
}

proc spectra::model_parameters {log} {
    set parameters [log_pairs $log {^parameter\s+(\w+)\s+(\S+)\s*$}]
    if {![dict exists $parameters A1] || ![dict exists $parameters SEED]} {
        error "$log lists no model parameters"
    }
    return $parameters
}

# A transient has no device noise, so noiseless compares the model with the
# transistor run on equal terms.
proc spectra::model_figures {log levels {noiseless 0} {settle 64} {counted 8192} {tone_bin 5}} {
    variable rate
    set parameters [model_parameters $log]
    set folder [file join [file dirname $log] spectra_model]
    if {$noiseless} {
        dict set parameters NOISE_DENSITY 0
        append folder _noiseless
    }
    set binary [model_run::build $folder $parameters]
    set results [dict create]
    foreach dbfs $levels {
        set bits [model_run::bits $binary [file join $folder bits.txt] [dict create \
            periods [expr {$settle + $counted}] \
            amplitude [expr {0.8 * pow(10.0, $dbfs / 20.0)}] \
            frequency [expr {$tone_bin * $rate / $counted}]]]
        set values [lmap bit [lrange $bits $settle end] {expr {2.0 * $bit - 1.0}}]
        dict set results $dbfs [hann $values $tone_bin [band_bin $counted]]
    }
    return $results
}

# RECORD
# Lines "name = value" of a run's post or command log, as a dict
proc spectra::read_figures {path} {
    return [log_pairs $path {^\s*(\w+)\s*=\s*(-?[0-9.eE+-]+)\s*$}]
}

proc spectra::sweep_at {path dbfs} {
    if {![file readable $path]} {
        error "no sweep record $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[string match "#*" $line] || [llength $line] < 2} {
            continue
        }
        if {abs([lindex $line 0] - $dbfs) < 0.05} {
            return [lindex $line 1]
        }
    }
    error "$path has no SNDR at $dbfs dBFS"
}

proc spectra::report {runs model_runs corners levels} {
    set rows {}
    set misses 0
    foreach corner $corners {
        set log [file join $model_runs spec model $corner command.log]
        set noiseless [model_figures $log $levels 1]
        set noisy [model_figures $log $levels 0]
        foreach dbfs $levels {
            set folder [file join $runs spec spectrum ${corner}_dbfs_[format %.1f $dbfs]]
            set transistor [read_figures [file join $folder post.log]]
            foreach name {sndr_db amplitude_dbfs h2_dbc h3_dbc} {
                if {![dict exists $transistor $name]} {
                    error "[file join $folder post.log] gives no $name"
                }
            }
            set sndr [dict get $transistor sndr_db]
            set same [dict get $noiseless $dbfs sndr_db]
            set difference [expr {$sndr - $same}]
            if {abs($difference) > 2.0} {
                incr misses
            }
            lappend rows [list $corner [format %+.0f $dbfs] \
                [format %.2f [dict get $transistor amplitude_dbfs]] [format %.2f $sndr] \
                [format %.1f [dict get $transistor h2_dbc]] [format %.1f [dict get $transistor h3_dbc]] \
                [format %.2f $same] [format %.1f [dict get $noiseless $dbfs h3_dbc]] \
                [format %.2f [dict get $noisy $dbfs sndr_db]] \
                [format %.2f [sweep_at [file join $model_runs spec model $corner sweep.txt] $dbfs]] \
                [format %+.2f $difference]]
        }
    }
    return [list $misses [rst_table {corner dBFS {tone (dBFS)} {SNDR (dB)} {H2 (dBc)} {H3 (dBc)} \
        {model SNDR (dB)} {model H3 (dBc)} {model with noise (dB)} {model bench (dB)} {difference (dB)}} $rows]]
}

# Wall time of a run from its folder: the deck is written first and the
# post log last.
proc spectra::wall_minutes {folder} {
    set start [file mtime [file join $folder run.sp]]
    set stop [file mtime [file join $folder post.log]]
    return [expr {($stop - $start) / 60.0}]
}

# A run without its post log is written as not finished, never left out. A
# post log without a figure stops the record.
proc spectra::accuracy_rows {runs {allow_unfinished 0}} {
    set tone_rows {}
    set dc_rows {}
    foreach rtol {0.001 0.0001} {
        set folder [file join $runs spec accuracy_tone tt_rtol_$rtol]
        if {$allow_unfinished && ![file exists [file join $folder post.log]]} {
            lappend tone_rows [list $rtol {not finished} {not finished} {not finished}]
        } else {
            set figures [read_figures [file join $folder post.log]]
            lappend tone_rows [list $rtol [format %.2f [dict get $figures sndr_db]] \
                [format %.1f [dict get $figures h3_dbc]] [format %.0f [wall_minutes $folder]]]
        }
        set folder [file join $runs spec accuracy_dc tt_rtol_$rtol]
        if {$allow_unfinished && ![file exists [file join $folder post.log]]} {
            lappend dc_rows [list $rtol {not finished} {not finished} {not finished} {not finished}]
        } else {
            set figures [read_figures [file join $folder post.log]]
            lappend dc_rows [list $rtol [format %.4f [dict get $figures density]] \
                [format %.5f [dict get $figures density_corrected]] [format %+.3f [dict get $figures error_pct]] \
                [format %.0f [wall_minutes $folder]]]
        }
    }
    return [list $tone_rows $dc_rows]
}

proc spectra::plot {runs corners png} {
    set script [file join [file dirname $png] spectra.gp]
    set plots {}
    foreach corner $corners {
        set path [file join $runs spec spectrum ${corner}_dbfs_-6.0 spectrum.txt]
        if {![file readable $path]} {
            error "no spectrum record $path"
        }
        lappend plots "'$path' using 1:2 with lines title '$corner, -6 dBFS'"
    }
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 640,400 font \",10\" noenhanced
set output '$png'
set logscale x
set xrange \[250:1.024e6\]
set yrange \[-160:0\]
set xlabel 'frequency (Hz)'
set ylabel 'dBFS, Hann window, 8192 points'
set grid
set key bottom right
plot [join $plots {, }]"
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed: $message"
    }
    file delete $script
}

proc spectra::write_report {runs accuracy model_runs commit output png} {
    lassign [report $runs $model_runs {tt ff_hot} {-6 -1}] misses table
    lassign [accuracy_rows $accuracy] tone_rows dc_rows
    plot $runs {tt ff_hot} $png
    set channel [open $output w]
    puts $channel "Transistor spectra
==================

Written by scripts/spectra.tcl from \`\`make spectra\`\`, \`\`make accuracy\`\` and a model
bench run at the same corners, all on commit $commit, the loop with the
drawn first integrator extracted and the trim at code 8.

Commands: \`\`signoff sim datasheet/runs.toml spectrum --corner tt,ff_hot --at
dbfs=-6,-1 -j 4\`\`, \`\`signoff sim datasheet/runs.toml accuracy_tone accuracy_dc
--corner tt --at rtol=1e-3,1e-4 -j 3\`\` and \`\`signoff sim signoff/doorza.toml
model --corner tt,ff_hot -j 2\`\`.

Each spectrum is 64 + 8192 periods at reltol 1e-4 with a tone on bin 5
(1250 Hz), read through a Hann window, so the tone fills bins 4 to 6 and its
harmonics bins 9 to 11 and 14 to 16. SNDR counts bins 2 to 64 (16 kHz). The
model column runs the model with the parameters of the model bench at the
same corner over the same periods, tone and window, with its noise set to
zero, because a transient has no device noise. The column beside it keeps
the model's noise, and the model bench column is the bench's own 2^16-point
sweep at that amplitude. [expr {$misses ? "$misses of the four points differ by more than 2 dB." : "Every point agrees within 2 dB."}]

$table

Simulator accuracy
------------------

One -6 dBFS tone over 64 + 4096 periods (bin 3, 1500 Hz, Hann window) and one
DC window at +0.137 V over 50 + 1000 periods, at tt, each at reltol 1e-3 and
1e-4. The wall times are those of each run, three side by side with the four
spectra.

[rst_table {reltol {SNDR (dB)} {H3 (dBc)} {wall (min)}} $tone_rows]

[rst_table {reltol density {corrected density} {error (% FS)} {wall (min)}} $dc_rows]

.. image:: transistor_spectrum.png
"
    close $channel
    return $misses
}

# The accuracy runs alone, with the model at the same tone, length and window
proc spectra::write_accuracy {accuracy model_log commit output} {
    lassign [accuracy_rows $accuracy 1] tone_rows dc_rows
    set model_rows {}
    foreach noiseless {1 0} label {{without noise} {with noise}} {
        set result [dict get [model_figures $model_log -6 $noiseless 64 4096 3] -6]
        lappend model_rows [list $label [format %.2f [dict get $result sndr_db]] \
            [format %.1f [dict get $result h2_dbc]] [format %.1f [dict get $result h3_dbc]]]
    }
    set channel [open $output w]
    puts $channel "Simulator accuracy
==================

Written by scripts/spectra.tcl (\`\`spectra.tcl accuracy\`\`) from \`\`make accuracy\`\`
on commit $commit, the loop with the drawn first integrator extracted and
the trim at code 8, and from the model bench's log of the CI run at tt on
the same circuit. Command: \`\`signoff sim datasheet/runs.toml accuracy_tone
accuracy_dc --corner tt --at rtol=1e-3,1e-4 -j 4\`\`.

One -6 dBFS tone over 64 + 4096 periods (bin 3, 1500 Hz, Hann window, SNDR
over bins 2 to 32) and one DC window at +0.137 V over 50 + 1000 periods, at
tt, each at reltol 1e-3 and 1e-4. The runs shared the machine with a whole
CI run for part of their time, so the wall times are upper bounds. A row
marked not finished had no post log when this record was written: its run
had stopped at its time limit or had not ended.
A run that stopped at its time limit beside CI was started again, with
the same command narrowed to its bench and reltol, and its folder put in
place of the stopped one.

[rst_table {reltol {SNDR (dB)} {H3 (dBc)} {wall (min)}} $tone_rows]

[rst_table {reltol density {corrected density} {error (% FS)} {wall (min)}} $dc_rows]

The model with the model bench's parameters at tt, over the same periods,
tone and window, with its noise set to zero (a transient has no device
noise) and with it:

[rst_table {model {SNDR (dB)} {H2 (dBc)} {H3 (dBc)}} $model_rows]
"
    close $channel
}

# ENTRY
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        tone {
            if {[llength $argv] < 4} {
                puts stderr "usage: spectra.tcl tone SETTLE COUNTED TONE_BIN ?folder?"
                exit 1
            }
            lassign [lrange $argv 1 3] settle counted tone_bin
            set directory [figures_folder spectra [list tone {*}[lrange $argv 4 end]]]
            if {[catch {spectra::tone_figures $directory $settle $counted $tone_bin} message]} {
                puts stderr "spectra: $message"
                exit 1
            }
        }
        dc {
            source [file join $here dc_transfer.tcl]
            set dc_transfer::counted 1000
            set directory [figures_folder spectra $argv]
            if {![info exists env(SIGNOFF_CORNER)]} {
                puts stderr "spectra: SIGNOFF_CORNER is not set"
                exit 1
            }
            if {[catch {dc_transfer::print_figures $directory $env(SIGNOFF_CORNER)} message]} {
                puts stderr "spectra: $message"
                exit 1
            }
        }
        model {
            source [file join $here model_run.tcl]
            if {[llength $argv] < 3} {
                puts stderr "usage: spectra.tcl model MODEL_LOG DBFS ..."
                exit 1
            }
            if {[catch {
                foreach noiseless {0 1} label {noise noiseless} {
                    dict for {dbfs result} [spectra::model_figures [lindex $argv 1] [lrange $argv 2 end] $noiseless] {
                        foreach name {sndr_db amplitude_dbfs h2_dbc h3_dbc} {
                            puts [format "%s %s %s = %.2f" $label $dbfs $name [dict get $result $name]]
                        }
                    }
                }
            } message]} {
                puts stderr "spectra: $message"
                exit 1
            }
        }
        accuracy {
            source [file join $here model_run.tcl]
            if {[llength $argv] != 4} {
                puts stderr "usage: spectra.tcl accuracy ACCURACY_RUNS MODEL_LOG COMMIT"
                exit 1
            }
            lassign [lrange $argv 1 end] accuracy model_log commit
            set root [file dirname $here]
            if {[catch {spectra::write_accuracy $accuracy $model_log $commit \
                    [file join $root doc accuracy.rst]} message]} {
                puts stderr "spectra: $message"
                exit 1
            }
            puts "wrote doc/accuracy.rst"
        }
        report {
            source [file join $here model_run.tcl]
            if {[llength $argv] != 5} {
                puts stderr "usage: spectra.tcl report SPECTRA_RUNS ACCURACY_RUNS MODEL_RUNS COMMIT"
                exit 1
            }
            lassign [lrange $argv 1 end] runs accuracy model_runs commit
            set root [file dirname $here]
            if {[catch {spectra::write_report $runs $accuracy $model_runs $commit \
                    [file join $root doc spectra.rst] [file join $root doc transistor_spectrum.png]} message]} {
                puts stderr "spectra: $message"
                exit 1
            }
            puts "wrote doc/spectra.rst and doc/transistor_spectrum.png"
        }
        default {
            puts stderr "usage: spectra.tcl tone SETTLE COUNTED TONE_BIN ?folder? | dc ?folder?"
            exit 1
        }
    }
}
