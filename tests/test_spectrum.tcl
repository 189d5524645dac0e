source [file join $root scripts spectrum.tcl]
set pi [expr {acos(-1)}]
set length 4096

# KNOWN ANSWERS
# A tone and a second, smaller tone in the band: the SNDR is their ratio.
proc two_tones {first second} {
    global pi length
    set values {}
    for {set n 0} {$n < $length} {incr n} {
        lappend values [expr {$first * sin(2 * $pi * 37 * $n / $length + 0.4)
                             + $second * sin(2 * $pi * 91 * $n / $length)}]
    }
    return $values
}
set result [spectrum::analyse [two_tones 0.5 0.005] 37 200]
check "spectrum SNDR of two tones" [near [dict get $result sndr_db] 40.0 0.01] [dict get $result sndr_db]
check "spectrum amplitude of the tone" [near [dict get $result amplitude] 0.5 1e-4] [dict get $result amplitude]
set halved [spectrum::analyse [two_tones 0.5 0.01] 37 200]
check "spectrum sees a doubled second tone" [near [dict get $halved sndr_db] 33.98 0.01] [dict get $halved sndr_db]
set outside [spectrum::analyse [two_tones 0.5 0.005] 37 80]
check "spectrum leaves a tone above the band out" [expr {[dict get $outside sndr_db] > 120}] [dict get $outside sndr_db]

# white noise of known rms against its share of the band
expr {srand(7)}
set values {}
for {set n 0} {$n < $length} {incr n} {
    set gauss [expr {sqrt(-2 * log(1.0 - rand())) * cos(2 * $pi * rand())}]
    lappend values [expr {0.5 * sin(2 * $pi * 37 * $n / $length) + 1e-3 * $gauss}]
}
set result [spectrum::analyse $values 37 512]
set expected [expr {10 * log10(0.125 / (1e-6 * (512 - 3 - 9) / 2048.0))}]
check "spectrum SNDR of a tone in white noise" [near [dict get $result sndr_db] $expected 0.5] "[dict get $result sndr_db] against $expected"

# PEAK IN BOTH ORDERS
check "peak of a sweep, rising" [expr {[spectrum::peak {{-6 60.0} {-3 65.5} {-1 62.0}}] eq {-3 65.5}}]
check "peak of a sweep, falling" [expr {[spectrum::peak {{-1 62.0} {-3 65.5} {-6 60.0}}] eq {-3 65.5}}]
check "peak of a sweep, last" [expr {[spectrum::peak {{-9 50.0} {-6 60.0}}] eq {-6 60.0}}]

# BITS
set folder [file join $root build tests spectrum]
file mkdir $folder
set path [file join $folder bits.txt]
set channel [open $path w]
puts $channel "0\n1\n1\n0"
close $channel
check "bits read back" [expr {[spectrum::read_bits $path] eq {0 1 1 0}}]
check "bipolar values skip the settling bits" [expr {[spectrum::bipolar {0 1 1 0} 1 2] eq {1.0 1.0}}]

# BAD INPUT
set channel [open $path w]
puts $channel "0\n1\n2\n0"
close $channel
check "bits refuse a 2" [catch {spectrum::read_bits $path}]
check "bits refuse a missing file" [catch {spectrum::read_bits [file join $folder none.txt]}]
set channel [open $path w]
close $channel
check "bits refuse an empty file" [catch {spectrum::read_bits $path}]
check "spectrum refuses a length that is no power of two" [catch {spectrum::analyse [lrepeat 1000 0.0] 37 200}]
check "spectrum refuses a tone outside the band" [catch {spectrum::analyse [two_tones 0.5 0.005] 300 200}]
check "spectrum refuses a record with no signal" [catch {spectrum::analyse [lrepeat 4096 0.0] 37 200}]
check "bipolar refuses a short record" [catch {spectrum::bipolar {0 1} 1 2}]
check "peak refuses a garbled point" [catch {spectrum::peak {{-6 60.0} {-3 x}}}]
check "peak refuses no points" [catch {spectrum::peak {}}]
