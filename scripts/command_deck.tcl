# Decks of a command bench. Each deck starts with $SIGNOFF_HEADER and then
# $SIGNOFF_NETLIST, and the bench's project includes follow inline. A project
# copy of a cell that the netlist already holds is left out, as sign-off does
# for plain decks, so that an extracted cell is never hidden by its schematic.
# Any other redefinition is an error, because ngspice keeps the first copy of
# a subcircuit and only warns about the second.

namespace eval command_deck {}

proc command_deck::environment {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; this script runs as a sign-off command bench"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} {
            error "$name names $::env($name), which cannot be read"
        }
    }
    return [list $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
}

proc command_deck::read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc command_deck::subcircuits {path} {
    set names {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# Lines of a project file with its includes expanded and held cells dropped
proc command_deck::expand {root path held} {
    set lines {}
    set skipping ""
    foreach line [split [read_file [file join $root $path]] \n] {
        if {$skipping ne ""} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set skipping ""
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $held} {
            set skipping $name
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> file]} {
            if {[file pathtype $file] eq "absolute"} {
                error "$path includes $file by an absolute path"
            }
            lappend lines "* from $file" {*}[expand $root $file $held]
            continue
        }
        lappend lines $line
    }
    if {$skipping ne ""} {
        error "$path has no .ends for $skipping"
    }
    return $lines
}

# Writes the deck for a bench file (title line first) and returns its path
proc command_deck::write {root bench path} {
    lassign [environment] directory header netlist
    set held [subcircuits $netlist]
    set text [read_file [file join $root $bench]]
    set title [lindex [split $text \n] 0]
    set body [expand $root $bench $held]
    set deck [list $title ".include $header" ".include $netlist" {*}[lrange $body 1 end]]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    return $path
}

# Starts ngspice on a deck in its folder, its output going to the deck's
# log, and returns the channel that command_deck::finish waits on.
proc command_deck::start {path} {
    set here [pwd]
    cd [file dirname $path]
    set log [file rootname [file tail $path]].log
    set code [catch {open |[list ngspice -b [file tail $path] >& $log] w} channel]
    cd $here
    if {$code} {
        error "ngspice did not start on [file tail $path]: $channel"
    }
    return $channel
}

# Waits for a started deck and returns its output; any error line, missing
# vector or subcircuit redefinition is a failure.
proc command_deck::finish {path channel} {
    set code [catch {close $channel}]
    set log [file rootname $path].log
    set output [read_file $log]
    if {$code} {
        error "ngspice failed on [file tail $path], see $log"
    }
    foreach pattern {
        {redefinition of \.subckt}
        {(?n)^\s*Error}
        {no such vector}
        {simulation\(s\) aborted}
    } {
        if {[regexp -nocase -- $pattern $output match]} {
            error "ngspice on [file tail $path]: [string trim $match] (see $log)"
        }
    }
    return $output
}

# Runs ngspice on a deck in its folder and returns the output
proc command_deck::run {path} {
    return [finish $path [start $path]]
}

# The figures named from ngspice's output, as a dict; a missing or
# non-numeric figure is an error
proc command_deck::figures {output names} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set found $name $value
        }
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ngspice printed no $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value]} {
            error "ngspice printed $name = $value, which is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}
