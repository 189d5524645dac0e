# Block runs of the model bench at a chosen capacitor code, and the record
# of the trimmed amplitude sweep.

source [file join [file dirname [info script]] model_parameters.tcl]
source [file join [file dirname [info script]] trim_search.tcl]

namespace eval model_trim {
    variable design_a1 614.4e3   ;# 1/(R1 C1) at the design values, 1/s
    variable design_a2 512e3  ;# 1/(R2 C2)
}

# A finite number: Tcl reads nan and inf as doubles
proc model_trim::number {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} finite] && $finite}]
}

# Loop coefficients g1 and g2 of a parameter set, against the design values
proc model_trim::coefficients {parameters} {
    variable design_a1
    variable design_a2
    return [list [expr {[dict get $parameters A1] / $design_a1}] [expr {[dict get $parameters A2] / $design_a2}]]
}

# The point of least SNDR among those from low to high dBFS of a list of
# {dbfs sndr_db} pairs. Both ends must have been swept, so that a short
# sweep cannot hide a low end.
proc model_trim::lowest {points low high} {
    set tolerance 1e-6
    set ends 0
    set worst ""
    foreach point $points {
        if {[llength $point] != 2 || ![number [lindex $point 0]] || ![number [lindex $point 1]]} {
            error "garbled SNDR point '$point'"
        }
        lassign $point dbfs sndr
        if {$dbfs < $low - $tolerance || $dbfs > $high + $tolerance} {
            continue
        }
        if {abs($dbfs - $low) <= $tolerance || abs($dbfs - $high) <= $tolerance} {
            incr ends
        }
        if {$worst eq "" || $sndr < [lindex $worst 1]} {
            set worst $point
        }
    }
    if {$ends < 2} {
        error "the sweep does not reach both $low and $high dBFS"
    }
    return $worst
}

# TRIMMED SWEEP RECORD
proc model_trim::write_sweep {path code points} {
    set channel [open $path w]
    puts $channel "# trim code $code"
    puts $channel "# dbfs sndr_db"
    foreach point $points {
        puts $channel [format "%.1f %.2f" {*}$point]
    }
    close $channel
}

# Returns {code points}; a record without its code or with a garbled row
# is an error
proc model_trim::read_sweep {path} {
    set code ""
    set points {}
    foreach line [split [command_deck::read_file $path] \n] {
        if {[regexp {^#\s*trim code\s+(\S+)\s*$} $line -> value]} {
            set code $value
            continue
        }
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![number [lindex $line 0]] || ![number [lindex $line 1]]} {
            error "[file tail $path] has a garbled row '$line'"
        }
        lappend points $line
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "[file tail $path] names no trim code"
    }
    if {[llength $points] == 0} {
        error "[file tail $path] holds no SNDR points"
    }
    return [list $code $points]
}

# BLOCK RUNS AT A CODE
# The OTA decks and the edge deck again at code, in their own folder so
# that the edge record at the design code stays. The OTA decks run at once
# and the edge deck is started and left running; model_trim::finish waits
# for it. Clipping and noise are taken from the runs at the design code:
# the swing comes from a DC sweep, which no capacitor moves, and the in-band
# noise moves with C by well under a tenth of a decibel.
proc model_trim::start {root directory code} {
    set folder [file join $directory trim_$code]
    file mkdir $folder
    set runs [dict create code $code folder $folder]
    foreach name {ota1 ota2} {
        if {[catch {
            set deck [trim_search::at_code $root benches/$name.sp [file join $folder $name.sp] $code]
            dict set runs $name [command_deck::figures [command_deck::run $deck] {gain_db ugb_mhz}]
        } message]} {
            error "$name at code $code: $message"
        }
    }
    set deck [trim_search::at_code $root benches/model_edges.sp [file join $folder edges.sp] $code]
    dict set runs edges $deck
    dict set runs channel [command_deck::start $deck]
    return $runs
}

# Waits for the edge deck and returns the model's parameters at the code
proc model_trim::finish {runs} {
    variable ::model_parameters::blocks
    set code [dict get $runs code]
    if {[catch {command_deck::finish [dict get $runs edges] [dict get $runs channel]} message]} {
        error "edges at code $code: $message"
    }
    foreach name {noise integrators} {
        if {![info exists blocks($name)]} {
            error "no $name figures from the runs at the design code"
        }
    }
    set edges [model_parameters::edges [wave::read [file join [dict get $runs folder] model_edges.dat]]]
    return [model_parameters::assemble [dict get $runs ota1] [dict get $runs ota2] $blocks(noise) $blocks(integrators) $edges]
}

# Ends a started edge deck that is no longer wanted
proc model_trim::stop {runs} {
    catch {exec kill {*}[pid [dict get $runs channel]]}
    catch {close [dict get $runs channel]}
}
