#!/usr/bin/env tclsh
# Writes benches/bounce_steps.sp, the breakpoint source of the supply-bounce
# deck: tclsh scripts/bounce_steps.tcl

set period 488.28125e-9
set step 0.05e-9       ;# largest step on an edge
set before 0.5e-9      ;# from just before each clock edge
set after 13e-9        ;# until the heads have switched at ss_cold, plus 2 ns

set points [list 0n 0m]
set level 1
foreach edge [list [expr {$period / 4}] [expr {3 * $period / 4}]] {
    set count [expr {int(round(($before + $after) / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$edge - $before + $k * $step}]
        lappend points [format %.3fn [expr {1e9 * $t}]] [expr {$level ? "1m" : "0m"}]
        set level [expr {!$level}]
    }
}
lappend points [format %.3fn [expr {1e9 * $period}]] 0m

set channel [open [file join [file dirname [info script]] .. benches bounce_steps.sp] w]
puts $channel "* Written by scripts/bounce_steps.tcl; rerun it rather than edit this file."
puts $channel "* Each point is a breakpoint, so the step stays under [expr {$step * 1e9}] ns from"
puts $channel "* [expr {$before * 1e9}] ns before each clock edge to [expr {$after * 1e9}] ns after it. The pattern repeats"
puts $channel "* every period."
puts $channel "vsteps steps 0 pwl("
for {set i 0} {$i < [llength $points]} {incr i 16} {
    puts $channel "+ [join [lrange $points $i [expr {$i + 15}]]]"
}
puts $channel "+ ) r=0"
puts $channel "rsteps steps 0 1k"
close $channel
