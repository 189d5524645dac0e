# Synthetic loop-bench tables with known figures, in the form the loop deck
# writes them (wrdata with wr_singlescale and wr_vecnames).

namespace eval loop_case {}

# options: ones (in cycles 50 to 249), eld (s), idd (A), head (V),
# swing1 and swing2 (V), reference (A, vrefp pin current with the window
# closed; the DAC adds 3.2 uA while it is open, and the first row reads
# first_reference when given), cycles (clock edges written)
proc loop_case::write {path options} {
    set period 488.28125e-9
    set start [expr {$period / 4.0}]
    set ones [dict get $options ones]
    set eld [dict get $options eld]
    set idd [dict get $options idd]
    set head [dict get $options head]
    set swing1 [dict get $options swing1]
    set swing2 [dict get $options swing2]
    set reference [expr {[dict exists $options reference] ? [dict get $options reference] : 0.0}]
    set first_reference [expr {[dict exists $options first_reference] ? [dict get $options first_reference] : $reference}]
    set cycles [expr {[dict exists $options cycles] ? [dict get $options cycles] : 252}]
    set vdd 1.8

    # bits: every cycle before the count is 1, so a wrong window shows
    set bits {}
    for {set k 0} {$k < $cycles} {incr k} {
        if {$k < 50} {
            lappend bits 1
        } elseif {$k < 250} {
            lappend bits [expr {($k - 50) < $ones}]
        } else {
            lappend bits 0
        }
    }

    # breakpoints of every waveform, then values at each
    set rows {}
    for {set k 0} {$k < $cycles} {incr k} {
        set edge [expr {$start + $k * $period}]
        set bit [lindex $bits $k]
        set previous [expr {$k > 0 ? [lindex $bits [expr {$k - 1}]] : 0}]
        set open [expr {$edge + $eld}]
        set close [expr {$edge + $period / 2.0 + $eld}]
        set high [expr {$bit ? 1.3 : 0.5}]
        set low [expr {$bit ? 0.5 : 1.3}]
        set rest_p [expr {0.9 + ($bit ? 0.5 : -0.5) * $head}]
        set rest_n [expr {0.9 - ($bit ? 0.5 : -0.5) * $head}]
        set peak [expr {$k == 120 ? 1 : 0}]
        set dac [expr {$reference + 3.2e-6}]
        foreach {t clk dout hp hn pin} [list \
            [expr {$edge - 0.5e-9}] 0 [expr {$previous * $vdd}] 0.9 0.9 $reference \
            [expr {$edge + 0.5e-9}] $vdd [expr {$previous * $vdd}] 0.9 0.9 $reference \
            [expr {$edge + 1.9e-9}] $vdd [expr {$previous * $vdd}] 0.9 0.9 $reference \
            [expr {$edge + 2.1e-9}] $vdd [expr {$bit * $vdd}] 0.9 0.9 $reference \
            [expr {$open - 0.5e-9}] $vdd [expr {$bit * $vdd}] 0.9 0.9 $reference \
            [expr {$open + 0.5e-9}] $vdd [expr {$bit * $vdd}] $high $low $dac \
            [expr {$edge + $period / 2.0}] 0 [expr {$bit * $vdd}] $high $low $dac \
            [expr {$close - 0.5e-9}] 0 [expr {$bit * $vdd}] $high $low $dac \
            [expr {$close + 0.5e-9}] 0 [expr {$bit * $vdd}] $rest_p $rest_n $reference \
            [expr {$close + 15e-9}] 0 [expr {$bit * $vdd}] $rest_p $rest_n $reference \
            [expr {$close + 25e-9}] 0 [expr {$bit * $vdd}] 0.9 0.9 $reference] {
            set x1 [expr {$peak ? 0.9 + $swing1 : 0.9 + 0.5 * $swing1}]
            set x2 [expr {$peak ? 0.9 - $swing2 : 0.9 - 0.5 * $swing2}]
            lappend rows [format "%.9e %.6f %.6f %.6f %.6f 0.9 0.9 %.6f 0.9 0.9 %.6f %.6e %.6e" \
                $t $clk $dout $hp $hn $x1 $x2 [expr {-$idd}] $pin]
        }
    }

    lset rows 0 [lreplace [lindex $rows 0] end end [format %.6e $first_reference]]

    set channel [open $path w]
    puts $channel "time v(clk) v(dout) v(headp) v(headn) v(sump) v(sumn) v(x1p) v(x1n) v(x2p) v(x2n) i(vdd) i(vsrp)"
    puts $channel [join $rows \n]
    close $channel
}
