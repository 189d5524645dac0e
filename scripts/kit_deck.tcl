# Standalone decks for runs outside the sign-off tool: the kit's models at
# the typical corner, the cell netlists from build/xschem, the extracted
# netlists of the drawn cells named, then the bench with its .include lines
# resolved from the project root. A drawn cell's own SPICE file is left out,
# because ngspice would keep whichever definition comes first.

namespace eval kit_deck {}

proc kit_deck::write {root bench path replacements {drawn {}}} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "no model library at $library"
    }
    set channel [open [file join $root $bench] r]
    set text [read $channel]
    close $channel
    foreach {from to} $replacements {
        if {[string first $from $text] < 0} {
            error "$bench has no line $from"
        }
        set text [string map [list $from $to] $text]
    }
    set lines [split $text \n]

    set deck [list [lindex $lines 0]]
    lappend deck ".lib $library tt" ".temp 27" ".param vdd=1.8 vrefp=1.3 vrefn=0.5"
    foreach netlist [lsort [glob -directory [file join $root build xschem] *.spice]] {
        lappend deck ".include $netlist"
    }
    set skipped {}
    foreach cell $drawn {
        set netlist [file join $root build extracted $cell.spice]
        if {![file readable $netlist]} {
            error "no extracted netlist $netlist; run make extract"
        }
        lappend deck ".include $netlist"
        lappend skipped spice/$cell.sp
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            if {$file ni $skipped} {
                lappend deck ".include [file join $root $file]"
            }
        } else {
            lappend deck $line
        }
    }
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
}

# Runs ngspice in batch in the deck's folder; returns {exit_code output}.
proc kit_deck::run {path} {
    set here [pwd]
    cd [file dirname $path]
    set code [catch {exec ngspice -b [file tail $path] 2>@1} output]
    cd $here
    return [list $code $output]
}
