#!/usr/bin/env tclsh
# Finds every net that a deck probes inside a cell instance in that cell's
# flat netlist.
# usage: probe_names.tcl DECK NETLIST CELL INSTANCE

proc fail {message} {
    puts stderr "probe_names: $message"
    exit 1
}

if {$argc != 4} {
    fail "usage: probe_names.tcl DECK NETLIST CELL INSTANCE"
}
lassign $argv deck netlist cell instance

foreach path [list $deck $netlist] {
    if {![file readable $path]} {
        fail "$path cannot be read"
    }
}

# PROBED NAMES
set channel [open $deck r]
set text [read $channel]
close $channel
set probed [lsort -unique [lmap {match name} [regexp -all -inline -nocase \
    "\\mv\\(\\w+\\.$instance\\.(\\w+)\\)" $text] {string tolower $name}]]
if {[llength $probed] == 0} {
    fail "$deck probes nothing inside $instance"
}

# NETS OF THE CELL
set channel [open $netlist r]
set lines [split [string map {"\n+" " "} [read $channel]] \n]
close $channel
set nets {}
set inside 0
set found 0
foreach line $lines {
    set words [split [string tolower [string trim $line]]]
    set words [lsearch -all -inline -not -exact $words ""]
    if {[llength $words] == 0 || [string match {[*$]*} [lindex $words 0]]} {
        continue
    }
    if {[lindex $words 0] eq ".subckt"} {
        set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
        if {$inside} {
            set found 1
            lappend nets {*}[lrange $words 2 end]
        }
        continue
    }
    if {[lindex $words 0] eq ".ends"} {
        set inside 0
        continue
    }
    if {$inside} {
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                lappend nets $word
            }
        }
    }
}
if {!$found} {
    fail "$netlist has no subcircuit $cell"
}

set missing {}
foreach name $probed {
    if {$name ni $nets} {
        lappend missing $name
    }
}
puts "probed = [join $probed { }]"
if {[llength $missing]} {
    fail "$netlist has no net [join $missing {, }] of $cell"
}
puts "missing = 0"
