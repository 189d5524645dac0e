# Bit density over a window, corrected by the first integrator's change of
# state. The loop's first state equation, dV1/dt = -a1 (vin + 2 vd1) with
# vd1 = -Vfs (2b - 1) while the window is open, sums over the window to
# mean(2b - 1) Vfs = vin + dV1 / (a1 N Ts). The change of V1 from the window's
# first rising edge to the one after its last is the residue that the bits
# have not yet paid, and is taken off.

namespace eval density {
    variable period 488.28125e-9   ;# s
    variable full_scale 0.8        ;# V differential
}

# bits: 0/1 a period; states: V1 at each rising edge, the edge of bit k first
proc density::corrected {bits states settle counted a1} {
    variable period
    variable full_scale
    if {[llength $bits] < $settle + $counted} {
        error "[llength $bits] bits, needs [expr {$settle + $counted}]"
    }
    if {[llength $states] < $settle + $counted + 1} {
        error "[llength $states] states, needs [expr {$settle + $counted + 1}]"
    }
    if {![string is double -strict $a1] || $a1 <= 0} {
        error "a1 = '$a1' must be a positive number"
    }
    set ones 0
    foreach bit [lrange $bits $settle [expr {$settle + $counted - 1}]] {
        if {$bit ne "0" && $bit ne "1"} {
            error "'$bit' is not a bit"
        }
        incr ones $bit
    }
    set first [lindex $states $settle]
    set last [lindex $states [expr {$settle + $counted}]]
    foreach value [list $first $last] {
        if {![string is double -strict $value]} {
            error "state '$value' is not a number"
        }
    }
    set density [expr {(2.0 * $ones - $counted) / $counted}]
    set correction [expr {-($last - $first) / ($a1 * $counted * $period * $full_scale)}]
    return [dict create density $density corrected [expr {$density + $correction}] correction $correction]
}

# V1 from the model testbench's states file, one line a rising edge
proc density::states {path} {
    if {![file readable $path]} {
        error "no states file $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]} {
            error "$path has a garbled line '$line'"
        }
        lappend values [lindex $line 0]
    }
    return $values
}
