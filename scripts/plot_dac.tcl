#!/usr/bin/env tclsh
# Plots the first DAC's differential resistor current and the clock over a
# few periods of the tone run (build/tone/dac.dat) into doc/dac_current.png.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here wave.tcl]

set rd1 125e3        ;# Rd1 at tt, to turn volts into current
set first 200        ;# first clock period plotted
set shown 4

set source [file join $root build tone dac.dat]
if {[catch {wave::read $source} table]} {
    puts stderr "plot_dac: $table (run make tone first)"
    exit 1
}
lassign [dict keys $table] time clock headp headn sump sumn
set times [dict get $table time]
set rises [wave::crossings $times [dict get $table $clock] [expr {[tcl::mathfunc::max {*}[dict get $table $clock]] / 2.0}] rise]
if {[llength $rises] < $first + $shown + 1} {
    puts stderr "plot_dac: the record has [llength $rises] clock periods"
    exit 1
}
set start [expr {[lindex $rises $first] - 20e-9}]
set stop [expr {[lindex $rises [expr {$first + $shown}]] - 20e-9}]

set rows {}
foreach t $times c [dict get $table $clock] hp [dict get $table $headp] hn [dict get $table $headn] \
        sp [dict get $table $sump] sn [dict get $table $sumn] {
    if {$t < $start || $t > $stop} {
        continue
    }
    set current [expr {(($hn - $sp) - ($hp - $sn)) / $rd1 / 2.0}]
    lappend rows [format "%.4f %.4f %.4f" [expr {($t - $start) * 1e9}] $c [expr {$current * 1e6}]]
}
set folder [file join $root build plot]
file mkdir $folder
set channel [open [file join $folder dac.txt] w]
puts $channel [join $rows \n]
close $channel

set script [file join $folder dac.gp]
set channel [open $script w]
puts $channel [string map [list @DATA@ [file join $folder dac.txt] @PNG@ [file join $root doc dac_current.png]] {
set terminal pngcairo size 800,640 font ",10"
set output "@PNG@"
set multiplot layout 3,1
set lmargin 10
set ylabel "clk (V)"
set yrange [-0.2:2.0]
unset xlabel
set format x ""
plot "@DATA@" using 1:2 with lines lw 1.5 notitle
set ylabel "DAC current (uA)"
set xlabel "time (ns)"
set format x "%g"
set autoscale y
set title "first DAC, differential resistor current (Rd1 taken at 125 kOhm), tone run at tt" offset 0,-0.5
plot "@DATA@" using 1:3 with lines lw 1.5 notitle
set title "first rising edge: clk / vdd and DAC current / 3.2 uA; the gap is the excess loop delay" offset 0,-0.5
set ylabel "normalised"
set xrange [15:50]
set yrange [-1.2:1.2]
plot "@DATA@" using 1:($2/1.8) with lines lw 1.5 title "clk", "@DATA@" using 1:($3/3.2) with lines lw 1.5 title "DAC current"
unset multiplot
}]
close $channel
if {[catch {exec gnuplot $script 2>@1} message]} {
    puts stderr "plot_dac: gnuplot failed: $message"
    exit 1
}
puts "wrote [file join $root doc dac_current.png]"
