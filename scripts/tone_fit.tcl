# Sinc3 decimation and a least-squares sine fit at a known frequency

namespace eval tone {}

# SINC3 BY ratio
# Three cascaded running sums of ratio samples, read every ratio samples and
# scaled to unit DC gain. The first two words are the filter filling.
proc tone::sinc3 {values ratio} {
    if {[llength $values] < 3 * $ratio} {
        error "tone: [llength $values] samples is too short for sinc3 by $ratio"
    }
    set stage $values
    for {set order 0} {$order < 3} {incr order} {
        set sum 0.0
        set next {}
        set count [llength $stage]
        for {set i 0} {$i < $count} {incr i} {
            set sum [expr {$sum + [lindex $stage $i]}]
            if {$i >= $ratio} {
                set sum [expr {$sum - [lindex $stage [expr {$i - $ratio}]]}]
            }
            lappend next [expr {$sum / $ratio}]
        }
        set stage $next
    }
    set words {}
    for {set i [expr {$ratio - 1}]} {$i < [llength $stage]} {incr i $ratio} {
        lappend words [lindex $stage $i]
    }
    return $words
}

# SINE FIT
# Fits a sin + b cos + c at frequency f to samples at the given times.
# Returns amplitude, phase (rad, of a sine), offset and rms residual.
proc tone::fit {times values frequency} {
    if {[llength $times] != [llength $values] || [llength $times] < 4} {
        error "tone: fit needs at least four samples with one time each"
    }
    set pi [expr {acos(-1)}]
    foreach name {ss sc s1 cc c1 n ys yc y1} {
        set $name 0.0
    }
    foreach t $times y $values {
        if {![string is double -strict $y]} {
            error "tone: sample $y is no number"
        }
        set s [expr {sin(2 * $pi * $frequency * $t)}]
        set c [expr {cos(2 * $pi * $frequency * $t)}]
        set ss [expr {$ss + $s * $s}]
        set sc [expr {$sc + $s * $c}]
        set s1 [expr {$s1 + $s}]
        set cc [expr {$cc + $c * $c}]
        set c1 [expr {$c1 + $c}]
        set n [expr {$n + 1}]
        set ys [expr {$ys + $y * $s}]
        set yc [expr {$yc + $y * $c}]
        set y1 [expr {$y1 + $y}]
    }
    lassign [solve3 [list $ss $sc $s1 $sc $cc $c1 $s1 $c1 $n] [list $ys $yc $y1]] a b offset

    set error 0.0
    foreach t $times y $values {
        set model [expr {$a * sin(2 * $pi * $frequency * $t) + $b * cos(2 * $pi * $frequency * $t) + $offset}]
        set error [expr {$error + ($y - $model) ** 2}]
    }
    return [dict create \
        amplitude [expr {hypot($a, $b)}] \
        phase [expr {atan2($b, $a)}] \
        offset $offset \
        residual [expr {sqrt($error / $n)}]]
}

# 3 x 3 LINEAR SYSTEM, CRAMER'S RULE
proc tone::solve3 {matrix vector} {
    set determinant [det3 $matrix]
    if {abs($determinant) < 1e-12} {
        error "tone: the fit is singular (too few distinct samples)"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset replaced [expr {3 * $row + $column}] [lindex $vector $row]
        }
        lappend result [expr {[det3 $replaced] / $determinant}]
    }
    return $result
}

proc tone::det3 {m} {
    lassign $m a b c d e f g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}
