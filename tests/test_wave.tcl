source [file join $root scripts wave.tcl]

# KNOWN ANSWERS
set times {0 1 2 3 4}
set values {0 2 2 0 -2}
check "wave at interpolates" [near [wave::at $times $values 0.25] 0.5 1e-12]
check "wave at holds the last sample" [near [wave::at $times $values 4] -2 1e-12]
check "wave rise crossing" [near [lindex [wave::crossings $times $values 1 rise] 0] 0.5 1e-12]
check "wave fall crossing" [near [lindex [wave::crossings $times $values 1 fall] 0] 2.5 1e-12]
check "wave first fall after 3" [near [wave::first_crossing $times $values -1 fall 3 4] 3.5 1e-12]
check "wave no crossing gives empty" [expr {[wave::first_crossing $times $values 5 rise 0 4] eq ""}]
check "wave mean of a triangle" [near [wave::mean {0 1 2} {0 2 0} 0 2] 1.0 1e-12]
check "wave mean of part of a window" [near [wave::mean $times $values 1 2] 2.0 1e-12]
check "wave at outside the record fails" [catch {wave::at $times $values 5}]

# BAD INPUT
set folder [file join [pwd] build tests wave]
file mkdir $folder
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
write_file $folder/good.dat "time v(a)\n0 1\n1e-9 2\n2e-9 3\n"
check "wave reads a good table" [expr {[dict get [wave::read $folder/good.dat] v(a)] eq {1.0 2.0 3.0}}]
write_file $folder/garbled.dat "time v(a)\n0 1\n1e-9 2x\n2e-9 3\n"
check "wave refuses a garbled number" [catch {wave::read $folder/garbled.dat}]
write_file $folder/short.dat "time v(a)\n0 1\n1e-9\n2e-9 3\n"
check "wave refuses a short row" [catch {wave::read $folder/short.dat}]
write_file $folder/backwards.dat "time v(a)\n0 1\n2e-9 2\n1e-9 3\n"
check "wave refuses time running backwards" [catch {wave::read $folder/backwards.dat}]
write_file $folder/headless.dat "0 1\n1e-9 2\n2e-9 3\n"
check "wave refuses a table with no header" [catch {wave::read $folder/headless.dat}]
check "wave refuses a missing file" [catch {wave::read $folder/none.dat}]
write_file $folder/empty.dat ""
check "wave refuses an empty file" [catch {wave::read $folder/empty.dat}]

# EXCURSION OF A PAIR
set swing [wave::swing {0 1 2 3} {0.9 1.2 0.9 1.5} {0.9 0.5 0.9 0.9} 0.9 0 2]
check "wave swing takes the larger side in the window" [near $swing 0.4 1e-12] $swing
set swing [wave::swing {0 1 2 3} {0.9 0.5 0.9 0.9} {0.9 1.2 0.9 1.5} 0.9 0 2]
check "wave swing, sides swapped" [near $swing 0.4 1e-12] $swing
check "wave swing leaves out samples past the window" [near [wave::swing {0 1 2 3} {0.9 1.2 0.9 1.5} {0.9 0.9 0.9 0.9} 0.9 0 2] 0.3 1e-12]
