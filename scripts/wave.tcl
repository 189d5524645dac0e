# Waveform tables written by ngspice's wrdata (wr_singlescale, wr_vecnames)

namespace eval wave {}

# READ
# Returns a dict of column name -> list of values. Every row must carry one
# number for every column, or the read fails.
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "wave: $path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [llength $names]
    if {$columns < 2 || [lindex $names 0] ne "time"} {
        error "wave: $path has no time column in its header"
    }
    foreach name $names {
        set data($name) {}
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "wave: $path line $row has [llength $fields] fields, expected $columns"
        }
        foreach name $names field $fields {
            if {![regexp $number $field]} {
                error "wave: $path line $row has a field that is no number: $field"
            }
            lappend data($name) [expr {double($field)}]
        }
    }

    set previous -Inf
    foreach time $data(time) {
        if {$time < $previous} {
            error "wave: $path time runs backwards at $time"
        }
        set previous $time
    }

    set table [dict create]
    foreach name $names {
        dict set table $name $data($name)
    }
    return $table
}

proc wave::column {table name} {
    if {![dict exists $table $name]} {
        error "wave: no column $name"
    }
    return [dict get $table $name]
}

# INDEX OF THE LAST SAMPLE AT OR BEFORE t
proc wave::index_before {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $high]} {
        error "wave: time $t lies outside the record"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# VALUE AT A TIME, LINEAR
proc wave::at {times values t} {
    set i [index_before $times $t]
    set j [expr {min($i + 1, [llength $times] - 1)}]
    set t0 [lindex $times $i]
    set t1 [lindex $times $j]
    set v0 [lindex $values $i]
    if {$t1 == $t0} {
        return $v0
    }
    set v1 [lindex $values $j]
    return [expr {$v0 + ($v1 - $v0) * double($t - $t0) / ($t1 - $t0)}]
}

# CROSSINGS OF A LEVEL
# direction is rise or fall; returns interpolated times.
proc wave::crossings {times values level direction} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous < $level && $v >= $level}]
        set down [expr {$previous > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend result [expr {$previous_time + ($level - $previous) * double($t - $previous_time) / ($v - $previous)}]
        }
        set previous_time $t
        set previous $v
    }
    return $result
}

# FIRST CROSSING AFTER A TIME
# Returns the empty string when there is none before t_end.
proc wave::first_crossing {times values level direction t_start t_end} {
    set i [index_before $times $t_start]
    set count [llength $times]
    set previous_time $t_start
    set previous [at $times $values $t_start]
    for {incr i} {$i < $count} {incr i} {
        set t [lindex $times $i]
        if {$t > $t_end} {
            break
        }
        set v [lindex $values $i]
        set up [expr {$previous < $level && $v >= $level}]
        set down [expr {$previous > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            return [expr {$previous_time + ($level - $previous) * double($t - $previous_time) / ($v - $previous)}]
        }
        set previous_time $t
        set previous $v
    }
    return ""
}

# MEAN OVER A WINDOW, TRAPEZOIDAL
proc wave::mean {times values t0 t1} {
    if {$t1 <= $t0} {
        error "wave: empty window $t0 to $t1"
    }
    set i [index_before $times $t0]
    set area 0.0
    set left_time $t0
    set left [at $times $values $t0]
    set count [llength $times]
    for {incr i} {$i < $count && [lindex $times $i] < $t1} {incr i} {
        set t [lindex $times $i]
        set v [lindex $values $i]
        set area [expr {$area + 0.5 * ($left + $v) * ($t - $left_time)}]
        set left_time $t
        set left $v
    }
    set right [at $times $values $t1]
    set area [expr {$area + 0.5 * ($left + $right) * ($t1 - $left_time)}]
    return [expr {$area / ($t1 - $t0)}]
}

# BITS OF A CLOCKED OUTPUT
# Rising clock edges at mid-swing, and the output read three quarters of a
# period after each edge as 0 or 1, clear of the window's closing edge.
# Returns {rises bits}.
proc wave::bits {times clock output} {
    set high [tcl::mathfunc::max {*}$clock]
    set low [tcl::mathfunc::min {*}$clock]
    set middle [expr {($high + $low) / 2.0}]
    set rises [crossings $times $clock $middle rise]
    if {[llength $rises] < 2} {
        error "wave: the clock has fewer than two rising edges"
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
    set bits {}
    foreach edge [lrange $rises 0 end-1] {
        lappend bits [expr {[at $times $output [expr {$edge + 0.75 * $period}]] > $middle}]
    }
    return [list $rises $bits]
}

# LARGEST EXCURSION OF A PAIR
# The largest distance of either of two columns from a common level between
# t0 and t1.
proc wave::swing {times positive negative common t0 t1} {
    set largest 0.0
    foreach t $times p $positive n $negative {
        if {$t < $t0 || $t > $t1} {
            continue
        }
        set largest [expr {max($largest, abs($p - $common), abs($n - $common))}]
    }
    return $largest
}
