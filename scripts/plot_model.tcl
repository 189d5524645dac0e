#!/usr/bin/env tclsh
# Plots the model bench's records: SNDR against input amplitude at each
# corner at the design code and trimmed (doc/model_sndr.png), and the
# spectrum at the peak amplitude of the worst corner at the design code
# (doc/model_spectrum.png). Runs the model bench at the three corners first
# unless -analyse-only is given.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here model_trim.tcl]
set corners {tt ss_cold ff_hot}
set runs [file join $root build signoff doorza.sim.model spec model]

proc fail {message} {
    puts stderr "plot_model: $message"
    exit 1
}

if {[lindex $argv 0] ne "-analyse-only"} {
    cd $root
    # signoff sim also exits non-zero when a row is missed, so the run counts
    # as done when every corner printed its figures.
    catch {exec signoff sim signoff/doorza.toml model --corner [join $corners ,] 2>@stderr} output
    puts $output
    foreach corner $corners {
        if {![regexp -line "^model $corner: sndr_peak_db=" $output]} {
            fail "the model bench printed no figures at $corner"
        }
    }
}

# RECORDS
proc read_rows {path} {
    if {![file readable $path]} {
        fail "no record $path"
    }
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                fail "$path has a garbled line '$line'"
            }
        }
        lappend rows $line
    }
    close $channel
    return $rows
}

set worst ""
foreach corner $corners {
    set sweep($corner) [read_rows [file join $runs $corner sweep.txt]]
    set best -1e9
    foreach row $sweep($corner) {
        set best [expr {max($best, [lindex $row 1])}]
    }
    set peak($corner) $best
    if {$worst eq "" || $best < $peak($worst)} {
        set worst $corner
    }
    if {[catch {model_trim::read_sweep [file join $runs $corner sweep_trim.txt]} trimmed]} {
        fail $trimmed
    }
    lassign $trimmed code($corner) points
    set trim_peak($corner) -1e9
    foreach point $points {
        set trim_peak($corner) [expr {max($trim_peak($corner), [lindex $point 1])}]
    }
}
read_rows [file join $runs $worst spectrum.txt]

# PLOTS
set folder [file join $root build plot]
file mkdir $folder
set script [file join $folder model.gp]
set lines {}
set color 1
foreach corner $corners {
    lappend lines "\"[file join $runs $corner sweep.txt]\" using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 lc $color title \"$corner, code 8, peak [format %.1f $peak($corner)]\""
    lappend lines "\"[file join $runs $corner sweep_trim.txt]\" using 1:2 with linespoints lw 1.5 dt 2 pt 6 ps 0.8 lc $color title \"$corner, code $code($corner), peak [format %.1f $trim_peak($corner)]\""
    incr color
}
set channel [open $script w]
puts $channel [string map [list @SWEEP@ [join $lines ", "] @SPECTRUM@ [file join $runs $worst spectrum.txt] \
    @WORST@ $worst @SNDR@ [file join $root doc model_sndr.png] @PNG@ [file join $root doc model_spectrum.png]] {
set terminal pngcairo size 640,500 font ",10" noenhanced
set output "@SNDR@"
set title "Model SNDR in the 16 kHz band, 968.75 Hz tone, 2^16 periods\nsolid at the design code 8, dashed at the trimmed code"
set xlabel "input amplitude (dBFS)"
set ylabel "SNDR (dB)"
set xrange [-12.5:-0.5]
set grid
set key outside below center horizontal maxcols 2 samplen 2 font ",9"
set bmargin 8
plot @SWEEP@, 66 with lines dt 3 lc rgb "black" title "specification, 66", 70 with lines dt 4 lc rgb "gray40" title "trimmed peak row, 70"

set output "@PNG@"
set title "Model spectrum at the peak amplitude, @WORST@, Blackman-Harris window"
set logscale x
set xrange [30:1.1e6]
set format x "%.0s%c"
set yrange [-160:10]
set xlabel "frequency (Hz)"
set ylabel "power per bin (dBFS)"
set key top left
set arrow from 16000, graph 0 to 16000, graph 1 nohead dt 2
plot "@SPECTRUM@" using 1:2 with lines lw 1 title "bitstream"
}]
close $channel
if {[catch {exec gnuplot $script 2>@1} message]} {
    fail "gnuplot failed: $message"
}
puts "wrote doc/model_sndr.png and doc/model_spectrum.png (worst corner $worst)"
