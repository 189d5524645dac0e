#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set config datasheet/runs.toml
set deck build/loop_gain/ota1_loop_gain.sp
set png doc/ota1_loop_gain.png

proc fail {message} {
    puts stderr "plot_loop_gain: $message"
    exit 1
}

# COPY OF THE OTA1 BENCH
# The copy takes the loop lines inline and writes the loop gain of the
# differential run before the deck moves on to the CMFB loop.
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
set text [read_text benches/ota1.sp]
set loops ".include benches/ota_loops.sp\n"
if {[string first $loops $text] < 0} {
    fail "benches/ota1.sp has no line [string trim $loops]"
}
set lines [read_text benches/ota_loops.sp]
set marker "let loop_phase = 180 / pi * cph(loopgain)\n"
if {[string first $marker $lines] < 0} {
    fail "benches/ota_loops.sp has no line [string trim $marker]"
}
set lines [string map [list $marker "${marker}set wr_singlescale\nset wr_vecnames\noption numdgt=9\nwrdata ota1_loop_gain.dat loop_db loop_phase\n"] $lines]
set text [string map [list $loops $lines] $text]
file mkdir [file dirname $deck]
set channel [open $deck w]
puts -nonewline $channel $text
close $channel

# RUN AT TT
set command [list signoff sim $config ota1_loop_gain --corner tt]
puts "plot_loop_gain: $command"
if {[catch {exec {*}$command 2>@1} output]} {
    fail "the run failed: $output"
}
puts $output
if {![regexp -line {^ota1_loop_gain tt: (.*)$} $output -> body]} {
    fail "the run printed no figures"
}
foreach name {ugb_mhz pm_deg} {
    if {![regexp "(?:^|, )$name=(\[^,\\s\]+)" $body -> value] || ![string is double -strict $value]} {
        fail "the run printed no $name"
    }
    set figure($name) $value
}
if {![regexp -line {runs in (\S+)$} $output -> folder]} {
    fail "the run named no folder"
}
set table [file join $folder ota1_loop_gain tt ota1_loop_gain.dat]

# CURVES
if {![file readable $table]} {
    fail "no loop gain table $table"
}
set channel [open $table r]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {frequency loop_db loop_phase}} {
    fail "$table has the header [lindex $lines 0]"
}
set frequencies {}
set phases {}
foreach line [lrange $lines 1 end] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]] ||
            ![string is double -strict [lindex $fields 1]] || ![string is double -strict [lindex $fields 2]]} {
        fail "$table has the row $line"
    }
    lappend frequencies [lindex $fields 0]
    lappend phases [lindex $fields 2]
}
if {[llength $frequencies] < 2 || [lindex $frequencies 0] > 1.0 || [lindex $frequencies end] < 1e9} {
    fail "the loop gain does not run from 1 Hz to 1 GHz"
}

# phase at the crossover, interpolated in log frequency
set unity [expr {$figure(ugb_mhz) * 1e6}]
set phase_at_unity ""
foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
        p0 [lrange $phases 0 end-1] p1 [lrange $phases 1 end] {
    if {$f0 <= $unity && $unity <= $f1} {
        set phase_at_unity [expr {$p0 + ($p1 - $p0) * log($unity / $f0) / log($f1 / $f0)}]
        break
    }
}
if {$phase_at_unity eq ""} {
    fail "the crossover at $unity Hz lies outside the sweep"
}
set limit [expr {$phase_at_unity - $figure(pm_deg)}]

# PLOT
set script build/loop_gain/ota1_loop_gain.gp
set channel [open $script w]
puts $channel [string map [list @DATA@ $table @PNG@ $png @UNITY@ $unity @PHASE@ $phase_at_unity \
    @LIMIT@ $limit @UGB@ [format %.2f $figure(ugb_mhz)] @PM@ [format %.1f $figure(pm_deg)]] {
set terminal pngcairo size 640,400 font ",9"
set output "@PNG@"
set multiplot layout 2,1 title "First integrator loop gain, ota1 bench at tt"
set logscale x
set xrange [1:1e9]
set format x "10^{%T}"
set grid
set lmargin 10
set rmargin 3
set arrow 1 from @UNITY@, graph 0 to @UNITY@, graph 1 nohead dashtype 2 linecolor rgb "gray40"
set ylabel "|T| (dB)"
unset xlabel
set label 1 "unity gain @UGB@ MHz" at @UNITY@, 0 offset -1,1 right
set object 1 circle at @UNITY@, 0 size screen 0.005 fillcolor rgb "red" fillstyle solid noborder
plot "@DATA@" using 1:2 with lines linewidth 1.5 notitle
unset label 1
unset object 1
set ylabel "phase (deg)"
set xlabel "frequency (Hz)"
set yrange [@LIMIT@ - 30:*]
set ytics 45
set arrow 2 from graph 0, first @LIMIT@ to graph 1, first @LIMIT@ nohead dashtype 3 linecolor rgb "red"
set arrow 3 from @UNITY@, first @LIMIT@ to @UNITY@, first @PHASE@ heads size screen 0.008,30 linecolor rgb "red"
set label 2 "phase margin @PM@ deg" at @UNITY@, first (@PHASE@ + @LIMIT@) / 2.0 offset -1,0 right
plot "@DATA@" using 1:3 with lines linewidth 1.5 notitle
unset multiplot
}]
close $channel
if {[catch {exec gnuplot $script 2>@1} message]} {
    fail "gnuplot failed: $message"
}
puts "plot_loop_gain: ugb_mhz = $figure(ugb_mhz), pm_deg = $figure(pm_deg), wrote $png"
