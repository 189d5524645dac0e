source [file join $root scripts model_parameters.tcl]

# A synthetic edge record: 44 periods, the clock rising at 10 ns into each,
# trapezoidal DAC pulses with known delays, edges and levels, and a
# comparator that trips at +3.5 mV on its ramp, and integrators that follow
# the loop's equations with a1 = 6e5/s, ratio 2, a2 = 6.8e5/s, ratio 0.75.
proc edge_record {bits {open 6e-9} {close 4e-9} {rise 1e-9} {fall 2e-9}} {
    set period 488.28125e-9
    set step 0.25e-9
    set count [expr {int(44 * $period / $step)}]
    set columns {time clk dout h1p h1n h2p h2n cmp ramp inp inn x1p x1n x2p x2n}
    set v1 0.0
    set v2 0.0
    set last1 0.0
    set last2 0.0
    set last_v1 0.0
    foreach name $columns {
        set values($name) {}
    }
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set k [expr {int(floor(($t - 10e-9) / $period))}]
        set phase [expr {$t - 10e-9 - $k * $period}]
        if {$k < 0} {
            set phase [expr {$t - 10e-9 + $period}]
        }
        # clock with 1 ns edges centred on 10 ns and half a period later
        set half [expr {$period / 2.0}]
        if {$phase < 0.5e-9 || $phase > $period - 0.5e-9} {
            set position [expr {$phase < 0.5e-9 ? $phase + 0.5e-9 : $phase - $period + 0.5e-9}]
            set clock [expr {1.8 * $position / 1e-9}]
        } elseif {$phase < $half - 0.5e-9} {
            set clock 1.8
        } elseif {$phase < $half + 0.5e-9} {
            set clock [expr {1.8 * ($half + 0.5e-9 - $phase) / 1e-9}]
        } else {
            set clock 0.0
        }
        set bit [expr {$k < 0 ? 0 : [lindex $bits $k]}]
        set shape 0.0
        if {$k >= 0} {
            if {$phase >= $open && $phase < $open + $rise} {
                set shape [expr {($phase - $open) / $rise}]
            } elseif {$phase >= $open + $rise && $phase < $half + $close} {
                set shape 1.0
            } elseif {$phase >= $half + $close && $phase < $half + $close + $fall} {
                set shape [expr {1.0 - ($phase - $half - $close) / $fall}]
            }
        }
        set level1 [expr {$bit ? -0.78 : 0.76}]
        set level2 [expr {$bit ? 0.79 : -0.77}]
        set ramp [expr {-20e-3 + max(0, $k) * 1e-3}]
        set decided [expr {$k >= 0 && $phase > 5e-9 ? ($ramp > 3.5e-3 ? 1.8 : 0.0) : ($k > 0 && -20e-3 + ($k - 1) * 1e-3 > 3.5e-3 ? 1.8 : 0.0)}]
        lappend values(time) $t
        lappend values(clk) $clock
        lappend values(dout) [expr {$k >= 0 && $phase > 5e-9 ? 1.8 * $bit : ($k > 0 ? 1.8 * [lindex $bits [expr {$k - 1}]] : 0.0)}]
        lappend values(h1p) 0.9
        lappend values(h1n) [expr {0.9 + $level1 * $shape}]
        lappend values(h2p) [expr {0.9 + $level2 * $shape}]
        lappend values(h2n) 0.9
        lappend values(cmp) $decided
        lappend values(ramp) $ramp
        set drive1 [expr {-6e5 * (0.4 + 2.0 * $level1 * $shape)}]
        set drive2 [expr {-6.8e5 * ($v1 + 0.75 * $level2 * $shape)}]
        if {$i > 0} {
            set v1 [expr {$v1 + $step * ($drive1 + $last1) / 2.0}]
            set drive2 [expr {-6.8e5 * ($v1 + 0.75 * $level2 * $shape)}]
            set v2 [expr {$v2 + $step * ($drive2 + $last2) / 2.0}]
        }
        set last1 $drive1
        set last2 $drive2
        lappend values(inp) 1.1
        lappend values(inn) 0.7
        lappend values(x1p) [expr {0.9 + $v1 / 2.0}]
        lappend values(x1n) [expr {0.9 - $v1 / 2.0}]
        lappend values(x2p) [expr {0.9 + $v2 / 2.0}]
        lappend values(x2n) [expr {0.9 - $v2 / 2.0}]
    }
    set table [dict create]
    foreach name $columns {
        dict set table $name $values($name)
    }
    return $table
}

# KNOWN ANSWERS
set bits [concat {*}[lrepeat 11 {1 1 0 1}]]
set edges [model_parameters::edges [edge_record $bits]]
check "edges: first DAC level of a 1" [near [dict get $edges DAC1_ONE] -0.78 0.002] [dict get $edges DAC1_ONE]
check "edges: first DAC level of a 0" [near [dict get $edges DAC1_ZERO] 0.76 0.002] [dict get $edges DAC1_ZERO]
check "edges: second DAC level of a 1" [near [dict get $edges DAC2_ONE] 0.79 0.002] [dict get $edges DAC2_ONE]
check "edges: second DAC level of a 0" [near [dict get $edges DAC2_ZERO] -0.77 0.002] [dict get $edges DAC2_ZERO]
check "edges: opening delay" [near [dict get $edges OPEN_DELAY] 6e-9 0.1e-9] [dict get $edges OPEN_DELAY]
check "edges: closing delay" [near [dict get $edges CLOSE_DELAY] 4e-9 0.1e-9] [dict get $edges CLOSE_DELAY]
check "edges: rising edge" [near [dict get $edges RISE] 1e-9 0.1e-9] [dict get $edges RISE]
check "edges: falling edge" [near [dict get $edges FALL] 2e-9 0.1e-9] [dict get $edges FALL]
check "edges: first integrator's 1/(R C)" [near [dict get $edges A1] 6e5 3e3] [dict get $edges A1]
check "edges: first integrator's DAC ratio" [near [dict get $edges RATIO1] 2.0 0.01] [dict get $edges RATIO1]
check "edges: second integrator's 1/(R C)" [near [dict get $edges A2] 6.8e5 3.4e3] [dict get $edges A2]
check "edges: second integrator's DAC ratio" [near [dict get $edges RATIO2] 0.75 0.005] [dict get $edges RATIO2]
check "edges: comparator offset" [near [dict get $edges OFFSET] -3.5e-3 0.5e-3] [dict get $edges OFFSET]
set swapped [model_parameters::edges [edge_record $bits 6e-9 4e-9 2e-9 1e-9]]
check "edges: rising and falling edges swapped" [expr {[near [dict get $swapped RISE] 2e-9 0.1e-9] && [near [dict get $swapped FALL] 1e-9 0.1e-9]}] \
    "[dict get $swapped RISE] [dict get $swapped FALL]"

set doubled [model_parameters::asymmetric [dict create RISE 1e-9 FALL 2e-9]]
check "asymmetry doubled on the slower edge" [expr {[near [dict get $doubled RISE] 1e-9 1e-15] && [near [dict get $doubled FALL] 3e-9 1e-15]}]
set doubled [model_parameters::asymmetric [dict create RISE 2e-9 FALL 1e-9]]
check "asymmetry doubled on the slower edge, other order" [expr {[near [dict get $doubled RISE] 3e-9 1e-15] && [near [dict get $doubled FALL] 1e-9 1e-15]}]

# BAD INPUT
check "edges refuse a record with no 0 bits" [catch {model_parameters::edges [edge_record [lrepeat 44 1]]}]
set short [edge_record $bits]
dict unset short ramp
check "edges refuse a missing column" [catch {model_parameters::edges $short}]
check "assemble refuses a missing figure" [catch {model_parameters::assemble {gain_db 70} {gain_db 70 ugb_mhz 6} {vn_uvrms 25} {} {}}]
check "assemble refuses a negative bandwidth" [catch {model_parameters::assemble {gain_db 70 ugb_mhz -6} {gain_db 70 ugb_mhz 6} {vn_uvrms 25} \
    {a1 6e5 a2 6e5 v1_high 1 v1_low -1 v2_high 1 v2_low -1} {RISE 1e-9 FALL 1e-9}}]
