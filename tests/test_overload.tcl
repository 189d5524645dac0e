set script [file join $root scripts overload.tcl]
set folder [file join [pwd] build tests overload]
source $script

# SYNTHETIC RUN
# 50 cycles at 0.4 V, 100 at 1.0 V, then 0.4 V to the end; the steps lie a
# quarter period before a rising edge, as in the bench. after is the list of
# bits from the first edge past the step down.
proc overload_case {path after} {
    set period 488.28125e-9
    set bits [concat [lrepeat 12 1 1 1 0] 1 1 [lrepeat 100 1] $after]
    set cycles [llength $bits]
    set rows {}
    for {set k 0} {$k < $cycles} {incr k} {
        set edge [expr {$period / 4.0 + $k * $period}]
        set bit [lindex $bits $k]
        set previous [expr {$k > 0 ? [lindex $bits [expr {$k - 1}]] : 0}]
        set input [expr {$k >= 50 && $k < 150 ? 1.0 : 0.4}]
        set x1 [expr {$k == 120 ? 0.45 : ($k == 155 ? 0.55 : 0.1)}]
        set x2 [expr {$k == 130 ? -0.6 : ($k == 160 ? 0.3 : 0.05)}]
        foreach {t clk dout} [list \
            [expr {$edge - 0.5e-9}] 0 $previous \
            [expr {$edge + 0.5e-9}] 1.8 $previous \
            [expr {$edge + 2e-9}] 1.8 $bit \
            [expr {$edge + $period / 2.0 - 0.5e-9}] 1.8 $bit \
            [expr {$edge + $period / 2.0 + 0.5e-9}] 0 $bit] {
            lappend rows [format "%.12e %.4f %.4f %.4f %.6f %.6f %.6f %.6f" $t $clk [expr {1.8 * $dout}] \
                $input [expr {0.9 - $x1}] [expr {0.9 + $x1}] [expr {0.9 + $x2}] [expr {0.9 - $x2}]]
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "time v(clk) v(dout) input v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)"
    puts $channel [join $rows \n]
    close $channel
}

proc overload_run {name after} {
    global folder script
    set directory [file join $folder $name]
    file delete -force $directory
    overload_case [file join $directory overload.dat] $after
    return [run_script $script figures $directory]
}

# KNOWN ANSWER
# 20 ones after the step, then the 0.5 FS pattern 1110. A 128-cycle window
# from cycle 16 on holds one one too many (1.6 % FS, inside the band), and
# the window from cycle 15 two (3.1 %). x1p leaves its range last in cycle 5
# after the step, so the states are back from the sixth edge; x2p moves by
# 0.3 V in cycle 10, inside its range.
set recovered [concat [lrepeat 20 1] [lrepeat 150 1 1 1 0]]
lassign [overload_run known $recovered] status output
check "overload figures run" [expr {$status == 0}] $output
check "overload cycles at 1.0 V" [expr {[figure $output overload_cycles] == 100}] [figure $output overload_cycles]
check "overload recovery, 128-cycle window" [expr {[figure $output recovery_cycles] == 16}] [figure $output recovery_cycles]
check "overload states back in range" [expr {[figure $output states_cycles] == 6}] [figure $output states_cycles]
check "overload density once recovered" [near [figure $output density_after] 0.5 1e-9] [figure $output density_after]
check "overload spread of a 32-cycle window" [near [figure $output spread_32_pct] 0.0 1e-9] [figure $output spread_32_pct]
check "overload spread of the 128-cycle window" [near [figure $output spread_128_pct] 0.0 1e-9] [figure $output spread_128_pct]
check "overload first integrator peak, p side" [near [figure $output x1p_peak_v] -0.45 1e-6] [figure $output x1p_peak_v]
check "overload first integrator peak, n side" [near [figure $output x1n_peak_v] 0.45 1e-6] [figure $output x1n_peak_v]
check "overload second integrator peak, p side" [near [figure $output x2p_peak_v] -0.6 1e-6] [figure $output x2p_peak_v]
check "overload second integrator peak, n side" [near [figure $output x2n_peak_v] 0.6 1e-6] [figure $output x2n_peak_v]
check "overload peak after the step" [near [figure $output x2p_after_peak_v] 0.3 1e-6] [figure $output x2p_after_peak_v]
check "overload first integrator peak after the step" [near [figure $output x1p_after_peak_v] -0.55 1e-6] [figure $output x1p_after_peak_v]

# A LATER DISTURBANCE MOVES THE COUNT
# Two zeros of the pattern turned to ones, 4 cycles apart: every window
# that holds both is 3.1 % FS high.
proc flipped {bits cycles} {
    foreach k $cycles {
        lset bits $k [expr {1 - [lindex $bits $k]}]
    }
    return $bits
}
lassign [overload_run slip [flipped $recovered {63 67}]] status output
check "overload counts past a disturbance" [expr {[figure $output recovery_cycles] == 64}] [figure $output recovery_cycles]
check "overload spread is taken past the disturbance" [near [figure $output spread_32_pct] 0.0 1e-9] [figure $output spread_32_pct]
lassign [overload_run single_slip [flipped $recovered {303}]] status output
check "overload lets one stray bit in a window pass" [expr {[figure $output recovery_cycles] == 16}] [figure $output recovery_cycles]
check "overload spread of a 32-cycle window with a stray bit" [near [figure $output spread_32_pct] 6.25 1e-9] [figure $output spread_32_pct]
check "overload spread of the 128-cycle window with a stray bit" [near [figure $output spread_128_pct] 1.5625 1e-9] [figure $output spread_128_pct]
lassign [overload_run late_slip [flipped $recovered {503 507}]] status output
check "overload refuses a record that does not stay recovered long enough" [expr {$status != 0}] $output
set off [concat [lrepeat 20 1] [lrepeat 19 1 1 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1 1 0 0]]
lassign [overload_run off_target $off] status output
check "overload refuses a loop that settles 6 % FS off" [expr {$status != 0}] $output

# WINDOWS
check "densities of a known stream" [expr {[overload::densities {1 1 0 1 0 0} 4] eq {0.5 0.0 -0.5}}] [overload::densities {1 1 0 1 0 0} 4]
check "densities refuse a short stream" [catch {overload::densities {1 0} 4}]
check "recovery refuses a garbled bit" [catch {overload::recovery [lreplace [lrepeat 200 1 1 1 0] 5 5 x] 0.5 128}]
check "recovery of a clean stream is immediate" [expr {[overload::recovery [lrepeat 200 1 1 1 0] 0.5 128] == 0}]

# BAD INPUT
set directory [file join $folder garbled]
overload_case [file join $directory overload.dat] $recovered
set channel [open [file join $directory overload.dat] r]
set text [read $channel]
close $channel
set channel [open [file join $directory overload.dat] w]
puts -nonewline $channel [regsub {\n(\S+) } $text "\n\\1garbage "]
close $channel
lassign [run_script $script figures $directory] status output
check "overload refuses a garbled table" [expr {$status != 0}] $output
lassign [run_script $script figures [file join $folder nowhere]] status output
check "overload refuses a missing folder" [expr {$status != 0}] $output
