# Runs a command, echoing its output as it comes. Returns the command, its
# exit status, its minutes and its output lines.
proc echo_run {command} {
    set started [clock seconds]
    set pipe [open "|$command 2>@1" r]
    set lines {}
    while {[gets $pipe line] >= 0} {
        puts $line
        lappend lines $line
    }
    set status 0
    if {[catch {close $pipe} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
        if {$status eq ""} {
            set status 1
        }
    }
    return [list $command $status [expr {([clock seconds] - $started) / 60.0}] $lines]
}

# The folder of a post script's figures: its second argument, else
# $SIGNOFF_DIR. Exits with a message when neither is given.
proc figures_folder {name arguments} {
    if {[llength $arguments] > 1} {
        return [lindex $arguments 1]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    puts stderr "$name: no folder given and SIGNOFF_DIR is not set"
    exit 1
}
