# Model parameters from the block runs at one corner.

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] command_deck.tcl]

namespace eval model_parameters {
    variable blocks             ;# figures of the last block runs, by run
    variable settle 8          ;# loop periods before the DAC pulses are read
    variable ramp_start -20e-3 ;# comparator input at the first rising edge, V
    variable ramp_step 1e-3    ;# its rise each period, V
}

# DAC levels and edges and each integrator's coefficients from the loop
# record, and the comparator's offset from its ramp. Columns after time: clk
# dout, the first DAC's headp headn, the second DAC's headp headn, the lone
# comparator's bit and its ramp, the modulator's input pins vinp vinn and the
# integrator outputs x1p x1n x2p x2n.
proc model_parameters::edges {table} {
    variable settle
    variable ramp_start
    variable ramp_step
    set names [dict keys $table]
    if {[llength $names] != 15} {
        error "the edge record has [llength $names] columns, expected 15"
    }
    lassign [lrange $names 1 end] clk dout h1p h1n h2p h2n cmp_dout ramp inp inn x1p x1n x2p x2n
    set times [dict get $table time]
    set clock [dict get $table $clk]

    # Each DAC's drive is its head voltage in the sense of the input, as if
    # the summing nodes were ideal, because the model makes the summing
    # nodes' error itself from the OTA's gain and bandwidth. headn feeds sump
    # in the first integrator and headp feeds sump in the second.
    set dac1 {}
    set dac2 {}
    foreach a [dict get $table $h1p] b [dict get $table $h1n] e [dict get $table $h2p] f [dict get $table $h2n] {
        lappend dac1 [expr {$b - $a}]
        lappend dac2 [expr {$e - $f}]
    }
    foreach name {input v1 v2} positive [list $inp $x1p $x2p] negative [list $inn $x1n $x2n] {
        set $name {}
        foreach p [dict get $table $positive] n [dict get $table $negative] {
            lappend $name [expr {$p - $n}]
        }
    }

    lassign [wave::bits $times $clock [dict get $table $dout]] rises bits
    set half [expr {0.5 * [tcl::mathfunc::max {*}$clock]}]
    set falls [wave::crossings $times $clock $half fall]
    if {[llength $rises] < $settle + 4} {
        error "the edge record has [llength $rises] clock periods, needs [expr {$settle + 4}]"
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]

    # PULSES
    # A level is the pulse's charge over its width in the model's shape, so
    # the charge is exact whatever the edges look like.
    set sums [dict create 1,1 0.0 1,0 0.0 2,1 0.0 2,0 0.0]
    set counts [dict create 1 0 0 0]
    set opens {}
    set closes {}
    set rise_times {}
    set fall_times {}
    foreach name {steps1 steps2 inputs1 inputs2 pulses1 pulses2} {
        set $name {}
    }
    for {set k $settle} {$k < [llength $rises] - 1} {incr k} {
        set start [lindex $rises $k]
        set next [lindex $rises [expr {$k + 1}]]
        set fall ""
        foreach t $falls {
            if {$t > $start && $t < $next} {
                set fall $t
                break
            }
        }
        if {$fall eq ""} {
            error "period $k has no falling clock edge"
        }
        set bit [lindex $bits $k]
        set middle [wave::at $times $dac1 [expr {$start + $period / 4.0}]]
        set direction [expr {$middle > 0 ? "rise" : "fall"}]
        set back [expr {$middle > 0 ? "fall" : "rise"}]
        set crossing {}
        foreach share {0.1 0.5 0.9} {
            set up [wave::first_crossing $times $dac1 [expr {$share * $middle}] $direction $start $fall]
            set down [wave::first_crossing $times $dac1 [expr {$share * $middle}] $back $fall $next]
            if {$up eq "" || $down eq ""} {
                error "period $k: the first DAC's pulse does not cross [expr {100 * $share}] % of its level"
            }
            dict set crossing up$share $up
            dict set crossing down$share $down
        }
        set rise [expr {([dict get $crossing up0.9] - [dict get $crossing up0.1]) / 0.8}]
        set drop [expr {([dict get $crossing down0.1] - [dict get $crossing down0.9]) / 0.8}]
        set open [expr {[dict get $crossing up0.5] - $start - $rise / 2.0}]
        set close [expr {[dict get $crossing down0.5] - $fall - $drop / 2.0}]
        lappend rise_times $rise
        lappend fall_times $drop
        lappend opens $open
        lappend closes $close
        set width [expr {($fall + $close) - ($start + $open) - $rise / 2.0 + $drop / 2.0}]
        dict incr counts $bit

        # one period of each integrator: its step, input and DAC areas
        set span [expr {$next - $start}]
        lappend steps1 [expr {[wave::at $times $v1 $next] - [wave::at $times $v1 $start]}]
        lappend steps2 [expr {[wave::at $times $v2 $next] - [wave::at $times $v2 $start]}]
        lappend inputs1 [expr {[wave::mean $times $input $start $next] * $span}]
        lappend inputs2 [expr {[wave::mean $times $v1 $start $next] * $span}]
        lappend pulses1 [expr {[wave::mean $times $dac1 $start $next] * $span}]
        lappend pulses2 [expr {[wave::mean $times $dac2 $start $next] * $span}]

        foreach index {1 2} wave [list $dac1 $dac2] {
            set charge [expr {[wave::mean $times $wave $start $next] * ($next - $start)}]
            dict set sums $index,$bit [expr {[dict get $sums $index,$bit] + $charge / $width}]
        }
    }
    foreach bit {0 1} {
        if {[dict get $counts $bit] == 0} {
            error "the loop decided no $bit after settling, so the DAC level of bit $bit is unknown"
        }
    }
    set mean [list apply {{values} {expr {[tcl::mathop::+ {*}$values] / double([llength $values])}}}]

    # COEFFICIENTS
    # Each integrator steps in a period by -a (input area + ratio x DAC area),
    # fitted by least squares over the counted periods.
    lassign [fit_integrator $steps1 $inputs1 $pulses1] a1 ratio1
    lassign [fit_integrator $steps2 $inputs2 $pulses2] a2 ratio2

    # COMPARATOR
    # The comparator remembers its last decisions by several millivolts,
    # so near its trip point the bits on the ramp are mixed. The trip point is
    # taken where the ramp has as many 0 decisions below it as it gave; the
    # ramp's ends must be settled.
    # Its first two decisions come before the comparator has settled from
    # the operating point and are not counted.
    lassign [wave::bits $times $clock [dict get $table $cmp_dout]] cmp_rises cmp_bits
    set cmp_bits [lrange $cmp_bits 2 end]
    if {[llength $cmp_bits] < 8} {
        error "the comparator's ramp record has [llength $cmp_bits] counted decisions"
    }
    if {[lrange $cmp_bits 0 2] ne {0 0 0} || [lrange $cmp_bits end-2 end] ne {1 1 1}} {
        error "the comparator's ramp does not start with 0 and end with 1 decisions: $cmp_bits"
    }
    set zeros [llength [lsearch -all -exact $cmp_bits 0]]
    set trip [expr {$ramp_start + (2 + $zeros - 0.5) * $ramp_step}]

    return [dict create \
        A1 $a1 RATIO1 $ratio1 A2 $a2 RATIO2 $ratio2 \
        DAC1_ONE [expr {[dict get $sums 1,1] / [dict get $counts 1]}] \
        DAC1_ZERO [expr {[dict get $sums 1,0] / [dict get $counts 0]}] \
        DAC2_ONE [expr {[dict get $sums 2,1] / [dict get $counts 1]}] \
        DAC2_ZERO [expr {[dict get $sums 2,0] / [dict get $counts 0]}] \
        OPEN_DELAY [{*}$mean $opens] \
        CLOSE_DELAY [{*}$mean $closes] \
        RISE [{*}$mean $rise_times] \
        FALL [{*}$mean $fall_times] \
        OFFSET [expr {-$trip}]]
}

# Least squares of step = -a input - b pulse; returns {a b/a}
proc model_parameters::fit_integrator {steps inputs pulses} {
    set suu 0.0
    set sup 0.0
    set spp 0.0
    set syu 0.0
    set syp 0.0
    foreach y $steps u $inputs p $pulses {
        set suu [expr {$suu + $u * $u}]
        set sup [expr {$sup + $u * $p}]
        set spp [expr {$spp + $p * $p}]
        set syu [expr {$syu - $y * $u}]
        set syp [expr {$syp - $y * $p}]
    }
    set determinant [expr {$suu * $spp - $sup * $sup}]
    if {abs($determinant) <= 1e-9 * $suu * $spp} {
        error "the integrator's input and DAC areas are not independent, so no coefficient can be fitted"
    }
    set a [expr {($syu * $spp - $syp * $sup) / $determinant}]
    set b [expr {($suu * $syp - $sup * $syu) / $determinant}]
    if {$a <= 0} {
        error "the fitted integrator coefficient $a is not positive"
    }
    return [list $a [expr {$b / $a}]]
}

# The model's parameters from the figures of the block runs
proc model_parameters::assemble {ota1 ota2 noise integrators edges} {
    set parameters [dict create]
    dict set parameters GAIN1 [expr {pow(10.0, [dict get $ota1 gain_db] / 20.0)}]
    dict set parameters GAIN2 [expr {pow(10.0, [dict get $ota2 gain_db] / 20.0)}]
    dict set parameters BANDWIDTH1 [expr {1e6 * [dict get $ota1 ugb_mhz]}]
    dict set parameters BANDWIDTH2 [expr {1e6 * [dict get $ota2 ugb_mhz]}]
    dict set parameters CLIP1 [expr {min(abs([dict get $integrators v1_high]), abs([dict get $integrators v1_low]))}]
    dict set parameters CLIP2 [expr {min(abs([dict get $integrators v2_high]), abs([dict get $integrators v2_low]))}]
    # The noise run gives the band's total, which the model spreads as white noise.
    dict set parameters NOISE_DENSITY [expr {1e-6 * [dict get $noise vn_uvrms] / sqrt(16000.0 - 20.0)}]
    dict for {name value} $edges {
        dict set parameters $name $value
    }
    dict for {name value} $parameters {
        if {![string is double -strict $value]} {
            error "model parameter $name = '$value' is not a number"
        }
    }
    foreach name {A1 A2 GAIN1 GAIN2 BANDWIDTH1 BANDWIDTH2 CLIP1 CLIP2 RISE FALL} {
        if {[dict get $parameters $name] <= 0} {
            error "model parameter $name = [dict get $parameters $name] must be positive"
        }
    }
    return $parameters
}

# The same parameters with the difference of the rising and falling edges
# doubled: the slower edge grows by that difference from the same start.
proc model_parameters::asymmetric {parameters} {
    set rise [dict get $parameters RISE]
    set fall [dict get $parameters FALL]
    if {$fall >= $rise} {
        dict set parameters FALL [expr {2.0 * $fall - $rise}]
    } else {
        dict set parameters RISE [expr {2.0 * $rise - $fall}]
    }
    return $parameters
}

# Runs the block decks in directory and returns the model's parameters
proc model_parameters::from_blocks {root directory} {
    set runs {
        ota1 benches/ota1.sp {gain_db ugb_mhz}
        ota2 benches/ota2.sp {gain_db ugb_mhz}
        noise benches/noise.sp {vn_uvrms}
        integrators benches/model_integrators.sp {a1 a2 input_kohm v1_high v1_low v2_high v2_low}
        edges benches/model_edges.sp {}
    }
    foreach {name bench wanted} $runs {
        if {[catch {
            set deck [command_deck::write $root $bench [file join $directory $name.sp]]
            set figures($name) [command_deck::figures [command_deck::run $deck] $wanted]
        } message]} {
            error "$name: $message"
        }
    }
    variable blocks
    array set blocks [array get figures]
    set edges [edges [wave::read [file join $directory model_edges.dat]]]
    return [assemble $figures(ota1) $figures(ota2) $figures(noise) $figures(integrators) $edges]
}
