#!/usr/bin/env tclsh
# Agreement bench: the transistor loop and the model at -0.4 V and +0.4 V DC
# over the same 50 + 200 periods at this corner.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here model_parameters.tcl]
source [file join $here model_run.tcl]
source [file join $here density.tcl]

set settle 50
set counted 200
set copies {lo -0.4 hi 0.4}

proc fail {message} {
    puts stderr "agree: $message"
    exit 1
}

if {[catch {command_deck::environment} folders]} {
    fail $folders
}
set directory [lindex $folders 0]

if {[catch {
    set parameters [model_parameters::from_blocks $root $directory]
    set a1 [dict get $parameters A1]

    # TRANSISTORS
    command_deck::run [command_deck::write $root benches/loop.sp [file join $directory loop.sp]]
    foreach {name input} $copies {
        set table [wave::read [file join $directory loop_$name.dat]]
        set names [dict keys $table]
        set times [dict get $table time]
        lassign [wave::bits $times [dict get $table [lindex $names 1]] [dict get $table [lindex $names 2]]] rises bits
        set states {}
        foreach edge [lrange $rises 0 [expr {$settle + $counted}]] {
            lappend states [expr {[wave::at $times [dict get $table [lindex $names 7]] $edge]
                                - [wave::at $times [dict get $table [lindex $names 8]] $edge]}]
        }
        set transistor($name) [density::corrected $bits $states $settle $counted $a1]
    }

    # MODEL
    set binary [model_run::build [file join $directory model] $parameters]
    foreach {name input} $copies {
        set path [file join $directory model_$name]
        set bits [model_run::bits $binary $path.bits [dict create \
            periods [expr {$settle + $counted + 1}] dc $input states $path.states]]
        set states [density::states $path.states]
        set model($name) [density::corrected $bits $states $settle $counted $a1]
    }
} message]} {
    fail $message
}

# FIGURES
set worst 0.0
foreach {name input} $copies {
    foreach source {transistor model} {
        upvar 0 $source figures
        puts [format "%s_density_%s = %.4f" $source $name [dict get $figures($name) density]]
        puts [format "%s_corrected_%s = %.4f" $source $name [dict get $figures($name) corrected]]
    }
    set difference [expr {100.0 * abs([dict get $model($name) corrected] - [dict get $transistor($name) corrected])}]
    set worst [expr {max($worst, $difference)}]
}
puts [format "error_pct = %.3f" $worst]
