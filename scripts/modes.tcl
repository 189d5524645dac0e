#!/usr/bin/env tclsh
# Power-mode runs of the whole loop outside CI: `make modes` runs every case
# and writes doc/modes.rst; `modes.tcl figures CASE ?folder?` is the post
# script of each case's deck.

set here [file dirname [file normalize [info script]]]
source [file join $here wave.tcl]
source [file join $here powerdown_figures.tcl]
source [file join $here verdict.tcl]

namespace eval modes {
    variable config datasheet/runs.toml
    variable output doc/modes.rst
    variable columns {clk dout en vdd x1p x1n x2p x2n ivdd ivrefp ivrefn headp headn sump sumn ibias1}
    variable corners {tt ss_cold ff_hot}
    variable input 0.3   ;# V, every case's input but the supply-bounce case
    variable period 488.28125e-9
    variable parallel 2  ;# cases at once, each with its three corners
}

# True while any of the process ids runs
proc modes::process_alive {ids} {
    foreach id $ids {
        if {[file exists /proc/$id] && ![catch {open /proc/$id/stat r} channel]} {
            set state [lindex [split [read $channel]] 2]
            close $channel
            if {$state ne "Z"} {
                return 1
            }
        }
    }
    return 0
}

# RECORD
# The deck's columns by their short names
proc modes::record {path} {
    variable columns
    set table [wave::read $path]
    set names [dict keys $table]
    if {[llength $names] != [llength $columns] + 1} {
        error "$path has [llength $names] columns, expected [expr {[llength $columns] + 1}]"
    }
    set record [dict create time [dict get $table time]]
    foreach name $columns column [lrange $names 1 end] {
        dict set record $name [dict get $table $column]
    }
    return $record
}

proc modes::crossings_of {record name direction} {
    set values [dict get $record $name]
    set middle [expr {([tcl::mathfunc::max {*}$values] + [tcl::mathfunc::min {*}$values]) / 2.0}]
    return [wave::crossings [dict get $record time] $values $middle $direction]
}

# Index of the first time in a sorted list later than t
proc modes::first_after {times t} {
    set index 0
    foreach value $times {
        if {$value > $t} {
            return $index
        }
        incr index
    }
    error "nothing after [format %.3e $t]"
}

# Largest |p - n| between t0 and t1
proc modes::peak_difference {record positive negative t0 t1} {
    set largest 0.0
    set seen 0
    foreach t [dict get $record time] p [dict get $record $positive] n [dict get $record $negative] {
        if {$t >= $t0 && $t <= $t1} {
            set largest [expr {max($largest, abs($p - $n))}]
            incr seen
        }
    }
    if {$seen == 0} {
        error "no samples between [format %.3e $t0] and [format %.3e $t1]"
    }
    return $largest
}

proc modes::mean_between {record name t0 t1} {
    return [wave::mean [dict get $record time] [dict get $record $name] $t0 $t1]
}

proc modes::largest_between {record name t0 t1 {sign 1}} {
    set largest -Inf
    foreach t [dict get $record time] v [dict get $record $name] {
        if {$t >= $t0 && $t <= $t1} {
            set largest [expr {max($largest, $sign * $v)}]
        }
    }
    if {$largest == -Inf} {
        error "no samples between [format %.3e $t0] and [format %.3e $t1]"
    }
    return $largest
}

# Bits of every rising clock edge, and the cycles from the first edge after t
# until the loop converts the input (powerdown::wakeup)
proc modes::cycles_after {record t input} {
    lassign [wave::bits [dict get $record time] [dict get $record clk] [dict get $record dout]] rises bits
    set first [first_after $rises $t]
    return [powerdown::wakeup [lrange $bits $first end] $input]
}

# SUPPLY BOUNCE ON THE WINDOW
# opens: the DAC current's opening time after each edge, bits: each cycle's
# bit. For each polarity the mean opening of cycles whose bit changed is set
# against that of cycles whose bit did not, once for a change at this edge
# and once for a change at the edge before (dout moves in the period before).
# Returns the largest difference, in seconds.
proc modes::isi {opens bits} {
    if {[llength $opens] != [llength $bits] || [llength $bits] < 3} {
        error "[llength $opens] openings against [llength $bits] bits"
    }
    set worst 0.0
    foreach lag {1 2} {
        foreach polarity {0 1} {
            foreach class {changed held} {
                set sum($class) 0.0
                set count($class) 0
            }
            for {set k 2} {$k < [llength $bits]} {incr k} {
                set bit [lindex $bits $k]
                if {$bit ne "0" && $bit ne "1"} {
                    error "'$bit' is not a bit"
                }
                if {$bit != $polarity} {
                    continue
                }
                set open [lindex $opens $k]
                if {![string is double -strict $open]} {
                    error "opening '$open' is not a number"
                }
                set class [expr {[lindex $bits [expr {$k - $lag + 1}]] != [lindex $bits [expr {$k - $lag}]] ? "changed" : "held"}]
                set sum($class) [expr {$sum($class) + $open}]
                incr count($class)
            }
            if {$count(changed) == 0 || $count(held) == 0} {
                error "polarity $polarity has no cycle of one class at lag $lag"
            }
            set difference [expr {abs($sum(changed) / $count(changed) - $sum(held) / $count(held))}]
            set worst [expr {max($worst, $difference)}]
        }
    }
    return $worst
}

# Opening and closing of the first DAC's current after every rising edge
# The first skipped cycles are left out, because the window first opens on
# the clock edge after the enable flip-flop has set.
proc modes::dac_edges {record {skipped 20}} {
    variable period
    set times [dict get $record time]
    set dac {}
    foreach hp [dict get $record headp] hn [dict get $record headn] sp [dict get $record sump] sn [dict get $record sumn] {
        lappend dac [expr {($hn - $sp) - ($hp - $sn)}]
    }
    set half [expr {[info exists ::env(SIGNOFF_VREFP)] ? ($::env(SIGNOFF_VREFP) - $::env(SIGNOFF_VREFN)) / 2.0 : 0.4}]
    lassign [wave::bits $times [dict get $record clk] [dict get $record dout]] rises bits
    set opens {}
    set closes {}
    foreach edge [lrange $rises $skipped end-1] {
        set stop [expr {$edge + $period}]
        set open [lsort -real [concat \
            [wave::first_crossing $times $dac [expr {-$half}] fall $edge $stop] \
            [wave::first_crossing $times $dac $half rise $edge $stop]]]
        if {[llength $open] == 0} {
            error "no DAC pulse after the edge at [format %.4e $edge]"
        }
        set open [lindex $open 0]
        set close [lsort -real [concat \
            [wave::first_crossing $times $dac [expr {-$half}] rise $open $stop] \
            [wave::first_crossing $times $dac $half fall $open $stop]]]
        if {[llength $close] == 0} {
            error "a DAC pulse after the edge at [format %.4e $edge] never closes"
        }
        lappend opens [expr {$open - $edge}]
        lappend closes [expr {[lindex $close 0] - $edge}]
    }
    return [list $opens $closes [lrange $bits $skipped end]]
}

# FIGURES OF EACH CASE
proc modes::figures {case folder} {
    variable input
    variable period
    set record [record [file join $folder modes.dat]]
    set times [dict get $record time]
    switch -- $case {
        wake {
            set enabled [lindex [crossings_of $record en rise] end]
            set first [lindex [crossings_of $record clk rise] 0]
            puts [format "v1_before_clock_mv = %.3f" [expr {1e3 * [peak_difference $record x1p x1n $enabled $first]}]]
            puts [format "v2_before_clock_mv = %.3f" [expr {1e3 * [peak_difference $record x2p x2n $enabled $first]}]]
            set t [expr {$first - 1e-9}]
            foreach name {1 2} {
                set p [wave::at $times [dict get $record x${name}p] $t]
                set n [wave::at $times [dict get $record x${name}n] $t]
                puts [format "v${name}_at_clock_mv = %.3f" [expr {1e3 * abs($p - $n)}]]
            }
            puts "wakeup_cycles = [cycles_after $record $enabled $input]"
        }
        sleep {
            set fallen [lindex [crossings_of $record en fall] 0]
            set enabled [lindex [crossings_of $record en rise] end]
            set dout_falls [crossings_of $record dout fall]
            set low 0.0
            if {[wave::at $times [dict get $record dout] $fallen] > 0.9} {
                set low [expr {[lindex $dout_falls [first_after $dout_falls $fallen]] - $fallen}]
            }
            puts [format "dout_low_ns = %.2f" [expr {1e9 * $low}]]
            set settled [expr {$fallen + min(2e-6, ($enabled - $fallen) / 2.0)}]
            puts [format "v1_asleep_mv = %.3f" [expr {1e3 * [peak_difference $record x1p x1n $settled $enabled]}]]
            puts [format "v2_asleep_mv = %.3f" [expr {1e3 * [peak_difference $record x2p x2n $settled $enabled]}]]
            puts "wakeup_cycles = [cycles_after $record $enabled $input]"
        }
        clock_stop {
            set rises [crossings_of $record clk rise]
            set falls [crossings_of $record clk fall]
            set restart ""
            set stopped ""
            for {set k 1} {$k < [llength $rises]} {incr k} {
                if {[lindex $rises $k] - [lindex $rises [expr {$k - 1}]] > 2 * $period} {
                    set stopped [lindex $rises [expr {$k - 1}]]
                    set restart [lindex $rises $k]
                    break
                }
            }
            if {$restart eq ""} {
                error "the clock never stops"
            }
            puts [format "v1_stopped_peak_v = %.3f" [peak_difference $record x1p x1n $stopped $restart]]
            puts [format "v2_stopped_peak_v = %.3f" [peak_difference $record x2p x2n $stopped $restart]]
            puts "recovery_cycles = [cycles_after $record [expr {$restart - $period / 4.0}] $input]"
        }
        supply_ramp {
            puts [format "peak_vdd_ma = %.4f" [expr {1e3 * [largest_between $record ivdd 0 40e-6 -1]}]]
            set t0 [expr {62.25 * $period}]
            set t1 [expr {$t0 + 16 * $period}]
            set total 0.0
            foreach name {ivdd ivrefp ivrefn} {
                set total [expr {$total + abs([mean_between $record $name $t0 $t1])}]
            }
            puts [format "settle_ua = %.5f" [expr {1e6 * $total}]]
            puts [format "ibias1_mv = %.3f" [expr {1e3 * [largest_between $record ibias1 $t0 $t1]}]]
        }
        vdd_off {
            puts [format "vrefp_vdd_off_na = %.3f" [expr {1e9 * abs([mean_between $record ivrefp 300e-6 400e-6])}]]
            puts [format "vdd_out_vdd_off_na = %.3f" [expr {1e9 * [mean_between $record ivdd 300e-6 400e-6]}]]
            puts [format "vrefp_dip_peak_ua = %.4f" [expr {1e6 * [largest_between $record ivrefp 450e-6 470e-6 -1]}]]
            puts [format "vdd_out_dip_peak_ua = %.4f" [expr {1e6 * [largest_between $record ivdd 450e-6 470e-6]}]]
            puts "recovery_cycles = [cycles_after $record 460.1e-6 $input]"
        }
        bounce {
            lassign [dac_edges $record] opens closes bits
            set widths [lmap o $opens c $closes {expr {$c - $o}}]
            puts [format "opening_isi_ps = %.2f" [expr {1e12 * [isi $opens $bits]}]]
            puts [format "closing_isi_ps = %.2f" [expr {1e12 * [isi $closes $bits]}]]
            puts [format "width_isi_ps = %.2f" [expr {1e12 * [isi $widths $bits]}]]
            puts [format "opening_mean_ns = %.3f" [expr {1e9 * [tcl::mathop::+ {*}$opens] / [llength $opens]}]]
        }
        default {
            error "no case '$case'"
        }
    }
}

# RUNS
# case, bench, the --at setting or "", and each figure's limit {min|max value} or {}
proc modes::cases {} {
    return {
        {wake modes_wake "" {wakeup_cycles {max 200} v1_at_clock_mv {} v2_at_clock_mv {} v1_before_clock_mv {} v2_before_clock_mv {}}}
        {sleep modes_sleep t_sleep=20u {wakeup_cycles {max 200} dout_low_ns {} v1_asleep_mv {} v2_asleep_mv {}}}
        {sleep modes_sleep t_sleep=1u {wakeup_cycles {max 200} dout_low_ns {} v1_asleep_mv {} v2_asleep_mv {}}}
        {clock_stop modes_clock_stop stop_high=1 {recovery_cycles {} v1_stopped_peak_v {} v2_stopped_peak_v {}}}
        {clock_stop modes_clock_stop stop_high=0 {recovery_cycles {} v1_stopped_peak_v {} v2_stopped_peak_v {}}}
        {supply_ramp modes_ramp "" {peak_vdd_ma {} ibias1_mv {max 100} settle_ua {}}}
        {vdd_off modes_vdd_off "" {vrefp_vdd_off_na {max 1000} vdd_out_vdd_off_na {max 1} vrefp_dip_peak_ua {} vdd_out_dip_peak_ua {} recovery_cycles {}}}
        {bounce modes_bounce "" {opening_isi_ps {max 10} closing_isi_ps {max 10} width_isi_ps {} opening_mean_ns {}}}
    }
}

# again: indices of the cases to run; the others keep their last logs. An
# empty list runs every case, and "none" runs no case.
proc modes::run {{again {}}} {
    variable config
    variable output
    variable corners
    variable parallel
    set folder build/modes
    file mkdir $folder

    # Cases run a few at a time, each into a folder of its own, because the
    # default output folder is emptied by every run.
    set jobs {}
    set index 0
    foreach case [cases] {
        lassign $case name bench at figures
        set out [file join $folder $index]
        set command [list signoff sim $config $bench --corner [join $corners ,] --out $out]
        if {$at ne ""} {
            lappend command --at $at
        }
        lappend jobs [list $index $case $command [file join $folder $index.log]]
        incr index
    }
    set running {}
    set finished [dict create]
    set pending {}
    foreach job $jobs {
        lassign $job index case command log
        if {[llength $again] == 0 || $index in $again} {
            lappend pending $job
        } elseif {![file readable $log]} {
            error "no log $log of an earlier run"
        } else {
            dict set finished $index kept
        }
    }
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $parallel} {
            lassign [lindex $pending 0] index case command log
            set pending [lrange $pending 1 end]
            puts "modes: $command"
            set ids [exec sh -c "start=\$(date +%s); [join $command] > $log 2>&1; echo \"exit status \$?\" >> $log; echo \"seconds \$((\$(date +%s) - start))\" >> $log" &]
            lappend running [list $ids $index [clock seconds]]
        }
        after 5000
        set still {}
        foreach job $running {
            lassign $job ids index started
            if {![process_alive $ids]} {
                dict set finished $index done
            } else {
                lappend still $job
            }
        }
        set running $still
    }

    set sections {}
    set failures 0
    foreach job $jobs {
        lassign $job index case command log
        lassign $case name bench at figures
        set time "time not recorded"
        set channel [open $log r]
        set lines [split [read $channel] \n]
        close $channel
        set status unknown
        regexp -line {^exit status (\d+)$} [join $lines \n] -> status
        if {[regexp -line {^seconds (\d+)$} [join $lines \n] -> seconds]} {
            set time [format "%.1f minutes" [expr {$seconds / 60.0}]]
        }
        set rows {}
        foreach corner $corners {
            set found ""
            foreach line $lines {
                if {[regexp "^$bench ${corner}(?: \\S+)?: (.*)\$" $line -> body]} {
                    set found $body
                }
            }
            if {$found eq ""} {
                incr failures
                lappend rows "- $corner: no figures, the run failed (exit status $status)"
                continue
            }
            set cells {}
            foreach {figure limit} $figures {
                if {![regexp "(?:^|, )$figure=(\\S+?)(?:,|\$)" $found -> value]} {
                    incr failures
                    lappend cells "$figure missing"
                    continue
                }
                set mark [verdict $value $limit]
                if {$mark eq "missed"} {
                    incr failures
                }
                lappend cells [string trim "$figure = $value [expr {$mark eq "" ? "" : "($mark)"}]"]
            }
            lappend rows "- $corner: [join $cells {, }]"
        }
        lappend sections [list $name $at $command $status $time $rows]
    }

    set channel [open $output w]
    puts $channel "Power-mode runs"
    puts $channel "==============="
    puts $channel ""
    puts $channel "Written by scripts/modes.tcl (\`\`make modes\`\`) from \`\`signoff sim\`\` runs of the"
    puts $channel "whole loop, the first integrator drawn and extracted (capacitance only) and"
    puts $channel "the other cells as schematics, on the corners of datasheet/runs.toml. A"
    puts $channel "figure is marked met or missed where the design gives it a limit."
    foreach section $sections {
        lassign $section name at command status time rows
        set title [string trim "$name $at"]
        puts $channel ""
        puts $channel $title
        puts $channel [string repeat - [string length $title]]
        puts $channel ""
        puts $channel "Command: \`\`$command\`\` (exit status $status, $time)"
        puts $channel ""
        puts $channel [join $rows \n]
    }
    puts $channel ""
    puts $channel "Runs with a failure or a missed figure: $failures"
    close $channel
    puts "modes: $failures failures or missed figures, written to $output"
    return $failures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "figures"} {
        set folder [expr {[llength $argv] > 2 ? [lindex $argv 2] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "")}]
        if {$folder eq "" || [llength $argv] < 2} {
            puts stderr "usage: modes.tcl figures CASE ?folder?"
            exit 1
        }
        if {[catch {modes::figures [lindex $argv 1] $folder} message]} {
            puts stderr "modes: $message"
            exit 1
        }
        exit 0
    }
    if {[lindex $argv 0] eq "again"} {
        exit [expr {[modes::run [lrange $argv 1 end]] > 0}]
    }
    # the record again from the logs of the last runs, running nothing
    if {[lindex $argv 0] eq "report"} {
        exit [expr {[modes::run none] > 0}]
    }
    exit [expr {[modes::run] > 0}]
}
