source [file join $root scripts verdict.tcl]

# Limits both ways, on either side of the bound
check "verdict: under a maximum is met" [expr {[verdict 0.9 {max 1}] eq "met"}]
check "verdict: at a maximum is met" [expr {[verdict 1 {max 1}] eq "met"}]
check "verdict: over a maximum is missed" [expr {[verdict 1.1 {max 1}] eq "missed"}]
check "verdict: over a minimum is met" [expr {[verdict 61 {min 60}] eq "met"}]
check "verdict: under a minimum is missed" [expr {[verdict 59 {min 60}] eq "missed"}]
check "verdict: a negative figure against a maximum of 0" [expr {[verdict -0.5 {max 0}] eq "met" && [verdict 0.5 {max 0}] eq "missed"}]

# No limit, and figures that are not numbers
check "verdict: no limit gives no mark" [expr {[verdict 5 {}] eq ""}]
check "verdict: a missing figure is missed" [expr {[verdict "" {max 1}] eq "missed"}]
check "verdict: a garbled figure is missed" [expr {[verdict 1.2.3 {min 0}] eq "missed" && [verdict nan {max 1}] eq "missed"}]
