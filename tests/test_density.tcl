source [file join $root scripts density.tcl]

# KNOWN ANSWERS
# 3 ones in 4 bits is 0.5; V1 rising by a1 N Ts Vfs / 10 takes off 0.1.
set a1 614.4e3
set step [expr {$a1 * 4 * 488.28125e-9 * 0.8 / 10.0}]
set result [density::corrected {0 1 1 1 0 1} [list 9 0.0 0.1 0.2 0.3 $step 7] 1 4 $a1]
check "density of the window" [near [dict get $result density] 0.5 1e-12]
check "density corrected by the change of V1" [near [dict get $result corrected] 0.4 1e-9] [dict get $result corrected]
set falling [density::corrected {0 1 1 1 0 1} [list 9 $step 0.1 0.2 0.3 0.0 7] 1 4 $a1]
check "a falling V1 corrects the other way" [near [dict get $falling corrected] 0.6 1e-9] [dict get $falling corrected]
set doubled [density::corrected {0 1 1 1 0 1} [list 9 0.0 0.1 0.2 0.3 $step 7] 1 4 [expr {2 * $a1}]]
check "twice a1 halves the correction" [near [dict get $doubled corrected] 0.45 1e-9] [dict get $doubled corrected]

# BAD INPUT
check "density refuses a short bit record" [catch {density::corrected {0 1 1} {0 0 0 0 0} 1 4 $a1}]
check "density refuses a short state record" [catch {density::corrected {0 1 1 1 0 1} {0 0 0} 1 4 $a1}]
check "density refuses a garbled bit" [catch {density::corrected {0 1 x 1 0 1} {0 0 0 0 0 0} 1 4 $a1}]
check "density refuses a garbled state" [catch {density::corrected {0 1 1 1 0 1} {0 nan 0 0 0 0} 1 4 $a1}]
check "density refuses a zero a1" [catch {density::corrected {0 1 1 1 0 1} {0 0 0 0 0 0} 1 4 0}]

set folder [file join $root build tests density]
file mkdir $folder
set path [file join $folder states.txt]
set channel [open $path w]
puts $channel "1.5e-01 2.0e-02\n-3.0e-01 1.0e-02"
close $channel
check "states read back" [expr {[density::states $path] eq {1.5e-01 -3.0e-01}}]
set channel [open $path w]
puts $channel "1.5e-01 2.0e-02\n-3.0e-01"
close $channel
check "states refuse a short line" [catch {density::states $path}]
check "states refuse a missing file" [catch {density::states [file join $folder none.txt]}]
