source [file join $root scripts command_deck.tcl]

set folder [file join $root build tests command_deck]
file mkdir $folder
proc deck {name text} {
    global folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# KNOWN ANSWER
set divider [file join $folder divider.sp]
file copy -force [file join $root tests cases divider.sp] $divider
set value [dict get [command_deck::figures [command_deck::run $divider] out_v] out_v]
check "deck run: divider reads 0.45 V" [near $value 0.45 1e-6] $value
check "deck run: output kept in the deck's log" [regexp {out_v = 4\.5} [command_deck::read_file [file join $folder divider.log]]]

# Two decks started side by side, finished in the other order
set half [deck half "Half divider\nv1 top 0 1.8\nr1 top out 1k\nr2 out 0 1k\n.control\nop\nlet out_v = v(out)\nprint out_v\n.endc\n.end"]
set first [command_deck::start $divider]
set second [command_deck::start $half]
set value [dict get [command_deck::figures [command_deck::finish $half $second] out_v] out_v]
check "deck started: second deck reads 0.9 V" [near $value 0.9 1e-6] $value
set value [dict get [command_deck::figures [command_deck::finish $divider $first] out_v] out_v]
check "deck started: first deck reads 0.45 V" [near $value 0.45 1e-6] $value

# FAILURES
set failing [deck failing "Deck with an unknown subcircuit\nv1 a 0 1\nx1 a 0 nothing\n.end"]
check "deck run fails on an unknown subcircuit" [catch {command_deck::run $failing}]
set error_line [deck error_line "Deck that prints an error\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho Error: forced\n.endc\n.end"]
check "deck run fails on an error line" [catch {command_deck::run $error_line} message] $message
check "deck run refuses a missing deck" [catch {command_deck::run [file join $folder none.sp]}]

# A started deck that is no longer wanted is ended
source [file join $root scripts model_trim.tcl]
set long [deck long "Long transient\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\ntran 1p 10m\n.endc\n.end"]
set channel [command_deck::start $long]
set ids [pid $channel]
model_trim::stop [dict create channel $channel]
after 200
check "stopped deck's ngspice has ended" [catch {exec kill -0 {*}$ids}] $ids
