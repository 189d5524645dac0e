#!/usr/bin/env tclsh
# Plots the model bench's records: SNDR against input amplitude at each
# corner (doc/model_sndr.png) and the spectrum at the peak amplitude of the
# worst corner (doc/model_spectrum.png). Runs the model bench at the three
# corners first unless -analyse-only is given.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set corners {tt ss_cold ff_hot}
set runs [file join $root build signoff doorza.sim.model spec model]

proc fail {message} {
    puts stderr "plot_model: $message"
    exit 1
}

if {[lindex $argv 0] ne "-analyse-only"} {
    cd $root
    if {[catch {exec signoff sim signoff/doorza.toml model --corner [join $corners ,] >@stdout 2>@stderr} message]} {
        fail "the model bench failed: $message"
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
}
read_rows [file join $runs $worst spectrum.txt]

# PLOTS
set folder [file join $root build plot]
file mkdir $folder
set script [file join $folder model.gp]
set lines {}
foreach corner $corners {
    lappend lines "\"[file join $runs $corner sweep.txt]\" using 1:2 with linespoints lw 1.5 title \"$corner, peak [format %.1f $peak($corner)] dB\""
}
set channel [open $script w]
puts $channel [string map [list @SWEEP@ [join $lines ", "] @SPECTRUM@ [file join $runs $worst spectrum.txt] \
    @WORST@ $worst @SNDR@ [file join $root doc model_sndr.png] @PNG@ [file join $root doc model_spectrum.png]] {
set terminal pngcairo size 640,400 font ",10" noenhanced
set output "@SNDR@"
set title "Model SNDR in the 16 kHz band, 968.75 Hz tone, 2^16 periods"
set xlabel "input amplitude (dBFS)"
set ylabel "SNDR (dB)"
set grid
set key bottom right
plot @SWEEP@, 66 with lines dt 2 lc rgb "black" title "specification, 66 dB"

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
