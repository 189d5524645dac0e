#!/usr/bin/env tclsh
# Runs each block's shortest bench at the crossings of the specification's
# ranges and writes doc/crossings.rst. Runs that fail are recorded too.

source [file join [file dirname [info script]] verdict.tcl]

set config crossings/crossings.toml
set output doc/crossings.rst
set process_crossings {ss_cold_rc_low ff_hot_low_rc_low ff_hot_low_rc_high ff_hot_rc_high}

# CASES
# bench, corners, figures shown, and the limit of each as {min|max value|""}
# The OTA benches also run at ff, 1.62 V, 85 C with typical R and C, and
# print both margins at trim codes 0 and 15.
set ota_figures {gain_db {min 60} ugb_mhz {min 4} pm_deg {min 55} cm_pm_deg {min 55}
    pm_code0_deg {min 55} pm_code15_deg {min 55} cm_pm_code0_deg {min 55} cm_pm_code15_deg {min 55}}
set cases [list \
    [list ota1 [concat ff_hot_low $process_crossings ss_cold_1v5] $ota_figures] \
    [list ota2 [concat ff_hot_low $process_crossings ss_cold_1v5] $ota_figures] \
    [list noise $process_crossings {vn_uvrms {max 60}}] \
    [list startup [concat $process_crossings ss_cold_1v5] {iref_ua {min 1}}] \
    [list decision [concat $process_crossings ff_hot] \
        {td_ns {} decide_1mv_ns {} decide_100uv_ns {} td_over_decide {min 2}}] \
    [list loop $process_crossings \
        {error_pct {max 2} eld_ns {max 24} idd_ua {} head_mv {} v1_peak_v {} v2_peak_v {}}] \
    [list loop_ref1k {tt ss_cold} {error_pct {max 2} eld_ns {max 24} vrefp_other_ua {}}] \
    [list startup_cases {ss_cold ff_hot} \
        {iref_fast_ua {min 1} iref_slow_ua {min 1} iref_dip_low_ua {} iref_dip_ua {min 1}}] \
]

set corner_text {
    ff_hot_low         "ff, 1.62 V, 85 C, resistors and capacitors typical"
    ss_cold_rc_low     "ss, 1.62 V, -40 C, resistors and capacitors low"
    ff_hot_low_rc_low  "ff, 1.62 V, 85 C, resistors and capacitors low"
    ff_hot_low_rc_high "ff, 1.62 V, 85 C, resistors and capacitors high"
    ff_hot_rc_high     "ff, 1.98 V, 85 C, resistors and capacitors high"
    ss_cold_1v5        "ss, 1.5 V, -40 C, resistors and capacitors high, below the supply range"
    tt                 "tt, 1.8 V, 27 C"
    ss_cold            "ss, 1.62 V, -40 C, resistors and capacitors high"
    ff_hot             "ff, 1.98 V, 85 C, resistors and capacitors low"
}

# RUNS
set failures 0
set sections {}
foreach case $cases {
    lassign $case bench corners figures
    set command [list signoff sim $config $bench --corner [join $corners ,]]
    puts "crossings: $command"
    set status [catch {exec {*}$command 2>@1} text]
    set results [dict create]
    foreach line [split $text \n] {
        if {[regexp "^$bench (\\S+): (.*)\$" $line -> corner body]} {
            foreach pair [split $body ,] {
                if {[regexp {^\s*(\S+)=(\S+)\s*$} $pair -> name value]} {
                    dict set results $corner $name $value
                }
            }
        }
    }

    set rows {}
    foreach corner $corners {
        if {![dict exists $results $corner]} {
            incr failures
            lappend rows [list $corner "no figures: the run failed (exit status $status)"]
            continue
        }
        set cells {}
        foreach {name limit} $figures {
            if {![dict exists $results $corner $name]} {
                incr failures
                lappend cells "$name missing"
                continue
            }
            set value [dict get $results $corner $name]
            set mark [verdict $value $limit]
            if {$mark eq "missed"} {
                incr failures
            }
            lappend cells [string trim "$name = $value [expr {$mark eq "" ? "" : "($mark)"}]"]
        }
        lappend rows [list $corner [join $cells ", "]]
    }
    lappend sections [list $bench $command $status $rows $text]
}

# REPORT
set channel [open $output w]
puts $channel "Crossings"
puts $channel "========="
puts $channel ""
puts $channel "Written by scripts/crossings.tcl (\`\`make crossings\`\`) from \`\`signoff sim\`\` runs"
puts $channel "of the schematic (xschem netlists of the leaf cells) on the corners of"
puts $channel "crossings/crossings.toml. A figure is marked met or missed where the"
puts $channel "specification gives it a limit. The offset bench is not run here, because"
puts $channel "its row is a mismatch run at the typical corner. The 1.5 V corner lies below"
puts $channel "the supply range and checks the OTA's headroom margin."
puts $channel ""
dict for {corner text} $corner_text {
    puts $channel "- $corner: $text"
}
foreach section $sections {
    lassign $section bench command status rows text
    puts $channel ""
    puts $channel $bench
    puts $channel [string repeat - [string length $bench]]
    puts $channel ""
    puts $channel "Command: \`\`$command\`\` (exit status $status)"
    puts $channel ""
    foreach row $rows {
        lassign $row corner body
        puts $channel "- $corner: $body"
    }
}
puts $channel ""
puts $channel "Runs with a failure or a missed figure: $failures"
close $channel
puts "crossings: $failures failures or missed figures, written to $output"
exit [expr {$failures > 0}]
