set script [file join $root scripts probe_names.tcl]
set deck [file join $root benches loop_body.sp]
set extracted [file join $root build extracted doorza_int1.spice]

# EXTRACTED FIRST INTEGRATOR
lassign [run_script $script $deck $extracted doorza_int1 xint1] status output
check "loop probes exist in the extracted first integrator" [expr {$status == 0}] $output
check "loop probes the heads" [regexp {probed = headn headp} $output] $output

# KNOWN ANSWER
set case [file join $root tests cases probe_netlist.spice]
set folder [file join [pwd] build tests probes]
file mkdir $folder
set channel [open $folder/deck.sp w]
puts $channel "* probes\n.save v(xlo.xint1.headp) v(xhi.xint1.HEADP)\n.save v(xlo.xint2.headn)"
close $channel
lassign [run_script $script $folder/deck.sp $case doorza_int1 xint1] status output
check "probe found across a continuation line" [expr {$status == 0}] $output

set channel [open $folder/deck.sp a]
puts $channel ".save v(xlo.xint1.headn)"
close $channel
lassign [run_script $script $folder/deck.sp $case doorza_int1 xint1] status output
check "probe of a net in another cell fails" [expr {$status != 0 && [string match *headn* $output]}] $output

# BAD INPUT
lassign [run_script $script $folder/deck.sp $case doorza_nothing xint1] status output
check "probe check refuses a missing cell" [expr {$status != 0}] $output
lassign [run_script $script $folder/deck.sp [file join $folder none.spice] doorza_int1 xint1] status output
check "probe check refuses a missing netlist" [expr {$status != 0}] $output
set channel [open $folder/empty.sp w]
puts $channel "* nothing probed"
close $channel
lassign [run_script $script $folder/empty.sp $case doorza_int1 xint1] status output
check "probe check refuses a deck that probes nothing" [expr {$status != 0}] $output
