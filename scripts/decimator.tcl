#!/usr/bin/env tclsh
# Sinc3 decimator bench on model bitstreams, and its reset test, in Icarus.
# usage: decimator.tcl ?folder?   (default: $SIGNOFF_DIR)

namespace eval decimator {}

# BITSTREAM FILES
# Checks that a file holds exactly periods lines of 0 or 1; returns the number of ones.
proc decimator::read_bits {path periods} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[llength $lines] != $periods} {
        error "$path has [llength $lines] lines, expected $periods"
    }
    set ones 0
    set number 0
    foreach line $lines {
        incr number
        if {$line eq "1"} {
            incr ones
        } elseif {$line ne "0"} {
            error "$path line $number is \"$line\", not 0 or 1"
        }
    }
    return $ones
}

proc decimator::write_constant {path bit periods} {
    set channel [open $path w]
    puts -nonewline $channel [string repeat "$bit\n" $periods]
    close $channel
}

# FIGURES
# The value of the one line "name = integer" in a bench's output.
proc decimator::figure {text name} {
    set values [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
    if {[llength $values] == 0} {
        error "no line \"$name = ...\""
    }
    if {[llength $values] > 2} {
        error "more than one line \"$name = ...\""
    }
    set value [lindex $values 1]
    if {![string is entier -strict $value]} {
        error "$name = $value is no count"
    }
    return $value
}

# TOOL RUNS
# Runs a command with its output in a log; fails on a non-zero exit or a
# run-time error that vvp reports without one.
proc decimator::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[file tail [lindex $args 0]] failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line -nocase {^(vvp error|error|fatal)\M.*$} $text line]} {
        error "[file tail [lindex $args 0]] reported \"$line\", see $log"
    }
    return $text
}

proc decimator::main {root folder} {
    set periods 65536
    set flat_periods 16384

    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    set model [list $root/model/doorza_modulator.sv $root/model/doorza_modulator_tb.sv]
    set rtl $root/rtl/doorza_sinc3.sv
    set bench $root/verif/doorza_sinc3_tb.sv
    set reset_bench $root/verif/doorza_sinc3_reset_tb.sv
    foreach path [concat $model $rtl $bench $reset_bench] {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }
    file mkdir $folder
    cd $folder

    # MODEL BITSTREAMS
    # name, peak V, Hz, DC V, seed, kind; the overload is 1.25 of full scale
    set streams {
        tone_1k   0.4  1000  0.0 1 tone
        tone_15k  0.04 15000 0.0 2 tone
        overload  0.0  1000  1.0 3 overload
    }
    run modulator_build.log iverilog -g2012 -o modulator.vvp {*}$model
    set plusargs {}
    set index 0
    foreach {name volts hertz dc seed kind} $streams {
        set bits $name.bits
        file delete $bits
        run $name.log vvp -n modulator.vvp +periods=$periods +amplitude=$volts \
            +frequency=$hertz +dc=$dc +bits=$bits +seed=$seed
        set ones [read_bits $bits $periods]
        puts [format "%s: %d periods, %.4f ones" $name $periods [expr {double($ones) / $periods}]]
        incr index
        lappend plusargs +bits$index=$bits +kind$index=$kind
        if {$kind eq "tone"} {
            lappend plusargs +volts$index=$volts +hertz$index=$hertz
        }
    }
    foreach {name bit} {ones 1 zeros 0} {
        write_constant $name.bits $bit $flat_periods
        incr index
        lappend plusargs +bits$index=$name.bits +kind$index=$name
    }

    # SELF-CHECKING BENCH
    run sinc3_tb_build.log iverilog -g2012 -o sinc3_tb.vvp $rtl $bench
    set output [run sinc3_tb.log vvp -n sinc3_tb.vvp {*}$plusargs]
    set failures [figure $output failures]

    # RESET TEST
    run sinc3_reset_tb_build.log iverilog -g2012 -o sinc3_reset_tb.vvp $rtl $reset_bench
    set reset_output [run sinc3_reset_tb.log vvp -n sinc3_reset_tb.vvp]
    set unknown [figure $reset_output unknown_outputs]

    foreach line [split "$output\n$reset_output" \n] {
        if {$line ne "" && ![regexp {^\w+ = |\$finish called} $line]} {
            puts $line
        }
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set folder [expr {$argc > 0 ? [lindex $argv 0] : ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "")}]
    if {$folder eq ""} {
        puts stderr "decimator: no folder given and SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {decimator::main $root [file normalize $folder]} message]} {
        puts stderr "decimator: $message (in [file normalize $folder])"
        exit 1
    }
}
