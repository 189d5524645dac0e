source [file join $root scripts modes.tcl]

# SUPPLY BOUNCE ON THE WINDOW
# Bits alternate in runs of one and two, so every polarity has cycles whose
# bit changed and cycles whose bit held, at either lag.
set bits {}
foreach run [lrepeat 30 {1 0 0 1 1 0}] {
    lappend bits {*}$run
}
proc openings {bits lag shift_one shift_zero} {
    set opens {}
    for {set k 0} {$k < [llength $bits]} {incr k} {
        set open 7e-9
        if {$k >= $lag && [lindex $bits [expr {$k - $lag + 1}]] != [lindex $bits [expr {$k - $lag}]]} {
            set open [expr {$open + ([lindex $bits $k] ? $shift_one : $shift_zero)}]
        }
        lappend opens $open
    }
    return $opens
}
check "isi of a clean window is 0" [near [modes::isi [lrepeat [llength $bits] 7e-9] $bits] 0.0 1e-18]
check "isi reads a 20 ps shift on changes at this edge" \
    [near [modes::isi [openings $bits 1 20e-12 20e-12] $bits] 20e-12 1e-16]
check "isi reads a 15 ps shift on changes at the edge before" \
    [near [modes::isi [openings $bits 2 15e-12 15e-12] $bits] 15e-12 1e-16]
check "isi takes the worse polarity, ones first" \
    [near [modes::isi [openings $bits 1 12e-12 4e-12] $bits] 12e-12 1e-16]
check "isi takes the worse polarity, zeros first" \
    [near [modes::isi [openings $bits 1 4e-12 12e-12] $bits] 12e-12 1e-16]
set fixed [lmap bit $bits {expr {$bit ? 7.5e-9 : 7e-9}}]
check "a fixed delay of one polarity is no isi" [near [modes::isi $fixed $bits] 0.0 1e-16]
check "isi refuses fewer openings than bits" [catch {modes::isi [lrange $fixed 1 end] $bits}]
check "isi refuses a garbled bit" [catch {modes::isi $fixed [lreplace $bits 4 4 x]}]
check "isi refuses a garbled opening" [catch {modes::isi [lreplace $fixed 4 4 nan] $bits}]
check "isi refuses a stream that never changes" [catch {modes::isi [lrepeat 40 7e-9] [lrepeat 40 1]}]

# BOUNCE FIGURES OF A RECORD
# A written record whose DAC pulses open 7 ns after each edge and close at
# 251 ns for ones and 252 ns for zeros. Cycles whose bit changed at this
# edge open late by open_shift and close late by close_shift.
proc bounce_record {path bits open_shift close_shift} {
    set period 488.28125e-9
    set channel [open $path w]
    puts $channel "time clk dout en vdd x1p x1n x2p x2n ivdd ivrefp ivrefn headp headn sump sumn ibias1"
    set count [llength $bits]
    for {set k 0} {$k < $count} {incr k} {
        set edge [expr {($k + 0.25) * $period}]
        set bit [lindex $bits $k]
        set changed [expr {$k > 0 && $bit != [lindex $bits [expr {$k - 1}]]}]
        set open [expr {$edge + 7e-9 + ($changed ? $open_shift : 0.0)}]
        set close [expr {$edge + ($bit ? 251e-9 : 252e-9) + ($changed ? $close_shift : 0.0)}]
        set before [expr {$k > 0 ? [lindex $bits [expr {$k - 1}]] : 0}]
        set settle [expr {$edge + $period / 2 + 9e-9}]

        # time, clock, dout and the pulse, which is on headn for a one
        set rows {}
        lappend rows [list [expr {$edge - 1e-9}] 0 $before 0]
        lappend rows [list $edge 0.9 $before 0]
        lappend rows [list [expr {$edge + 1e-9}] 1.8 $before 0]
        lappend rows [list [expr {$open - 0.05e-9}] 1.8 $before 0]
        lappend rows [list [expr {$open + 0.05e-9}] 1.8 $before 0.8]
        lappend rows [list [expr {$edge + $period / 2 - 0.5e-9}] 1.8 $before 0.8]
        lappend rows [list [expr {$edge + $period / 2 + 0.5e-9}] 0 $before 0.8]
        lappend rows [list [expr {$close - 0.05e-9}] 0 $before 0.8]
        lappend rows [list [expr {$close + 0.05e-9}] 0 $before 0]
        lappend rows [list $settle 0 $before 0]
        lappend rows [list [expr {$settle + 0.5e-9}] 0 $bit 0]
        foreach row $rows {
            lassign $row t clk dout head
            set headp [expr {$bit ? 0 : $head}]
            set headn [expr {$bit ? $head : 0}]
            puts $channel "$t $clk [expr {1.8 * $dout}] 1.8 1.8 0.9 0.9 0.9 0.9 0 0 0 $headp $headn 0 0 0.3"
        }
    }
    puts $channel "[expr {($count + 0.3) * $period}] 0 [expr {1.8 * [lindex $bits end]}] 1.8 1.8 0.9 0.9 0.9 0.9 0 0 0 0 0 0 0 0.3"
    close $channel
}
set folder [file join $root build tests modes_bounce]
file mkdir $folder
set stream [lrange $bits 0 59]
bounce_record $folder/modes.dat $stream 0.0 15e-12
lassign [run_script [file join $root scripts modes.tcl] figures bounce $folder] status output
check "bounce figures run on a written record" [expr {$status == 0}] $output
check "bounce closing reads a 15 ps shift" [near [figure $output closing_isi_ps] 15.0 0.05] $output
check "bounce opening is clean when only the closing moves" [near [figure $output opening_isi_ps] 0.0 0.05] $output
check "bounce width follows the closing" [near [figure $output width_isi_ps] 15.0 0.05] $output
check "bounce opening mean" [near [figure $output opening_mean_ns] 7.0 0.001] $output
bounce_record $folder/modes.dat $stream 12e-12 0.0
lassign [run_script [file join $root scripts modes.tcl] figures bounce $folder] status output
check "bounce opening reads a 12 ps shift" [near [figure $output opening_isi_ps] 12.0 0.05] $output
check "bounce closing is clean when only the opening moves" [near [figure $output closing_isi_ps] 0.0 0.05] $output
file delete $folder/modes.dat
lassign [run_script [file join $root scripts modes.tcl] figures bounce $folder] status output
check "bounce figures fail without a record" [expr {$status != 0}] $output

# WINDOWS OF A RECORD
set record [dict create time {0 1 2 3 4} x1p {0.9 1.0 1.2 0.8 0.9} x1n {0.9 0.8 0.6 1.0 0.9} ivdd {0 -1 -3 -2 0}]
check "peak difference in its window" [near [modes::peak_difference $record x1p x1n 0.5 3.5] 0.6 1e-12]
check "peak difference leaves out samples outside" [near [modes::peak_difference $record x1p x1n 2.5 4] 0.2 1e-12]
check "peak difference refuses an empty window" [catch {modes::peak_difference $record x1p x1n 4.5 5}]
check "largest drawn current takes the sign" [near [modes::largest_between $record ivdd 0 4 -1] 3.0 1e-12]
check "largest current as it is" [near [modes::largest_between $record ivdd 0 4] 0.0 1e-12]
check "first time after" [expr {[modes::first_after {1 2 3} 1.5] == 1}]
check "nothing after the last time fails" [catch {modes::first_after {1 2 3} 3}]

# RECORDS
set folder [file join $root build tests modes]
file mkdir $folder
set channel [open $folder/modes.dat w]
puts $channel "time v(clk) v(dout)"
puts $channel "0 0 0\n1e-9 1.8 0\n2e-9 0 0"
close $channel
check "a record with missing columns fails" [catch {modes::record $folder/modes.dat}]
lassign [run_script [file join $root scripts modes.tcl] figures wake $folder] status output
check "case figures fail on a short record" [expr {$status != 0}] $output
lassign [run_script [file join $root scripts modes.tcl] figures nocase [file join $folder missing]] status output
check "case figures fail without a record" [expr {$status != 0}] $output
