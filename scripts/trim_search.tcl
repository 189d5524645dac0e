source [file join [file dirname [info script]] command_deck.tcl]

namespace eval trim_search {
    variable codes 16
    variable chains {drawn {g1 g2} schematic {g1s g2s}}
}

# Each chain's coefficients by code, {code {g1 g2} ...}, from the deck's
# output. Every code must be there with both figures.
proc trim_search::parse {output} {
    variable codes
    variable chains
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(g1s|g2s|g1|g2)_code(\d+)\s*=\s*(\S+)\s*$} $line -> name code value]} {
            dict set found $name,[scan $code %d] $value
        }
    }
    set gains [dict create]
    dict for {chain names} $chains {
        set table {}
        for {set code 0} {$code < $codes} {incr code} {
            set pair {}
            foreach name $names {
                if {![dict exists $found $name,$code]} {
                    error "the trim search printed no ${name}_code$code"
                }
                set value [dict get $found $name,$code]
                # string is double takes nan and inf too
                if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value] || $value <= 0} {
                    error "the trim search printed ${name}_code$code = $value"
                }
                lappend pair $value
            }
            lappend table $code $pair
        }
        dict set gains $chain $table
    }
    return $gains
}

# The code whose larger error |g - 1| is least, the lower code on a tie.
# Returns a dict of code, g1, g2 and the errors in percent.
proc trim_search::choose {table} {
    if {[llength $table] == 0} {
        error "no codes to choose from"
    }
    set best ""
    foreach {code pair} $table {
        lassign $pair g1 g2
        set error1 [expr {100.0 * abs($g1 - 1.0)}]
        set error2 [expr {100.0 * abs($g2 - 1.0)}]
        set error [expr {max($error1, $error2)}]
        if {$best eq "" || $error < [dict get $best residual_pct]} {
            set best [dict create code $code g1 $g1 g2 $g2 \
                residual1_pct $error1 residual2_pct $error2 residual_pct $error]
        }
    }
    return $best
}

# Writes and runs the search deck in directory; returns the choice of each
# chain, {drawn {...} schematic {...}}.
proc trim_search::run {root directory} {
    set deck [command_deck::write $root benches/trim_search.sp [file join $directory trim_search.sp]]
    set gains [parse [command_deck::run $deck]]
    set choices [dict create]
    dict for {chain table} $gains {
        dict set choices $chain [choose $table]
    }
    return $choices
}

# A bench deck written for one code: its single trim_code line is changed.
proc trim_search::at_code {root bench path code} {
    command_deck::write $root $bench $path
    set text [command_deck::read_file $path]
    set count [regsub -all -line {^\.param trim_code=\d+$} $text ".param trim_code=$code" text]
    if {$count != 1} {
        error "$bench sets trim_code on $count lines, expected 1"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
