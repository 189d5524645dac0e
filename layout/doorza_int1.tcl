drc off
snap internal

# DOORZA_GDS overrides the output path
if {[info exists env(DOORZA_GDS)]} {
    set gds_out $env(DOORZA_GDS)
} else {
    set gds_out build/gds/doorza_int1.gds
}

# FLOORPLAN
# The OTA ends at x = 158. A column of trim switches stands on each side of
# the capacitor array, then the reset line and the DAC; the trim driver sits
# above the output buses.
set left_switch_x 160.0
set cap_x0 193.5                   ;# left edge of the MIM in column 0
set right_switch_x [expr {$cap_x0 + 7 * 14.01 + 10.27 + 2.6}]
set rst_x [expr {$right_switch_x + 33.6}]        ;# past the right column's vss line
set dac_dx [expr {$rst_x + 4.0 - 242.5}]                 ;# the DAC is drawn from x = 242.5
set top_y 183.2                    ;# top of the trim driver
set right_x [expr {292.0 + $dac_dx}]

# HELPERS
# Coordinates are microns in the frame of the cell being edited.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Magic draws a contact as the metal overlap and cuts it with a border, so
# the enclosing metals are painted a little larger to meet the enclosure
# rules in every direction.
proc contact {type x1 y1 x2 y2} {
    switch $type {
        mcon { set lower locali; set upper metal1; set grow 0.08 }
        via1 { set lower metal1; set upper metal2; set grow 0.04 }
        via2 { set lower metal2; set upper metal3; set grow 0.04 }
        via3 { set lower metal3; set upper metal4; set grow 0.04 }
        via4 { set lower metal4; set upper metal5; set grow 0.1 }
    }
    rect $lower [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $upper [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $type $x1 $y1 $x2 $y2
}

# square contact of side size centred on x y
proc dot {type x y size} {
    set h [expr {$size / 2.0}]
    contact $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc place {cell orient x y} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc device {cell generator parameters} {
    load $cell
    box 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

# RESISTOR ARRAY
# Drawn with its strips vertical and the terminal end on top; the top cell
# turns it with orientation 90v, so child (x, y) lands on parent (X + y, Y + x).
# Strip order 0..13: dummy, A B C D A B B A D C B A, dummy, where A is R1p,
# B is R1n, C is Rd1p and D is Rd1n. Every group has its centroid on strip 6.5.

proc strip_x {k} { expr {-12.285 + 1.89 * $k} }

# m1 stub from a strip end to a routing track, with a via on the track
proc strip_stub {k end track} {
    set x [strip_x $k]
    if {$end eq "top"} {
        rect metal1 [expr {$x - 0.25}] 136.0 [expr {$x + 0.25}] [expr {$track + 0.25}]
    } else {
        rect metal1 [expr {$x - 0.25}] [expr {$track - 0.25}] [expr {$x + 0.25}] -136.0
    }
    dot via1 $x $track 0.26
}

proc strip_track {y k1 k2 {xend ""}} {
    set x1 [expr {[strip_x $k1] - 0.25}]
    set x2 [expr {[strip_x $k2] + 0.25}]
    if {$xend ne ""} { set x2 $xend }
    rect metal2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

proc int1_resistors {} {
    # 62.5 kOhm unit, 4 units for R1 and 2 for Rd1 keep R1/Rd1 = 2 a ratio of like strips
    device int1_resistors sky130_fd_pr__res_high_po_1p41 {l 270.17 nx 14 guard 1}

    # dummy strips, both ends on the guard ring (vss)
    foreach k {0 13} {
        set x [strip_x $k]
        rect locali [expr {$x - 0.6}] 137.0 [expr {$x + 0.6}] 137.7
        rect locali [expr {$x - 0.6}] -137.7 [expr {$x + 0.6}] -137.0
    }

    # terminal end
    strip_track 139.0 5 8
    strip_track 139.0 9 11 15.0
    strip_track 140.2 10 12 17.5
    foreach k {5 8 9 11} { strip_stub $k top 139.0 }
    foreach k {10 12} { strip_stub $k top 140.2 }
    rect metal1 [strip_x 6] 135.3 [strip_x 7] 136.9
    foreach k {1 2 3 4} {
        set x [strip_x $k]
        rect metal1 [expr {$x - 0.25}] 136.0 [expr {$x + 0.25}] 141.5
    }

    # link end
    foreach {k1 k2 y} {1 5 -139.0 7 11 -139.0 2 6 -140.2 8 12 -140.2 3 10 -141.4 4 9 -142.6} {
        strip_track $y $k1 $k2
        strip_stub $k1 bottom $y
        strip_stub $k2 bottom $y
    }

    # guard ring to a vss strip along the long side
    rect locali -14.9 -120.0 -13.47 120.0
    contact mcon -14.6 -119.7 -14.0 119.7
    rect metal1 -14.9 -120.0 -13.7 120.0
}

# INTEGRATING CAPACITORS
# An 8 x 8 grid of 14.01 um pitch, counted from the bottom left. The fixed
# units of 24.28 um take one 2 x 2 block each in columns 2-5 and keep the
# common-centroid quad: A = C1p (top sump, bottom outp) and B = C1n (top
# sumn, bottom outn), column pair 2-3 reading A B B A downwards and 4-5
# B A A B. The 10.27 um trim units fill columns 0-1 and 6-7. The right band
# is the left band turned by 180 degrees about the array's centre, so every
# bit of every side has its centroid there, except bit 0, whose single unit
# of each side sits on the two cells nearest the centre (A0 and B0). D is a
# dummy with both plates on the output.

set cap_pitch 14.01
set cap_y0 48.0            ;# bottom edge of the MIM in row 0
set trim_size 10.27
set fixed_size 24.28

# left band, rows 7 to 0 from the top, {column 0 column 1}
set trim_band {
    {A3 B3} {B2 A2} {A3 B3} {B1 A0} {A1 D} {B3 A3} {A2 B2} {B3 A3}
}

proc cap_left {col} { global cap_x0 cap_pitch; expr {$cap_x0 + $col * $cap_pitch} }
proc cap_bottom {row} { global cap_y0 cap_pitch; expr {$cap_y0 + $row * $cap_pitch} }
# centre of the channel under a row, where the top plates leave
proc cap_channel {row} { expr {[cap_bottom $row] - 1.87} }

# every trim unit as {name column row side bit}, side D for a dummy
proc trim_units {} {
    global trim_band
    set units {}
    set count [dict create]
    foreach band {left right} {
        for {set row 0} {$row < 8} {incr row} {
            foreach col {0 1} {
                set code [lindex $trim_band [expr {7 - $row}] $col]
                if {$band eq "right"} {
                    set row_here [expr {7 - $row}]
                    set col_here [expr {7 - $col}]
                    if {$code eq "A0"} { set code B0 }
                } else {
                    set row_here $row
                    set col_here $col
                }
                if {$code eq "D"} {
                    lappend units [list dummy_$band $col_here $row_here D 0]
                    continue
                }
                set side [string index $code 0]
                set bit [string index $code 1]
                dict incr count $side$bit
                lappend units [list $side$bit.[dict get $count $side$bit] $col_here $row_here $side $bit]
            }
        }
    }
    return $units
}

# Bottom plates drop by via2 in the 1.66 um where the plate runs past the
# MIM on its right, onto one of two metal2 lines of their column: outn under
# the MIM's right edge and outp in the gap beside it. The lines rise to the
# output buses above the array.
proc plate_via {right bottom net} {
    set vx [expr {$right + 0.445}]
    set vy [expr {$bottom + 1.0}]
    dot via2 $vx $vy 0.4
    if {$net eq "outp"} {
        rect metal2 [expr {$vx - 0.3}] [expr {$vy - 0.2}] [expr {$right + 1.245}] [expr {$vy + 0.2}]
    } else {
        rect metal2 [expr {$right - 0.555}] [expr {$vy - 0.2}] [expr {$vx + 0.3}] [expr {$vy + 0.2}]
    }
}

proc line_x {col net} {
    global trim_size
    set right [expr {[cap_left $col] + $trim_size}]
    expr {$net eq "outp" ? $right + 1.095 : $right - 0.405}
}

proc column_line {col net y1 y2} {
    set x [line_x $col $net]
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc int1_capacitors {} {
    global trim_size fixed_size
    # 22 of 30 parts of C1 fixed, four 1.194 pF units a side
    device c1_fixed sky130_fd_pr__cap_mim_m3_1 {w 24.28 l 24.28}
    # trim unit, 1/30 of C1 (0.217 pF)
    device c1_trim sky130_fd_pr__cap_mim_m3_1 {w 10.27 l 10.27}
    load int1_capacitors

    # FIXED UNITS
    # {column row bottom top}
    foreach {col row plate tab} {
        2 6 outp sump  2 4 outn sumn  2 2 outn sumn  2 0 outp sump
        4 6 outn sumn  4 4 outp sump  4 2 outp sump  4 0 outn sumn
    } {
        set left [cap_left $col]
        set bottom [cap_bottom $row]
        place c1_fixed 0 [expr {$left + 12.87}] [expr {$bottom + 12.14}]
        plate_via [expr {$left + $fixed_size}] $bottom $plate

        # Top plates: via4 never lands on the MIM contact, so each plate gets
        # a metal4 tab into the channel below it and the via sits there.
        set strap [fixed_strap $col $tab]
        set vy [cap_channel $row]
        rect metal4 [expr {$strap - 0.9}] [expr {$vy - 0.9}] [expr {$strap + 0.9}] [expr {$bottom + 0.365}]
        dot via4 $strap $vy 1.6
    }

    # summing straps on metal5, each dropped onto its metal2 track
    foreach {col net top} {2 sump 6 2 sumn 4 4 sump 4 4 sumn 6} {
        set x [fixed_strap $col $net]
        set y [expr {$net eq "sump" ? 33.3 : 31.3}]
        rect metal5 [expr {$x - 1.2}] [expr {$y - 1.0}] [expr {$x + 1.2}] [expr {[cap_channel $top] + 1.0}]
        dot via4 $x $y 1.6
        dot via3 $x $y 0.8
        dot via2 $x $y 0.4
    }

    # TRIM UNITS
    foreach unit [trim_units] {
        lassign $unit name col row side bit
        set left [cap_left $col]
        set bottom [cap_bottom $row]
        set right [expr {$left + $trim_size}]
        place c1_trim 0 [expr {$left + 5.865}] [expr {$bottom + 5.135}]
        if {$side eq "D"} {
            # top plate joined to the bottom plate's metal4 strip
            rect metal4 [expr {$right - 1.0}] [expr {$bottom + 1.0}] [expr {$right + 1.4}] [expr {$bottom + 2.0}]
            plate_via $right $bottom [expr {$col < 4 ? "outp" : "outn"}]
            continue
        }
        plate_via $right $bottom [expr {$side eq "A" ? "outp" : "outn"}]
    }

    # column lines up to the output buses; two reach down to the reset switches
    foreach col {0 1 3 5 6 7} {
        foreach {net bus} {outn 168.0 outp 170.0} {
            set bottom [expr {[cap_bottom 0] + 0.75}]
            if {"$col $net" in {"3 outp" "5 outn"}} { set bottom 44.5 }
            column_line $col $net $bottom [expr {$bus + 0.3}]
            dot via2 [line_x $col $net] $bus 0.4
        }
    }
}

# Strap of one summing node over a fixed column pair: sump on the left
# quarter and sumn on the right, so that each pair is the 180-degree image of
# the other.
proc fixed_strap {col net} {
    global fixed_size
    set quarter [expr {$net eq "sump" ? 0.25 : 0.75}]
    expr {[cap_left $col] + $quarter * $fixed_size}
}

# TRIM SWITCHES
# One cell a unit, both switches nfets on the cell's vss rail: MS joins the
# unit node a to the summing node while the bit is set, MP parks a on the
# output while it is clear. t, tb, sum and out arrive on four metal3 spines
# along one side of the cell (its margin), a on metal4 at the other side.
# Metal2 lines in the cell, from the bottom: tb, sum, out, a and t.

set switch_width 10.8
set switch_spines {t 0.4 tb 1.2 sum 2.0 out 2.8}
set switch_lines {tb 2.2 sum 3.2 out 6.0 a 9.0 t 10.8}

proc switch_line {net} { global switch_lines; dict get $switch_lines $net }

proc trim_switch_cell {} {
    global switch_width switch_spines
    # lvt 40/0.15 as four fingers of 10, 3.5 kOhm at ss_cold on the 0.9 V
    # summing node; sum on the two inner stripes
    device trim_ms sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.15 nf 4}
    # 0.42/0.5: it only parks the plate, and is long against leakage
    device trim_mp sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 nf 1 topc 0}

    load trim_switch
    rect metal1 0 0 $switch_width 0.4

    # MS, with its ring 0.3 um over the rail. The generator contacts fingers
    # 1 and 3 at the top and 0 and 2 at the bottom, so the two bars are
    # joined by a metal1 loop on the margin side.
    set cx 5.3
    set cy 6.57
    place trim_ms 0 $cx $cy
    foreach k {0 2 4} { dot via1 [expr {$cx - 0.96 + 0.48 * $k}] [switch_line a] 0.26 }
    foreach k {1 3} { dot via1 [expr {$cx - 0.96 + 0.48 * $k}] [switch_line sum] 0.26 }
    set loop [expr {$cx - 1.9}]
    rect metal1 [expr {$loop - 0.15}] [expr {$cy + 5.16}] [expr {$cx + 0.865}] [expr {$cy + 5.42}]
    rect metal1 [expr {$loop - 0.15}] [expr {$cy - 5.42}] [expr {$cx + 0.385}] [expr {$cy - 5.16}]
    rect metal1 [expr {$loop - 0.15}] [expr {$cy - 5.42}] [expr {$loop + 0.15}] [expr {$cy + 5.42}]
    dot via1 $loop [switch_line t] 0.26
    # ring to the rail on the far side
    set ring [expr {$cx + 1.53}]
    dot mcon $ring [expr {$cy - 4.0}] 0.17
    rect metal1 [expr {$ring - 0.165}] 0.2 [expr {$ring + 0.165}] [expr {$cy - 3.835}]

    # MP: stripes up to a and out, gate down to tb, ring to the rail
    set px [expr {$cx + 3.015}]
    set py 4.2
    place trim_mp 0 $px [expr {$py - 0.155}]
    foreach {dx net} {-0.395 a 0.395 out} {
        set x [expr {$px + $dx}]
        rect metal1 [expr {$x - 0.115}] [expr {$py - 0.21}] [expr {$x + 0.115}] [expr {[switch_line $net] + 0.17}]
        dot via1 $x [switch_line $net] 0.26
    }
    rect metal1 [expr {$px - 0.145}] [expr {[switch_line tb] - 0.17}] [expr {$px + 0.145}] [expr {$py - 0.37}]
    dot via1 $px [switch_line tb] 0.26
    set ring [expr {$px + 0.965}]
    dot mcon $ring $py 0.17
    rect metal1 [expr {$ring - 0.165}] 0.2 [expr {$ring + 0.165}] [expr {$py + 0.165}]

    # lines from the spines, and a to the unit node's via stack
    set ends [list tb [expr {$px + 0.17}] sum [expr {$cx + 0.65}] out [expr {$px + 0.565}] t [expr {$loop + 0.17}]]
    foreach {net end} $ends {
        set y [switch_line $net]
        set spine [dict get $switch_spines $net]
        rect metal2 [expr {$spine - 0.3}] [expr {$y - 0.15}] $end [expr {$y + 0.15}]
        dot via2 $spine $y 0.4
    }
    set ax [expr {$switch_width - 0.75}]
    rect metal2 [expr {$cx - 1.13}] [expr {[switch_line a] - 0.15}] [expr {$ax + 0.3}] [expr {[switch_line a] + 0.15}]
    dot via2 $ax [switch_line a] 0.4
    dot via3 $ax [switch_line a] 0.8
    foreach {net x} $switch_spines {
        rect metal3 [expr {$x - 0.15}] 0.6 [expr {$x + 0.15}] 11.2
    }
}

# SWITCH COLUMNS
# Left column from the OTA side: the vss line, the outer units' cells
# (turned over), the line bundle, the inner units' cells, then the array.
# The right column is its mirror image. Each unit node leaves its MIM on a
# metal4 tab into the channel below it and runs on metal4 to its cell.

set bundle_gates {t0 t1 t2 t3 tb0 tb1 tb2 tb3}   ;# metal2, 0.6 um pitch
# Each summing line lies beside its own output line, so the bundle couples
# no output to the other side's summing node.
set bundle_nets {outp sump sumn outn}           ;# metal3, 0.9 um pitch
set bundle_width 8.2
# link heights in a cell, {near far}, clear of the cell's metal2 lines
set link_y {t {3.8 7.4} tb {4.4 8.0} sum {5.0 8.6} out {6.8 9.2}}

proc bundle_x {net} {
    global bundle_gates bundle_nets
    set k [lsearch $bundle_gates $net]
    if {$k >= 0} { return [expr {0.15 + 0.6 * $k}] }
    expr {5.0 + 0.9 * [lsearch $bundle_nets $net]}
}

# bottom of a row of cells: 13.71 um of cell and 0.3 um to the next row
proc switch_row_y {row} { expr {[cap_bottom $row] - 4.5} }

# x of the vss line, of the far cells, the bundle and the near cells, and
# dir = 1 where the array lies to the right
proc column_layout {side} {
    global left_switch_x right_switch_x switch_width bundle_width
    if {$side eq "left"} {
        set far [expr {$left_switch_x + 1.0}]
        set bundle [expr {$far + $switch_width + 0.5}]
        set near [expr {$bundle + $bundle_width + 0.3}]
        return [dict create vss [expr {$left_switch_x + 0.4}] far $far bundle $bundle near $near dir 1]
    }
    set near $right_switch_x
    set bundle [expr {$near + $switch_width + 0.3}]
    set far [expr {$bundle + $bundle_width + 0.5}]
    return [dict create vss [expr {$far + $switch_width + 0.6}] far $far bundle $bundle near $near dir -1]
}

proc column_line_x {side net} {
    expr {[dict get [column_layout $side] bundle] + [bundle_x $net]}
}

# A cell is drawn with its margin on the left; where the bundle lies to its
# right it is placed turned over.
proc cell_flipped {column which} {
    expr {($which eq "far") == ([dict get $column dir] > 0)}
}

proc cell_x {column which local} {
    global switch_width
    set x [dict get $column $which]
    expr {[cell_flipped $column $which] ? $x + $switch_width - $local : $x + $local}
}

# metal1 from a bundle line to a spine, at a height of its own
proc switch_link {column which row net line} {
    global link_y switch_spines
    set y [expr {[switch_row_y $row] + [lindex [dict get $link_y $net] [expr {$which eq "far"}]]}]
    set x1 [expr {[dict get $column bundle] + [bundle_x $line]}]
    set x2 [cell_x $column $which [dict get $switch_spines $net]]
    rect metal1 [expr {min($x1, $x2) - 0.17}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.17}] [expr {$y + 0.15}]
    dot via1 $x1 $y 0.26
    if {$line ni {t0 t1 t2 t3 tb0 tb1 tb2 tb3}} { dot via2 $x1 $y 0.4 }
    dot via1 $x2 $y 0.26
    dot via2 $x2 $y 0.4
}

# metal4 path through corner points {x y x y ...}, 0.4 um wide
proc m4_path {points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect metal4 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
    }
}

proc int1_trim {} {
    global switch_width bundle_gates bundle_nets
    trim_switch_cell
    load int1_trim

    foreach unit [trim_units] {
        lassign $unit name col row side bit
        if {$side eq "D"} continue
        set column [column_layout [expr {$col < 4 ? "left" : "right"}]]
        set dir [dict get $column dir]
        set outer [expr {$col == 0 || $col == 7}]
        set which [expr {$outer ? "far" : "near"}]
        set y0 [switch_row_y $row]
        set x [dict get $column $which]
        if {[cell_flipped $column $which]} {
            place trim_switch h [expr {$x + $switch_width}] $y0
        } else {
            place trim_switch 0 $x $y0
        }

        set sum [expr {$side eq "A" ? "sump" : "sumn"}]
        set out [expr {$side eq "A" ? "outp" : "outn"}]
        foreach {net line} [list t t$bit tb tb$bit sum $sum out $out] {
            switch_link $column $which $row $net $line
        }

        # Unit node: the inner unit's wire runs low in the channel and turns
        # up at its cell; the outer unit's runs high, turns up before the
        # near cell and crosses it above the near cell's via stack.
        set tab [expr {[cap_left $col] + ($dir > 0 ? 2.0 : 8.27)}]
        set plate [expr {[cap_bottom $row] + 0.2}]
        set channel [cap_channel $row]
        set stack_x [cell_x $column $which [expr {$switch_width - 0.75}]]
        set stack_y [expr {$y0 + [switch_line a]}]
        if {$outer} {
            set wire [expr {$channel + 0.6}]
            set turn [expr {[dict get $column near] + ($dir > 0 ? $switch_width + 0.35 : -0.35)}]
            set high [expr {$stack_y + 1.2}]
            m4_path [list $tab $plate $tab $wire $turn $wire $turn $high $stack_x $high $stack_x $stack_y]
        } else {
            set wire [expr {$channel - 0.6}]
            m4_path [list $tab $plate $tab $wire $stack_x $wire $stack_x $stack_y]
        }
    }

    foreach side {left right} {
        set column [column_layout $side]

        # vss rail of every row, from the vss line across both cells
        set vss [dict get $column vss]
        set x1 [expr {min($vss - 0.3, [dict get $column far], [dict get $column near])}]
        set x2 [expr {max($vss + 0.3, [dict get $column far] + $switch_width, [dict get $column near] + $switch_width)}]
        for {set row 0} {$row < 8} {incr row} {
            set y0 [switch_row_y $row]
            rect metal1 $x1 $y0 $x2 [expr {$y0 + 0.4}]
            dot via1 $vss [expr {$y0 + 0.2}] 0.26
        }
        rect metal2 [expr {$vss - 0.2}] 41.3 [expr {$vss + 0.2}] [expr {[switch_row_y 7] + 0.4}]
        dot via1 $vss 41.5 0.26

        # Bundle: gate lines up to the driver's lines, summing lines down to
        # their tracks, output lines up to their buses, outp under outn's.
        set bottom [expr {[switch_row_y 0] + 1.0}]
        set top [expr {[switch_row_y 7] + 12.0}]
        foreach net $bundle_gates {
            set x [column_line_x $side $net]
            set y [gate_line_y $net]
            rect metal2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$y + 0.17}]
            dot via1 $x $y 0.26
        }
        foreach net $bundle_nets {
            set x [column_line_x $side $net]
            switch $net {
                sump { set y1 33.06; set y2 $top; dot via2 $x 33.3 0.4 }
                sumn { set y1 31.06; set y2 $top; dot via2 $x 31.3 0.4 }
                outp { set y1 $bottom; set y2 166.5 }
                outn { set y1 $bottom; set y2 168.5 }
            }
            rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        }
        set x [column_line_x $side outp]
        dot via2 $x 166.5 0.4
        rect metal2 [expr {$x - 0.15}] 166.3 [expr {$x + 0.15}] 170.3
        dot via2 $x 170.0 0.4
    }
}

# TRIM DRIVER
# Two inverters a bit in one row, all devices 0.42/0.5 um as in the trim
# driver schematic: the first turns the pin into tb, the second tb into t.
# nfets stand on a vss rail at the bottom, pfets hang from a vdd rail at the
# top, and each pair's gates meet between them. Sources run straight to the
# rails; drains join on metal2 at the right and the output drops to its gate
# line under the driver, which carries it to both columns.

set driver_y 176.2          ;# bottom of the driver's vss rail
set driver_x 197.0          ;# first inverter's centre
set driver_pitch 3.6
set driver_height 7.0
set driver_w 0.42
set driver_l 0.5

# gate lines to both columns, metal1 under the driver
proc gate_line_y {net} {
    global bundle_gates
    expr {171.2 + 0.6 * [lsearch $bundle_gates $net]}
}

proc driver_x {bit stage} {
    global driver_x driver_pitch
    expr {$driver_x + (2 * $bit + $stage) * $driver_pitch}
}

proc int1_driver {} {
    global driver_y driver_height driver_w driver_l bundle_gates
    # 0.42/0.5: static lines, long against leakage while the macro sleeps;
    # gate contacts face each other between the rows
    device driver_n sky130_fd_pr__nfet_01v8 [list w $driver_w l $driver_l nf 1 botc 0]
    device driver_p sky130_fd_pr__pfet_01v8 [list w $driver_w l $driver_l nf 1 topc 0]

    load int1_driver
    set bottom $driver_y
    set top [expr {$driver_y + $driver_height}]
    set w $driver_w
    set stripe [expr {($driver_l + 0.29) / 2.0}]
    set ring [expr {$stripe + 0.57}]
    rect metal1 [expr {[driver_x 0 0] - 2.2}] $bottom [expr {[driver_x 3 1] + 1.6}] [expr {$bottom + 0.4}]
    rect metal1 [expr {[driver_x 0 0] - 2.2}] [expr {$top - 0.4}] [expr {[driver_x 3 1] + 1.6}] $top
    # one n-well for the row, because single wells would stand 1.1 um apart
    set well_y [expr {$top - 0.6 - $w / 2.0 - 1.1 - 0.18}]
    rect nwell [expr {[driver_x 0 0] - 1.23}] [expr {$well_y - 1.13}] [expr {[driver_x 3 1] + 1.23}] [expr {$well_y + 1.13}]

    for {set bit 0} {$bit < 4} {incr bit} {
        foreach stage {0 1} {
            set cx [driver_x $bit $stage]
            # Diffusion centres; the generator centres a device that lacks
            # one row of gate contacts 0.155 um (nfet) or 0.18 um (pfet) off.
            set yn [expr {$bottom + 0.6 + $w / 2.0 + 0.87}]
            set yp [expr {$top - 0.6 - $w / 2.0 - 1.1}]
            place driver_n 0 $cx [expr {$yn + 0.155}]
            place driver_p 0 $cx [expr {$yp - 0.18}]

            # gates
            set gate_low [expr {$yn + $w / 2.0 + 0.16}]
            set gate_high [expr {$yp - $w / 2.0 - 0.235}]
            rect metal1 [expr {$cx - 0.145}] $gate_low [expr {$cx + 0.145}] $gate_high
            set mid [expr {($gate_low + $gate_high) / 2.0}]
            dot via1 $cx $mid 0.26

            # sources
            set sx [expr {$cx - $stripe}]
            rect metal1 [expr {$sx - 0.115}] [expr {$bottom + 0.2}] [expr {$sx + 0.115}] $yn
            rect metal1 [expr {$sx - 0.115}] $yp [expr {$sx + 0.115}] [expr {$top - 0.2}]

            # drains, with their stripes carried 0.3 um away from the gate
            # pad for the via's enclosure
            set dx [expr {$cx + $stripe}]
            set out_x [expr {$cx + 1.15}]
            set net [expr {$stage == 0 ? "tb$bit" : "t$bit"}]
            set line [gate_line_y $net]
            foreach y [list $yn $yp] side {-1 1} {
                set far [expr {$y + 0.3 * $side}]
                rect metal1 [expr {$dx - 0.115}] [expr {min($y - 0.215, $far)}] [expr {$dx + 0.115}] [expr {max($y + 0.215, $far)}]
                dot via1 $dx $y 0.26
                rect metal2 [expr {$dx - 0.17}] [expr {$y - 0.15}] $out_x [expr {$y + 0.15}]
            }
            rect metal2 [expr {$out_x - 0.15}] [expr {$line - 0.17}] [expr {$out_x + 0.15}] [expr {$yp + 0.15}]
            dot via1 $out_x $line 0.26

            # tap rings
            foreach {y rail} [list $yn [expr {$bottom + 0.2}] $yp [expr {$top - 0.2}]] {
                set x [expr {$cx - $ring}]
                dot mcon $x $y 0.17
                rect metal1 [expr {$x - 0.165}] [expr {min($y, $rail) - 0.165}] [expr {$x + 0.165}] [expr {max($y, $rail) + 0.165}]
            }

            # input: the pin for the first stage, tb for the second
            if {$stage == 0} {
                set in_x [expr {$cx - 1.75}]
                rect metal2 [expr {$in_x - 0.15}] [expr {$mid - 0.15}] [expr {$cx + 0.17}] [expr {$mid + 0.15}]
                rect metal2 [expr {$in_x - 0.15}] [expr {$mid - 0.15}] [expr {$in_x + 0.15}] $top
            } else {
                set previous [expr {[driver_x $bit 0] + 1.15}]
                rect metal2 [expr {$previous - 0.15}] [expr {$mid - 0.15}] [expr {$cx + 0.17}] [expr {$mid + 0.15}]
            }
        }
    }

    # gate lines
    foreach net $bundle_gates {
        set y [gate_line_y $net]
        rect metal1 [column_line_x left $net] [expr {$y - 0.15}] [column_line_x right $net] [expr {$y + 0.15}]
    }
}

# DAC SWITCHES
# Head switches and joining gate mirrored about x = 263.5: headp side on the
# left (MPP, MNP), headn side on the right (MNN, MPN), MNJ and MPJ on the axis.
# Gates and references leave upwards, heads downwards to buses at y = 47.

# Source stripes (offsets from cx) to a reference line that rises at
# source_x, drain stripes joined and taken down at cx to the head bus at
# y = 47.
proc switch_terminals {cx sources drains source_y drain_y source_x} {
    foreach dx $sources {
        contact via1 [expr {$cx + $dx - 0.13}] $source_y [expr {$cx + $dx + 0.13}] [expr {$source_y + 0.4}]
    }
    set left [expr {min($cx + [lindex $sources 0] - 0.17, $source_x - 0.2)}]
    set right [expr {max($cx + [lindex $sources end] + 0.17, $source_x + 0.2)}]
    rect metal2 $left $source_y $right [expr {$source_y + 0.4}]
    rect metal2 [expr {$source_x - 0.2}] $source_y [expr {$source_x + 0.2}] 103.0

    foreach dx $drains {
        contact via1 [expr {$cx + $dx - 0.13}] $drain_y [expr {$cx + $dx + 0.13}] [expr {$drain_y + 0.4}]
    }
    set left [expr {$cx + min([lindex $drains 0], 0) - 0.2}]
    set right [expr {$cx + max([lindex $drains end], 0) + 0.2}]
    rect metal2 $left $drain_y $right [expr {$drain_y + 0.4}]
    rect metal2 [expr {$cx - 0.2}] 47.0 [expr {$cx + 0.2}] [expr {$drain_y + 0.4}]
}

# The three vrefp stripes take the outside and the centre, so that headp and
# headn carry only the two inner drain stripes.
proc pmos_head_wires {cx cy side gate_x source_x} {
    # gate fingers joined over the top contacts, gate up on metal2
    rect metal1 [expr {$cx - 1.915}] [expr {$cy + 8.205}] [expr {$cx + 1.915}] [expr {$cy + 8.435}]
    rect metal1 [expr {$cx - 0.15}] [expr {$cy + 8.205}] [expr {$cx + 0.15}] [expr {$cy + 10.4}]
    dot via1 $cx [expr {$cy + 10.1}] 0.26
    rect metal2 [expr {$gate_x - 0.2}] [expr {$cy + 9.9}] [expr {$gate_x + 0.2}] 172.0
    switch_terminals $cx {-2.08 0 2.08} {-1.04 1.04} [expr {$cy + 4.5}] [expr {$cy - 4.9}] $source_x
    # n-tap ring to the well bar
    set x [expr {$cx + $side * 0.9}]
    rect locali [expr {$x - 0.3}] [expr {$cy + 8.745}] [expr {$x + 0.3}] 90.9
    contact mcon [expr {$x - 0.085}] 90.2 [expr {$x + 0.085}] 90.37
}

proc nmos_head_wires {cx cy side gate_x source_x} {
    # alternate gate contacts joined by a metal1 loop on one side
    set s $side
    set xo [expr {$cx + $s * 1.05}]
    set xi [expr {$cx + $s * 0.79}]
    rect metal1 [expr {min($cx + 0.095, $xo)}] [expr {$cy + 4.16}] [expr {max($cx + 0.385, $xo)}] [expr {$cy + 4.39}]
    rect metal1 [expr {min($cx - 0.385, $xo)}] [expr {$cy - 4.39}] [expr {max($cx - 0.095, $xo)}] [expr {$cy - 4.16}]
    rect metal1 [expr {min($xi, $xo)}] [expr {$cy - 4.39}] [expr {max($xi, $xo)}] [expr {$cy + 6.4}]
    contact via1 [expr {min($xi, $xo)}] [expr {$cy + 5.8}] [expr {max($xi, $xo)}] [expr {$cy + 6.2}]
    rect metal2 [expr {$gate_x - 0.2}] [expr {$cy + 5.7}] [expr {$gate_x + 0.2}] 172.0
    switch_terminals $cx {-0.48 0.48} {0} [expr {$cy + 2.5}] [expr {$cy - 3.5}] $source_x
    # p-tap ring to the vss rail
    rect locali [expr {$cx - 0.5}] [expr {$cy - 6.3}] [expr {$cx + 0.5}] [expr {$cy - 4.7}]
    contact mcon [expr {$cx - 0.085}] [expr {$cy - 6.1}] [expr {$cx + 0.085}] [expr {$cy - 5.93}]
    rect metal1 [expr {$cx - 0.3}] 42.5 [expr {$cx + 0.3}] [expr {$cy - 5.8}]
}

proc int1_dac {} {
    # vrefp switches: lvt, 64/0.75, Ron under 250 Ohm at ss_cold and little
    # leakage into the heads while vdd is down and the gates sit at vrefp
    device dac_pmos_head sky130_fd_pr__pfet_01v8_lvt {w 16 l 0.75 nf 4 botc 0}
    # vrefn switches: 16/0.15 for the same Ron
    device dac_nmos_head sky130_fd_pr__nfet_01v8 {w 8 l 0.15 nf 2}
    # joining gate: lvt pair conducts at 0.9 V on a 1.62 V supply
    device dac_nmos_join sky130_fd_pr__nfet_01v8_lvt {w 3 l 0.15 nf 1 botc 0}
    device dac_pmos_join sky130_fd_pr__pfet_01v8_lvt {w 3 l 0.35 nf 1 botc 0}

    load int1_dac
    # Without bottom gate contacts the generator centres the device 0.155 to
    # 0.18 um lower, so these cells are lifted back onto the wiring grid.
    place dac_pmos_head 0 245.0 78.18
    place dac_nmos_head 0 254.0 56.0
    place dac_nmos_join 0 263.5 56.155
    place dac_pmos_join 0 263.5 78.18
    place dac_nmos_head 0 273.0 56.0
    place dac_pmos_head 0 282.0 78.18

    pmos_head_wires 245.0 78.0 -1 245.0 242.9
    nmos_head_wires 254.0 56.0 1 254.93 252.0
    nmos_head_wires 273.0 56.0 -1 272.07 275.0
    pmos_head_wires 282.0 78.0 1 282.0 284.1

    # joining nfet: gate up on metal3 over the pfet
    rect metal1 263.355 57.66 263.645 59.5
    contact via1 263.37 59.0 263.63 59.4
    contact via2 263.3 59.0 263.7 59.4
    rect metal3 263.3 59.0 263.7 172.0
    contact via1 263.15 55.0 263.41 55.4
    rect metal2 262.1 55.0 263.41 55.4
    contact via1 263.59 56.6 263.85 57.0
    rect metal2 263.59 56.6 264.9 57.0
    rect locali 263.0 51.2 264.0 54.0
    contact mcon 263.415 51.4 263.585 51.57
    rect metal1 263.2 42.5 263.8 51.7

    # joining pfet: gate up on metal2
    rect metal1 263.345 79.705 263.655 81.5
    contact via1 263.37 80.9 263.63 81.3
    rect metal2 263.3 80.9 263.7 172.0
    contact via1 263.05 77.0 263.31 77.4
    rect metal2 262.1 77.0 263.31 77.4
    contact via1 263.69 78.6 263.95 79.0
    rect metal2 263.69 78.6 264.9 79.0
    rect locali 264.1 80.3 264.5 90.9
    contact mcon 264.215 90.2 264.385 90.37

    # heads
    rect metal2 262.1 47.0 262.5 77.4
    rect metal2 264.5 47.0 264.9 79.0
    rect metal2 244.8 47.0 262.5 47.6
    rect metal2 264.5 47.0 289.0 47.6

    # references joined on metal1
    foreach x {242.9 284.1} { dot via1 $x 100.3 0.26 }
    rect metal1 242.7 100.0 284.3 100.6
    foreach x {252.0 275.0} { dot via1 $x 102.3 0.26 }
    rect metal1 251.8 102.0 275.2 102.6
    rect metal2 242.7 100.0 243.1 172.0
    rect metal2 251.8 102.0 252.2 172.0

    # The pfets' n-wells are tied to vrefp, because a well on vdd would
    # conduct from vrefp into vdd whenever vdd is down and vrefp is not.
    rect metal1 242.5 90.0 284.5 91.0
    foreach x {242.9 284.1} { dot via1 $x 90.5 0.26 }
}

# RESET SWITCHES
# One lvt nfet across each integrating capacitor, in the strip between the
# summing tracks and the vss rail, C1p's under the outp line of the left fixed
# column and C1n's under the outn line of the right one. Each output rises on
# metal3 to its line, and each summing-side stripe drops straight onto its
# track.

set reset_y 36.0   ;# diffusion centre of the reset devices

# Gates are contacted at the top only, so that the summing-side stripes can
# leave through the bottom of the device.
proc reset_gate {x sum_y} {
    global reset_y
    set y $reset_y
    set xn [expr {$x - 1.55}]
    place reset_nmos 0 $xn [expr {$y + 0.155}]

    # output
    rect metal1 [expr {$xn + 0.105}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    dot via1 $x $y 0.26
    dot via2 $x $y 0.4
    rect metal3 [expr {$x - 0.4}] [expr {$y - 0.24}] [expr {$x + 0.4}] 45.5
    dot via2 $x 45.0 0.4

    # summing node
    set sx [expr {$xn - 0.22}]
    rect metal1 [expr {$sx - 0.115}] $sum_y [expr {$sx + 0.115}] [expr {$y - 1.0}]
    dot via1 $sx $sum_y 0.26

    # gate
    rect metal1 [expr {$xn - 0.145}] [expr {$y + 1.16}] [expr {$xn + 0.145}] 38.95
    dot via1 $xn 38.95 0.26

    # p-tap ring to the vss rail
    dot mcon [expr {$xn - 0.6}] [expr {$y + 1.785}] 0.17
    rect metal1 [expr {$xn - 0.765}] [expr {$y + 1.62}] [expr {$xn - 0.435}] 40.5
}

proc int1_reset {} {
    # lvt 2/0.15 conducts at the 0.9 V common mode and keeps the diffusion on
    # the summing node small. An nfet alone has no well that a live input or
    # reference could forward-bias while vdd is off.
    device reset_nmos sky130_fd_pr__nfet_01v8_lvt {w 2 l 0.15 nf 1 botc 0}

    load int1_reset
    set outp_x [line_x 3 outp]
    reset_gate $outp_x 33.3
    reset_gate [line_x 5 outn] 31.3

    # rst to the channel beside the DAC
    global rst_x top_y
    rect metal2 [expr {$outp_x - 1.85}] 38.75 [expr {$rst_x + 0.2}] 39.15
    rect metal2 [expr {$rst_x - 0.2}] 38.75 [expr {$rst_x + 0.2}] $top_y
}

# OTA
# Fully differential two-stage Miller OTA in a 150 x 120 um frame with the
# vss rail along the bottom and the vdd rail along the top. Pins are metal2
# stubs on those edges. Every transistor keeps the tap ring of its generator.
# Coordinates of a transistor are those of its diffusion centre: the
# generator shifts a cell that lacks one row of gate contacts by 0.155 um
# (nfet) or 0.18 um (pfet), and ota_mos takes that back.

set ota_devices {}

proc ota_mos {name generator w l nf x y {gates both}} {
    global ota_devices
    set parameters [list w $w l $l nf $nf]
    set origin $y
    if {$gates eq "top"} {
        lappend parameters botc 0
        set origin [expr {$y + 0.155}]
    } elseif {$gates eq "bottom"} {
        lappend parameters topc 0
        set origin [expr {$y - 0.18}]
    }
    device ota_$name $generator $parameters
    set type [expr {[string match *pfet* $generator] ? "p" : "n"}]
    dict set ota_devices $name [dict create w $w l $l nf $nf x $x y $y \
        origin $origin type $type]
}

proc ota_get {name key} {
    global ota_devices
    dict get $ota_devices $name $key
}

proc ota_pitch {name} { expr {[ota_get $name l] + 0.29} }

# source or drain stripe k, counted from the left
proc ota_sd {name k} {
    expr {[ota_get $name x] + ($k - [ota_get $name nf] / 2.0) * [ota_pitch $name]}
}

proc ota_finger {name i} {
    expr {[ota_get $name x] + ($i + 0.5 - [ota_get $name nf] / 2.0) * [ota_pitch $name]}
}

proc ota_edge {name side} {
    set half [expr {[ota_get $name w] / 2.0}]
    if {$side eq "top"} {
        expr {[ota_get $name y] + $half}
    } else {
        expr {[ota_get $name y] - $half}
    }
}

# gate contact bar on one side, as {y1 y2}
proc ota_bar {name side} {
    if {[ota_get $name type] eq "p"} {
        set near 0.205; set far 0.435
    } else {
        set near 0.16; set far 0.39
    }
    set edge [ota_edge $name $side]
    if {$side eq "top"} {
        list [expr {$edge + $near}] [expr {$edge + $far}]
    } else {
        list [expr {$edge - $far}] [expr {$edge - $near}]
    }
}

proc ota_bar_y {name side} {
    lassign [ota_bar $name $side] y1 y2
    expr {($y1 + $y2) / 2.0}
}

# centre of the left or right side of the tap ring
proc ota_ring_x {name side} {
    set half [expr {[ota_get $name nf] * [ota_pitch $name] / 2.0 + 0.57}]
    if {$side eq "left"} {
        expr {[ota_get $name x] - $half}
    } else {
        expr {[ota_get $name x] + $half}
    }
}

proc ota_h {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc ota_v {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc ota_via {x y} { dot via1 $x $y 0.26 }

# metal1 across the gate contacts of every finger on one side
proc ota_gate_join {name side} {
    lassign [ota_bar $name $side] y1 y2
    set reach [expr {[ota_get $name l] / 2.0 - 0.02}]
    set last [expr {[ota_get $name nf] - 1}]
    rect metal1 [expr {[ota_finger $name 0] - $reach}] $y1 \
        [expr {[ota_finger $name $last] + $reach}] $y2
}

# gate contact bar on one side tied to stripe k (diode or dummy)
proc ota_tie {name side k} {
    lassign [ota_bar $name $side] y1 y2
    set x [ota_sd $name $k]
    set edge [ota_edge $name $side]
    set finger [ota_finger $name [expr {$k == 0 ? 0 : $k - 1}]]
    rect metal1 [expr {min($x - 0.115, $finger)}] $y1 [expr {max($x + 0.115, $finger)}] $y2
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.115}] [expr {$edge - 0.3}] [expr {$x + 0.115}] $y2
    } else {
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] [expr {$edge + 0.3}]
    }
}

# stripe k carried on in metal1 from the diffusion edge to y
proc ota_extend {name k side y} {
    ota_v metal1 [ota_sd $name $k] [ota_edge $name $side] $y 0.23
}

# tap ring joined to the outer stripe of one side at height y
proc ota_tap {name side y} {
    set ring [ota_ring_x $name $side]
    set stripe [ota_sd $name [expr {$side eq "left" ? 0 : [ota_get $name nf]}]]
    dot mcon $ring $y 0.17
    rect metal1 [expr {min($ring, $stripe) - 0.165}] [expr {$y - 0.165}] \
        [expr {max($ring, $stripe) + 0.165}] [expr {$y + 0.165}]
}

# local interconnect from a tap ring down to the vss rail
proc ota_drop {x top} {
    rect locali [expr {$x - 0.15}] 2.6 [expr {$x + 0.15}] $top
    dot mcon $x 3.35 0.17
    rect metal1 [expr {$x - 0.165}] 2.5 [expr {$x + 0.165}] 3.515
}

# substrate ring drawn by hand, outer edges given
proc ota_guard {x1 y1 x2 y2} {
    set inner_x1 [expr {$x1 + 0.6}]
    set inner_y1 [expr {$y1 + 0.6}]
    set inner_x2 [expr {$x2 - 0.6}]
    set inner_y2 [expr {$y2 - 0.6}]
    foreach {a b c d} [list $x1 $y1 $x2 $inner_y1  $x1 $inner_y2 $x2 $y2 \
                           $x1 $y1 $inner_x1 $y2  $inner_x2 $y1 $x2 $y2] {
        rect psubdiff $a $b $c $d
        rect locali $a $b $c $d
    }
    set cx1 [expr {$x1 + 0.215}]
    set cy1 [expr {$y1 + 0.215}]
    set cx2 [expr {$x2 - 0.215}]
    set cy2 [expr {$y2 - 0.215}]
    rect psubdiffcont [expr {$x1 + 1.0}] $cy1 [expr {$x2 - 1.0}] [expr {$cy1 + 0.17}]
    rect psubdiffcont [expr {$x1 + 1.0}] [expr {$cy2 - 0.17}] [expr {$x2 - 1.0}] $cy2
    rect psubdiffcont $cx1 [expr {$y1 + 1.0}] [expr {$cx1 + 0.17}] [expr {$y2 - 1.0}]
    rect psubdiffcont [expr {$cx2 - 0.17}] [expr {$y1 + 1.0}] $cx2 [expr {$y2 - 1.0}]
}

# CMFB sense string: 16 strips of 0.35 um poly turned horizontal, strip k
# at y = 49.475 - 0.83 k, heads at x 4.01..6.115 and 143.885..145.99.
# Strips 0 3 4 7 8 11 12 15 are RS1 (outp side), 1 2 5 6 9 10 13 14 are RS2.
# Each string starts and ends on the left, where cms, outp and outn leave.

proc sense_y {k} { expr {49.475 - 0.83 * $k} }

proc sense_link1 {x k} {
    rect metal1 [expr {$x - 1.05}] [expr {[sense_y [expr {$k + 1}]] - 0.125}] \
        [expr {$x + 1.05}] [expr {[sense_y $k] + 0.125}]
}

proc sense_link2 {x k} {
    ota_via $x [sense_y $k]
    ota_via $x [sense_y [expr {$k + 3}]]
    ota_v metal2 $x [sense_y $k] [sense_y [expr {$k + 3}]] 0.34
}

# Miller and sense capacitors: the top plate leaves on a metal4 tab to a
# metal3 island, which must stay 1.34 um clear of the MIM (capm.11).
proc cap_island {x y} {
    rect metal3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    dot via3 $x $y 0.4
    dot via2 $x $y 0.4
}

proc draw_int1_ota {} {
    # INPUT PAIR
    # 2 x 18/5 a side as two fingers of 9, 180 um2 a side for offset and flicker
    foreach {name x y} {m1a 68.4 25.0 m2a 81.6 25.0 m2b 68.4 11.5 m1b 81.6 11.5} {
        ota_mos $name sky130_fd_pr__nfet_01v8_lvt 9 5 2 $x $y
    }
    # one 9/5 finger at each row end, all terminals on vss
    foreach {name x y} {dn1 58.5 11.5 dn2 91.5 11.5 dn3 58.5 25.0 dn4 91.5 25.0} {
        ota_mos $name sky130_fd_pr__nfet_01v8_lvt 9 5 1 $x $y top
    }

    # BIAS AND TAIL
    ota_mos mb sky130_fd_pr__nfet_01v8 5 2 1 14.3 10.0 top     ;# 5/2 reference diode
    ota_mos mbp sky130_fd_pr__nfet_01v8 2 4 1 26.71 10.0 top   ;# 2/4, 0.2 x the reference into the pfet diode
    ota_mos mt sky130_fd_pr__nfet_01v8 8 2 1 47.0 11.0 top     ;# 8/2 tail, 1.6 x the reference

    # COMMON-MODE FEEDBACK
    ota_mos me3 sky130_fd_pr__nfet_01v8 2 2.5 1 104.0 10.0 top     ;# 2/2.5 CMFB tail, 0.32 x the reference
    ota_mos me1 sky130_fd_pr__nfet_01v8_lvt 1.5 4 1 110.5 10.0     ;# 1.5/4 sense pair, long for matching
    ota_mos me2 sky130_fd_pr__nfet_01v8_lvt 1.5 4 1 117.0 10.0
    ota_mos mm1 sky130_fd_pr__pfet_01v8_lvt 3 8 1 110.0 92.0 bottom  ;# 3/8 diodes, the CMFB loads mirror them 1:1
    ota_mos mm2 sky130_fd_pr__pfet_01v8_lvt 3 8 1 121.0 92.0 bottom
    ota_mos mpb sky130_fd_pr__pfet_01v8_lvt 9.6 8 1 33.0 90.2 bottom ;# 9.6/8 diode, the loads mirror it 30:9.6

    # SECOND STAGE
    ota_mos m7 sky130_fd_pr__nfet_01v8 5 2 2 8.0 10.0 top       ;# 10/2 sinks, 2 x the reference
    ota_mos m8 sky130_fd_pr__nfet_01v8 5 2 2 142.0 10.0 top
    ota_mos m5 sky130_fd_pr__pfet_01v8_lvt 6 1.5 4 18.0 90.0 bottom   ;# 24/1.5 drivers, short for second-stage gm
    ota_mos m6 sky130_fd_pr__pfet_01v8_lvt 6 1.5 4 132.0 90.0 bottom

    # FIRST-STAGE LOADS
    # 30/8 loads as 15/8 halves, long for low gm and flicker; CMFB loads 3/8 as
    # 1.5/8 halves; row reads A B A B B A B A with a dummy at each end
    foreach {name x w} {ld1 27.93 15 m3ca 38.39 1.5 m4ca 48.85 1.5 m3a 59.31 15 \
                        m4a 69.77 15 m4b 80.23 15 m3b 90.69 15 m4cb 101.15 1.5 \
                        m3cb 111.61 1.5 ld2 122.07 15} {
        ota_mos $name sky130_fd_pr__pfet_01v8_lvt $w 8 1 $x [expr {100.0 + $w / 2.0}] bottom
    }

    # PASSIVES
    # CMFB sense, 8 x 137.875 um a side = 0.35 x 1103
    device ota_sense sky130_fd_pr__res_high_po_0p35 {l 137.875 nx 16 guard 1}
    # zero nulling, 2 x 26 um = 0.69 x 52, about 25 kOhm
    device ota_zero sky130_fd_pr__res_high_po_0p69 {l 26 nx 2 guard 1}
    # 25 x 25 Miller capacitors, about 1.3 pF
    device ota_miller sky130_fd_pr__cap_mim_m3_1 {w 25 l 25}
    # 7 x 7 sense capacitors, about 0.1 pF
    device ota_sense_cap sky130_fd_pr__cap_mim_m3_1 {w 7 l 7}

    load int1_ota
    global ota_devices
    dict for {name record} $ota_devices {
        place ota_$name 0 [dict get $record x] [dict get $record origin]
    }
    place ota_sense 90 75.0 43.25
    place ota_zero 0 13.0 67.5
    place ota_zero 0 137.0 67.5
    place ota_miller 0 35.0 67.0
    place ota_miller h 115.0 67.0
    place ota_sense_cap 0 20.0 43.0
    place ota_sense_cap h 130.0 43.0

    # RAILS AND PINS
    rect metal1 0 0 150 3
    rect metal1 0 117 150 120
    foreach x {10 20 70 79} { rect metal2 $x 0 [expr {$x + 1}] 3 }
    foreach x {10 60 89 139} { rect metal2 $x 116.45 [expr {$x + 1}] 120 }

    # n-well over the pfets, strap for the middle row
    rect nwell 2.8 84.3 147.2 117.6
    rect metal1 3.0 95.2 147.0 95.8
    rect metal1 3.2 95.2 3.8 117.5
    rect metal1 146.2 95.2 146.8 117.5

    # QUAD
    foreach name {m2b m1b} { ota_gate_join $name top }
    foreach name {m1a m2a} { ota_gate_join $name bottom }
    # gates meet two lines in the channel between the rows
    foreach {name finger side line} {m2b 0 top 18.9 m1b 0 top 17.6 m1a 1 bottom 17.6 m2a 1 bottom 18.9} {
        set x [ota_finger $name $finger]
        ota_v metal1 $x [ota_bar_y $name $side] $line
        ota_via $x $line
    }
    ota_h metal2 17.6 53.0 [ota_finger m1b 0]
    ota_h metal2 18.9 [ota_finger m2b 0] 97.0

    # inputs led round the quad
    rect metal2 70.35 0 70.65 4.15
    ota_h metal2 4.0 53.0 70.65
    ota_via 53.0 4.0
    ota_v metal1 53.0 4.0 17.6
    ota_via 53.0 17.6
    rect metal2 79.35 0 79.65 4.95
    ota_h metal2 4.8 79.35 97.0
    ota_via 97.0 4.8
    ota_v metal1 97.0 4.8 18.9
    ota_via 97.0 18.9

    # tail
    foreach {y pair} {14.5 {m2b m1b} 22.0 {m1a m2a}} {
        foreach name $pair {
            ota_via [ota_sd $name 0] $y
            ota_via [ota_sd $name 2] $y
        }
        ota_via 75.0 $y
    }
    ota_h metal2 14.5 [ota_sd mt 1] [ota_sd m1b 2]
    ota_h metal2 22.0 [ota_sd m1a 0] [ota_sd m2a 2]
    ota_v metal1 75.0 14.5 22.0

    # drains out to the firstn and firstp trunks
    foreach {name y trunk} {m1b 8.5 51.5 m1a 25.0 43.62 m2b 11.5 98.5 m2a 28.0 106.38} {
        ota_via [ota_sd $name 1] $y
        ota_h metal2 $y [ota_sd $name 1] $trunk
    }
    ota_v metal1 51.5 8.5 25.0
    ota_via 51.5 8.5
    ota_via 51.5 25.0
    ota_v metal1 98.5 11.5 28.0
    ota_via 98.5 11.5
    ota_via 98.5 28.0

    # dummies: gate and both stripes on vss
    foreach name {dn1 dn2 dn3 dn4} {
        lassign [ota_bar $name top] y1 y2
        rect metal1 [expr {[ota_sd $name 0] - 0.115}] [expr {[ota_edge $name top] - 0.3}] \
            [expr {[ota_sd $name 1] + 0.115}] $y2
    }
    foreach {upper lower} {dn3 dn1 dn4 dn2} {
        foreach k {0 1} {
            ota_extend $lower $k bottom 2.5
            ota_extend $upper $k bottom [ota_bar_y $lower top]
        }
    }

    # tap rings joined in columns down to the guard ring
    ota_guard 53.6 4.9 96.4 31.5
    foreach {upper lower} {dn3 dn1 m1a m2b m2a m1b dn4 dn2} {
        set mid_low [expr {[ota_edge $lower top] + 0.785}]
        set mid_up [expr {[ota_edge $upper bottom] - ($upper in {dn3 dn4} ? 0.475 : 0.785)}]
        set bottom [expr {[ota_edge $lower bottom] - ($lower in {dn1 dn2} ? 0.475 : 0.785)}]
        foreach side {left right} {
            set x [ota_ring_x $lower $side]
            rect locali [expr {$x - 0.085}] $mid_low [expr {$x + 0.085}] $mid_up
            rect locali [expr {$x - 0.085}] 5.2 [expr {$x + 0.085}] $bottom
        }
    }
    foreach x {66.0 84.0} {
        dot mcon $x 5.2 0.17
        rect metal1 [expr {$x - 0.165}] 2.5 [expr {$x + 0.165}] 5.365
    }

    # BIAS
    # sources to the rail
    foreach {name k} {m7 0 m7 2 mb 0 mbp 0 mt 0 me3 0 m8 0 m8 2} {
        ota_extend $name $k bottom 2.5
    }
    foreach {name side} {m7 left mb left mbp left mt left me3 left m8 right} {
        ota_tap $name $side [ota_get $name y]
    }
    foreach {name side} {me1 left me2 right} {
        ota_drop [ota_ring_x $name $side] [expr {[ota_edge $name bottom] - 0.785}]
    }

    # ibias: reference diode, second-stage sinks, tail and CMFB tail gates
    ota_gate_join m7 top
    ota_gate_join m8 top
    ota_tie mb top 1
    lassign [ota_bar m7 top] y1 y2
    rect metal1 [expr {[ota_finger m7 0] - 0.98}] $y1 [expr {[ota_finger mb 0] + 0.98}] $y2
    foreach {name finger} {mb 0 mbp 0 mt 0 me3 0 m8 0} {
        ota_v metal1 [ota_finger $name $finger] [ota_bar_y $name top] 34.0
    }
    ota_h metal1 34.0 10.5 [ota_finger m8 0]
    rect metal2 10.35 0 10.65 34.0
    ota_via 10.5 34.0

    # tail drain
    ota_via [ota_sd mt 1] 14.5

    # vbp from its nfet up to the pfet diode and the load gates
    ota_via [ota_sd mbp 1] 10.0
    ota_v metal2 [ota_sd mbp 1] 10.0 96.8
    ota_tie mpb bottom 0
    ota_extend mpb 1 top 95.5
    ota_tap mpb right 90.2
    ota_via [ota_sd mpb 0] 90.2
    ota_h metal2 96.8 [ota_sd mpb 0] [ota_finger m3b 0]

    # CMFB pair: cmtail, vcm, cmg, cmc and cmr
    ota_via [ota_sd me3 1] 9.5
    ota_via [ota_sd me1 0] 9.5
    ota_via [ota_sd me2 1] 9.5
    ota_h metal2 9.5 [ota_sd me3 1] [ota_sd me2 1]
    rect metal2 20.35 0 20.65 5.75
    ota_h metal2 5.6 20.35 [ota_finger me2 0]
    ota_via [ota_finger me2 0] 5.6
    ota_v metal1 [ota_finger me2 0] [ota_bar_y me2 bottom] 5.6
    ota_v metal1 [ota_finger me1 0] [ota_bar_y me1 top] 20.0
    ota_via [ota_finger me1 0] 20.0
    ota_v metal2 110.5 20.0 60.0
    ota_via 110.5 60.0
    ota_h metal1 60.0 95.92 110.5
    ota_via 95.92 60.0
    ota_v metal2 95.92 60.0 96.3
    ota_via 95.92 96.3
    ota_v metal1 95.92 96.3 116.6
    ota_via 95.92 116.6
    ota_h metal2 116.6 89.5 95.92

    ota_via [ota_sd me1 1] 10.5
    ota_v metal2 [ota_sd me1 1] 10.5 97.8
    ota_via [ota_sd me2 0] 10.5
    ota_v metal2 [ota_sd me2 0] 10.5 92.0
    foreach {name k side tap} {mm1 1 left left mm2 0 right right} {
        ota_tie $name bottom $k
        ota_extend $name [expr {1 - $k}] top 95.5
        ota_tap $name $tap 92.0
        ota_via [ota_sd $name $k] 92.0
    }
    ota_h metal2 92.0 [ota_sd me1 1] [ota_sd mm1 1]
    ota_h metal2 92.0 [ota_sd me2 0] [ota_sd mm2 0]

    # LOADS
    foreach name {ld1 m3ca m4ca m3a m4a m4b m3b m4cb m3cb ld2} {
        set source [expr {[ota_get $name x] < 75 ? 0 : 1}]
        ota_extend $name $source top 117.5
        ota_tap $name [expr {$source == 0 ? "left" : "right"}] [ota_get $name y]
    }
    foreach name {ld1 ld2} {
        lassign [ota_bar $name bottom] y1 y2
        rect metal1 [expr {[ota_sd $name 0] - 0.115}] $y1 \
            [expr {[ota_sd $name 1] + 0.115}] [expr {[ota_edge $name bottom] + 0.3}]
        ota_extend $name [expr {[ota_get $name x] < 75 ? 1 : 0}] top 117.5
    }
    foreach {name line} {m3a 96.8 m4a 96.8 m4b 96.8 m3b 96.8 m3ca 97.8 m4ca 97.8 m4cb 97.8 m3cb 97.8} {
        set x [ota_finger $name 0]
        ota_v metal1 $x [ota_bar_y $name bottom] $line
        ota_via $x $line
    }
    ota_h metal2 97.8 [ota_finger m3ca 0] [ota_sd me1 1]
    foreach {name line} {m3ca 107.0 m3a 107.0 m3b 107.0 m3cb 107.0 m4ca 104.0 m4a 104.0 m4b 104.0 m4cb 104.0} {
        set x [ota_sd $name [expr {[ota_get $name x] < 75 ? 1 : 0}]]
        if {[ota_get $name w] < 10} {
            ota_via $x [ota_get $name y]
            ota_v metal2 $x [ota_get $name y] $line
        }
        ota_via $x $line
    }
    ota_h metal2 107.0 [ota_sd m3ca 1] [ota_sd m3cb 0]
    ota_h metal2 104.0 [ota_sd m4ca 1] 106.38

    # firstn and firstp climb in the row gaps
    foreach {x top} {43.62 107.0 106.38 104.0} {
        ota_via $x 96.3
        ota_v metal1 $x 96.3 $top
        ota_via $x $top
    }
    ota_v metal2 43.62 25.0 96.3
    ota_v metal2 106.38 28.0 96.3

    # SECOND STAGE
    foreach {name trunk out} {m5 43.62 8.0 m6 106.38 142.0} {
        foreach k {0 2 4} { ota_extend $name $k top 95.5 }
        ota_tap $name left 90.0
        ota_tap $name right 90.0
        ota_gate_join $name bottom
        foreach k {1 3} { ota_via [ota_sd $name $k] 90.0 }
        ota_h metal2 90.0 $out [ota_sd $name [expr {$out < 75 ? 3 : 1}]]
    }
    ota_v metal1 [ota_finger m5 1] [ota_bar_y m5 bottom] 84.0
    ota_v metal1 [ota_finger m6 2] [ota_bar_y m6 bottom] 84.0
    ota_h metal1 84.0 [ota_finger m5 1] 43.62
    ota_via 43.62 84.0
    ota_h metal1 84.0 106.38 [ota_finger m6 2]
    ota_via 106.38 84.0

    # sinks and outputs up the sides to the top pins
    foreach {name x pin} {m7 8.0 10.5 m8 142.0 139.5} {
        ota_via $x 10.0
        ota_v metal2 $x 10.0 116.6
        ota_h metal2 116.6 $x $pin
    }

    # nulling resistors: outer head to the output, inner head to the cap
    rect metal1 12.12 52.45 13.88 54.555
    rect metal1 136.12 52.45 137.88 54.555
    ota_h metal1 81.5 8.0 12.4
    ota_via 8.0 81.5
    ota_h metal1 81.5 137.6 142.0
    ota_via 142.0 81.5
    foreach {head cap} {13.585 16.5 136.415 133.5} {
        ota_via $head 81.5
        ota_h metal2 81.5 $head $cap
        ota_v metal2 $cap 79.75 81.5
        dot via2 $cap 79.75 0.4
    }
    rect metal3 16.1 79.0 21.7 80.5
    rect metal3 128.3 79.0 133.9 80.5

    # Miller top plates to firstn and firstp
    foreach {x trunk} {45.0 43.62 105.0 106.38} {
        rect metal4 [expr {$x - 0.6}] 51.6 [expr {$x + 0.6}] 54.75
        cap_island $x 52.2
        ota_h metal2 52.2 $x $trunk
    }

    # CM SENSE
    foreach k {3 7 11} { sense_link1 5.06 $k }
    foreach k {2 6 10} { sense_link2 5.06 $k }
    foreach k {1 5 9 13} { sense_link1 144.94 $k }
    foreach k {0 4 8 12} { sense_link2 144.94 $k }
    # cms from strips 0 and 1 along strip 0 to both sense caps and the pin
    rect metal1 4.01 48.52 6.115 49.6
    ota_h metal1 49.475 6.0 131.0
    ota_via 54.08 49.475
    ota_v metal2 54.08 49.475 96.3
    ota_via 54.08 96.3
    ota_v metal1 54.08 96.3 116.6
    ota_via 54.08 116.6
    ota_h metal2 116.6 54.08 60.5
    # outp from strip 15, outn from strip 14 across to the right
    ota_h metal1 37.025 4.01 8.0 0.25
    ota_via 8.0 37.025
    ota_h metal1 37.855 4.01 142.0 0.25
    ota_via 142.0 37.855

    # sense caps: top plates to the outputs, bottom plates to cms
    foreach {x island out} {20.0 13.1 8.0 130.0 136.9 142.0} {
        rect metal4 [expr {min($island, $x) - 0.6}] 42.4 [expr {max($island, $x) + 0.6}] 43.6
        cap_island $island 43.0
        ota_h metal2 43.0 $island $out
        rect metal3 [expr {$x - 0.6}] 46.6 [expr {$x + 0.6}] 49.9
        dot via2 $x 49.475 0.4
        ota_via $x 49.475
    }

    # sense string ring to the rail, nulling resistor rings onto it
    ota_drop 3.48 36.3
    rect locali 11.42 50.13 11.59 51.94
    rect locali 138.41 50.13 138.58 51.94
}

# TOP CELL

int1_resistors
int1_capacitors
int1_trim
int1_driver
int1_dac
int1_reset
draw_int1_ota

load doorza_int1
set ota_x 8.0
set ota_y 40.0
place int1_ota 0 $ota_x $ota_y
place int1_resistors 90v 145.0 16.0
place int1_capacitors 0 0 0
place int1_trim 0 0 0
place int1_driver 0 0 0
place int1_dac 0 $dac_dx 0
place int1_reset 0 0 0

# summing nodes: sumn on the lower track, sump above it
rect metal2 78.0 30.8 284.25 31.8
rect metal2 78.0 30.8 79.0 43.0
rect metal2 87.0 32.8 [expr {[column_line_x right sump] + 0.3}] 33.8
rect metal2 87.0 32.8 88.0 43.0

# The resistors' sump track blocks sumn's at x = 285, so sumn reaches the
# right column on metal3.
set x [column_line_x right sumn]
rect metal3 283.26 31.06 [expr {$x + 0.15}] 31.54
dot via2 283.5 31.3 0.4

# OTA bias and common mode to the left edge
rect metal2 18.0 36.5 19.0 43.0
rect metal2 0 36.5 19.0 37.5
rect metal2 28.0 34.5 29.0 43.0
rect metal2 0 34.5 29.0 35.5

# CMFB sense joined to its gate input
rect metal2 68.0 157.0 69.0 162.5
rect metal2 97.0 157.0 98.0 162.5
rect metal2 68.0 161.5 98.0 162.5

# outputs to the left edge and across the top of the array
set bus_end [expr {[column_line_x right outn] + 0.5}]
rect metal2 18.0 157.0 19.0 170.5
contact via2 18.1 169.6 18.9 170.4
rect metal3 0 169.5 $bus_end 170.5
rect metal2 147.0 157.0 148.0 168.5
contact via2 147.1 167.6 147.9 168.4
rect metal3 0 167.5 $bus_end 168.5

# supplies: OTA rails extended to the left edge and under the capacitors
rect metal1 0.3 40.0 8.0 43.0
rect metal1 158.0 40.0 $right_x 43.0
rect metal1 0.3 157.0 8.0 160.0
rect metal1 158.0 157.0 $right_x 160.0
rect metal1 0.3 1.1 1.3 43.0
rect metal1 0.3 1.1 26.0 2.1

# resistor terminals: inputs to the right edge, heads along the bottom to the DAC buses
proc shifted {x} { global dac_dx; expr {$x + $dac_dx} }
rect metal1 286.0 5.355 $right_x 5.855
rect metal1 286.0 7.245 $right_x 7.745
rect metal1 286.0 9.135 [shifted 289.1] 9.635
dot via1 [shifted 288.8] 9.385 0.26
rect metal2 [shifted 288.6] 9.2 [shifted 289.0] 47.6
rect metal1 286.0 11.025 [shifted 287.7] 11.525
dot via1 [shifted 287.4] 11.275 0.26
rect metal2 [shifted 287.2] 11.1 [shifted 287.6] 45.4
rect metal2 [shifted 262.1] 44.8 [shifted 287.6] 45.4
rect metal2 [shifted 262.1] 44.8 [shifted 262.5] 47.6

# trim driver: vss up the left column's vss line, vdd up from the rail
set vss_x [dict get [column_layout left] vss]
set vdd_x [expr {$vss_x + 0.7}]
set rail_end [expr {[driver_x 0 0] - 2.0}]
rect metal2 [expr {$vss_x - 0.2}] 140.0 [expr {$vss_x + 0.2}] [expr {$driver_y + 0.4}]
dot via1 $vss_x [expr {$driver_y + 0.2}] 0.26
rect metal1 [expr {$vss_x - 0.2}] $driver_y $rail_end [expr {$driver_y + 0.4}]
set y [expr {$driver_y + $driver_height - 0.2}]
rect metal2 [expr {$vdd_x - 0.2}] 158.3 [expr {$vdd_x + 0.2}] [expr {$y + 0.2}]
dot via1 $vdd_x 158.5 0.26
dot via1 $vdd_x $y 0.26
rect metal1 [expr {$vdd_x - 0.2}] [expr {$y - 0.2}] $rail_end [expr {$y + 0.2}]

# DAC lines up to the top edge
foreach x {242.7 244.8 251.8 254.73 263.3 271.87 281.8} {
    rect metal2 [shifted $x] 171.0 [shifted [expr {$x + 0.4}]] $top_y
}
rect metal3 [shifted 263.3] 171.0 [shifted 263.7] $top_y

# PORT LABELS
tag vinp metal1 [expr {$right_x - 1.0}] 5.355 $right_x 5.855
tag vinn metal1 [expr {$right_x - 1.0}] 7.245 $right_x 7.745
tag outp metal3 0 169.5 1.0 170.5
tag outn metal3 0 167.5 1.0 168.5
tag sump metal2 120.0 32.8 121.0 33.8
tag sumn metal2 120.0 30.8 121.0 31.8
tag headp metal2 [shifted 287.2] 20.0 [shifted 287.6] 21.0
tag headn metal2 [shifted 288.6] 20.0 [shifted 289.0] 21.0
set pin_y [expr {$top_y - 1.0}]
tag vrefp metal2 [shifted 242.7] $pin_y [shifted 243.1] $top_y
tag vrefn metal2 [shifted 251.8] $pin_y [shifted 252.2] $top_y
tag upb metal2 [shifted 244.8] $pin_y [shifted 245.2] $top_y
tag dn metal2 [shifted 254.73] $pin_y [shifted 255.13] $top_y
tag join metal3 [shifted 263.3] $pin_y [shifted 263.7] $top_y
tag joinb metal2 [shifted 263.3] 169.0 [shifted 263.7] 170.0
tag up metal2 [shifted 271.87] $pin_y [shifted 272.27] $top_y
tag dnb metal2 [shifted 281.8] $pin_y [shifted 282.2] $top_y
tag rst metal2 [expr {$rst_x - 0.2}] $pin_y [expr {$rst_x + 0.2}] $top_y
for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {[driver_x $bit 0] - 1.75}]
    tag trim$bit metal2 [expr {$x - 0.15}] $pin_y [expr {$x + 0.15}] $top_y
}
tag vcm metal2 0 34.5 1.0 35.5
tag ibias metal2 0 36.5 1.0 37.5
tag vdd metal1 0.3 157.0 1.3 160.0
tag vss metal1 0.3 40.0 1.3 43.0

file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
