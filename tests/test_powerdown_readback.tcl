source [file join $root scripts kit_deck.tcl]

# The power-down deck must read back a known load on vrefp: 2.6 MOhm from
# the pin to ground draws 0.5 uA at 1.3 V, and the vrefp reading must rise by
# that within 0.05 uA. The run stops after the off-current window.
set folder [file join [pwd] build tests powerdown_readback]
file mkdir $folder
set readings {}
foreach load {1e15 2.6e6} {
    set deck [file join $folder powerdown_$load.sp]
    kit_deck::write $root benches/powerdown.sp $deck [list \
        ".param vrefp_load=1e15" ".param vrefp_load=$load" \
        "let tstop = 470.1 * period" "let tstop = 67 * period"]
    lassign [kit_deck::run $deck] code output
    set value [figure $output off_vrefp_na]
    check "power-down deck runs with $load Ohm on vrefp" [expr {$code == 0 && [string is double -strict $value]}] \
        [string range $output end-600 end]
    lappend readings $value
}
lassign $readings plain loaded
if {[string is double -strict $plain] && [string is double -strict $loaded]} {
    check "power-down deck reads back 0.5 uA on vrefp" [near [expr {$loaded - $plain}] 500.0 50.0] "$plain nA then $loaded nA"
}
