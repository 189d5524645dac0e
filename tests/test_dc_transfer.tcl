set script [file join $root scripts dc_transfer.tcl]
set folder [file join [pwd] build tests dc_transfer]
source $script

# SYNTHETIC RUN
# V1 follows the first integrator's state equation exactly for whatever bits
# are written, so the corrected density must return the input. Every cycle
# before the count is 1, so a wrong window shows.
proc dc_case {path options} {
    set period 488.28125e-9
    set full_scale 0.8
    set settle 50
    set counted 600
    set u [dict get $options input]
    set g [dict get $options g]
    set ones [dict get $options ones]
    set cycles [expr {[dict exists $options cycles] ? [dict get $options cycles] : 652}]
    set v1 [dict get $options v1_start]

    set bits {}
    for {set k 0} {$k < $cycles} {incr k} {
        if {$k < $settle} {
            lappend bits 1
        } elseif {$k < $settle + $counted} {
            lappend bits [expr {($k - $settle) % 600 < $ones}]
        } else {
            lappend bits 0
        }
    }

    # walk V1 back from the start of the count to the first edge
    for {set k [expr {$settle - 1}]} {$k >= 0} {incr k -1} {
        set v [expr {2 * [lindex $bits $k] - 1}]
        set v1 [expr {$v1 + 0.3 * $g * $full_scale * ($u - $v)}]
    }

    set rows {}
    for {set k 0} {$k < $cycles} {incr k} {
        set edge [expr {$period / 4.0 + $k * $period}]
        set bit [lindex $bits $k]
        set previous [expr {$k > 0 ? [lindex $bits [expr {$k - 1}]] : 0}]
        set next [expr {$v1 - 0.3 * $g * $full_scale * ($u - (2 * $bit - 1))}]
        set middle [expr {($v1 + $next) / 2.0}]
        set x2 [expr {$k == 300 ? 0.25 : 0.05}]
        foreach {t clk dout value} [list \
            [expr {$edge - 0.5e-9}] 0 $previous $v1 \
            [expr {$edge + 0.5e-9}] 1.8 $previous $v1 \
            [expr {$edge + 2e-9}] 1.8 $bit $v1 \
            [expr {$edge + $period / 2.0 - 0.5e-9}] 1.8 $bit $middle \
            [expr {$edge + $period / 2.0 + 0.5e-9}] 0 $bit $middle] {
            lappend rows [format "%.12e %.4f %.4f %.6f %.9f %.9f %.6f %.6f" $t $clk [expr {1.8 * $dout}] \
                [expr {$u * $full_scale}] [expr {0.9 + $value / 2.0}] [expr {0.9 - $value / 2.0}] \
                [expr {0.9 + $x2}] [expr {0.9 - $x2}]]
        }
        set v1 $next
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "time v(clk) v(dout) input v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)"
    puts $channel [join $rows \n]
    close $channel
}

proc dc_run {name corner options} {
    global folder script env
    set directory [file join $folder $name]
    file delete -force $directory
    dc_case [file join $directory dc_transfer.dat] $options
    set saved [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
    set env(SIGNOFF_CORNER) $corner
    set result [run_script $script figures $directory]
    if {$saved eq ""} {
        unset env(SIGNOFF_CORNER)
    } else {
        set env(SIGNOFF_CORNER) $saved
    }
    return $result
}

# KNOWN ANSWER AT TT
# 425 ones of 600 read 0.41667 against 0.43; the correction must close the gap.
lassign [dc_run tt tt {input 0.43 g 1.0 ones 425 v1_start 0.05}] status output
check "dc transfer figures run" [expr {$status == 0}] $output
check "dc transfer raw density" [near [figure $output density] [expr {250.0 / 600}] 1e-6] [figure $output density]
check "dc transfer corrected density returns the input" [near [figure $output density_corrected] 0.43 2e-6] [figure $output density_corrected]
check "dc transfer error in % FS" [near [figure $output error_pct] 0.0 2e-4] [figure $output error_pct]
check "dc transfer raw error in % FS" [near [figure $output raw_error_pct] [expr {100 * (250.0 / 600 - 0.43)}] 1e-3] [figure $output raw_error_pct]
check "dc transfer input from the record" [near [figure $output input_v] 0.344 1e-6] [figure $output input_v]
check "dc transfer V1 at the first counted edge" [near [figure $output v1_start_v] 0.05 1e-6] [figure $output v1_start_v]
check "dc transfer second integrator peak" [near [figure $output v2_peak_v] 0.25 1e-6] [figure $output v2_peak_v]

# KNOWN ANSWER AT SS_COLD, NEGATIVE INPUT
lassign [dc_run ss_cold ss_cold {input -0.61 g 0.81 ones 121 v1_start -0.12}] status output
check "dc transfer corrected at ss_cold" [near [figure $output density_corrected] -0.61 2e-6] [figure $output density_corrected]
lassign [dc_run ss_cold_as_tt tt {input -0.61 g 0.81 ones 121 v1_start -0.12}] status output
check "dc transfer uses the corner's scale" [expr {abs([figure $output density_corrected] + 0.61) > 1e-3}] [figure $output density_corrected]

# SIGN AND SCALE OF THE CORRECTION
set delta [expr {-0.3 * 0.8 * 600 * 0.01}]
check "correction of a known change" [near [dc_transfer::corrected 0.40 $delta 600 1.0] 0.41 1e-12]
check "correction with the sign reversed differs" [near [dc_transfer::corrected 0.40 $delta 600 1.0 1] 0.39 1e-12]
check "correction scales with g" [near [dc_transfer::corrected 0.40 $delta 600 0.5] 0.42 1e-12]
check "correction refuses a garbled density" [catch {dc_transfer::corrected 0.4x $delta 600 1.0}]

# LINE FIT
set xs {-0.875 -0.4375 0 0.4375 0.875}
set ys [lmap x $xs {expr {1.004 * $x - 0.0025}}]
lassign [dc_transfer::fit $xs $ys] slope intercept residual
check "line fit slope" [near $slope 1.004 1e-12] $slope
check "line fit intercept" [near $intercept -0.0025 1e-12] $intercept
check "line fit residual of a straight line" [near $residual 0.0 1e-12] $residual
lassign [dc_transfer::fit $xs [lmap y $ys {expr {-$y}}]] slope
check "line fit keeps the slope's sign" [near $slope -1.004 1e-12] $slope
check "line fit refuses unequal lists" [catch {dc_transfer::fit $xs [lrange $ys 1 end]}]
check "line fit refuses a garbled value" [catch {dc_transfer::fit $xs [lreplace $ys 2 2 nan]}]

# BAD INPUT
set good {input 0.2 g 1.0 ones 360 v1_start 0.0}
lassign [dc_run short tt [dict replace $good cycles 600]] status output
check "dc transfer refuses a record short of 650 cycles" [expr {$status != 0}] $output
lassign [dc_run unknown_corner ff_hot $good] status output
check "dc transfer refuses a corner with no scale" [expr {$status != 0}] $output
set directory [file join $folder garbled]
dc_case [file join $directory dc_transfer.dat] $good
set channel [open [file join $directory dc_transfer.dat] r]
set text [read $channel]
close $channel
set channel [open [file join $directory dc_transfer.dat] w]
puts -nonewline $channel [regsub {\n(\S+) } $text "\n\\1garbage "]
close $channel
set env(SIGNOFF_CORNER) tt
lassign [run_script $script figures $directory] status output
check "dc transfer refuses a garbled table" [expr {$status != 0}] $output
lassign [run_script $script figures [file join $folder nowhere]] status output
check "dc transfer refuses a missing folder" [expr {$status != 0}] $output
unset env(SIGNOFF_CORNER)
