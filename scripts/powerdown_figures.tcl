#!/usr/bin/env tclsh
# Wake-up of the power-down bench from its waveform table.
# usage: powerdown_figures.tcl ?directory?   (default: $SIGNOFF_DIR)

source [file join [file dirname [info script]] wave.tcl]

namespace eval powerdown {
    variable counted 200      ;# cycles a window must convert
    variable checked 201      ;# first cycles tried as the window's start
    variable limit 2.0        ;# % FS
    variable full_scale 0.8   ;# V differential
    variable input 0.3        ;# V, the deck's vin_dc
}

# WAKE-UP COUNT
# bits: 0/1 a period, the first after en rises at index 0. Returns the first
# cycle from which the next counted cycles read the input within the limit,
# or checked when no such cycle was found among the first checked ones.
proc powerdown::wakeup {bits input} {
    variable counted
    variable checked
    variable limit
    variable full_scale
    if {[llength $bits] < $checked + $counted - 1} {
        error "[llength $bits] bits after en rises, needs [expr {$checked + $counted - 1}]"
    }
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "'$bit' is not a bit"
        }
    }
    set target [expr {$input / $full_scale}]
    set ones 0
    foreach bit [lrange $bits 0 [expr {$counted - 1}]] {
        incr ones $bit
    }
    for {set start 0} {$start < $checked} {incr start} {
        if {$start > 0} {
            incr ones [expr {[lindex $bits [expr {$start + $counted - 1}]] - [lindex $bits [expr {$start - 1}]]}]
        }
        set density [expr {(2.0 * $ones - $counted) / $counted}]
        if {100.0 * abs($density - $target) <= $limit} {
            return $start
        }
    }
    return $checked
}

# Bits from the first rising clock edge after en's last rise
proc powerdown::bits_after_enable {table} {
    set names [dict keys $table]
    if {[llength $names] != 4} {
        error "the power-down record has [llength $names] columns, expected 4"
    }
    lassign [lrange $names 1 end] clk dout en
    set times [dict get $table time]
    set enable [dict get $table $en]
    set middle [expr {([tcl::mathfunc::max {*}$enable] + [tcl::mathfunc::min {*}$enable]) / 2.0}]
    set rises [wave::crossings $times $enable $middle rise]
    if {[llength $rises] == 0} {
        error "en never rises in the record"
    }
    set enabled [lindex $rises end]
    lassign [wave::bits $times [dict get $table $clk] [dict get $table $dout]] edges bits
    set first 0
    while {$first < [llength $bits] && [lindex $edges $first] <= $enabled} {
        incr first
    }
    return [lrange $bits $first end]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set directory [expr {$argc > 0 ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "")}]
    if {$directory eq ""} {
        puts stderr "powerdown_figures: no directory given and SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {
        set bits [powerdown::bits_after_enable [wave::read [file join $directory powerdown.dat]]]
        set cycles [powerdown::wakeup $bits $powerdown::input]
    } message]} {
        puts stderr "powerdown_figures: $message"
        exit 1
    }
    if {$cycles == $powerdown::checked} {
        puts stderr "powerdown_figures: no window of $powerdown::counted cycles converts within $powerdown::limit % FS from the first $powerdown::checked cycles; printed as $cycles"
    }
    puts "wakeup_cycles = $cycles"
}
