# Writes build/layout/cobias_dac.mag and .gds; run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cobias_dac.tcl

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# The DAC keeps to metal2 and below, since CAC sits over it. Magic only warns about an unknown
# layer, so any other layer stops the script.
proc rect {layer x1 y1 x2 y2} {
    if {$layer ni {poly locali viali metal1 via1 metal2 mvpsubdiff mvpsubdiffcont}} {
        error "no layer $layer in the DAC"
    }
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Via1 centred on (x, y), with metal1 and metal2 over it on every side
proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Mcon centred on (x, y), from local interconnect to metal1
proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc place {cell x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
}

proc pin {name x1 y1 x2 y2 index} {
    rect metal2 $x1 $y1 $x2 $y2
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c metal2
    port make $index
}

# Device cells get fixed names, so that they can't collide with the core's cells in the top
proc device {name generator args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$args]
    cellname rename $cell cobias_dac_$name
    return cobias_dac_$name
}

# The box in microns
proc microns {} {
    units microns
    set values [box values]
    units default
    return $values
}

# P-tap strip along x from x1 to x2, its diffusion from y to y + 0.29, contacted and covered
# in local interconnect over its whole length
proc tap_row {x1 x2 y} {
    rect mvpsubdiff $x1 $y $x2 [expr {$y + 0.29}]
    rect locali $x1 $y $x2 [expr {$y + 0.29}]
    rect mvpsubdiffcont [expr {$x1 + 0.12}] [expr {$y + 0.06}] [expr {$x2 - 0.12}] [expr {$y + 0.23}]
}

proc tap_column {x y1 y2} {
    rect mvpsubdiff $x $y1 [expr {$x + 0.29}] $y2
    rect locali $x $y1 [expr {$x + 0.29}] $y2
    rect mvpsubdiffcont [expr {$x + 0.06}] [expr {$y1 + 0.45}] [expr {$x + 0.23}] [expr {$y2 - 0.45}]
    rect viali [expr {$x + 0.06}] [expr {$y1 + 0.45}] [expr {$x + 0.23}] [expr {$y2 - 0.45}]
    rect metal1 $x $y1 [expr {$x + 0.29}] $y2
}

proc build {} {
    file mkdir build/layout
    cd build/layout
    cellname rename (UNNAMED) cobias_dac

    # DEVICE CELLS
    # A unit stack is one generator call of 13 fingers whose strips the script does not join,
    # so the fingers extract in series: strip 0 is the leg's drain side, strips 1 to 12 are
    # S1 to S12 and strip 13 is VSS. Most units have no gate contacts, and their gates join the
    # units above and below through poly. The unit at one end of each block carries the
    # contacts, in local interconnect only so that the strips pass over them in metal1.
    # The generators centre the diffusion on the origin without contacts and move it 0.155 um
    # away from a contact row.
    set nmos nfet_g5v0d10v5
    set stack {w 2.42 l 2 nf 13 guard 0 viagate 0}
    set unit [device unit $nmos {*}$stack topc 0 botc 0]
    set unit_top [device unit_top $nmos {*}$stack topc 1 botc 0]
    set unit_bottom [device unit_bottom $nmos {*}$stack topc 0 botc 1]
    set dummy_top [device dummy_top $nmos {*}$stack topc 1 botc 0 viasrc 0 viadrn 0]
    set dummy_bottom [device dummy_bottom $nmos {*}$stack topc 0 botc 1 viasrc 0 viadrn 0]
    set switch [device switch $nmos w 1 l 0.5 nf 1 guard 0 topc 0 botc 1]
    set strap [device strap res_high_po_0p69 l 1.2 guard 0]

    load cobias_dac

    # COLUMNS
    # Nine columns of unit stacks, mirrored about the centre of column 4. Columns 0 to 4 have
    # strip 0 on the left and columns 5 to 8 on the right. Two channels beside column 4 carry
    # the drains of the legs that do not reach the bottom edge.
    set pitch 30.36
    set channel 1.9
    for {set c 0} {$c < 9} {incr c} {
        set left($c) [expr {1.4 + $c * $pitch + ($c > 3 ? $channel : 0.0) + ($c > 4 ? $channel : 0.0)}]
        set drain_left($c) [expr {$c < 5}]
    }
    set width [expr {$left(8) + 30.06 + 0.4 + 0.29}]
    set ring_right [expr {$width - 0.29}]

    # ROWS
    # 62 rows of units in eight blocks between tap rows (8 | 7, 8, 8 | 8, 8, 7 | 8 rows) and a
    # dummy row at the top and the bottom. The reference diode fills the two outer blocks and
    # the legs the six between them. The lower four blocks have their contact row at the top
    # and the upper four at the bottom, so the two halves mirror each other.
    # Between blocks the contact row's diffusion keeps 0.6 um to the tap (licon.9 with the
    # p-implant) and the next block's diffusion 0.37 um (diff/tap.15b).
    set contact_gap 0.6
    set plain_gap 0.37
    set block_step [expr {2.42 + $contact_gap + 0.29 + $plain_gap}]
    set low_tap 12.1
    set dummy_y [expr {$low_tap + 0.29 + $contact_gap}]
    set y [expr {$dummy_y + 2.89}]
    set rows 62
    for {set r 0} {$r < $rows} {incr r} {
        set row_y($r) $y
        set kind($r) plain
        if {$r in {7 14 22 30}} {
            set kind($r) top
        } elseif {$r in {31 39 47 54}} {
            set kind($r) bottom
        }
        if {$r in {7 14 22 38 46 53}} {
            set y [expr {$y + $block_step}]
        } elseif {$r == 30} {
            set y [expr {$y + 2.42 + $contact_gap + 0.29 + $contact_gap}]
        } else {
            set y [expr {$y + 2.72}]
        }
    }
    set last_row [expr {$rows - 1}]
    set top_dummy_y [expr {$row_y($last_row) + 2.89}]
    set top_tap [expr {$top_dummy_y + 2.42 + $contact_gap}]
    set center_y [expr {($row_y(30) + 2.42 + $row_y(31)) / 2.0}]
    set blocks {{0 7} {8 14} {15 22} {23 30} {31 38} {39 46} {47 53} {54 61}}

    # LEGS
    # Each entry is a leg, its first row and its last row in the column. The reference (R) fills
    # the outer blocks, the fixed leg (F) and bit 7 fill whole columns between them, bit 6 and
    # bit 5 are centred, and both halves of each leg mirror about the centre of the array.
    # Bits 4 to 0 are single groups in column 4, beside the channel that takes their drains.
    # Empty slots sit at the end of a block away from its contact row, so no gate loses its
    # contact: rows 15, 23 and 38 of column 4, and the outer rows of the reference in columns
    # 0, 1, 7 and 8, which leave 68 units in each of its blocks.
    # The fixed leg has 156 units against the schematic's 156.46, so its current is 0.3 % low,
    # which LVS takes within its 1 % on width.
    set side {{R 0 7} {F 8 14} {B6 15 46} {F 47 53} {R 54 61}}
    set inner {{R 0 7} {B7 8 13} {F 14 22} {B5 23 38} {F 39 47} {B7 48 53} {R 54 61}}
    set legs(0) {{R 1 7} {F 8 53} {R 54 60}}
    set legs(1) {{R 1 7} {B7 8 53} {R 54 60}}
    set legs(2) $side
    set legs(3) $inner
    set legs(4) {{R 0 7} {B7 8 13} {B3 14 22} {B2 24 27} {B1 28 29} {B0 30 30} {B4 31 47} {B7 48 53}
        {R 54 61}}
    set legs(5) $inner
    set legs(6) $side
    set legs(7) $legs(1)
    set legs(8) $legs(0)
    for {set c 0} {$c < 9} {incr c} {
        set empty($c) {}
    }
    foreach c {0 1 7 8} {
        set empty($c) [list 0 $last_row]
    }
    set empty(4) {15 23 38}

    # UNIT COUNTS
    # Every slot but the empty ones must hold exactly one unit, and each leg its schematic's
    # units. A group may span an empty slot.
    set expected {R 136 F 156 B7 128 B6 64 B5 32 B4 16 B3 8 B2 4 B1 2 B0 1}
    for {set c 0} {$c < 9} {incr c} {
        set slots {}
        foreach group $legs($c) {
            lassign $group leg first last
            for {set r $first} {$r <= $last} {incr r} {
                if {$r ni $empty($c)} {
                    lappend slots $r
                    dict incr count $leg
                }
            }
        }
        for {set r 0} {$r < $rows} {incr r} {
            set held [llength [lsearch -all -exact $slots $r]]
            if {$held != ($r in $empty($c) ? 0 : 1)} {
                error "column $c holds $held units in row $r"
            }
        }
    }
    dict for {leg units} $expected {
        if {[dict get $count $leg] != $units} {
            error "leg $leg has [dict get $count $leg] units, not $units"
        }
    }

    # UNITS
    for {set c 0} {$c < 9} {incr c} {
        set x [expr {$left($c) + 15.03}]
        for {set r 0} {$r < $rows} {incr r} {
            if {$r in $empty($c)} {
                continue
            }
            switch $kind($r) {
                plain { place $unit $x [expr {$row_y($r) + 1.21}] }
                top { place $unit_top $x [expr {$row_y($r) + 1.365}] }
                bottom { place $unit_bottom $x [expr {$row_y($r) + 1.055}] }
            }
        }
        place $dummy_bottom $x [expr {$dummy_y + 1.055}]
        place $dummy_top $x [expr {$top_dummy_y + 1.365}]
    }

    # GATES
    # Poly joins each finger to the finger above it inside a block.
    foreach block $blocks {
        lassign $block first last
        for {set c 0} {$c < 9} {incr c} {
            for {set r $first} {$r < $last} {incr r} {
                if {$r in $empty($c) || ($r + 1) in $empty($c)} {
                    continue
                }
                set y1 [expr {$row_y($r) + 2.52}]
                set y2 [expr {$row_y([expr {$r + 1}]) - 0.1}]
                for {set j 0} {$j < 13} {incr j} {
                    set gx [expr {$left($c) + 1.29 + 2.29 * $j}]
                    rect poly [expr {$gx - 1.0}] $y1 [expr {$gx + 1.0}] $y2
                }
            }
        }
    }

    # IREF BARS
    # One local-interconnect bar over each block's contact row, tied to the IREF line on the
    # left edge of the array.
    set iref_x 0.9
    set bars {}
    foreach r {7 14 22 30} {
        lappend bars [expr {$row_y($r) + 2.61}]
    }
    foreach r {31 39 47 54} {
        lappend bars [expr {$row_y($r) - 0.36}]
    }
    foreach bar $bars {
        rect locali 0.6 $bar [expr {$ring_right - 0.4}] [expr {$bar + 0.17}]
        mcon $iref_x [expr {$bar + 0.085}]
    }

    # TAP ROWS AND RING
    set below [expr {2.42 + $contact_gap}]
    set above [expr {-$contact_gap - 0.29}]
    set tap_rows [list $low_tap]
    foreach r {7 14 22 30} {
        lappend tap_rows [expr {$row_y($r) + $below}]
    }
    foreach r {39 47 54} {
        lappend tap_rows [expr {$row_y($r) + $above}]
    }
    lappend tap_rows $top_tap
    foreach tap $tap_rows {
        tap_row 0 $width $tap
    }
    tap_row 0 $width 0
    rect viali 0.06 0.06 [expr {$width - 0.06}] 0.23
    rect metal1 0 0 $width 0.29
    rect viali 0.06 [expr {$top_tap + 0.06}] [expr {$width - 0.06}] [expr {$top_tap + 0.23}]
    rect metal1 0 $top_tap $width [expr {$top_tap + 0.29}]
    tap_column 0 0 [expr {$top_tap + 0.29}]
    tap_column $ring_right 0 [expr {$top_tap + 0.29}]

    # DUMMY ROWS
    # Every terminal of a dummy is on VSS in local interconnect: a solid bar from the tap row
    # over the gate contacts, and each strip down or up into it.
    rect locali 0 $low_tap $width [expr {$dummy_y - 0.19}]
    rect locali 0 [expr {$top_dummy_y + 2.61}] $width [expr {$top_tap + 0.29}]
    for {set c 0} {$c < 9} {incr c} {
        for {set k 0} {$k < 14} {incr k} {
            set sx [expr {$left($c) + 0.145 + 2.29 * $k}]
            rect locali [expr {$sx - 0.085}] [expr {$dummy_y - 0.2}] [expr {$sx + 0.085}] [expr {$dummy_y + 0.01}]
            rect locali [expr {$sx - 0.085}] [expr {$top_dummy_y + 2.41}] [expr {$sx + 0.085}] [expr {$top_dummy_y + 2.62}]
        }
    }

    # STRIPS
    # Metal1 over each strip joins a leg's units along the column, 0.33 um wide to hold the
    # vias of the buses. Strip 13 is VSS in every leg and runs from the lowest to the highest
    # tap row, with a contact on each.
    for {set c 0} {$c < 9} {incr c} {
        foreach group $legs($c) {
            lassign $group leg first last
            set y1 $row_y($first)
            set y2 [expr {$row_y($last) + 2.42}]
            for {set k 0} {$k < 13} {incr k} {
                set sx [strip_x $c $k]
                rect metal1 [expr {$sx - 0.165}] $y1 [expr {$sx + 0.165}] $y2
            }
            lappend extent($c,$leg) [list $y1 $y2]
        }
        set sx [strip_x $c 13]
        rect metal1 [expr {$sx - 0.165}] $low_tap [expr {$sx + 0.165}] [expr {$top_tap + 0.29}]
        foreach tap $tap_rows {
            mcon $sx [expr {$tap + 0.145}]
        }
    }

    # BUSES
    # Thirteen metal2 tracks a bus, node 0 (the drain) to node 12 (S12), 0.4 um apart, each with
    # a via on that strip of every column it joins. Lower buses run upwards from their first
    # track and their mirrors above the centre run downwards. The reference's node 0 carries the
    # diode current, so it goes on in metal2 to the IREF line rather than through the bars.
    set reference [expr {$row_y(1) + 0.3}]
    set low [expr {$row_y(8) + 0.3}]
    set buses [list \
        [list R {0 1 2 3 4 5 6 7 8} $reference 1] \
        [list F {0 2 6 8} $low 1] \
        [list B7 {1 3 4 5 7} [expr {$low + 5.6}] 1] \
        [list F {0 3 5 8} [expr {$row_y(14) + 0.7}] 1] \
        [list B6 {2 6} [expr {$row_y(17) + 0.3}] 1] \
        [list B5 {3 5} [expr {$row_y(23) + 0.6}] 1] \
        [list F {0 2 6 8} [expr {2 * $center_y - $low}] -1] \
        [list B7 {1 3 4 5 7} [expr {2 * $center_y - $low - 5.6}] -1] \
        [list F {0 3 5 8} [expr {2 * $center_y - $row_y(14) - 0.7}] -1] \
        [list R {0 1 2 3 4 5 6 7 8} [expr {2 * $center_y - $reference}] -1]]
    set iref_tracks {}
    foreach bus $buses {
        lassign $bus leg columns start step
        for {set k 0} {$k < 13} {incr k} {
            set ty [expr {$start + $step * 0.4 * $k}]
            set xs {}
            foreach c $columns {
                check_extent extent($c,$leg) $ty "$leg bus at column $c"
                set sx [strip_x $c $k]
                via $sx $ty
                lappend xs $sx
            }
            if {$leg eq "R" && $k == 0} {
                via $iref_x $ty
                lappend xs $iref_x
                lappend iref_tracks $ty
            }
            rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$ty - 0.13}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$ty + 0.13}]
            if {![info exists track($leg,$k)]} {
                set track($leg,$k) $ty
            }
        }
    }

    # DRAIN CHANNELS
    # Each channel has room for five metal1 lines, and both are as wide so that the columns stay
    # mirrored. Bits 4 to 0 leave column 4's strip 0 on a short metal2 stub into the left channel.
    # The lowest node-0 tracks of bits 7, 6 and 5 and of the fixed leg cross the right one, whose
    # lines pass the reference block in place of drops along the strips.
    set switch_y 6.8
    set leg_track_y 8.9
    set names {B7 B6 B5 B4 B3 B2 B1 B0}
    for {set n 0} {$n < 8} {incr n} {
        set leg_y([lindex $names $n]) [expr {$leg_track_y + 0.4 * $n}]
    }
    set left_line [expr {[strip_x 3 13] + 0.165 + 0.27}]
    set right_line [expr {[strip_x 4 13] + 0.165 + 0.27}]
    set channel_lines [list \
        B4 $left_line [expr {$row_y(33) + 0.6}] \
        B3 [expr {$left_line + 0.4}] [expr {$row_y(20) + 0.6}] \
        B2 [expr {$left_line + 0.8}] [expr {$row_y(25) + 1.2}] \
        B1 [expr {$left_line + 1.2}] [expr {$row_y(28) + 1.2}] \
        B0 [expr {$left_line + 1.6}] [expr {$row_y(30) + 1.2}]]
    foreach {leg x y} $channel_lines {
        check_extent extent(4,$leg) $y "$leg stub"
        set sx [strip_x 4 0]
        via $sx $y
        via $x $y
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$sx + 0.16}] [expr {$y + 0.13}]
        rect metal1 [expr {$x - 0.13}] $leg_y($leg) [expr {$x + 0.13}] $y
        via $x $leg_y($leg)
        set drop($leg) $x
    }
    foreach {leg x} [list B6 $right_line B5 [expr {$right_line + 0.4}] B7 [expr {$right_line + 0.8}]] {
        set y $track($leg,0)
        via $x $y
        rect metal1 [expr {$x - 0.13}] $leg_y($leg) [expr {$x + 0.13}] $y
        via $x $leg_y($leg)
        set drop($leg) $x
    }

    # SWITCHES
    # One row under column 4: the drain strip rises to OUT, the source strip to its leg's track
    # and the gate pad falls to its D line.
    set out_y 8.2
    set switch_x 127.0
    for {set n 0} {$n < 8} {incr n} {
        set bit [expr {7 - $n}]
        set leg [lindex $names $n]
        set sx [expr {$switch_x + 3.5 * $bit}]
        place $switch $sx $switch_y
        set drain [expr {$sx - 0.395}]
        set source [expr {$sx + 0.395}]
        rect metal1 [expr {$drain - 0.13}] [expr {$switch_y + 0.5}] [expr {$drain + 0.13}] $out_y
        via $drain $out_y
        rect metal1 [expr {$source - 0.13}] [expr {$switch_y + 0.5}] [expr {$source + 0.13}] $leg_y($leg)
        via $source $leg_y($leg)
        set xs [list $drop($leg) $source]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$leg_y($leg) - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$leg_y($leg) + 0.13}]
        set d_y [expr {0.85 + 0.7 * $bit}]
        rect metal1 [expr {$sx - 0.13}] $d_y [expr {$sx + 0.13}] [expr {$switch_y - 0.6}]
        via $sx $d_y
        rect metal2 0 [expr {$d_y - 0.15}] [expr {$sx + 0.16}] [expr {$d_y + 0.15}]
        pin D$bit 0 [expr {$d_y - 0.25}] 1.0 [expr {$d_y + 0.25}] [expr {5 + $n}]
    }

    # OUT
    # The fixed leg's drain falls in the right channel onto the OUT track, and the pin leaves
    # the bottom edge at x 159.5 to 161.5.
    set x [expr {$right_line + 1.2}]
    via $x $track(F,0)
    rect metal1 [expr {$x - 0.13}] $out_y [expr {$x + 0.13}] $track(F,0)
    via $x $out_y
    rect metal2 [expr {$switch_x - 0.395 - 0.16}] [expr {$out_y - 0.2}] 161.5 [expr {$out_y + 0.2}]
    pin OUT 159.5 0 161.5 [expr {$out_y + 0.2}] 4

    # STRAP
    # XRN lies in the bottom left corner, between the IREF line and the NBIAS pin.
    set strap_x 6.0
    set strap_y 10.0
    place $strap $strap_x $strap_y 90
    rect metal1 [expr {$iref_x - 0.2}] [expr {$strap_y - 0.2}] [expr {$strap_x - 2.0}] [expr {$strap_y + 0.2}]
    via [expr {$strap_x + 1.6}] $strap_y
    rect metal2 [expr {$strap_x + 1.44}] $strap_y [expr {$strap_x + 1.76}] 11.1
    rect metal2 0 10.6 [expr {$strap_x + 1.76}] 11.1

    # IREF LINE
    set iref_top [tcl::mathfunc::max {*}$bars {*}$iref_tracks]
    rect metal1 [expr {$iref_x - 0.2}] $strap_y [expr {$iref_x + 0.2}] [expr {$iref_top + 0.3}]

    # PORTS
    pin VSS 0 18.0 1.0 18.5 1
    pin IREF 0 24.0 [expr {$iref_x + 0.16}] 24.5 2
    via $iref_x 24.25
    via 0.16 18.25
    pin NBIAS 0 10.6 1.0 11.1 3

    # CHECKS
    select top cell
    lassign [microns] x1 y1 x2 y2
    puts [format "cobias_dac: %.2f x %.2f um, %.0f um2, origin %.2f %.2f" [expr {$x2 - $x1}] \
        [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}] $x1 $y1]
    drc check
    drc catchup
    set errors [drc list count total]
    puts "cobias_dac: $errors DRC errors in Magic"
    writeall force cobias_dac $unit $unit_top $unit_bottom $dummy_top $dummy_bottom $switch $strap
    gds write cobias_dac.gds
    if {$errors != 0} {
        error "$errors DRC errors"
    }
}

proc strip_x {c k} {
    upvar #1 left left drain_left drain_left
    if {$drain_left($c)} {
        return [expr {$left($c) + 0.145 + 2.29 * $k}]
    }
    return [expr {$left($c) + 0.145 + 2.29 * (13 - $k)}]
}

# A bus or stub may only land where its leg's strips run in that column
proc check_extent {name y what} {
    upvar #1 $name spans
    if {![info exists spans]} {
        error "$what: no such leg in the column"
    }
    foreach span $spans {
        lassign $span low high
        if {$y - 0.16 >= $low && $y + 0.16 <= $high} {
            return
        }
    }
    error "$what: track at $y misses the leg's strips"
}

if {[catch build message]} {
    puts stderr "cobias_dac: $message"
    exit 1
}
quit -noprompt
