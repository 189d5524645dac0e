source [file join $root scripts decimator.tcl]

set folder [file join [pwd] build tests decimator]
file delete -force $folder
file mkdir $folder
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# KNOWN ANSWERS
decimator::write_constant $folder/ones.bits 1 128
check "decimator reads back a written all-ones stream" [expr {[decimator::read_bits $folder/ones.bits 128] == 128}]
decimator::write_constant $folder/zeros.bits 0 128
check "decimator counts no ones in all-zeros" [expr {[decimator::read_bits $folder/zeros.bits 128] == 0}]
write_file $folder/pattern.bits "0\n1\n1\n0\n1\n"
check "decimator counts the ones of a pattern" [expr {[decimator::read_bits $folder/pattern.bits 5] == 3}]
write_file $folder/unterminated.bits "0\n1\n1"
check "decimator takes a last line without newline" [expr {[decimator::read_bits $folder/unterminated.bits 3] == 2}]

set output "  tone_1k.bits: 65536 bits, 1024 words, tone\nfailures = 0\nunknown_outputs = 12\n"
check "decimator reads the failure count" [expr {[decimator::figure $output failures] eq "0"}]
check "decimator reads the unknown count" [expr {[decimator::figure $output unknown_outputs] eq "12"}]

# LENGTH OFF BY A FACTOR OF 2
decimator::write_constant $folder/half.bits 1 64
check "decimator refuses a stream of half the periods" [catch {decimator::read_bits $folder/half.bits 128}]
decimator::write_constant $folder/double.bits 1 256
check "decimator refuses a stream of twice the periods" [catch {decimator::read_bits $folder/double.bits 128}]

# BAD INPUT
check "decimator refuses a missing stream" [catch {decimator::read_bits $folder/none.bits 4}]
write_file $folder/empty.bits ""
check "decimator refuses an empty stream" [catch {decimator::read_bits $folder/empty.bits 4}]
foreach {name text} {
    digit "0\n1\n2\n0\n"
    pair "0\n1 0\n1\n0\n"
    blank "0\n\n1\n0\n"
    letter "0\nx\n1\n0\n"
    spaced "0\n1 \n1\n0\n"
} {
    write_file $folder/$name.bits $text
    check "decimator refuses a stream with a $name line" [catch {decimator::read_bits $folder/$name.bits 4}]
}
check "decimator refuses an absent figure" [catch {decimator::figure "failures = 0\n" unknown_outputs}]
check "decimator refuses a repeated figure" [catch {decimator::figure "failures = 0\nfailures = 0\n" failures}]
check "decimator refuses a fractional count" [catch {decimator::figure "failures = 1.5\n" failures}]
check "decimator refuses a garbled count" [catch {decimator::figure "failures = x\n" failures}]
check "decimator refuses an empty count" [catch {decimator::figure "failures = \n" failures}]
check "decimator reads no figure from a longer name" [catch {decimator::figure "all_failures = 0\n" failures}]

# WHOLE SCRIPT WITHOUT ITS INPUTS
set script [file join $root scripts decimator.tcl]
set saved [array get env SIGNOFF_DIR]
unset -nocomplain env(SIGNOFF_DIR)
lassign [run_script $script] status output
check "decimator needs a folder" [expr {$status != 0}] $output
array set env $saved

set tree [file join $folder tree]
file mkdir $tree/scripts $tree/rtl $tree/verif
file copy $script $tree/scripts
file copy $root/rtl/doorza_sinc3.sv $tree/rtl
foreach name {doorza_sinc3_tb.sv doorza_sinc3_reset_tb.sv} {
    file copy $root/verif/$name $tree/verif
}
lassign [run_script $tree/scripts/decimator.tcl $folder/run] status output
check "decimator fails without the model" [expr {$status != 0 && [string match *model* $output]}] $output
