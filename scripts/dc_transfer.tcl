#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] echo_run.tcl]
source [file join [file dirname [file normalize [info script]]] rst_table.tcl]

namespace eval dc_transfer {
    variable settle 50         ;# cycles before the count
    variable counted 600       ;# cycles counted
    variable full_scale 0.8    ;# V differential
    variable common 0.9        ;# V, integrator outputs
    variable k1 0.3            ;# a1 = k1 fs g
    variable scale {tt 1.0 ss_cold 0.81}   ;# g, the R C product of each corner against tt
    variable inputs {-0.7 -0.525 -0.35 -0.175 0 0.175 0.35 0.525 0.7}
    variable corners {tt ss_cold}
    variable config datasheet/runs.toml
    variable output doc/dc_transfer.rst
    variable cores 4

    # SIGN OF THE CORRECTION
    # The OTA has inp on sumn, and each half of C1 runs from a summing node
    # to the output on its own side, so the first integrator inverts:
    # d(x1p - x1n)/dt = -(vin - 2 v (vrefp - vrefn) p(t)) / (R1 C1), with v = +1
    # while dout is 1 (up puts vrefp on headp and vrefn on headn, which feeds
    # sump). Over N cycles V1 therefore changes by -a1 Ts N Vfs (u - density),
    # and u = density - dV1 / (Vfs a1 N Ts).
    variable sign -1
}

proc dc_transfer::corner_scale {corner} {
    variable scale
    if {![dict exists $scale $corner]} {
        error "no loop coefficient scale known for corner '$corner'"
    }
    return [dict get $scale $corner]
}

# DENSITY CORRECTED BY THE FIRST INTEGRATOR
# delta is V1(end) - V1(start) in volts, over counted cycles.
proc dc_transfer::corrected {density delta counted g {sign ""}} {
    variable full_scale
    variable k1
    if {$sign eq ""} {
        set sign $dc_transfer::sign
    }
    foreach value [list $density $delta $counted $g] {
        if {![string is double -strict $value]} {
            error "corrected density needs numbers, got '$value'"
        }
    }
    if {$counted <= 0 || $g <= 0} {
        error "corrected density needs a positive count and scale"
    }
    return [expr {$density + $sign * $delta / ($full_scale * $k1 * $g * $counted)}]
}

# STRAIGHT LINE BY LEAST SQUARES
# Returns {slope intercept rms}, rms being the residual.
proc dc_transfer::fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys] || $count < 3} {
        error "a line fit needs at least three pairs, got $count x and [llength $ys] y"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            error "a line fit needs numbers, got '$value'"
        }
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "a line fit needs more than one distinct x"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($y - $slope * $x - $intercept) ** 2}]
    }
    return [list $slope $intercept [expr {sqrt($sum / $count)}]]
}

# FIGURES OF ONE RUN
# Columns after time: clk dout input x1p x1n x2p x2n
proc dc_transfer::run_figures {path} {
    variable settle
    variable counted
    variable common
    set table [wave::read $path]
    set names [dict keys $table]
    if {[llength $names] != 8} {
        error "$path has [llength $names] columns, expected 8"
    }
    lassign [lrange $names 1 end] clk dout input x1p x1n x2p x2n
    set times [dict get $table time]
    foreach name [lrange $names 1 end] {
        set wave($name) [dict get $table $name]
    }

    lassign [wave::bits $times $wave($clk) $wave($dout)] rises bits
    if {[llength $rises] < $settle + $counted + 1} {
        error "$path has [llength $rises] clock edges, needs [expr {$settle + $counted + 1}]"
    }
    set ones [tcl::mathop::+ {*}[lrange $bits $settle [expr {$settle + $counted - 1}]]]
    set start [lindex $rises $settle]
    set stop [lindex $rises [expr {$settle + $counted}]]

    set v1_start [expr {[wave::at $times $wave($x1p) $start] - [wave::at $times $wave($x1n) $start]}]
    set v1_end [expr {[wave::at $times $wave($x1p) $stop] - [wave::at $times $wave($x1n) $stop]}]

    set swing1 [wave::swing $times $wave($x1p) $wave($x1n) $common $start $stop]
    set swing2 [wave::swing $times $wave($x2p) $wave($x2n) $common $start $stop]

    return [dict create \
        input [wave::mean $times $wave($input) $start $stop] \
        density [expr {(2.0 * $ones - $counted) / $counted}] \
        v1_start $v1_start \
        v1_end $v1_end \
        swing1 $swing1 \
        swing2 $swing2]
}

proc dc_transfer::print_figures {directory corner} {
    variable full_scale
    variable counted
    set g [corner_scale $corner]
    set figures [run_figures [file join $directory dc_transfer.dat]]
    set delta [expr {[dict get $figures v1_end] - [dict get $figures v1_start]}]
    set density [dict get $figures density]
    set target [expr {[dict get $figures input] / $full_scale}]
    set fixed [corrected $density $delta $counted $g]
    puts [format "input_v = %.6f" [dict get $figures input]]
    puts [format "density = %.6f" $density]
    puts [format "v1_start_v = %.6f" [dict get $figures v1_start]]
    puts [format "v1_end_v = %.6f" [dict get $figures v1_end]]
    puts [format "density_corrected = %.6f" $fixed]
    puts [format "error_pct = %.4f" [expr {100.0 * ($fixed - $target)}]]
    puts [format "raw_error_pct = %.4f" [expr {100.0 * ($density - $target)}]]
    puts [format "v1_peak_v = %.4f" [dict get $figures swing1]]
    puts [format "v2_peak_v = %.4f" [dict get $figures swing2]]
}

# SWEEP
# Returns the command, its exit status, its minutes and its output lines.
proc dc_transfer::sweep {} {
    variable inputs
    variable corners
    variable config
    variable cores
    set command [list signoff sim $config dc_transfer --corner [join $corners ,] \
        --at vin=[join $inputs ,] -j $cores]
    puts "dc_transfer: $command"
    return [echo_run $command]
}

# RECORD
# Returns the number of runs and checks that failed.
proc dc_transfer::record {command status minutes lines path} {
    variable inputs
    variable corners
    variable cores
    variable full_scale
    variable counted
    variable settle

    set results [dict create]
    foreach line $lines {
        if {[regexp {^dc_transfer (\S+) vin=(\S+): (.*)$} $line -> corner input body]} {
            set figures [dict create]
            foreach pair [split $body ,] {
                if {[regexp {^\s*(\S+)=(\S+)\s*$} $pair -> name value]} {
                    dict set figures $name $value
                }
            }
            dict set results $corner [format %g $input] [dict create figures $figures text $body]
        }
    }

    set needed {input_v density v1_start_v v1_end_v density_corrected error_pct
        v1_peak_v v2_peak_v ngspice_wall_s ngspice_cpu_s}
    set failures 0
    set sections {}
    set summary {}
    foreach corner $corners {
        set g [corner_scale $corner]
        set rows {}
        set notes {}
        set xs {}
        set raw {}
        set fixed {}
        set reversed {}
        set errors {}
        foreach input $inputs {
            set key [format %g $input]
            if {![dict exists $results $corner $key]} {
                incr failures
                lappend notes "$input V: no result line (exit status $status)"
                continue
            }
            set figures [dict get $results $corner $key figures]
            set missing [lmap name $needed {
                if {[dict exists $figures $name]} continue
                set name
            }]
            if {[llength $missing]} {
                incr failures
                lappend notes "$input V: [dict get $results $corner $key text]"
                continue
            }
            dict with figures {}
            set delta [expr {$v1_end_v - $v1_start_v}]
            lappend xs [expr {$input_v / $full_scale}]
            lappend raw $density
            lappend fixed $density_corrected
            lappend reversed [corrected $density $delta $counted $g [expr {-$dc_transfer::sign}]]
            lappend errors $error_pct
            lappend rows [list [format %+.3f $input_v] [format %+.4f $density] \
                [format %+.1f [expr {1e3 * $delta}]] [format %+.5f $density_corrected] \
                [format %+.3f $error_pct] [format %.3f $v1_peak_v] [format %.3f $v2_peak_v] \
                [format %.0f $ngspice_wall_s] [format %.0f $ngspice_cpu_s]]
        }

        if {[llength $xs] == [llength $inputs]} {
            lassign [fit $xs $fixed] slope intercept residual
            lassign [fit $xs $raw] - - raw_residual
            lassign [fit $xs $reversed] - - reversed_residual
            set worst [tcl::mathfunc::max {*}[lmap value $errors {expr {abs($value)}}]]
            lappend summary [list $corner [format %+.3f [expr {100.0 * ($slope - 1.0)}]] \
                [format %+.4f [expr {100.0 * $intercept}]] [format %+.3f [expr {1e3 * $intercept * $full_scale}]] \
                [format %.3f $worst] [format %.4f [expr {100.0 * $residual}]] \
                [format %.4f [expr {100.0 * $raw_residual}]] [format %.4f [expr {100.0 * $reversed_residual}]]]
            if {$reversed_residual <= $residual} {
                incr failures
                lappend notes "The correction with its sign reversed fits the line better than the derived sign."
            }
            puts [format "dc_transfer %s: gain_error_pct=%.4f offset_pct=%.4f worst_error_pct=%.4f" \
                $corner [expr {100.0 * ($slope - 1.0)}] [expr {100.0 * $intercept}] $worst]
        } else {
            lappend notes "No line is fitted, because [expr {[llength $inputs] - [llength $xs]}] of the [llength $inputs] inputs have no figures."
        }
        lappend sections [list $corner $rows $notes]
    }

    set corner_text {
        tt      "tt, 1.8 V, 27 C"
        ss_cold "ss, 1.62 V, -40 C, resistors and capacitors high"
    }
    set channel [open $path w]
    puts $channel ".. Written by scripts/dc_transfer.tcl (make dc-transfer); rerun it rather than edit this file."
    puts $channel ""
    puts $channel "DC transfer"
    puts $channel "==========="
    puts $channel ""
    puts $channel "The whole loop is run at nine DC inputs from -0.7 V to +0.7 V differential,"
    puts $channel "with the first integrator drawn and extracted (capacitance only) and the"
    puts $channel "other cells as schematics. Each run holds one modulator copy, with vrefp at"
    puts $channel "1.3 V and vrefn at 0.5 V through 100 Ohm, and counts the bits over $counted clock"
    puts $channel "cycles after $settle settling cycles. The raw density is 2 ones / N - 1."
    puts $channel ""
    puts $channel "A count over N cycles is quantized to 2 / N. We therefore correct each"
    puts $channel "density by the first integrator's change of state over the counted window,"
    puts $channel "with V1 = v(x1p) - v(x1n) read at the window's first and last rising clock"
    puts $channel "edge:"
    puts $channel ""
    puts $channel "    corrected = density - (V1(end) - V1(start)) / (Vfs a1 N Ts),  a1 Ts = 0.3 g"
    puts $channel ""
    puts $channel "The minus sign holds because the first integrator inverts. Vfs is 0.8 V and"
    puts $channel "g is the corner's R C product against tt. The error is the corrected"
    puts $channel "density less the input, in percent of full scale. A straight line is"
    puts $channel "fitted to the corrected density against the input in units of full scale,"
    puts $channel "and its slope less 1 is the gain error."
    puts $channel ""
    puts $channel "Command: ``$command`` (exit status $status, [format %.0f $minutes] minutes)"
    puts $channel ""
    foreach corner $corners {
        puts $channel "- $corner: [dict get $corner_text $corner], g = [corner_scale $corner]"
    }
    puts $channel ""
    puts $channel "Fit"
    puts $channel "---"
    puts $channel ""
    puts $channel "The residuals are rms, in % FS, of the corrected density, of the raw"
    puts $channel "density and of the density corrected with the opposite sign. The derived"
    puts $channel "sign must give the smallest."
    puts $channel ""
    if {[llength $summary]} {
        puts $channel [rst_table {corner "gain error (%)" "offset (% FS)" "offset (mV)" "largest error (% FS)" \
            "residual" "raw" "sign reversed"} $summary]
    } else {
        puts $channel "No corner has a fit."
    }
    set header {"input (V)" density "dV1 (mV)" corrected "error (% FS)" "V1 peak (V)" "V2 peak (V)" "wall (s)" "CPU (s)"}
    foreach section $sections {
        lassign $section corner rows notes
        puts $channel ""
        puts $channel $corner
        puts $channel [string repeat - [string length $corner]]
        puts $channel ""
        if {[llength $rows]} {
            puts $channel [rst_table $header $rows]
        }
        foreach note $notes {
            puts $channel ""
            puts $channel "- $note"
        }
    }
    puts $channel ""
    puts $channel "dV1 is the change of V1 over the counted window. The peaks are the largest"
    puts $channel "excursion of either side of each integrator from 0.9 V in that window. The"
    puts $channel "times are those of each ngspice run, with $cores runs side by side."
    puts $channel ""
    puts $channel "Runs or checks that failed: $failures"
    close $channel
    puts "dc_transfer: $failures failures, written to $path"
    return $failures
}

proc dc_transfer::main {} {
    variable output
    lassign [sweep] command status minutes lines
    set failures [record $command $status $minutes $lines $output]
    return [expr {$failures > 0 || $status != 0}]
}

# ENTRY
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "figures"} {
        set directory [figures_folder dc_transfer $argv]
        if {![info exists env(SIGNOFF_CORNER)]} {
            puts stderr "dc_transfer: SIGNOFF_CORNER is not set"
            exit 1
        }
        if {[catch {dc_transfer::print_figures $directory $env(SIGNOFF_CORNER)} message]} {
            puts stderr "dc_transfer: $message"
            exit 1
        }
        exit 0
    }
    if {$argc > 0} {
        puts stderr "usage: dc_transfer.tcl ?figures ?folder??"
        exit 1
    }
    exit [dc_transfer::main]
}
