# OTA BENCH ON A KNOWN LOOP
# The ota1 bench's own loop lines must read the exact margins of
# tests/cases/ota_known_loop.sp, where the voltage-only ratio reads more
# than 5 deg high.

namespace eval known_loop {
    # the values of tests/cases/ota_known_loop.sp
    variable a0 1000.0
    variable f1 10e3
    variable f2 5e6
    variable cf 1e-12
    variable cs 0.2e-12
    variable cg 1e-12
    variable rs 100e3
    variable g0 100.0
    variable fc1 10e3
    variable rcs 1e6
    variable ccs 0.1e-12
    variable ccg 0.06e-12
}

proc known_loop::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc known_loop::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc known_loop::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc known_loop::mag {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# Return ratio of the differential loop at code and f: exact, or read by the
# voltage-only ratio -v(sum)/v(gate), which adds Z1/Z2 and drops the gate
# load from the summing node.
proc known_loop::dm {code method f} {
    variable a0; variable f1; variable f2; variable cf; variable cs; variable cg; variable rs
    set w [expr {2 * acos(-1) * $f}]
    set c [expr {$cf * (22 + $code) / 30.0}]
    set a [div [list $a0 0] [mul [list 1 [expr {$f / $f1}]] [list 1 [expr {$f / $f2}]]]]
    set feedback [list 0 [expr {$w * $c}]]
    if {$method eq "exact"} {
        set node [list [expr {1 / $rs}] [expr {$w * ($c + $cs + $cg)}]]
        return [mul $a [div $feedback $node]]
    }
    set node [list [expr {1 / $rs}] [expr {$w * ($c + $cs)}]]
    return [add [mul $a [div $feedback $node]] [div [list 0 [expr {$w * $cg}]] $node]]
}

proc known_loop::cm {method f} {
    variable g0; variable fc1; variable rcs; variable ccs; variable ccg
    set g [div [list $g0 0] [list 1 [expr {$f / $fc1}]]]
    set w [expr {2 * acos(-1) * $f}]
    if {$method eq "exact"} {
        return [div $g [list 1 [expr {$w * $rcs * ($ccs + $ccg)}]]]
    }
    set sense [list 1 [expr {$w * $rcs * $ccs}]]
    return [add [div $g $sense] [div [list 0 [expr {$w * $rcs * $ccg}]] $sense]]
}

# The last falling 0 dB crossing of a return ratio given as a command
# prefix, and its phase margin in deg. The phase is the continuous sum of
# each factor's angle, so it comes from atan2 of the whole product only
# where that product lies in the right-hand half plane; both loops here
# keep it within -180 to 0 deg.
proc known_loop::margin {ratio} {
    set fs {}
    for {set k 0} {$k <= 900} {incr k} {
        lappend fs [expr {10 ** ($k / 100.0)}]
    }
    set last ""
    for {set k 1} {$k < [llength $fs]} {incr k} {
        set lo [lindex $fs [expr {$k - 1}]]
        set hi [lindex $fs $k]
        if {[mag [{*}$ratio $lo]] >= 1 && [mag [{*}$ratio $hi]] < 1} {
            set last [list $lo $hi]
        }
    }
    if {$last eq ""} {
        error "no crossing"
    }
    lassign $last lo hi
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[mag [{*}$ratio $mid]] >= 1} { set lo $mid } else { set hi $mid }
    }
    set t [{*}$ratio $lo]
    set phase [expr {atan2([lindex $t 1], [lindex $t 0]) * 180 / acos(-1)}]
    return [list $lo [expr {180 + $phase}]]
}

set folder [file join [pwd] build tests ota_loop]
file mkdir $folder
set channel [open [file join $root benches ota1.sp] r]
set text [read $channel]
close $channel
set body ".include benches/ota_body.sp"
set loops ".include benches/ota_loops.sp"
check "ota1 bench includes its body and its loop lines" \
    [expr {[string first $body $text] >= 0 && [string first $loops $text] >= 0}]
set text [string map [list $body ".include [file join $root tests cases ota_known_loop.sp]" \
    $loops ".include [file join $root benches ota_loops.sp]"] $text]
set deck [file join $folder ota1_known.sp]
set channel [open $deck w]
puts -nonewline $channel $text
close $channel
set here [pwd]
cd $folder
set code [catch {exec ngspice -b [file tail $deck] 2>@1} output]
cd $here
check "ota1 bench runs on the known loop" [expr {$code == 0}] [string range $output end-600 end]

proc figure_of {output name} {
    if {[regexp -line "^$name\\s+=\\s+(\\S+)\\s*\$" $output -> value]} {
        return $value
    }
    return ""
}

check "known loop gain_db" [near [figure_of $output gain_db] 60.0 0.01] [figure_of $output gain_db]
foreach {suffix code} {"" 8 _code0 0 _code15 15} {
    lassign [known_loop::margin [list known_loop::dm $code exact]] crossing exact
    lassign [known_loop::margin [list known_loop::dm $code voltage]] - voltage
    set read [figure_of $output pm${suffix}_deg]
    check "known loop pm${suffix}_deg exact" [near $read $exact 0.5] \
        "read $read, exact [format %.2f $exact]"
    check "known loop at code $code tells the voltage-only ratio apart" \
        [expr {$voltage - $exact > 5}] "exact [format %.2f $exact], voltage only [format %.2f $voltage]"
    if {$code == 8} {
        set read [figure_of $output ugb_mhz]
        check "known loop ugb_mhz exact" [near $read [expr {$crossing / 1e6}] [expr {0.01 * $crossing / 1e6}]] \
            "read $read, exact [format %.4f [expr {$crossing / 1e6}]]"
    }
}
lassign [known_loop::margin [list known_loop::cm exact]] crossing exact
lassign [known_loop::margin [list known_loop::cm voltage]] - voltage
foreach name {cm_pm_deg cm_pm_code0_deg cm_pm_code15_deg} {
    set read [figure_of $output $name]
    check "known loop $name exact" [near $read $exact 0.5] "read $read, exact [format %.2f $exact]"
}
check "known common-mode loop tells the voltage-only ratio apart" [expr {$voltage - $exact > 5}] \
    "exact [format %.2f $exact], voltage only [format %.2f $voltage]"
set read [figure_of $output cm_ugb_mhz]
check "known loop cm_ugb_mhz exact" [near $read [expr {$crossing / 1e6}] [expr {0.01 * $crossing / 1e6}]] \
    "read $read, exact [format %.4f [expr {$crossing / 1e6}]]"
