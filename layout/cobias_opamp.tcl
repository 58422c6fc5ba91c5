# Writes build/layout/cobias_opamp.mag and .gds; run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cobias_opamp.tcl

# Coordinates are in um on the 5 nm grid, origin at the lower-left corner.
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Via from metal1 or metal2 up to metal4 at one spot, metals first so the cuts stay on top.
# The pads grow 0.06 um around the cut, which covers every enclosure rule.
proc stack {x y from to {width 0.5} {height 0.5}} {
    set metals {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    set x1 [expr {$x - $width / 2.0}]
    set y1 [expr {$y - $height / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] \
            [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

# Via1 along a metal1 strip of the generators (0.23 um wide), widened to carry the cut
proc strip_via {x y1 y2} {
    rect metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect metal2 [expr {$x - 0.2}] [expr {$y1 - 0.06}] [expr {$x + 0.2}] [expr {$y2 + 0.06}]
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
}

proc place {cell x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
}

proc pin {name x1 x2 y1 y2 index} {
    rect metal2 $x1 $y1 $x2 $y2
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c metal2
    port make $index
}

proc nfet {w l nf args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 w $w l $l nf $nf {*}$args]
}

proc pfet {w l nf args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 w $w l $l nf $nf {*}$args]
}

proc build {} {
    file mkdir build/layout
    cd build/layout
    cellname rename (UNNAMED) cobias_opamp

    # OUTLINE AND PINS
    set width 158.5
    set height 71.5
    set pin_low [expr {$height - 3.0}]

    # DEVICE CELLS
    # The generators take the width of one finger. A device with gate contacts on one side only
    # is drawn 0.155 um (nfet) or 0.18 um (pfet) off its cell origin, away from the contacts,
    # and its guard ring sits w/2 + 0.81 um (nfet) or w/2 + 0.835 um (pfet) from the origin.
    # NMOS rings tie to VSS, PMOS rings to VDDH, through the ring side named by viag*.
    set sink [nfet 5 2 8 botc 0 viagb 100]
    set sink_unit [nfet 5 2 1 botc 0 viagb 100]
    set pair [nfet 20 2 16 viagt 100]
    set ncascode [nfet 10 1 1 botc 0 viagb 100]
    set stack_unit [nfet 0.42 20 1 botc 0 viagb 100]
    set pcascode [pfet 10 1 1 topc 0 viagt 100]
    set mirror [pfet 5 2 4 topc 0 viagt 100 viagb 100]
    set output [pfet 20 1 20 topc 0 viagt 100]
    set diode [pfet 1 4 1 topc 0 viagt 100]
    set detector [pfet 4 4 2 topc 0 viagt 100]
    set clamp [pfet 1 2 1 topc 0 viagt 100]
    set capacitor [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
        w 28.7 l 28.7 nx 1 ny 3 bconnect 1 tconnect 1]

    load cobias_opamp

    # FLOORPLAN
    # Output stage on the left with the Miller capacitors under it, the first stage in a column
    # on the right, and a channel of three risers (ON, NBIAS, VDDH) between them. Every ring of
    # the bottom row sits on the VSS rail and every PMOS ring top on the VDDH rail.
    set ring_low 1.25
    set ring_top 67.26
    set center_a 124.0
    set x_out 22.57
    set x_sink6 18.83
    set y_low [expr {$ring_low + 2.5 + 0.81}]
    set y_stack [expr {$ring_low + 0.21 + 0.81}]
    set y_pair 20.335
    set y_ncascode 38.61
    set y_pcascode 53.755
    set y_mirror 63.925
    set y_output [expr {$ring_top - 10.835}]
    set x_cap 54.45
    set y_cap 27.28
    set unit_pitch 3.43
    set units [list [expr {-1.5 * $unit_pitch}] [expr {-0.5 * $unit_pitch}] \
        [expr {0.5 * $unit_pitch}] [expr {1.5 * $unit_pitch}]]
    set risers {on 101.1 nbias 102.5 vddh 103.9}

    place $output $x_out $y_output
    place $sink $x_sink6 $y_low
    place $capacitor $x_cap $y_cap 90
    set x_sink [expr {$center_a}]
    set x_bias [expr {$center_a - 9.83 - 0.8 - 1.815}]
    place $sink $x_sink $y_low
    place $sink_unit $x_bias $y_low
    place $pair $center_a $y_pair
    foreach offset $units {
        place $ncascode [expr {$center_a + $offset}] $y_ncascode
        place $pcascode [expr {$center_a + $offset}] $y_pcascode
    }
    place $mirror $center_a $y_mirror
    set x_stack {41.315 63.745 86.175}
    foreach x $x_stack {
        place $stack_unit $x $y_stack
    }
    set x_diode 48.0
    set x_detector 64.0
    set x_clamp 80.0
    place $diode $x_diode [expr {$ring_top - 1.335}]
    place $detector $x_detector [expr {$ring_top - 2.835}]
    place $clamp $x_clamp [expr {$ring_top - 1.335}]

    # Each PMOS draws its own well; one well over each group keeps them at one spacing rule.
    rect nwell [expr {$x_out - 14.045}] [expr {$y_output - 11.31}] 91.0 [expr {$ring_top + 0.475}]
    rect nwell [expr {$center_a - 6.935}] [expr {$y_pcascode - 6.31}] [expr {$center_a + 6.935}] \
        [expr {$ring_top + 0.475}]

    # RAILS
    rect metal1 0 0 $width 1.3
    rect metal2 0 0 $width 1.3
    for {set x 2.0} {$x < $width - 2.0} {set x [expr {$x + 10.0}]} {
        rect via1 $x 0.3 [expr {$x + 1.0}] 1.0
    }
    rect metal1 [expr {$x_out - 13.57}] [expr {$ring_top - 0.36}] [expr {$center_a + 7.0}] \
        [expr {$ring_top + 1.64}]

    # VSS strip on the right edge, which is also the pin
    set vss_left [expr {$width - 6.5}]
    rect metal2 $vss_left 0 [expr {$width - 0.5}] $height

    # Pair ring and the cascode rings above it, to the VSS strip
    rect metal1 [expr {$center_a + 6.0}] [expr {$y_pair + 10.85}] [expr {$width - 0.5}] [expr {$y_pair + 11.9}]
    rect via1 [expr {$vss_left + 0.3}] [expr {$y_pair + 11.0}] [expr {$width - 0.8}] [expr {$y_pair + 11.75}]
    rect metal1 [expr {$center_a - 6.4}] [expr {$y_pair + 10.85}] [expr {$center_a + 6.4}] \
        [expr {$y_ncascode - 5.7}]

    # PMOS cascode rings to the mirror ring
    rect metal1 [expr {$center_a - 5.2}] [expr {$y_pcascode + 5.72}] [expr {$center_a + 5.2}] \
        [expr {$y_mirror - 3.22}]

    # BOTTOM ROW
    # Sources run down into the rings on the VSS rail. XM6 and XMT share the NBIAS gate bus.
    set strip_low [expr {$y_low - 0.155 - 2.5}]
    set strip_high [expr {$y_low - 0.155 + 2.5}]
    set pad_low [expr {$strip_high + 0.16}]
    foreach x [list $x_sink6 $x_sink] {
        for {set k 0} {$k <= 8} {incr k 2} {
            set sx [expr {$x + ($k - 4) * 2.29}]
            rect metal1 [expr {$sx - 0.115}] 1.135 [expr {$sx + 0.115}] [expr {$strip_low + 0.05}]
        }
        rect metal1 [expr {$x - 9.0}] $pad_low [expr {$x + 9.0}] [expr {$pad_low + 0.3}]
    }
    set sx [expr {$x_bias - 1.145}]
    rect metal1 [expr {$sx - 0.115}] 1.135 [expr {$sx + 0.115}] [expr {$strip_low + 0.05}]
    rect metal1 [expr {$x_bias - 0.98}] $pad_low [expr {$x_sink - 8.0}] [expr {$pad_low + 0.3}]
    rect metal2 [expr {$x_sink6 - 8.0}] [expr {$pad_low - 0.045}] [expr {$x_sink + 8.0}] [expr {$pad_low + 0.345}]
    foreach x [list [expr {$x_sink6 - 6.0}] [expr {$x_sink6 + 6.0}] $x_bias [expr {$x_sink - 6.0}] [expr {$x_sink + 6.0}]] {
        rect via1 [expr {$x - 0.5}] [expr {$pad_low + 0.02}] [expr {$x + 0.5}] [expr {$pad_low + 0.28}]
    }

    # OUT
    # A 6 um trunk on the left edge joins XM6, the capacitor bottom plates and XM5 to the pin.
    rect metal3 0.5 3.0 6.5 [expr {$height - 0.2}]
    rect metal2 0.5 3.2 [expr {$x_sink6 + 7.2}] 5.4
    rect via2 0.8 3.5 6.2 5.1
    for {set k 1} {$k <= 7} {incr k 2} {
        strip_via [expr {$x_sink6 + ($k - 4) * 2.29}] 3.4 5.2
    }
    rect metal3 0.5 10.6 [expr {$x_cap + 45.45}] 12.35
    set y_strap [expr {$y_output + 0.18}]
    rect metal2 0.5 [expr {$y_strap - 3.0}] [expr {$x_out + 13.0}] [expr {$y_strap + 3.0}]
    rect via2 0.8 [expr {$y_strap - 2.7}] 6.2 [expr {$y_strap + 2.7}]
    for {set k 1} {$k <= 19} {incr k 2} {
        strip_via [expr {$x_out + ($k - 10) * 1.29}] [expr {$y_strap - 2.8}] [expr {$y_strap + 2.8}]
    }
    # XM5 sources up into the ring on the VDDH rail
    for {set k 0} {$k <= 20} {incr k 2} {
        set sx [expr {$x_out + ($k - 10) * 1.29}]
        rect metal1 [expr {$sx - 0.115}] [expr {$y_strap + 9.9}] [expr {$sx + 0.115}] [expr {$ring_top}]
    }

    # X2
    # The capacitor top plates face up; a metal4 bar along their top edge runs from the XM5
    # gates to the first stage. Its metal3 stays 0.4 um clear of the bottom plates.
    set x2_low [expr {$y_cap + 14.52}]
    set x2_high 44.8
    rect metal4 [expr {$x_cap - 44.8}] $x2_low [expr {$center_a - 7.0}] $x2_high
    set gate_low [expr {$y_strap - 10.0 - 0.435}]
    rect metal1 [expr {$x_out - 12.8}] [expr {$gate_low - 0.03}] [expr {$x_out + 12.8}] [expr {$gate_low + 0.23}]
    foreach x [list [expr {$x_out - 8.0}] $x_out [expr {$x_out + 8.0}]] {
        rect via1 [expr {$x - 0.4}] [expr {$gate_low - 0.03}] [expr {$x + 0.4}] [expr {$gate_low + 0.23}]
        rect metal2 [expr {$x - 0.5}] 43.2 [expr {$x + 0.5}] [expr {$gate_low + 0.26}]
        stack $x 44.25 2 4 0.6 0.6
    }

    # FIRST STAGE
    # Input pair in ABBA: XM1 (INN) fingers 0-3 and 12-15, XM2 (INP) fingers 4-11. Sources on
    # the even strips, XM1 drains on strips 1, 3, 13 and 15.
    set pair_straps [list tail [expr {$y_pair - 9.4}] [expr {$y_pair - 7.8}] \
        d2 [expr {$y_pair - 4.3}] [expr {$y_pair - 2.7}] \
        d1 [expr {$y_pair + 2.7}] [expr {$y_pair + 4.3}]]
    foreach {net low high} $pair_straps {
        rect metal2 [expr {$center_a - 18.62}] [expr {$low - 0.2}] [expr {$center_a + 18.62}] [expr {$high + 0.2}]
    }
    for {set k 0} {$k <= 16} {incr k} {
        set sx [expr {$center_a + ($k - 8) * 2.29}]
        if {$k % 2 == 0} {
            set net tail
        } elseif {$k in {1 3 13 15}} {
            set net d1
        } else {
            set net d2
        }
        set index [lsearch $pair_straps $net]
        strip_via $sx [lindex $pair_straps [expr {$index + 1}]] [lindex $pair_straps [expr {$index + 2}]]
    }

    # Gates: INN on the top pads of the outer groups, INP on the bottom pads of the inner one
    set top_pad [expr {$y_pair + 10.16}]
    set bottom_pad [expr {$y_pair - 10.39}]
    foreach group {{0 3} {12 15}} {
        lassign $group first last
        set x1 [expr {$center_a + ($first - 7.5) * 2.29 - 0.98}]
        set x2 [expr {$center_a + ($last - 7.5) * 2.29 + 0.98}]
        rect metal1 $x1 $top_pad $x2 [expr {$top_pad + 0.29}]
        set middle [expr {($x1 + $x2) / 2.0}]
        rect via1 [expr {$middle - 0.5}] [expr {$top_pad + 0.015}] [expr {$middle + 0.5}] [expr {$top_pad + 0.275}]
    }
    set x_inp 144.5
    set x_inn 148.5
    rect metal2 [expr {$center_a - 14.5}] [expr {$top_pad - 0.045}] [expr {$x_inn + 0.4}] [expr {$top_pad + 0.335}]
    rect metal1 [expr {$center_a - 8.995}] [expr {$bottom_pad - 0.06}] [expr {$center_a + 8.995}] [expr {$bottom_pad + 0.23}]
    rect via1 [expr {$center_a - 0.5}] [expr {$bottom_pad - 0.045}] [expr {$center_a + 0.5}] [expr {$bottom_pad + 0.215}]
    rect metal2 [expr {$center_a - 0.8}] [expr {$bottom_pad - 0.09}] [expr {$x_inp + 0.4}] [expr {$bottom_pad + 0.26}]
    rect metal3 [expr {$x_inp - 0.4}] [expr {$bottom_pad - 0.4}] [expr {$x_inp + 0.4}] [expr {$height - 0.2}]
    rect via2 [expr {$x_inp - 0.2}] [expr {$bottom_pad - 0.06}] [expr {$x_inp + 0.2}] [expr {$bottom_pad + 0.23}]
    rect metal3 [expr {$x_inn - 0.4}] [expr {$top_pad - 0.3}] [expr {$x_inn + 0.4}] [expr {$height - 0.2}]
    rect via2 [expr {$x_inn - 0.2}] [expr {$top_pad}] [expr {$x_inn + 0.2}] [expr {$top_pad + 0.29}]

    # Tail: XMT drains on its odd strips, two risers up to the pair sources
    for {set k 1} {$k <= 7} {incr k 2} {
        strip_via [expr {$x_sink + ($k - 4) * 2.29}] 3.4 5.2
    }
    rect metal2 [expr {$x_sink - 7.3}] 3.2 [expr {$x_sink + 7.3}] 5.4
    foreach x [list [expr {$center_a - 4.58}] [expr {$center_a + 4.58}]] {
        rect metal3 [expr {$x - 0.4}] 3.3 [expr {$x + 0.4}] [expr {$y_pair - 7.6}]
        rect via2 [expr {$x - 0.2}] 3.6 [expr {$x + 0.2}] 5.0
        rect via2 [expr {$x - 0.2}] [expr {$y_pair - 9.2}] [expr {$x + 0.2}] [expr {$y_pair - 8.0}]
    }

    # Cascodes: four units each row in ABBA, XM1C and XM3C outside, XM2C and XM4C inside.
    # Strips from left to right: unit -1.5 (s0 s1), -0.5 (s2 s3), +0.5 (s4 s5), +1.5 (s6 s7).
    set strips {}
    foreach offset $units {
        lappend strips [expr {$center_a + $offset - 0.645}] [expr {$center_a + $offset + 0.645}]
    }
    set yc [expr {$y_ncascode - 0.155}]
    set ncascode_straps [list \
        d1 [expr {$yc - 4.6}] [expr {$yc - 3.4}] {0 7} [expr {$center_a - 7.9}] [expr {$center_a + 6.1}] \
        d2 [expr {$yc - 2.6}] [expr {$yc - 1.4}] {2 5} [expr {$center_a - 2.8}] [expr {$center_a + 7.9}] \
        mirg [expr {$yc + 1.4}] [expr {$yc + 2.6}] {1 6} [expr {$center_a - 4.9}] [expr {$center_a + 7.9}] \
        x2 [expr {$yc + 3.4}] [expr {$yc + 4.6}] {3 4} [expr {$center_a - 7.9}] [expr {$center_a + 1.5}]]
    set yc [expr {$y_pcascode + 0.18}]
    set pcascode_straps [list \
        mirg [expr {$yc - 4.6}] [expr {$yc - 3.4}] {0 7} [expr {$center_a - 6.1}] [expr {$center_a + 7.9}] \
        x2 [expr {$yc - 2.6}] [expr {$yc - 1.4}] {2 5} [expr {$center_a - 7.9}] [expr {$center_a + 2.8}] \
        mirs [expr {$yc + 1.4}] [expr {$yc + 2.6}] {1 6} [expr {$center_a - 9.4}] [expr {$center_a + 4.9}] \
        x2s [expr {$yc + 3.4}] [expr {$yc + 4.6}] {3 4} [expr {$center_a - 1.5}] [expr {$center_a + 9.4}]]
    foreach {net low high members left right} [concat $ncascode_straps $pcascode_straps] {
        rect metal2 $left [expr {$low - 0.2}] $right [expr {$high + 0.2}]
        foreach member $members {
            strip_via [lindex $strips $member] $low $high
        }
    }

    # Cascode gates: NMOS pads on top, PMOS pads at the bottom, both on VPC
    set ncascode_pad [expr {$y_ncascode - 0.155 + 5.16}]
    set pcascode_pad [expr {$y_pcascode + 0.18 - 5.435}]
    rect metal1 [expr {$center_a - 11.2}] $ncascode_pad [expr {$center_a + 6.0}] [expr {$ncascode_pad + 0.29}]
    rect metal1 [expr {$center_a - 11.2}] [expr {$pcascode_pad - 0.06}] [expr {$center_a + 6.0}] [expr {$pcascode_pad + 0.23}]

    # Mirror: strips MIRS VDDH X2S VDDH MIRS, gates MIRG on the bottom pads
    set yc [expr {$y_mirror + 0.18}]
    foreach k {1 3} {
        set sx [expr {$center_a + ($k - 2) * 2.29}]
        rect metal1 [expr {$sx - 0.115}] [expr {$yc + 2.45}] [expr {$sx + 0.115}] $ring_top
    }
    rect metal2 [expr {$center_a - 9.4}] [expr {$yc - 2.2}] [expr {$center_a + 4.9}] [expr {$yc - 0.9}]
    strip_via [expr {$center_a - 4.58}] [expr {$yc - 2.1}] [expr {$yc - 1.1}]
    strip_via [expr {$center_a + 4.58}] [expr {$yc - 2.1}] [expr {$yc - 1.1}]
    rect metal2 [expr {$center_a - 0.3}] [expr {$yc - 0.3}] [expr {$center_a + 9.4}] [expr {$yc + 1.1}]
    strip_via $center_a [expr {$yc - 0.1}] [expr {$yc + 0.9}]
    set mirror_pad [expr {$yc - 2.5 - 0.435}]
    rect metal1 [expr {$center_a - 4.415}] [expr {$mirror_pad - 0.03}] [expr {$center_a + 4.415}] [expr {$mirror_pad + 0.23}]
    rect via1 [expr {$center_a + 2.8}] [expr {$mirror_pad - 0.03}] [expr {$center_a + 3.8}] [expr {$mirror_pad + 0.23}]
    rect metal2 [expr {$center_a + 2.7}] [expr {$mirror_pad - 0.2}] [expr {$center_a + 7.9}] [expr {$mirror_pad + 0.45}]

    # First-stage risers
    set yn [expr {$y_ncascode - 0.155}]
    set yp [expr {$y_pcascode + 0.18}]
    set ym [expr {$y_mirror + 0.18}]
    set first_risers [list \
        [expr {$center_a - 7.5}] [expr {$y_pair + 3.5}] [expr {$yn - 4.0}] \
        [expr {$center_a + 7.5}] [expr {$y_pair - 3.5}] [expr {$yn - 2.0}] \
        [expr {$center_a + 7.5}] [expr {$yn + 2.0}] [expr {$mirror_pad + 0.1}] \
        [expr {$center_a - 7.5}] [expr {$yn + 4.0}] [expr {$yp - 2.0}] \
        [expr {$center_a - 9.0}] [expr {$yp + 2.0}] [expr {$ym - 1.6}] \
        [expr {$center_a + 9.0}] [expr {$yp + 4.0}] [expr {$ym + 0.4}]]
    foreach {x y1 y2} $first_risers {
        rect metal3 [expr {$x - 0.4}] [expr {$y1 - 0.45}] [expr {$x + 0.4}] [expr {$y2 + 0.45}]
        foreach y [list $y1 $y2] {
            rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    # MIRG also lands on the PMOS cascode strap on its way up
    rect via2 [expr {$center_a + 7.3}] [expr {$yp - 4.2}] [expr {$center_a + 7.7}] [expr {$yp - 3.8}]
    # X2 riser up into the metal4 bar
    stack [expr {$center_a - 7.5}] [expr {$x2_high - 0.6}] 3 4 0.4 0.4

    # VPC
    # XMNB drain up the left of the first stage to both cascode gate bars, then left to the
    # bias devices along y = 60.
    set x_vpc [expr {$x_bias + 1.145}]
    strip_via $x_vpc 3.9 4.9
    rect via2 [expr {$x_vpc - 0.2}] 4.2 [expr {$x_vpc + 0.2}] 4.6
    rect metal3 [expr {$x_vpc - 0.4}] 3.8 [expr {$x_vpc + 0.4}] 60.45
    foreach y [list [expr {$ncascode_pad + 0.145}] [expr {$pcascode_pad + 0.085}]] {
        stack $x_vpc $y 1 3 0.3 0.3
    }
    rect metal2 [expr {$x_diode - 1.6}] 59.6 [expr {$x_vpc + 0.4}] 60.4
    rect via2 [expr {$x_vpc - 0.2}] 59.8 [expr {$x_vpc + 0.2}] 60.2

    # BIAS DEVICES
    # XMBC: VDDH on the left strip, the right strip joins its own gate
    set yc [expr {$ring_top - 1.335 + 0.18}]
    set sx [expr {$x_diode - 2.145}]
    rect metal1 [expr {$sx - 0.115}] [expr {$yc + 0.45}] [expr {$sx + 0.115}] $ring_top
    set pad [expr {$yc - 0.5 - 0.435}]
    rect metal1 [expr {$x_diode + 1.9}] $pad [expr {$x_diode + 2.26}] [expr {$yc - 0.45}]
    rect metal1 [expr {$x_diode - 1.98}] [expr {$pad - 0.03}] [expr {$x_diode + 1.98}] [expr {$pad + 0.23}]
    rect via1 [expr {$x_diode - 1.6}] [expr {$pad - 0.03}] [expr {$x_diode - 1.0}] [expr {$pad + 0.23}]
    rect metal2 [expr {$x_diode - 1.65}] 59.6 [expr {$x_diode - 0.95}] [expr {$pad + 0.26}]

    # XMD: VDDH on the outer strips, ON in the middle, gates on VPC
    set yc [expr {$ring_top - 2.835 + 0.18}]
    foreach k {0 2} {
        set sx [expr {$x_detector + ($k - 1) * 4.29}]
        rect metal1 [expr {$sx - 0.115}] [expr {$yc + 1.95}] [expr {$sx + 0.115}] $ring_top
    }
    set pad [expr {$yc - 2.0 - 0.435}]
    rect metal1 [expr {$x_detector - 4.125}] [expr {$pad - 0.03}] [expr {$x_detector + 4.125}] [expr {$pad + 0.23}]
    rect via1 [expr {$x_detector - 3.4}] [expr {$pad - 0.03}] [expr {$x_detector - 2.8}] [expr {$pad + 0.23}]
    rect metal2 [expr {$x_detector - 3.45}] 59.6 [expr {$x_detector - 2.75}] [expr {$pad + 0.26}]
    strip_via $x_detector [expr {$yc - 1.0}] [expr {$yc + 1.0}]
    rect via2 [expr {$x_detector - 0.2}] [expr {$yc - 0.2}] [expr {$x_detector + 0.2}] [expr {$yc + 0.2}]
    rect metal3 [expr {$x_detector - 0.4}] 57.6 [expr {$x_detector + 0.4}] [expr {$yc + 0.4}]

    # XMCL: VDDH on the left strip, X2 on the right, gate on ON
    set yc [expr {$ring_top - 1.335 + 0.18}]
    set sx [expr {$x_clamp - 1.145}]
    rect metal1 [expr {$sx - 0.115}] [expr {$yc + 0.45}] [expr {$sx + 0.115}] $ring_top
    set pad [expr {$yc - 0.5 - 0.435}]
    rect metal1 [expr {$x_clamp - 3.2}] [expr {$pad - 0.03}] [expr {$x_clamp + 0.98}] [expr {$pad + 0.23}]
    stack [expr {$x_clamp - 2.8}] [expr {$pad + 0.1}] 1 3 0.3 0.3
    rect metal3 [expr {$x_clamp - 3.2}] 57.6 [expr {$x_clamp - 2.4}] [expr {$pad + 0.4}]
    set sx [expr {$x_clamp + 1.145}]
    strip_via $sx [expr {$yc - 0.45}] [expr {$yc + 0.45}]
    rect metal2 $sx [expr {$yc - 0.5}] [expr {$x_clamp + 3.0}] [expr {$yc + 0.5}]
    stack [expr {$x_clamp + 2.6}] $yc 2 4 0.4 0.4
    rect metal4 [expr {$x_clamp + 2.2}] $x2_low [expr {$x_clamp + 3.0}] [expr {$yc + 0.3}]

    # ON: detector drain, clamp gate and the top of the weak stack
    set x_on [dict get $risers on]
    rect metal3 [expr {$x_detector - 0.4}] 57.6 [expr {$x_on + 0.4}] 58.4
    rect metal3 [expr {$x_on - 0.4}] 1.8 [expr {$x_on + 0.4}] 58.4

    # Weak stack XMDP3 XMDP2 XMDP1, left to right: VSS, DS2, DS1, ON; gates on VDDH
    set yc [expr {$y_stack - 0.155}]
    lassign $x_stack x3 x2 x1
    set sx [expr {$x3 - 10.145}]
    rect metal1 [expr {$sx - 0.115}] 1.135 [expr {$sx + 0.115}] [expr {$yc - 0.16}]
    foreach {left right} [list [expr {$x3 + 10.145}] [expr {$x2 - 10.145}] [expr {$x2 + 10.145}] [expr {$x1 - 10.145}]] {
        rect metal1 [expr {$left - 0.115}] [expr {$yc - 0.21}] [expr {$right + 0.115}] [expr {$yc + 0.21}]
    }
    set pad [expr {$yc + 0.21 + 0.16}]
    rect metal1 [expr {$x3 - 9.98}] $pad 98.6 [expr {$pad + 0.23}]
    rect metal1 98.0 $pad 98.6 4.1
    rect via1 98.1 3.4 98.5 3.9
    set x_vddh [dict get $risers vddh]
    rect metal2 97.9 3.3 [expr {$x_vddh + 0.4}] 4.0
    rect via2 [expr {$x_vddh - 0.2}] 3.45 [expr {$x_vddh + 0.2}] 3.85
    set sx [expr {$x1 + 10.145}]
    rect metal1 [expr {$sx - 0.16}] [expr {$yc - 0.21}] [expr {$sx + 0.16}] [expr {$yc + 0.21}]
    rect via1 [expr {$sx - 0.13}] [expr {$yc - 0.13}] [expr {$sx + 0.13}] [expr {$yc + 0.13}]
    rect metal2 [expr {$sx - 0.2}] [expr {$yc - 0.215}] [expr {$x_on + 0.4}] [expr {$yc + 0.215}]
    rect via2 [expr {$x_on - 0.2}] [expr {$yc - 0.14}] [expr {$x_on + 0.2}] [expr {$yc + 0.14}]

    # VDDH riser from the weak-stack gates to the rail
    rect metal3 [expr {$x_vddh - 0.4}] 3.2 [expr {$x_vddh + 0.4}] [expr {$ring_top + 0.6}]
    stack $x_vddh [expr {$ring_top + 0.15}] 1 3 0.4 0.4

    # NBIAS riser from the gate bus to the pin
    set x_nbias [dict get $risers nbias]
    rect metal3 [expr {$x_nbias - 0.4}] [expr {$pad_low - 0.2}] [expr {$x_nbias + 0.4}] [expr {$height - 0.2}]
    rect via2 [expr {$x_nbias - 0.2}] [expr {$pad_low - 0.03}] [expr {$x_nbias + 0.2}] [expr {$pad_low + 0.33}]

    # PINS
    pin VDDH 14.0 20.0 [expr {$ring_top - 0.36}] $height 1
    for {set x 14.3} {$x < 19.5} {set x [expr {$x + 1.4}]} {
        rect via1 $x [expr {$ring_top - 0.1}] [expr {$x + 0.8}] [expr {$ring_top + 1.4}]
    }
    pin VSS $vss_left [expr {$width - 0.5}] $pin_low $height 2
    pin INP [expr {$x_inp - 1.5}] [expr {$x_inp + 1.5}] $pin_low $height 3
    pin INN [expr {$x_inn - 1.5}] [expr {$x_inn + 1.5}] $pin_low $height 4
    pin OUT 0.5 6.5 $pin_low $height 5
    pin NBIAS [expr {$x_nbias - 1.5}] [expr {$x_nbias + 1.5}] $pin_low $height 6
    foreach x [list $x_inp $x_inn $x_nbias] {
        rect via2 [expr {$x - 0.2}] [expr {$pin_low + 0.3}] [expr {$x + 0.2}] [expr {$height - 0.5}]
    }
    rect via2 0.8 [expr {$pin_low + 0.3}] 6.2 [expr {$height - 0.5}]

    # CHECKS
    select top cell
    units microns
    lassign [box values] left bottom right top
    units default
    puts [format "cobias_opamp: %.2f x %.2f um (%.2f, %.2f to %.2f, %.2f)" \
        [expr {$right - $left}] [expr {$top - $bottom}] $left $bottom $right $top]
    if {abs($left) > 0.001 || abs($bottom) > 0.001 || $right > 220.0 || $top > 160.0} {
        error "outline off the origin or over 220 x 160 um"
    }
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "cobias_opamp: $errors DRC errors in Magic"
    writeall force
    gds write cobias_opamp.gds
    if {$errors != 0} {
        puts [drc listall why]
        error "$errors DRC errors"
    }
}

if {[catch build message]} {
    puts stderr "cobias_opamp: $message"
    exit 1
}
quit -noprompt
