source [file join $root scripts powerdown_figures.tcl]

proc pattern {noise length} {
    # noise cycles of ones, then 5 ones in every 8 (+0.25 FS) from phase 0
    set bits {}
    for {set k 0} {$k < $noise} {incr k} {
        lappend bits 1
    }
    set cycle {1 0 1 1 0 1 1 0}
    for {set k 0} {[llength $bits] < $length} {incr k} {
        lappend bits [lindex $cycle [expr {$k % 8}]]
    }
    return $bits
}

# KNOWN ANSWERS
# With 40 ones first and 0.204 V in (+0.255 FS), a window from cycle 34
# holds 6 + 121 ones (+0.27 FS, 1.5 % off), from 33 holds 7 + 121 and from
# 32 holds 8 + 120 (+0.28 FS, 2.5 % off), so the answer is 34.
check "wake-up of a settled stream is 0" [expr {[powerdown::wakeup [pattern 0 400] 0.2] == 0}]
set late [powerdown::wakeup [pattern 40 400] 0.204]
check "wake-up counts the cycles of a late start" [expr {$late == 34}] $late
check "wake-up reads the input's sign" [expr {[powerdown::wakeup [pattern 0 400] -0.2] == $powerdown::checked}]
check "a stream that never converts reads past the row" \
    [expr {[powerdown::wakeup [lrepeat 400 1] 0.2] == $powerdown::checked}]
check "half the input moves the answer" [expr {[powerdown::wakeup [pattern 40 400] 0.102] == $powerdown::checked}]

# BAD INPUT
check "wake-up refuses a short stream" [catch {powerdown::wakeup [pattern 0 399] 0.2}]
check "wake-up refuses a garbled bit" [catch {powerdown::wakeup [lreplace [pattern 0 400] 5 5 x] 0.2}]

# RECORDS
set folder [file join $root build tests powerdown]
file mkdir $folder
proc write_record {path rows} {
    set channel [open $path w]
    puts $channel "time v(clk) v(dout) v(en)"
    puts $channel [join $rows \n]
    close $channel
}
# en rises at 10.6 periods; dout is 1 on the cycles before it and then
# reads 11 ones in every 16 (+0.375 FS, the deck's 0.3 V), changing 0.55
# periods after each edge
set period 488.28125e-9
set rows {}
set bits {}
foreach k [lrepeat 27 {1 1 0 1 1 0 1 1 1 0 1 1 0 1 0 1}] {
    lappend bits {*}$k
}
for {set k 0} {$k < 430} {incr k} {
    set edge [expr {($k + 0.25) * $period}]
    set bit [expr {$k < 11 ? 1 : [lindex $bits [expr {$k - 11}]]}]
    set previous [expr {$k == 0 ? 0 : ($k - 1 < 11 ? 1 : [lindex $bits [expr {$k - 12}]])}]
    set en [expr {$edge > 10.6 * $period ? 1.8 : 0.0}]
    foreach {t clk dout} [list \
        [expr {$edge - 1e-9}] 0 $previous \
        [expr {$edge + 1e-9}] 1.8 $previous \
        [expr {$edge + 0.5 * $period}] 0 $previous \
        [expr {$edge + 0.55 * $period}] 0 $bit] {
        lappend rows [format "%.12e %.3f %.3f %.3f" $t $clk [expr {1.8 * $dout}] $en]
    }
}
write_record $folder/powerdown.dat $rows
set read [powerdown::bits_after_enable [wave::read $folder/powerdown.dat]]
check "bits start at the first edge after en rises" [expr {[lrange $read 0 15] eq [lrange $bits 0 15]}] [lrange $read 0 15]
lassign [run_script [file join $root scripts powerdown_figures.tcl] $folder] status output
check "power-down figures from a record" [expr {$status == 0 && [string match "*wakeup_cycles = 0*" $output]}] $output

write_record $folder/never.dat [lmap row $rows {lreplace $row end end 0.0}]
check "a record in which en never rises fails" [catch {powerdown::bits_after_enable [wave::read $folder/never.dat]}]
set channel [open $folder/garbled.dat w]
puts $channel "time v(clk) v(dout)\n0 0 0\n1e-9 1.8 0\n2e-9 0 0"
close $channel
check "a record without en fails" [catch {powerdown::bits_after_enable [wave::read $folder/garbled.dat]}]
lassign [run_script [file join $root scripts powerdown_figures.tcl] [file join $folder missing]] status output
check "power-down figures fail without a record" [expr {$status != 0}] $output
