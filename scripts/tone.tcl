#!/usr/bin/env tclsh
# The loop at tt with a 1 kHz tone, the first integrator extracted: runs the
# tone bench in ngspice, then filters the bitstream by sinc3 over 64 and fits
# a sine to it.
# usage: tone.tcl ?-analyse-only? ?folder?   (default folder build/tone)

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here wave.tcl]
source [file join $here tone_fit.tcl]
source [file join $here kit_deck.tcl]

set settle 64
set counted 2048
set frequency 1000.0
set input_fs 0.5     ;# 0.4 V peak over 0.8 V full scale

set analyse_only [expr {[lindex $argv 0] eq "-analyse-only"}]
if {$analyse_only} {
    set argv [lrange $argv 1 end]
}
set folder [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build tone]}]]
file mkdir $folder

# RUN
if {!$analyse_only} {
    set deck [file join $folder tone.sp]
    kit_deck::write $root benches/tone.sp $deck {} doorza_int1
    set start [clock seconds]
    lassign [kit_deck::run $deck] code output
    set channel [open [file join $folder ngspice.log] w]
    puts $channel $output
    close $channel
    if {$code} {
        puts stderr "tone: ngspice failed, see [file join $folder ngspice.log]"
        exit 1
    }
    puts "ngspice_seconds = [expr {[clock seconds] - $start}]"
}

# BITS
if {[catch {
    set table [wave::read [file join $folder tone.dat]]
    lassign [lrange [dict keys $table] 1 end] clock output
    lassign [wave::bits [dict get $table time] [dict get $table $clock] [dict get $table $output]] rises bits
} message]} {
    puts stderr "tone: $message"
    exit 1
}
if {[llength $bits] < $settle + $counted} {
    puts stderr "tone: [llength $bits] clock periods, needs [expr {$settle + $counted}]"
    exit 1
}
set values {}
foreach bit [lrange $bits $settle [expr {$settle + $counted - 1}]] {
    lappend values [expr {2.0 * $bit - 1.0}]
}
set edges [lrange $rises $settle [expr {$settle + $counted - 1}]]
set period [expr {([lindex $edges end] - [lindex $edges 0]) / ($counted - 1)}]

# RAW BITSTREAM FIT
set raw [tone::fit $edges $values $frequency]

# SINC3 BY 64, FIRST TWO WORDS DROPPED
set words [lrange [tone::sinc3 $values 64] 2 end]
set times {}
for {set i 0} {$i < [llength $words]} {incr i} {
    lappend times [expr {[lindex $edges 0] + (64 * ($i + 3) - 1) * $period}]
}
set filtered [tone::fit $times $words $frequency]

set amplitude [dict get $filtered amplitude]
puts [format "bits = %d" [llength $values]]
puts [format "raw_amplitude_fs = %.4f" [dict get $raw amplitude]]
puts [format "words = %d" [llength $words]]
puts [format "amplitude_fs = %.4f" $amplitude]
puts [format "amplitude_error_pct = %.3f" [expr {100.0 * ($amplitude - $input_fs) / $input_fs}]]
puts [format "offset_pct_fs = %.3f" [expr {100.0 * [dict get $filtered offset]}]]
puts [format "residual_pct_fs = %.3f" [expr {100.0 * [dict get $filtered residual]}]]
puts [format "sndr_estimate_db = %.1f" [expr {20.0 * log10($amplitude / sqrt(2.0) / [dict get $filtered residual])}]]
