source [file join $root scripts model_run.tcl]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts density.tcl]

set folder [file join $root build tests model]
file mkdir $folder
set period 488.28125e-9
set a1 614.4e3
set a2 512.0e3

# One period of the ideal equations from the states at its rising edge:
# the window is open for the first half period with the bit's DAC levels.
proc expected_steps {bits states vin a1 ratio1 a2 ratio2 one1 zero1 one2 zero2} {
    global period
    set half [expr {$period / 2.0}]
    set steps {}
    for {set k 0} {$k + 1 < [llength $states]} {incr k} {
        lassign [lindex $states $k] v1 v2
        set bit [lindex $bits $k]
        set level1 [expr {$bit ? $one1 : $zero1}]
        set level2 [expr {$bit ? $one2 : $zero2}]
        set open [expr {-$a1 * ($vin + $ratio1 * $level1)}]
        set closed [expr {-$a1 * $vin}]
        set middle [expr {$v1 + $open * $half}]
        set area [expr {$v1 * $half + $open * $half * $half / 2.0 + $middle * $half + $closed * $half * $half / 2.0}]
        lappend steps [list [expr {$open * $half + $closed * $half}] [expr {-$a2 * ($area + $ratio2 * $level2 * $half)}]]
    }
    return $steps
}

# Largest difference of the model's steps of V1 and V2 from the equations
proc step_error {binary name vin parameters} {
    global folder
    set path [file join $folder $name]
    set bits [model_run::bits $binary $path.bits [dict create periods 200 dc $vin states $path.states]]
    set channel [open $path.states r]
    set states [split [string trim [read $channel]] \n]
    close $channel
    set steps [expected_steps $bits $states $vin {*}$parameters]
    set worst 0.0
    for {set k 0} {$k < [llength $steps]} {incr k} {
        lassign [lindex $states $k] v1 v2
        lassign [lindex $states [expr {$k + 1}]] next1 next2
        lassign [lindex $steps $k] step1 step2
        set worst [expr {max($worst, abs($next1 - $v1 - $step1), abs($next2 - $v2 - $step2))}]
    }
    return $worst
}
set design [list $a1 2.0 $a2 1.0 -0.8 0.8 0.8 -0.8]

# IDEAL MODEL
if {[catch {model_run::build [file join $folder ideal] {}} ideal]} {
    check "model builds" 0 $ideal
    return
}
set error [step_error $ideal ideal 0.23 $design]
check "model steps V1 and V2 as the ideal equations" [expr {$error < 1e-6}] "$error V"

set counted 2000
foreach vin {-0.5 0.13 0.62} {
    set path [file join $folder dc]
    set bits [model_run::bits $ideal $path.bits [dict create periods [expr {$counted + 1}] dc $vin states $path.states]]
    set result [density::corrected $bits [density::states $path.states] 0 $counted $a1]
    set target [expr {$vin / 0.8}]
    check "model density at $vin V within 1/N" [expr {abs([dict get $result corrected] - $target) < 1.0 / $counted}] \
        "corrected [dict get $result corrected], raw [dict get $result density]"
}

set tone [spectrum::analyse [spectrum::bipolar [model_run::bits $ideal [file join $folder tone.bits] \
    [dict create periods 65792 amplitude 0.4 frequency 968.75]] 256 65536] 31 512]
check "model tone amplitude comes back" [near [dict get $tone amplitude] 0.5 0.001] [dict get $tone amplitude]

# WRONG MODELS ARE CAUGHT
set doubled [model_run::build [file join $folder doubled] [dict create A1 [expr {2 * $a1}]]]
set error [step_error $doubled doubled 0.23 $design]
check "step check catches twice 1/(R1 C1)" [expr {$error > 1e-3}] "$error V"
set swapped [model_run::build [file join $folder swapped] [dict create DAC1_ONE 0.8 DAC1_ZERO -0.8]]
set error [step_error $swapped swapped 0.23 $design]
check "step check catches a swapped first DAC" [expr {$error > 1e-3}] "$error V"

# JITTER ALONE
# Each window edge moves by sigma, so the pulse width moves by sigma sqrt(2),
# which the first DAC turns into white input noise of 2 Vdac sigma sqrt(2) / Ts
# a period. The band holds 500 of the 32768 bins that the spectrum sums.
set sigma 1e-9
set jittered [model_run::build [file join $folder jitter] [dict create JITTER $sigma OPEN_DELAY 20e-9 CLOSE_DELAY 20e-9]]
set noisy [spectrum::analyse [spectrum::bipolar [model_run::bits $jittered [file join $folder jitter.bits] \
    [dict create periods 65792 amplitude 0.4 frequency 968.75]] 256 65536] 31 512]
set floor [expr {sqrt([dict get $noisy noise_rms] ** 2 - [dict get $tone noise_rms] ** 2)}]
set theory [expr {2.0 * 0.8 * $sigma * sqrt(2.0) / ($period * 0.8) * sqrt(500.0 / 32768.0)}]
set miss [expr {20.0 * log10($floor / $theory)}]
check "jitter floor within 1 dB of theory" [expr {abs($miss) < 1.0}] "$miss dB"

# BAD INPUT
check "model build refuses an unknown parameter" [catch {model_run::build [file join $folder bad] {A3 1.0}}]
check "model build refuses a garbled value" [catch {model_run::build [file join $folder bad] {A1 fast}}]
check "model run refuses a missing binary" [catch {model_run::bits [file join $folder none] [file join $folder none.bits] {}}]
