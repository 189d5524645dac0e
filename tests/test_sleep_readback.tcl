source [file join $root scripts kit_deck.tcl]

# The sleep deck must read back a known load on vrefp: 2.6 MOhm from the pin
# to ground draws 0.5 uA at 1.3 V, and the vrefp reading must rise by that
# within 0.05 uA. Both decks run side by side.
set folder [file join [pwd] build tests sleep_readback]
file mkdir $folder
set loads {1e15 2.6e6}
set pipes {}
foreach load $loads {
    set deck [file join $folder sleep_$load.sp]
    kit_deck::write $root benches/sleep.sp $deck [list \
        ".param vrefp_load=1e15" ".param vrefp_load=$load"]
    set here [pwd]
    cd $folder
    lappend pipes [open "|ngspice -b [file tail $deck] 2>@1" r]
    cd $here
}

set readings {}
foreach load $loads pipe $pipes {
    set output [read $pipe]
    set code [catch {close $pipe}]
    set value [figure $output off_vrefp_na]
    check "sleep deck runs with $load Ohm on vrefp" [expr {$code == 0 && [string is double -strict $value]}] \
        [string range $output end-600 end]
    lappend readings $value
}

lassign $readings plain loaded
if {[string is double -strict $plain] && [string is double -strict $loaded]} {
    check "sleep deck reads back 0.5 uA on vrefp" [near [expr {$loaded - $plain}] 500.0 50.0] "$plain nA then $loaded nA"
}
