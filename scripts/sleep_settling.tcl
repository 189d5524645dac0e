#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] echo_run.tcl]
source [file join [file dirname [file normalize [info script]]] rst_table.tcl]

namespace eval sleep_settling {
    variable limit 1e-6         ;# A, the off-current row
    variable rest_periods 204   ;# whole periods in the last 0.1 ms
    variable corners {tt ss_cold ff_hot}
    variable config datasheet/runs.toml
    variable output doc/sleep.rst
    variable cores 3
}

# PERIOD MEANS
# Columns after time: clk en, then vdd, vrefp and vrefn at the pins, then
# vrefp and vrefn in their sources. Returns {start end vdd vrefp_pin
# vrefn_pin vrefp vrefn} for every whole clock period, each current being
# its signed mean over the period.
proc sleep_settling::periods {table} {
    set names [dict keys $table]
    if {[llength $names] != 8} {
        error "the settling record has [llength $names] columns, expected 8"
    }
    set times [dict get $table time]
    set clock [dict get $table [lindex $names 1]]
    set middle [expr {([tcl::mathfunc::max {*}$clock] + [tcl::mathfunc::min {*}$clock]) / 2.0}]
    set rises [wave::crossings $times $clock $middle rise]
    if {[llength $rises] < 2} {
        error "the clock has fewer than two rising edges in the record"
    }
    set currents [lmap name [lrange $names 3 end] {dict get $table $name}]

    set result {}
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        set row [list $start $end]
        foreach values $currents {
            lappend row [wave::mean $times $values $start $end]
        }
        lappend result $row
    }
    return $result
}

# Sum of magnitudes at the pins, or with the references read in their
# sources
proc sleep_settling::pin_sum {period} {
    lassign $period - - vdd vrefp vrefn
    return [expr {abs($vdd) + abs($vrefp) + abs($vrefn)}]
}

proc sleep_settling::source_sum {period} {
    lassign $period - - vdd - - vrefp vrefn
    return [expr {abs($vdd) + abs($vrefp) + abs($vrefn)}]
}

# The time at which en first falls, or 0 for a record that starts asleep
proc sleep_settling::event {table case} {
    if {$case eq "power_up"} {
        return 0.0
    }
    if {$case ne "entry"} {
        error "unknown case '$case', expected power_up or entry"
    }
    set names [dict keys $table]
    set times [dict get $table time]
    set enable [dict get $table [lindex $names 2]]
    set middle [expr {([tcl::mathfunc::max {*}$enable] + [tcl::mathfunc::min {*}$enable]) / 2.0}]
    set falls [wave::crossings $times $enable $middle fall]
    if {[llength $falls] == 0} {
        error "en never falls in the record"
    }
    return [lindex $falls 0]
}

# SETTLING FIGURES
# From the periods that start at or after the event: the peak of the pin
# sum and its time, the time from the event to the end of the last period
# at or above the limit (0 when none is), and the rest, each pin's mean
# over the last rest_periods periods, their magnitudes summed.
proc sleep_settling::figures {periods event} {
    variable limit
    variable rest_periods
    set after {}
    foreach period $periods {
        if {[lindex $period 0] >= $event} {
            lappend after $period
        }
    }
    if {[llength $after] < $rest_periods} {
        error "[llength $after] whole periods after the event, needs at least $rest_periods"
    }

    set peak -1.0
    set peak_at 0.0
    set settled $event
    foreach period $after {
        set sum [pin_sum $period]
        if {$sum > $peak} {
            set peak $sum
            set peak_at [lindex $period 0]
        }
        if {$sum >= $limit} {
            set settled [lindex $period 1]
        }
    }
    set last [pin_sum [lindex $after end]]
    if {$last >= $limit} {
        error [format "the pin current is still %.3g uA in the last period of the record" [expr {1e6 * $last}]]
    }

    # Whole periods of equal length, so the mean of the period means is
    # the mean over the window.
    set rest [lrepeat 5 0.0]
    foreach period [lrange $after end-[expr {$rest_periods - 1}] end] {
        set rest [lmap total $rest value [lrange $period 2 end] {expr {$total + $value / $rest_periods}}]
    }
    set rest [linsert $rest 0 0 0]
    return [dict create \
        peak_ua [expr {1e6 * $peak}] \
        peak_at_us [expr {1e6 * ($peak_at - $event)}] \
        settle_us [expr {1e6 * ($settled - $event)}] \
        rest_ua [expr {1e6 * [pin_sum $rest]}] \
        rest_source_ua [expr {1e6 * [source_sum $rest]}] \
        record_us [expr {1e6 * ([lindex $after end 1] - $event)}]]
}

proc sleep_settling::print_figures {directory case} {
    set table [wave::read [file join $directory sleep_settling.dat]]
    set result [figures [periods $table] [event $table $case]]
    foreach name {peak_ua peak_at_us settle_us rest_ua rest_source_ua record_us} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
}

# RESULT LINES
# Lines of signoff sim such as "sleep_entry tt: peak_ua=1.2, settle_us=40"
# become bench -> corner -> name -> value.
proc sleep_settling::parse {lines} {
    set results [dict create]
    foreach line $lines {
        if {[regexp {^(sleep|sleep_power_up|sleep_entry) (\S+): (.*)$} $line -> bench corner body]} {
            foreach pair [split $body ,] {
                if {[regexp {^\s*(\S+)=(\S+)\s*$} $pair -> name value]} {
                    dict set results $bench $corner $name $value
                }
            }
        }
    }
    return $results
}

# RECORD
# runs: {command status minutes} of the settling runs, then of the CI deck.
# Returns the number of figures missing.
proc sleep_settling::record {runs results path} {
    variable corners
    variable limit
    variable rest_periods
    variable cores
    set failures 0
    set missing {}
    set rows {}
    foreach corner $corners {
        foreach bench {sleep_power_up sleep_entry} case {"power-up, en low" "en falls"} {
            set row [list $corner $case]
            foreach name {peak_ua peak_at_us settle_us rest_ua rest_source_ua} form {%.3f %.1f %.1f %.4f %.4f} {
                if {[dict exists $results $bench $corner $name] && [string is double -strict [dict get $results $bench $corner $name]]} {
                    lappend row [format $form [dict get $results $bench $corner $name]]
                } else {
                    lappend row -
                    incr failures
                    lappend missing "$bench $corner $name"
                }
            }
            if {$bench eq "sleep_power_up" && [dict exists $results sleep $corner off_ua]} {
                lappend row [format %.4f [dict get $results sleep $corner off_ua]]
            } elseif {$bench eq "sleep_power_up"} {
                lappend row -
                incr failures
                lappend missing "sleep $corner off_ua"
            } else {
                lappend row ""
            }
            lappend rows $row
        }
    }

    set corner_text {
        tt      "tt, 1.8 V, 27 C"
        ss_cold "ss, 1.62 V, -40 C, resistors and capacitors high"
        ff_hot  "ff, 1.98 V, 85 C, resistors and capacitors low"
    }
    set limit_ua [format %g [expr {1e6 * $limit}]]
    set channel [open $path w]
    puts $channel ".. Written by scripts/sleep_settling.tcl (make sleep-settling); rerun it rather than edit this file."
    puts $channel ""
    puts $channel "Sleep current and its settling"
    puts $channel "=============================="
    puts $channel ""
    puts $channel "With en low the bias is off and the OTA outputs are left unbiased, so they"
    puts $channel "drift on leakage to their resting levels over about a millisecond. The"
    puts $channel "current into vdd, vrefp and vrefn therefore settles slowly, and the"
    puts $channel "off-current row ($limit_ua uA at most) is read at rest by the CI bench"
    puts $channel "benches/sleep.sp, which powers the macro up from 0 V with en low in one"
    puts $channel "step and reads each pin over the last $rest_periods clock periods of 1 ms."
    puts $channel "This record shows the settling itself, in two cases with the clock"
    puts $channel "running at full swing throughout:"
    puts $channel ""
    puts $channel "- power-up: vdd, vrefp and vrefn ramp together from 0 V over 10 us with en"
    puts $channel "  low (benches/sleep_power_up.sp), times counted from the start of the ramp;"
    puts $channel "- en falls: the macro converts +0.3 V for 40 periods from its operating"
    puts $channel "  point, then en falls (benches/sleep_entry.sp), times counted from the fall."
    puts $channel ""
    puts $channel "Both runs last 1 ms after the event, with the macro at +0.3 V DC, the first"
    puts $channel "integrator drawn and extracted (capacitance only) and the other cells as"
    puts $channel "schematics. Each pin's current is averaged over every whole clock period"
    puts $channel "that starts at or after the event, and the magnitudes of the three means"
    puts $channel "are summed. The references are read at the pins, because during the ramp"
    puts $channel "the current in each reference source also charges its 10 nF bypass. After"
    puts $channel "a power-up the peak falls within the ramp and includes the charging of the"
    puts $channel "macro's own capacitance. After en falls it is the first whole period,"
    puts $channel "while the bias collapses. The settling time is the end of the last period"
    puts $channel "whose sum is $limit_ua uA or more (0 when none is). The rest is taken over"
    puts $channel "the last $rest_periods periods of the run, at the pins and, as the CI bench"
    puts $channel "reads it, in the reference sources. The CI bench's own figure is given"
    puts $channel "beside the power-up case."
    puts $channel ""
    puts $channel [rst_table {corner case "peak (uA)" "peak at (us)" "under 1 uA after (us)" \
        "rest, pins (uA)" "rest, sources (uA)" "CI bench (uA)"} $rows]
    puts $channel ""
    foreach corner $corners {
        puts $channel "- $corner: [dict get $corner_text $corner]"
    }
    puts $channel ""
    puts $channel "At tt and ss_cold the current still falls at 1 ms. Each rest figure holds for"
    puts $channel "its own start: the two cases need not come to the same rest, because the"
    puts $channel "latches and the unbiased nodes can settle into different states, and a"
    puts $channel "power-up with a slower vdd ramp can come to another rest again. The CI bench"
    puts $channel "reads the power-up in one step."
    puts $channel ""
    puts $channel "Commands"
    puts $channel "--------"
    puts $channel ""
    foreach run $runs {
        lassign $run command status minutes
        puts $channel "- ``$command`` (exit status $status, [format %.1f $minutes] minutes, $cores runs side by side)"
    }
    if {[llength $missing]} {
        puts $channel ""
        puts $channel "Figures missing: [join $missing {, }]."
    }
    close $channel
    puts "sleep_settling: $failures figures missing, written to $path"
    return $failures
}

proc sleep_settling::main {} {
    variable corners
    variable config
    variable cores
    variable output
    set runs {}
    set lines {}
    foreach command [list \
        [list signoff sim $config sleep_power_up sleep_entry --corner [join $corners ,] -j $cores] \
        [list signoff sim signoff/doorza.toml sleep --corner [join $corners ,] -j $cores]] {
        puts "sleep_settling: $command"
        lassign [echo_run $command] command status minutes output_lines
        lappend runs [list $command $status $minutes]
        lappend lines {*}$output_lines
    }
    set failures [record $runs [parse $lines] $output]
    set statuses [lmap run $runs {lindex $run 1}]
    return [expr {$failures > 0 || [tcl::mathop::+ {*}$statuses] != 0}]
}

# ENTRY
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "figures"} {
        if {$argc < 2} {
            puts stderr "usage: sleep_settling.tcl figures power_up|entry ?folder?"
            exit 1
        }
        set directory [figures_folder sleep_settling [lrange $argv 1 end]]
        if {[catch {sleep_settling::print_figures $directory [lindex $argv 1]} message]} {
            puts stderr "sleep_settling: $message"
            exit 1
        }
        exit 0
    }
    if {$argc > 0} {
        puts stderr "usage: sleep_settling.tcl ?figures power_up|entry ?folder??"
        exit 1
    }
    exit [sleep_settling::main]
}
