source [file join $root scripts sleep_settling.tcl]

set folder [file join $root build tests sleep_settling]
file delete -force $folder
file mkdir $folder

# RECORDS
# A 1 us clock with rising edges at k + 0.25 us, each current constant over
# a period. The pin sum is 3 uA exp(-(k - 4) / 20) + 17 nA from period 4
# to 59, rising before and flat after; vdd and vrefn flow out of their
# sources, vrefp into its own. The vrefn source reads 3 nA more than the
# pin, and the vrefp source 1 uA more over the first 10 periods.
proc pin_sum {k} {
    if {$k < 4} {
        return [expr {0.5e-6 * ($k + 1) + 17e-9}]
    }
    if {$k < 60} {
        return [expr {3e-6 * exp(-($k - 4) / 20.0) + 17e-9}]
    }
    return 17e-9
}

proc write_record {path periods {fall ""} {columns all} {sum pin_sum}} {
    set channel [open $path w]
    set header "time v(clk) v(en) i(vdd) i(vrp_pin) i(vrn_pin) i(vrp) i(vrn)"
    if {$columns ne "all"} {
        set header [lreplace $header end end]
    }
    puts $channel $header
    for {set k 0} {$k <= $periods} {incr k} {
        set edge [expr {($k + 0.25) * 1e-6}]
        set excess [expr {[$sum $k] - 17e-9}]
        set vdd [expr {-(10e-9 + 2.0 / 3.0 * $excess)}]
        set vrefp_pin [expr {5e-9 + $excess / 3.0}]
        set vrefn_pin -2e-9
        set vrefp [expr {$vrefp_pin + ($k < 10 ? 1e-6 : 0.0)}]
        set vrefn [expr {$vrefn_pin - 3e-9}]
        foreach {t clk} [list [expr {$edge + 1e-9}] 1.8 [expr {$edge + 0.5e-6 - 1e-9}] 1.8 \
                [expr {$edge + 0.5e-6 + 1e-9}] 0.0 [expr {$edge + 1e-6 - 1e-9}] 0.0] {
            set en [expr {$fall ne "" && $t > $fall ? 0.0 : 1.8}]
            set row [format "%.12e %.3f %.3f %.6e %.6e %.6e %.6e %.6e" $t $clk $en $vdd $vrefp_pin $vrefn_pin $vrefp $vrefn]
            if {$columns ne "all"} {
                set row [lreplace $row end end]
            }
            puts $channel $row
        }
    }
    close $channel
}

# KNOWN ANSWERS
# Power-up: the peak is period 4 (3.017 uA from 4.25 us); period 26 is the
# last at 1 uA or more (1.016 uA), period 27 reads 0.967 uA, so the current
# stays under 1 uA from its end at 27.25 us. The rest is 17 nA at the pins
# and 20 nA in the sources.
write_record $folder/power_up.dat 300
set table [wave::read $folder/power_up.dat]
set result [sleep_settling::figures [sleep_settling::periods $table] [sleep_settling::event $table power_up]]
check "peak after power-up" [near [dict get $result peak_ua] 3.017 0.01] $result
check "peak taken where it is, not at the start" [near [dict get $result peak_at_us] 4.25 0.01] $result
check "settling after power-up" [near [dict get $result settle_us] 27.25 0.01] $result
check "rest at the pins sums magnitudes" [near [dict get $result rest_ua] 0.017 0.0002] $result
check "rest in the sources" [near [dict get $result rest_source_ua] 0.020 0.0002] $result

# en falls at 50.5 us: the first whole period after it starts at 51.25 us
# and holds the peak (0.303 uA), and no period reaches 1 uA.
write_record $folder/entry.dat 300 50.5e-6
set table [wave::read $folder/entry.dat]
set result [sleep_settling::figures [sleep_settling::periods $table] [sleep_settling::event $table entry]]
check "peak after en falls" [near [dict get $result peak_ua] 0.3031 0.002] $result
check "peak time counted from the fall" [near [dict get $result peak_at_us] 0.75 0.01] $result
check "no period over the limit after en falls" [expr {[dict get $result settle_us] == 0.0}] $result

lassign [run_script [file join $root scripts sleep_settling.tcl] figures power_up $folder] status output
check "settling figures fail without a record" [expr {$status != 0}] $output
file copy -force $folder/power_up.dat $folder/sleep_settling.dat
lassign [run_script [file join $root scripts sleep_settling.tcl] figures power_up $folder] status output
check "settling figures from a record" [expr {$status == 0 && [near [figure $output settle_us] 27.25 0.01]}] $output

# BAD RECORDS
proc never_settles {k} {
    return [expr {[pin_sum $k] + 1e-6}]
}
write_record $folder/high.dat 300 "" all never_settles
set table [wave::read $folder/high.dat]
check "a record still over the limit at its end fails" \
    [catch {sleep_settling::figures [sleep_settling::periods $table] 0.0}]
write_record $folder/short.dat 150
set table [wave::read $folder/short.dat]
check "a record with too few periods fails" \
    [catch {sleep_settling::figures [sleep_settling::periods $table] 0.0}]
check "a record in which en never falls fails" [catch {sleep_settling::event $table entry}]
check "an unknown case fails" [catch {sleep_settling::event $table sleep}]
write_record $folder/narrow.dat 300 "" short
check "a record without the vrefn source fails" \
    [catch {sleep_settling::periods [wave::read $folder/narrow.dat]}]
file mkdir $folder/garbled
set channel [open $folder/power_up.dat r]
set text [read $channel]
close $channel
set channel [open $folder/garbled/sleep_settling.dat w]
puts -nonewline $channel [regsub {\n(\S+) 1\.800 } $text "\n\\1 x "]
close $channel
lassign [run_script [file join $root scripts sleep_settling.tcl] figures power_up $folder/garbled] status output
check "a garbled record fails" [expr {$status != 0}] $output

# RESULT LINES AND RECORD
set results [sleep_settling::parse {
    "sleep_entry tt: peak_ua=0.41, peak_at_us=0.2, settle_us=0, rest_ua=0.016, rest_source_ua=0.016"
    "sleep tt: off_vdd_na=9.7, off_ua=0.0159"
    "loop tt: error_pct=0.5"
}]
check "result lines are read by bench and corner" \
    [expr {[dict get $results sleep_entry tt peak_ua] == 0.41 && [dict get $results sleep tt off_ua] == 0.0159}] $results
check "other benches' lines are left out" [expr {![dict exists $results loop]}] $results
set missing [sleep_settling::record {{"signoff sim x" 0 1.0}} $results $folder/sleep.rst]
# 30 settling figures and 3 CI figures, of which 5 and 1 are given
check "a record without every corner counts what is missing" [expr {$missing == 27}] $missing
