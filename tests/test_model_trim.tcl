source [file join $root scripts model_trim.tcl]

set folder [file join $root build tests model_trim]
file mkdir $folder
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# LOWEST SNDR FROM -6 TO -1 dBFS
set sweep {{-7 60.0} {-6 70.5} {-5 69.0} {-3 66.4} {-2 68.0} {-1 67.0}}
check "lowest of a sweep, the point below the range left out" [expr {[model_trim::lowest $sweep -6 -1] eq {-3 66.4}}]
check "lowest of a sweep, other order" [expr {[model_trim::lowest [lreverse $sweep] -6 -1] eq {-3 66.4}}]
check "lowest of a sweep at its high end" [expr {[model_trim::lowest {{-6 70.0} {-3 69.0} {-1 65.9}} -6 -1] eq {-1 65.9}}]
check "lowest of a sweep at its low end" [expr {[model_trim::lowest {{-1 70.0} {-3 69.0} {-6 65.9}} -6 -1] eq {-6 65.9}}]
check "lowest of a sweep above the range left out" [expr {[model_trim::lowest {{-6 70.0} {-1 69.0} {0 50.0}} -6 -1] eq {-1 69.0}}]
check "lowest refuses a sweep short of -1 dBFS" [catch {model_trim::lowest {{-6 70.0} {-3 69.0} {-2 68.0}} -6 -1}]
check "lowest refuses a sweep short of -6 dBFS" [catch {model_trim::lowest {{-5 70.0} {-3 69.0} {-1 68.0}} -6 -1}]
check "lowest refuses a garbled point" [catch {model_trim::lowest {{-6 70.0} {-3 nan} {-1 68.0}} -6 -1}]
check "lowest refuses an infinite point" [catch {model_trim::lowest {{-6 70.0} {-3 inf} {-1 68.0}} -6 -1}]
check "lowest refuses an empty sweep" [catch {model_trim::lowest {} -6 -1}]

# TRIMMED RECORD
lassign [model_trim::read_sweep [file join $root tests cases sweep_trim.txt]] code points
check "trimmed record: code read" [expr {$code == 6}] $code
check "trimmed record: points read" [expr {[llength $points] == 8 && [lindex $points 7] eq {-1.0 67.92}}] $points
check "trimmed record: lowest from -6 to -1 dBFS" [expr {[model_trim::lowest $points -6 -1] eq {-1.0 67.92}}]

set record [file join $folder sweep_trim.txt]
model_trim::write_sweep $record 11 {{-6 70.123} {-1.5 68.5} {-1 66.996}}
set text [command_deck::read_file $record]
check "trimmed record written with its code and rounding" \
    [expr {$text eq "# trim code 11\n# dbfs sndr_db\n-6.0 70.12\n-1.5 68.50\n-1.0 67.00\n"}] $text
check "trimmed record reads back" [expr {[model_trim::read_sweep $record] eq {11 {{-6.0 70.12} {-1.5 68.50} {-1.0 67.00}}}}]

write_text $record "# dbfs sndr_db\n-6.0 70.12\n"
check "trimmed record refuses a missing code" [catch {model_trim::read_sweep $record}]
write_text $record "# trim code 6\n# dbfs sndr_db\n-6.0 70.12\n-5.0\n"
check "trimmed record refuses a short row" [catch {model_trim::read_sweep $record}]
write_text $record "# trim code 6\n# dbfs sndr_db\n-6.0 fast\n"
check "trimmed record refuses a garbled value" [catch {model_trim::read_sweep $record}]
write_text $record "# trim code 6\n"
check "trimmed record refuses a record with no points" [catch {model_trim::read_sweep $record}]
check "trimmed record refuses a missing file" [catch {model_trim::read_sweep [file join $folder none.txt]}]

# LOOP COEFFICIENTS
lassign [model_trim::coefficients {A1 552.96e3 A2 563.2e3}] g1 g2
check "g1 against the design 1/(R1 C1)" [near $g1 0.9 1e-6] $g1
check "g2 against the design 1/(R2 C2)" [near $g2 1.1 1e-5] $g2
check "coefficients refuse a missing A2" [catch {model_trim::coefficients {A1 6e5}}]
