source [file join $root scripts tone_fit.tcl]
set pi [expr {acos(-1)}]

# KNOWN ANSWERS
set times {}
set values {}
for {set k 0} {$k < 200} {incr k} {
    set t [expr {$k * 1e-5}]
    lappend times $t
    lappend values [expr {0.37 * sin(2 * $pi * 1000 * $t + 0.3) + 0.02}]
}
set fit [tone::fit $times $values 1000]
check "tone fit amplitude" [near [dict get $fit amplitude] 0.37 1e-9]
check "tone fit phase" [near [dict get $fit phase] 0.3 1e-9]
check "tone fit offset" [near [dict get $fit offset] 0.02 1e-9]
check "tone fit residual of a pure sine" [near [dict get $fit residual] 0.0 1e-9]

set inverted {}
foreach value $values {
    lappend inverted [expr {-$value}]
}
set fit [tone::fit $times $inverted 1000]
check "tone fit sees an inverted sine" [near [expr {abs([dict get $fit phase] - 0.3)}] $pi 1e-9]
check "tone fit offset keeps its sign" [near [dict get $fit offset] -0.02 1e-9]

check "sinc3 keeps DC once full" [expr {[lsort -unique [lrange [tone::sinc3 [lrepeat 640 0.25] 64] 2 end]] eq "0.25"}]
set words [tone::sinc3 [concat [lrepeat 320 1.0] [lrepeat 320 -1.0]] 64]
check "sinc3 gives one word each 64 samples" [expr {[llength $words] == 10}]
check "sinc3 settles after three words" [near [lindex $words 7] -1.0 1e-12] [lindex $words 7]
# step response two words after the step, from the kernel written out as
# the product of three boxcar polynomials (1 + z + ... + z^63)^3 / 64^3
set kernel [lrepeat 190 0]
for {set a 0} {$a < 64} {incr a} {
    for {set b 0} {$b < 64} {incr b} {
        for {set c 0} {$c < 64} {incr c} {
            lset kernel [expr {$a + $b + $c}] [expr {[lindex $kernel [expr {$a + $b + $c}]] + 1}]
        }
    }
}
set after 0
foreach weight [lrange $kernel 0 127] {
    incr after $weight
}
set expected [expr {(double(64 ** 3 - $after) - $after) / 64 ** 3}]
check "sinc3 step two words after the step" [near [lindex $words 6] $expected 1e-12] "[lindex $words 6] against $expected"

# BAD INPUT
check "tone fit refuses a garbled sample" [catch {tone::fit {0 1 2 3} {0 1 x 3} 1}]
check "tone fit refuses unequal lists" [catch {tone::fit {0 1 2 3} {0 1 2} 1}]
check "sinc3 refuses a short record" [catch {tone::sinc3 [lrepeat 100 1] 64}]
