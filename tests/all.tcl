#!/usr/bin/env tclsh
# Runs every test file in this folder and prints the totals.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0
set failures {}

proc check {name condition {detail ""}} {
    global passed failed failures
    if {$condition} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        lappend failures $name
        puts "FAIL  $name $detail"
    }
}

proc near {value expected tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# Runs a Tcl script in a child tclsh; returns {exit_code output}.
proc run_script {script args} {
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status 1
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

set selected [expr {$argc > 0 ? $argv : [lsort [glob -directory $here test_*.tcl]]}]
foreach test $selected {
    puts "== [file tail $test]"
    if {[catch {source $test} message]} {
        check "[file tail $test] runs" 0 $message
    }
}

puts ""
if {[llength $failures]} {
    puts "failed: [join $failures {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
