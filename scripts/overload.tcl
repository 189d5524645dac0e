#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] echo_run.tcl]

namespace eval overload {
    variable full_scale 0.8    ;# V differential
    variable common 0.9        ;# V, integrator outputs
    variable swing 0.5         ;# V a side from common, the states' design range
    variable tolerance 0.02    ;# 2 % FS, in units of bit density
    variable window 128        ;# cycles of each density
    variable shorter {32 64}   ;# windows whose spread is shown beside it
    variable span 256          ;# windows that must follow the count, all recovered
    variable config datasheet/runs.toml
    variable output doc/overload.rst
}

# DENSITY OF EVERY WINDOW
# The density of window k is taken over bits k to k + width - 1.
proc overload::densities {bits width} {
    set count [llength $bits]
    if {$width < 1 || $count < $width} {
        error "$count bits hold no window of $width"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "a bit reads '$bit'"
        }
    }
    set ones [tcl::mathop::+ 0 {*}[lrange $bits 0 [expr {$width - 1}]]]
    set result [list [expr {(2.0 * $ones - $width) / $width}]]
    for {set k 1} {$k + $width <= $count} {incr k} {
        incr ones [expr {[lindex $bits [expr {$k + $width - 1}]] - [lindex $bits [expr {$k - 1}]]}]
        lappend result [expr {(2.0 * $ones - $width) / $width}]
    }
    return $result
}

# CYCLES TO RECOVER
# bits start at the first clock edge after the step. Returns the first cycle
# from which every window's density lies within the tolerance of the target,
# and fails when fewer than span windows follow it.
proc overload::recovery {bits target width} {
    variable tolerance
    variable span
    set last -1
    set k 0
    foreach density [densities $bits $width] {
        if {abs($density - $target) > $tolerance + 1e-12} {
            set last $k
        }
        incr k
    }
    set cycles [expr {$last + 1}]
    if {$k - $cycles < $span} {
        error "only [expr {$k - $cycles}] windows of $width cycles stay recovered, $span are needed"
    }
    return $cycles
}

# LARGEST DEVIATION OF THE WINDOWS FROM A CYCLE ON
proc overload::spread {bits target width first} {
    set worst 0.0
    set all [densities $bits $width]
    if {$first >= [llength $all]} {
        error "no $width-cycle window starts at cycle $first or later"
    }
    foreach density [lrange $all $first end] {
        set worst [expr {max($worst, abs($density - $target))}]
    }
    return $worst
}

# LARGEST EXCURSION OF EACH SIDE
# Returns the excursion from the common level with its sign, for each column.
proc overload::excursions {times columns t0 t1} {
    variable common
    set result {}
    foreach values $columns {
        set peak 0.0
        foreach t $times v $values {
            if {$t < $t0 || $t > $t1} {
                continue
            }
            if {abs($v - $common) > abs($peak)} {
                set peak [expr {$v - $common}]
            }
        }
        lappend result $peak
    }
    return $result
}

# CYCLES UNTIL THE STATES STAY IN RANGE
# Returns the number of edges after t0 up to the last sample at which any
# column lies more than swing from the common level.
proc overload::settled {times columns edges t0} {
    variable common
    variable swing
    set last $t0
    foreach values $columns {
        foreach t $times v $values {
            if {$t > $last && abs($v - $common) > $swing} {
                set last $t
            }
        }
    }
    set cycles 0
    foreach edge $edges {
        if {$edge > $t0 && $edge <= $last} {
            incr cycles
        }
    }
    if {$last > [lindex $edges end]} {
        error "the integrators are still out of range at the last clock edge"
    }
    return $cycles
}

# FIGURES OF THE RUN
# Columns after time: clk dout input x1p x1n x2p x2n
proc overload::run_figures {path} {
    variable full_scale
    variable window
    variable shorter
    set table [wave::read $path]
    set names [dict keys $table]
    if {[llength $names] != 8} {
        error "$path has [llength $names] columns, expected 8"
    }
    lassign [lrange $names 1 end] clk dout input x1p x1n x2p x2n
    set times [dict get $table time]
    set applied [dict get $table $input]

    # steps of the input
    set before [lindex $applied 0]
    set after [lindex $applied end]
    set over [tcl::mathfunc::max {*}$applied]
    if {$over - max($before, $after) < 0.1 * $full_scale} {
        error "$path holds no overload step"
    }
    set ups [wave::crossings $times $applied [expr {($before + $over) / 2.0}] rise]
    set downs [wave::crossings $times $applied [expr {($over + $after) / 2.0}] fall]
    if {[llength $ups] != 1 || [llength $downs] != 1} {
        error "$path has [llength $ups] rising and [llength $downs] falling input steps, expected one each"
    }
    set up [lindex $ups 0]
    set down [lindex $downs 0]

    lassign [wave::bits $times [dict get $table $clk] [dict get $table $dout]] rises bits
    set edges [lrange $rises 0 end-1]
    set first [llength $edges]
    set held 0
    set k 0
    foreach edge $edges {
        if {$edge > $up && $edge < $down} {
            incr held
        }
        if {$edge > $down && $k < $first} {
            set first $k
        }
        incr k
    }
    if {$first >= [llength $bits]} {
        error "$path has no clock edge after the step"
    }
    set later [lrange $bits $first end]
    set target [expr {$after / $full_scale}]

    # recovery, then the steady state from one window past it
    set start [recovery $later $target $window]
    set settled [expr {$start + $window}]
    set figures [dict create \
        input_before_v $before input_over_v $over input_after_v $after \
        overload_cycles $held cycles_after [llength $later] \
        recovery_cycles $start window_cycles $window]
    foreach width [concat $shorter $window] {
        dict set figures spread_${width}_pct [expr {100.0 * [spread $later $target $width $settled]}]
    }
    set whole [expr {([llength $later] - $settled) / $window * $window}]
    set steady [lrange $later $settled [expr {$settled + $whole - 1}]]
    dict set figures density_after [expr {(2.0 * [tcl::mathop::+ {*}$steady] - [llength $steady]) / [llength $steady]}]

    set columns [lmap name [list $x1p $x1n $x2p $x2n] {dict get $table $name}]
    dict set figures states_cycles [settled $times $columns $edges $down]
    foreach side {x1p x1n x2p x2n} peak [excursions $times $columns $up $down] {
        dict set figures ${side}_peak_v $peak
    }
    set recovered [lindex $edges [expr {$first + $start}]]
    foreach side {x1p x1n x2p x2n} peak [excursions $times $columns $down $recovered] {
        dict set figures ${side}_after_peak_v $peak
    }
    dict set figures bits [join [lrange $bits [expr {max(0, $first - 8)}] [expr {$first + $start + 15}]] ""]
    dict set figures bits_from [expr {min(8, $first)}]
    return $figures
}

proc overload::print_figures {directory} {
    variable window
    variable shorter
    set figures [run_figures [file join $directory overload.dat]]
    foreach name {overload_cycles cycles_after window_cycles recovery_cycles states_cycles} {
        puts "$name = [dict get $figures $name]"
    }
    set names {input_before_v input_over_v input_after_v density_after}
    foreach width [concat $shorter $window] {
        lappend names spread_${width}_pct
    }
    foreach name [concat $names {x1p_peak_v x1n_peak_v x2p_peak_v x2n_peak_v
            x1p_after_peak_v x1n_after_peak_v x2p_after_peak_v x2n_after_peak_v}] {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
}

# RUN
# Returns the command, its exit status, its minutes and its output lines.
proc overload::run {} {
    variable config
    set command [list signoff sim $config overload --corner tt]
    puts "overload: $command"
    return [echo_run $command]
}

# RECORD
# Returns the number of runs and checks that failed.
proc overload::record {command status minutes lines path} {
    variable window
    variable shorter
    variable tolerance
    variable span
    variable swing

    set figures [dict create]
    set body "no result line"
    set folder ""
    foreach line $lines {
        if {[regexp {^overload tt: (.*)$} $line -> body]} {
            foreach pair [split $body ,] {
                if {[regexp {^\s*(\S+)=(\S+)\s*$} $pair -> name value]} {
                    dict set figures $name $value
                }
            }
        }
        regexp {runs in (\S+)$} $line -> folder
    }

    set labels [list \
        overload_cycles "cycles at +1.0 V" "" \
        recovery_cycles "cycles to recover, $window-cycle window" "" \
        states_cycles "cycles until every integrator side stays within $swing V of 0.9 V" "" \
        density_after "density from one window past the recovered cycle to the end" ""]
    foreach width [concat $shorter $window] {
        lappend labels spread_${width}_pct "largest deviation of a $width-cycle window, likewise" "% FS"
    }
    foreach side {x1p x1n x2p x2n} {
        lappend labels ${side}_peak_v "$side, largest excursion from 0.9 V in the overload" V
    }
    foreach side {x1p x1n x2p x2n} {
        lappend labels ${side}_after_peak_v "$side, largest excursion while recovering" V
    }
    lappend labels ngspice_wall_s "ngspice wall time" s ngspice_cpu_s "ngspice CPU time" s

    set failures 0
    set rows {}
    set missing {}
    foreach {name text unit} $labels {
        if {[dict exists $figures $name]} {
            lappend rows [list $text [dict get $figures $name] $unit]
        } else {
            lappend missing $name
            lappend rows [list $text missing $unit]
        }
    }
    if {[llength $missing]} {
        incr failures
    }
    set bits ""
    set table [file join $folder overload tt overload.dat]
    if {$folder eq "" || [catch {run_figures $table} result]} {
        incr failures
    } else {
        set bits [dict get $result bits]
        set bits_from [dict get $result bits_from]
    }

    set channel [open $path w]
    puts $channel ".. Written by scripts/overload.tcl (make overload); rerun it rather than edit this file."
    puts $channel ""
    puts $channel "Overload recovery"
    puts $channel "================="
    puts $channel ""
    puts $channel "The whole loop is run at tt (1.8 V, 27 C) with the first integrator drawn"
    puts $channel "and extracted (capacitance only) and the other cells as schematics, one"
    puts $channel "modulator copy, vrefp at 1.3 V and vrefn at 0.5 V through 100 Ohm. The input"
    puts $channel "is +0.4 V differential for 50 clock cycles, +1.0 V (1.25 of full scale) for"
    puts $channel "the next 100 and +0.4 V again for 600 cycles. Each step is placed a quarter"
    puts $channel "period before a rising clock edge."
    puts $channel ""
    puts $channel "Recovery is counted in clock cycles from the first rising edge after the"
    puts $channel "step back to +0.4 V. Cycle k is recovered when the density of the $window bits"
    puts $channel "from cycle k on lies within [format %g [expr {100 * $tolerance}]] % FS of 0.5. The count is the first cycle"
    puts $channel "after which every later cycle is recovered, and at least $span windows must"
    puts $channel "follow it in the record. Because the window starts at the cycle counted,"
    puts $channel "its length adds nothing to the count."
    puts $channel ""
    puts $channel "The window must be long enough for the recovered loop to stay inside the"
    puts $channel "band. A recovered loop at 0.5 FS still gains or loses a bit in a short"
    puts $channel "window as its pattern shifts, and one bit in W cycles is 200 / W % FS:"
    puts $channel "[format %.2f [expr {200.0 / [lindex $shorter 0]}]] % FS for [lindex $shorter 0] cycles and [format %.2f [expr {200.0 / $window}]] % FS for $window cycles, the shortest"
    puts $channel "power of two for which one bit lies inside 2 % FS. The table gives the"
    puts $channel "largest deviation of each window from one $window-cycle window past the"
    puts $channel "recovered cycle to the end of the record. A $window-cycle window lets one"
    puts $channel "stray bit of the transient in, so the state count is given beside it. It"
    puts $channel "is the number of cycles until every side of both integrators stays within"
    puts $channel "$swing V of 0.9 V, the range that the states are scaled to."
    puts $channel ""
    puts $channel "Command: ``$command`` (exit status $status, [format %.0f $minutes] minutes)"
    puts $channel ""
    if {[llength $missing]} {
        puts $channel "The run gave no figures for [join $missing {, }]: $body"
        puts $channel ""
    }
    set widths {6 5 4}
    foreach row $rows {
        foreach i {0 1 2} {
            lset widths $i [expr {max([lindex $widths $i], [string length [lindex $row $i]])}]
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format "%-[lindex $widths 0]s  %-[lindex $widths 1]s  %s"
    puts $channel $rule
    puts $channel [string trimright [format $format figure value unit]]
    puts $channel $rule
    foreach row $rows {
        puts $channel [string trimright [format $format {*}$row]]
    }
    puts $channel $rule
    puts $channel ""
    puts $channel "The overload lasts from the step up to the step down, and recovering from"
    puts $channel "the step down to the recovered cycle."
    if {$bits ne ""} {
        puts $channel ""
        puts $channel "Bits from [format %d $bits_from] cycles before the step down to 16 cycles past the recovered"
        puts $channel "cycle, with a bar before the first edge after the step:"
        puts $channel ""
        puts $channel "    [string range $bits 0 [expr {$bits_from - 1}]] | [string range $bits $bits_from end]"
    }
    puts $channel ""
    puts $channel "Runs or checks that failed: $failures"
    close $channel
    puts "overload: $failures failures, written to $path"
    return $failures
}

proc overload::main {} {
    variable output
    lassign [run] command status minutes lines
    set failures [record $command $status $minutes $lines $output]
    return [expr {$failures > 0 || $status != 0}]
}

# ENTRY
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "figures"} {
        set directory [figures_folder overload $argv]
        if {[catch {overload::print_figures $directory} message]} {
            puts stderr "overload: $message"
            exit 1
        }
        exit 0
    }
    if {$argc > 0} {
        puts stderr "usage: overload.tcl ?figures ?folder??"
        exit 1
    }
    exit [overload::main]
}
