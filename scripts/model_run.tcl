# Builds and runs the real-number model with Verilator. A parameter set is a
# dict of the model's parameter names and values; any name left out keeps
# the model's default.

namespace eval model_run {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {model/doorza_modulator.sv model/doorza_modulator_tb.sv}
    variable names {
        A1 RATIO1 GAIN1 BANDWIDTH1 CLIP1 A2 RATIO2 GAIN2 BANDWIDTH2 CLIP2
        DAC1_ONE DAC1_ZERO DAC2_ONE DAC2_ZERO OPEN_DELAY CLOSE_DELAY RISE FALL
        OFFSET NOISE_DENSITY JITTER SEED
    }
}

# Compiles the testbench with the parameters into folder; returns the binary
proc model_run::build {folder parameters} {
    variable root
    variable sources
    variable names
    if {[auto_execok verilator] eq ""} {
        error "verilator is not installed"
    }
    set overrides {}
    dict for {name value} $parameters {
        if {$name ni $names} {
            error "the model has no parameter $name"
        }
        if {![string is double -strict $value]} {
            error "parameter $name = '$value' is not a number"
        }
        if {$name eq "SEED"} {
            lappend overrides -G$name=[expr {int($value)}]
        } else {
            lappend overrides -G$name=[format %.12g [expr {double($value)}]]
        }
    }
    file mkdir $folder
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    set command [list verilator --binary --timing -O2 -Wno-fatal -Wno-WIDTHEXPAND \
        --top-module doorza_modulator_tb -Mdir [file join $folder obj] {*}$overrides {*}$paths]
    if {[catch {exec {*}$command 2>@1} output]} {
        set channel [open [file join $folder verilator.log] w]
        puts $channel $output
        close $channel
        error "verilator failed, see [file join $folder verilator.log]"
    }
    set binary [file join $folder obj Vdoorza_modulator_tb]
    if {![file executable $binary]} {
        error "verilator left no $binary"
    }
    return $binary
}

# Runs a built model; options are the testbench's plusargs as a dict
# (periods amplitude frequency dc duty states). Returns the bits as a list.
proc model_run::bits {binary path options} {
    set plusargs [list +bits=$path]
    dict for {name value} $options {
        lappend plusargs +$name=$value
    }
    if {[catch {exec $binary {*}$plusargs 2>@1} output]} {
        error "the model failed: $output"
    }
    if {![file readable $path]} {
        error "the model wrote no $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    set bits [split $text \n]
    if {[dict exists $options periods] && [llength $bits] != [dict get $options periods]} {
        error "the model wrote [llength $bits] bits to $path, not [dict get $options periods]"
    }
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "the model wrote '$bit' to $path"
        }
    }
    return $bits
}
