#!/usr/bin/env tclsh
# Figures of the loop bench from the two copies' waveform tables.
# usage: loop_figures.tcl ?directory?   (default: $SIGNOFF_DIR)

source [file join [file dirname [info script]] wave.tcl]

set settle 50       ;# cycles before the count
set counted 200     ;# cycles counted
set full_scale 0.8  ;# V differential
set common 0.9      ;# V, integrator outputs
set copies {lo -0.4 hi 0.4}

proc fail {message} {
    puts stderr "loop_figures: $message"
    exit 1
}

proc dac_half {} {
    # half the reference difference: the level at which the DAC current is half on
    if {[info exists ::env(SIGNOFF_VREFP)] && [info exists ::env(SIGNOFF_VREFN)]} {
        return [expr {($::env(SIGNOFF_VREFP) - $::env(SIGNOFF_VREFN)) / 2.0}]
    }
    return 0.4
}

# ONE COPY
# Columns after time: clk dout headp headn sump sumn x1p x1n x2p x2n i(vdd)
# and the vrefp pin current. The pin current is read in the operating point at
# the start of the record, where the window is closed and the heads are
# joined: during the run the bypass capacitor and the pin's capacitance make
# the trapezoidal rule ring by about 100 uA from step to step.
proc copy_figures {path input} {
    global settle counted full_scale common
    set table [wave::read $path]
    set names [dict keys $table]
    if {[llength $names] != 13} {
        error "$path has [llength $names] columns, expected 13"
    }
    lassign [lrange $names 1 end] clk dout headp headn sump sumn x1p x1n x2p x2n supply reference
    set times [dict get $table time]
    foreach name [lrange $names 1 end] {
        set wave($name) [dict get $table $name]
    }

    # clock edges and bits
    lassign [wave::bits $times $wave($clk) $wave($dout)] rises bits
    if {[llength $rises] < $settle + $counted + 1} {
        error "$path has [llength $rises] clock edges, needs [expr {$settle + $counted + 1}]"
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]

    # DAC current as the differential voltage across the first DAC's resistors
    set dac {}
    foreach hp $wave($headp) hn $wave($headn) sp $wave($sump) sn $wave($sumn) {
        lappend dac [expr {($hn - $sp) - ($hp - $sn)}]
    }
    set half [dac_half]

    set ones 0
    set delays {}
    set heads {}
    for {set k $settle} {$k < $settle + $counted} {incr k} {
        set edge [lindex $rises $k]
        set next [lindex $rises [expr {$k + 1}]]

        incr ones [lindex $bits $k]

        # excess loop delay: clock edge to the DAC current at half its pulse
        set up [wave::first_crossing $times $dac [expr {-$half}] fall $edge [expr {$edge + $period / 2.0}]]
        set down [wave::first_crossing $times $dac $half rise $edge [expr {$edge + $period / 2.0}]]
        set starts [lsort -real [concat $up $down]]
        if {[llength $starts] == 0} {
            error "$path cycle $k has no DAC pulse"
        }
        lappend delays [expr {[lindex $starts 0] - $edge}]

        # head voltage 10 ns after the window closes
        set close_up [wave::first_crossing $times $dac [expr {-$half}] rise $edge $next]
        set close_down [wave::first_crossing $times $dac $half fall $edge $next]
        set closes [lsort -real [concat $close_up $close_down]]
        if {[llength $closes] == 0} {
            error "$path cycle $k has a DAC pulse that never closes"
        }
        set after [expr {[lindex $closes 0] + 10e-9}]
        set head [expr {[wave::at $times $wave($headp) $after] - [wave::at $times $wave($headn) $after]}]
        lappend heads [expr {abs($head)}]

    }

    set start [lindex $rises $settle]
    set stop [lindex $rises [expr {$settle + $counted}]]
    set density [expr {(2.0 * $ones - $counted) / $counted}]
    set target [expr {$input / $full_scale}]

    set swing1 [wave::swing $times $wave($x1p) $wave($x1n) $common $start $stop]
    set swing2 [wave::swing $times $wave($x2p) $wave($x2n) $common $start $stop]

    return [dict create \
        density $density \
        error [expr {100.0 * abs($density - $target)}] \
        eld [tcl::mathfunc::max {*}$delays] \
        eld_mean [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$delays]] / [llength $delays]}] \
        head [tcl::mathfunc::max {*}$heads] \
        vdd [expr {-[wave::mean $times $wave($supply) $start $stop]}] \
        reference [lindex $wave($reference) 0] \
        swing1 $swing1 \
        swing2 $swing2]
}

# BOTH COPIES
set directory [expr {$argc > 0 ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "")}]
if {$directory eq ""} {
    fail "no directory given and SIGNOFF_DIR is not set"
}
set worst [dict create error 0.0 eld 0.0 head 0.0 idd 0.0 vdd 0.0 reference 0.0 swing1 0.0 swing2 0.0]
set eld_sum 0.0
foreach {name input} $copies {
    if {[catch {copy_figures [file join $directory loop_$name.dat] $input} figures]} {
        fail $figures
    }
    puts [format "density_%s = %.4f" $name [dict get $figures density]]
    dict set figures idd [expr {[dict get $figures vdd] + [dict get $figures reference]}]
    dict for {key value} $worst {
        dict set worst $key [expr {max($value, [dict get $figures $key])}]
    }
    set eld_sum [expr {$eld_sum + [dict get $figures eld_mean]}]
}

puts [format "error_pct = %.3f" [dict get $worst error]]
puts [format "eld_ns = %.3f" [expr {1e9 * [dict get $worst eld]}]]
puts [format "eld_mean_ns = %.3f" [expr {1e9 * $eld_sum / 2.0}]]
puts [format "idd_ua = %.2f" [expr {1e6 * [dict get $worst idd]}]]
puts [format "vdd_ua = %.2f" [expr {1e6 * [dict get $worst vdd]}]]
puts [format "vrefp_other_ua = %.3f" [expr {1e6 * [dict get $worst reference]}]]
puts [format "head_mv = %.3f" [expr {1e3 * [dict get $worst head]}]]
puts [format "v1_peak_v = %.3f" [dict get $worst swing1]]
puts [format "v2_peak_v = %.3f" [dict get $worst swing2]]
