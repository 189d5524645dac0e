#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here trim_search.tcl]

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

if {[catch {command_deck::environment} folders]} {
    fail $folders
}
set directory [lindex $folders 0]

# SEARCH
if {[catch {trim_search::run $root $directory} choices]} {
    fail $choices
}
set chosen [dict get $choices drawn]
set code [dict get $chosen code]

# LOOP BANDWIDTH AT THE CHOSEN CODE
foreach index {1 2} {
    if {[catch {
        set deck [trim_search::at_code $root benches/ota$index.sp [file join $directory ota$index.sp] $code]
        set bandwidth($index) [dict get [command_deck::figures [command_deck::run $deck] ugb_mhz] ugb_mhz]
    } message]} {
        fail "ota$index at code $code: $message"
    }
}

# FIGURES
puts "code = $code"
puts [format "g1 = %.4f" [dict get $chosen g1]]
puts [format "g2 = %.4f" [dict get $chosen g2]]
puts [format "residual1_pct = %.2f" [dict get $chosen residual1_pct]]
puts [format "residual2_pct = %.2f" [dict get $chosen residual2_pct]]
puts [format "residual_pct = %.2f" [dict get $chosen residual_pct]]
puts "code_schematic = [dict get $choices schematic code]"
puts [format "residual_schematic_pct = %.2f" [dict get $choices schematic residual_pct]]
puts [format "bandwidth1_mhz = %.3f" $bandwidth(1)]
puts [format "bandwidth2_mhz = %.3f" $bandwidth(2)]
