set root [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root flow config.mk]
set sdc [file join $root flow doorza_sinc3.sdc]

proc fail {message} {
    puts stderr "doorza_sinc3 flow: $message"
    exit 1
}

proc tail {path count} {
    if {![file readable $path]} { return "" }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

# TOOLS AND KIT
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}
set rc_rules [file join $env(PDK_ROOT) sky130A libs.tech openlane]
foreach path [list $config $sdc $rc_rules/rules.openrcx.sky130A.max.calibre $rc_rules/rules.openrcx.sky130A.min.calibre] {
    if {![file readable $path]} { fail "$path is missing" }
}

# WORK FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
cd $work

# Yosys's ABC can hang with TERM unset and a long TMPDIR.
set env(TMPDIR) /tmp
set cores [expr {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne "" ? $env(NUM_CORES) : 2}]
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$cores]

# FLOW SETTINGS
set names {RESULTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES}
if {[catch {exec {*}$make {*}[lmap name $names {string cat print- $name}] < /dev/null 2>@1} printed]} {
    fail "make could not read $config: $printed"
}
foreach name $names {
    if {![regexp -line "^$name: (\\S+)\$" $printed -> value]} { fail "make printed no single $name" }
    set setting($name) $value
}
set results $setting(RESULTS_DIR)

# FLOW TO THE ROUTED DESIGN
set started [clock seconds]
if {[catch {exec {*}$make finish < /dev/null >& flow.log}]} {
    puts stderr [tail flow.log 30]
    fail "the flow stopped, see [file join $work flow.log]"
}
puts stderr "flow took [expr {[clock seconds] - $started}] s"
foreach file {6_final.odb 6_final.gds 1_2_yosys.v} {
    if {![file exists [file join $results $file]]} { fail "the flow wrote no $file" }
}

# ROUTING VIOLATIONS
set route_log [file join $setting(LOG_DIR) 5_2_route.log]
if {![file readable $route_log]} { fail "$route_log is missing" }
set channel [open $route_log]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.?$} [read $channel]]
close $channel
if {![llength $counts]} { fail "no violation count in $route_log" }
set figure(route_violations) [lindex $counts end]

# TIMING AT EACH CORNER
# Each corner has its own session, Liberty and extraction (maximum RC at the
# slow corner, minimum at the fast one), because a two-corner session mixes
# the corners in the clock arrivals that the port budgets count from.
set corners [list \
    slow $setting(SLOW_LIB_FILES) $rc_rules/rules.openrcx.sky130A.max.calibre \
    fast $setting(FAST_LIB_FILES) $rc_rules/rules.openrcx.sky130A.min.calibre]
foreach {corner liberty rules} $corners {
    set script [file join $work timing_$corner.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "read_liberty $liberty" \
        "read_db [file join $results 6_final.odb]" \
        "define_process_corner -ext_model_index 0 X" \
        "extract_parasitics -ext_model_file $rules" \
        "write_spef [file join $work 6_final_$corner.spef]" \
        "read_spef [file join $work 6_final_$corner.spef]" \
        "set ::clock_tree_built 1" \
        "read_sdc $sdc" \
        "report_checks -path_delay max -format full_clock_expanded > [file join $work setup_$corner.rpt]" \
        "report_checks -path_delay min -format full_clock_expanded > [file join $work hold_$corner.rpt]" \
        "report_worst_slack -max -digits 4" \
        "report_worst_slack -min -digits 4"] \n]
    close $channel
    set log [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -exit $script < /dev/null >& $log}]} {
        puts stderr [tail $log 20]
        fail "timing at the $corner corner stopped, see $log"
    }
    set channel [open $log]
    set report [read $channel]
    close $channel
    foreach {check side} {setup max hold min} {
        if {![regexp -line "^worst slack $side (-?\\d+\\.\\d+)\$" $report -> slack]} {
            fail "no $check slack at the $corner corner in $log"
        }
        set figure(${check}_slack_${corner}_ns) $slack
    }
}

# FIGURES
foreach name {route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns} {
    puts "$name = $figure($name)"
}
