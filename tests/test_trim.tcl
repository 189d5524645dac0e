source [file join $root scripts trim_search.tcl]

set folder [file join [pwd] build tests trim]
file mkdir $folder

proc read_case {name} {
    global root
    set channel [open [file join $root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# SEARCH OUTPUT
# The figure lines of a search at tt, with a line of chatter of each kind
set output [read_case trim_search_tt.txt]
set gains [trim_search::parse $output]
check "trim search reads both chains" [expr {[lsort [dict keys $gains]] eq {drawn schematic}}] [dict keys $gains]
check "trim search reads sixteen codes" [expr {[llength [dict get $gains drawn]] == 32}]
check "trim search g1 at code 0" [near [lindex [dict get $gains drawn 0] 0] 1.3071669419 1e-9]
check "trim search g2 at code 15" [near [lindex [dict get $gains drawn 15] 1] 0.79786459465 1e-9]
check "trim search g1 of the schematic at code 8" [near [lindex [dict get $gains schematic 8] 0] 0.96907624171 1e-9]

set choice [trim_search::choose [dict get $gains drawn]]
check "trim search chooses code 7 at tt" [expr {[dict get $choice code] == 7}] $choice
check "trim search residual at tt" [near [dict get $choice residual_pct] 1.35776 1e-4] $choice
check "trim search first residual at tt" [near [dict get $choice residual1_pct] 0.14506 1e-4] $choice

# A code missing, or a figure that is no number, voids the search.
set missing [regsub -line {^g2_code11 = .*$} $output ""]
check "trim search refuses a missing code" [catch {trim_search::parse $missing} message] $message
check "trim search names the missing figure" [string match *g2_code11* $message] $message
set broken [regsub -line {^g1s_code3 = .*$} $output "g1s_code3 = nan"]
check "trim search refuses nan" [catch {trim_search::parse $broken} message] $message
check "trim search refuses empty output" [catch {trim_search::parse ""}]

# CODE CHOICE
set table {0 {1.10 1.02} 1 {1.03 1.05} 2 {0.97 0.99} 3 {0.90 0.96}}
set choice [trim_search::choose $table]
check "trim choice minimises the larger error" [expr {[dict get $choice code] == 2}] $choice
check "trim choice residual is the larger error" [near [dict get $choice residual_pct] 3.0 1e-9] $choice
check "trim choice keeps g2's error" [near [dict get $choice residual2_pct] 1.0 1e-9] $choice

set choice [trim_search::choose {0 {1.00 1.06} 1 {0.99 1.03} 2 {0.95 1.00}}]
check "trim choice judges the second integrator too" [expr {[dict get $choice code] == 1}] $choice
check "trim choice residual from g2" [near [dict get $choice residual_pct] 3.0 1e-9] $choice

set choice [trim_search::choose {4 {1.02 1.00} 5 {0.98 1.00}}]
check "trim choice takes the lower code on a tie" [expr {[dict get $choice code] == 4}] $choice
check "trim choice refuses an empty table" [catch {trim_search::choose {}}]

# DECK AT A CODE
# command_deck reads the sign-off's environment; stand-ins for the header
# and the netlist are enough to write a deck.
set saved [dict create]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {[info exists env($name)]} {
        dict set saved $name $env($name)
    }
}
foreach name {header netlist} {
    set channel [open [file join $folder $name.spice] w]
    puts $channel "* $name"
    close $channel
}
set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_HEADER) [file join $folder header.spice]
set env(SIGNOFF_NETLIST) [file join $folder netlist.spice]

set deck [trim_search::at_code $root benches/ota2.sp [file join $folder ota2.sp] 13]
set text [command_deck::read_file $deck]
check "deck at a code sets that code" [expr {[llength [regexp -all -inline -line {^\.param trim_code=13$} $text]] == 1}]
check "deck at a code keeps no design code" [expr {![regexp -line {^\.param trim_code=8$} $text]}]
check "deck at a code keeps its end-of-range runs" [regexp -line {^\s*foreach code 0 15$} $text]
check "deck at a code refuses a bench with no code" \
    [catch {trim_search::at_code $root benches/decision.sp [file join $folder decision.sp] 3} message] $message

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {[dict exists $saved $name]} {
        set env($name) [dict get $saved $name]
    } else {
        unset env($name)
    }
}
