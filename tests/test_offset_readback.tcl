source [file join $root scripts kit_deck.tcl]

# The offset bench must read back an offset added at its input: with 3 mV
# added, the input that stops the drift moves by exactly -3 mV.
set folder [file join [pwd] build tests offset]
file mkdir $folder
set readings {}
foreach added {0 3m} {
    set deck [file join $folder offset_$added.sp]
    kit_deck::write $root benches/offset.sp $deck [list ".param vos_test=0" ".param vos_test=$added"]
    lassign [kit_deck::run $deck] code output
    set value [figure $output offset_mv]
    check "offset bench runs with $added added" [expr {$code == 0 && [string is double -strict $value]}] \
        [string range $output end-600 end]
    lappend readings $value
}
lassign $readings plain added
if {[string is double -strict $plain] && [string is double -strict $added]} {
    check "offset bench reads back 3 mV" [near [expr {$added - $plain}] -3.0 0.15] "$plain then $added"
}
