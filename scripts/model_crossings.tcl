#!/usr/bin/env tclsh
# Runs the model bench at the two process crossings that move its loop the
# most and writes doc/model_crossings.rst. With -analyse-only it writes the
# record from the runs already in build/signoff.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here verdict.tcl]
source [file join $here rst_table.tcl]

set config crossings/crossings.toml
set output doc/model_crossings.rst
set corners {ss_cold_rc_low ff_hot_rc_high}
set corner_text {
    ss_cold_rc_low "ss, 1.62 V, -40 C, resistors and capacitors low"
    ff_hot_rc_high "ff, 1.98 V, 85 C, resistors and capacitors high"
}

# Figures shown, each with its limit {min|max value|""}
set figures {
    sndr_peak_db        {min 66}
    peak_dbfs           {}
    sndr_lowest_db      {}
    lowest_dbfs         {}
    g1                  {}
    g2                  {}
    trim_code           {}
    g1_trim             {}
    g2_trim             {}
    sndr_trim_peak_db   {min 70}
    trim_peak_dbfs      {}
    sndr_trim_lowest_db {min 66}
    trim_lowest_dbfs    {}
    bandwidth1_mhz      {}
    bandwidth1_trim_mhz {}
    bandwidth2_mhz      {}
    bandwidth2_trim_mhz {}
    open_delay_ns       {}
    jitter_loss_db      {}
    asym_loss_db        {}
}

cd $root
set analyse_only [expr {[lindex $argv 0] eq "-analyse-only"}]

# RUNS
# One corner at a time, each in its own folder, because the bench's summary
# line lists only its first figures; the rest are read from its own log.
set failures 0
set statuses {}
set results [dict create]
foreach corner $corners {
    set out build/signoff/model_crossings_$corner
    set command [list signoff sim $config model --corner $corner --out $out]
    set minutes ""
    if {!$analyse_only} {
        puts "model_crossings: $command"
        set start [clock seconds]
        set status [catch {exec {*}$command 2>@1} text]
        set minutes [format %.1f [expr {([clock seconds] - $start) / 60.0}]]
        set channel [open $out/model_crossings_status.txt w]
        puts $channel "$status $minutes"
        close $channel
    } elseif {[file readable $out/model_crossings_status.txt]} {
        set channel [open $out/model_crossings_status.txt r]
        lassign [read $channel] status minutes
        close $channel
    } else {
        set status "not run"
    }
    dict set statuses $corner [list $command $status $minutes]

    set log $out/spec/model/$corner/command.log
    dict set results $corner [dict create]
    if {[file readable $log]} {
        set channel [open $log r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set results $corner $name $value
            }
        }
        close $channel
    }
}

# RECORD
set rows {}
foreach {name limit} $figures {
    set row [list $name]
    foreach corner $corners {
        if {![dict exists $results $corner $name]} {
            incr failures
            lappend row "missing"
            continue
        }
        set value [dict get $results $corner $name]
        set mark [verdict $value $limit]
        if {$mark eq "missed"} {
            incr failures
        }
        lappend row [string trim "$value [expr {$mark eq "" ? "" : "($mark)"}]"]
    }
    lappend row [expr {$limit eq "" ? "" : "[lindex $limit 0] [lindex $limit 1]"}]
    lappend rows $row
}

set channel [open $output w]
puts $channel ".. Written by scripts/model_crossings.tcl (make model-crossings); rerun it rather than edit this file."
puts $channel ""
puts $channel "Model at the crossings"
puts $channel "======================"
puts $channel ""
puts $channel "The model bench runs at two process crossings: slow transistors with"
puts $channel "resistors and capacitors low, which adds the longest loop delay to the"
puts $channel "largest loop coefficient, and fast transistors with resistors and"
puts $channel "capacitors high. Its block decks run on the schematic of"
puts $channel "crossings/crossings.toml (no cell is extracted). Each run gives the"
puts $channel "figures at the design code 8 and at the code that its own trim search"
puts $channel "chooses. The lowest SNDR is taken from -6 to -1 dBFS. A figure is"
puts $channel "marked met or missed where the specification or a project row of"
puts $channel "the models configuration gives it a limit."
puts $channel ""
dict for {corner text} $corner_text {
    lassign [dict get $statuses $corner] command status minutes
    set time [expr {$minutes eq "" ? "" : ", $minutes minutes"}]
    puts $channel "- $corner: $text. Command: ``$command`` (exit status $status$time)"
}
puts $channel ""
puts $channel [rst_table [concat figure $corners limit] $rows]
puts $channel ""
puts $channel "Figures missing or missed: $failures"
close $channel
puts "model_crossings: $failures figures missing or missed, written to $output"
exit [expr {$failures > 0}]
