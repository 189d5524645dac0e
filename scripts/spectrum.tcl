# SNDR of a bitstream in the signal band, from a windowed FFT.

package require math::fourier

namespace eval spectrum {
    variable lobe 4        ;# bins a side of the tone, the Blackman-Harris main lobe
    variable dc_bins 3     ;# lowest bins left out, where the window spreads any offset
}

# Bits as a list of 0 and 1 from a file with one bit a line
proc spectrum::read_bits {path} {
    if {![file readable $path]} {
        error "no bit file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set bits {}
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set line [string trim $line]
        if {$line ne "0" && $line ne "1"} {
            error "$path line $number is not a bit: '$line'"
        }
        lappend bits $line
    }
    if {[llength $bits] == 0} {
        error "$path holds no bits"
    }
    return $bits
}

proc spectrum::window {length} {
    set weights {}
    set step [expr {2.0 * acos(-1.0) / $length}]
    for {set n 0} {$n < $length} {incr n} {
        set phase [expr {$step * $n}]
        lappend weights [expr {0.35875 - 0.48829 * cos($phase) + 0.14128 * cos(2 * $phase) - 0.01168 * cos(3 * $phase)}]
    }
    return $weights
}

# Signal and noise of values (a power-of-two count) with a tone at bin
# tone_bin, noise summed over the bins up to band_bin. Returns a dict with
# sndr_db, amplitude (peak, in the values' unit), the band's noise (rms) and
# the power of every bin up to half the rate.
proc spectrum::analyse {values tone_bin band_bin} {
    variable lobe
    variable dc_bins
    set length [llength $values]
    if {$length < 64 || ($length & ($length - 1)) != 0} {
        error "spectrum needs a power-of-two length of at least 64, got $length"
    }
    if {$tone_bin - $lobe <= $dc_bins || $tone_bin + $lobe > $band_bin || $band_bin >= $length / 2} {
        error "tone bin $tone_bin and band edge $band_bin do not fit $length points"
    }
    set weights [window $length]
    set weighted {}
    set energy 0.0
    foreach value $values weight $weights {
        lappend weighted [expr {$value * $weight}]
        set energy [expr {$energy + $weight * $weight}]
    }
    set transform [math::fourier::dft $weighted]

    set signal 0.0
    set noise 0.0
    set powers {}
    for {set k 0} {$k <= $length / 2} {incr k} {
        lassign [lindex $transform $k] re im
        set power [expr {$re * $re + $im * $im}]
        lappend powers $power
        if {$k <= $dc_bins || $k > $band_bin} {
            continue
        }
        if {abs($k - $tone_bin) <= $lobe} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
        }
    }
    if {$noise <= 0.0 || $signal <= 0.0} {
        error "spectrum has no signal or no noise in the band"
    }
    # One side of a sine of amplitude A sums to N A^2/4 times the window energy.
    return [dict create \
        sndr_db [expr {10.0 * log10($signal / $noise)}] \
        amplitude [expr {sqrt(4.0 * $signal / ($length * $energy))}] \
        noise_rms [expr {sqrt(2.0 * $noise / ($length * $energy))}] \
        powers $powers]
}

# Bits 0/1 to values -1/+1, skipping the first settle bits and keeping count
proc spectrum::bipolar {bits settle count} {
    if {[llength $bits] < $settle + $count} {
        error "[llength $bits] bits, needs [expr {$settle + $count}]"
    }
    set values {}
    foreach bit [lrange $bits $settle [expr {$settle + $count - 1}]] {
        lappend values [expr {2.0 * $bit - 1.0}]
    }
    return $values
}

# The largest SNDR of a list of {amplitude sndr_db} pairs, as such a pair
proc spectrum::peak {points} {
    if {[llength $points] == 0} {
        error "no SNDR points"
    }
    set best [lindex $points 0]
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 1]]} {
            error "garbled SNDR point '$point'"
        }
        if {[lindex $point 1] > [lindex $best 1]} {
            set best $point
        }
    }
    return $best
}
