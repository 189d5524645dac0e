source [file join $root tests cases loop_case.tcl]
set script [file join $root scripts loop_figures.tcl]
set folder [file join [pwd] build tests loop]

proc loop_run {name lo hi} {
    global folder script
    set directory [file join $folder $name]
    file mkdir $directory
    loop_case::write $directory/loop_lo.dat $lo
    loop_case::write $directory/loop_hi.dat $hi
    return [run_script $script $directory]
}

# KNOWN ANSWER, HIGH COPY WORSE
# lo: 49 ones of 200 gives -0.51, 1.0% FS from -0.5; hi: 152 gives 0.52, 2.0%.
lassign [loop_run worse_high \
    {ones 49 eld 7e-9 idd 50e-6 head 0.004 swing1 0.30 swing2 0.20} \
    {ones 152 eld 9e-9 idd 80e-6 head 0.002 swing1 0.25 swing2 0.45 reference 5e-6 first_reference 2e-6}] status output
check "loop figures run" [expr {$status == 0}] $output
check "loop error picks the high copy" [near [figure $output error_pct] 2.0 1e-6] [figure $output error_pct]
check "loop density of the low copy" [near [figure $output density_lo] -0.51 1e-6]
check "loop delay from the rising edge" [near [figure $output eld_ns] 9.0 0.01] [figure $output eld_ns]
check "loop mean delay" [near [figure $output eld_mean_ns] 8.0 0.01] [figure $output eld_mean_ns]
check "loop supply current counts the reference" [near [figure $output idd_ua] 82.0 0.01] [figure $output idd_ua]
check "loop supply current of vdd alone" [near [figure $output vdd_ua] 80.0 0.01] [figure $output vdd_ua]
check "loop reference current from the first row" [near [figure $output vrefp_other_ua] 2.0 0.001] [figure $output vrefp_other_ua]
check "loop head voltage after the window" [near [figure $output head_mv] 4.0 0.01] [figure $output head_mv]
check "loop first integrator swing" [near [figure $output v1_peak_v] 0.30 1e-6]
check "loop second integrator swing" [near [figure $output v2_peak_v] 0.45 1e-6]

# KNOWN ANSWER, LOW COPY WORSE
lassign [loop_run worse_low \
    {ones 46 eld 11e-9 idd 90e-6 head 0.001 swing1 0.10 swing2 0.10 reference 1e-6} \
    {ones 151 eld 5e-9 idd 60e-6 head 0.003 swing1 0.20 swing2 0.30 reference 3e-6}] status output
check "loop error picks the low copy" [near [figure $output error_pct] 4.0 1e-6] [figure $output error_pct]
check "loop delay picks the low copy" [near [figure $output eld_ns] 11.0 0.01] [figure $output eld_ns]
check "loop current picks the low copy" [near [figure $output idd_ua] 91.0 0.01] [figure $output idd_ua]
check "loop reference current picks the high copy" [near [figure $output vrefp_other_ua] 3.0 0.001] [figure $output vrefp_other_ua]
check "loop head picks the high copy" [near [figure $output head_mv] 3.0 0.01] [figure $output head_mv]

# BAD INPUT
set good {ones 50 eld 7e-9 idd 50e-6 head 0.001 swing1 0.1 swing2 0.1}
set directory [file join $folder missing]
file delete -force $directory
file mkdir $directory
loop_case::write $directory/loop_lo.dat $good
lassign [run_script $script $directory] status output
check "loop refuses a missing copy" [expr {$status != 0}] $output

set directory [file join $folder short]
file mkdir $directory
loop_case::write $directory/loop_lo.dat [dict replace $good cycles 120]
loop_case::write $directory/loop_hi.dat [dict replace $good ones 150]
lassign [run_script $script $directory] status output
check "loop refuses a record short of 250 cycles" [expr {$status != 0}] $output

set directory [file join $folder garbled]
file mkdir $directory
loop_case::write $directory/loop_lo.dat $good
loop_case::write $directory/loop_hi.dat [dict replace $good ones 150]
set channel [open $directory/loop_hi.dat r]
set text [read $channel]
close $channel
set channel [open $directory/loop_hi.dat w]
puts -nonewline $channel [regsub {\n(\S+) } $text "\n\\1garbage "]
close $channel
lassign [run_script $script $directory] status output
check "loop refuses a garbled table" [expr {$status != 0}] $output

lassign [run_script $script [file join $folder nowhere]] status output
check "loop refuses a missing folder" [expr {$status != 0}] $output
