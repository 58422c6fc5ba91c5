# Writes build/layout/cobias_core.mag and .gds; run from the project root after the op-amp and
# pseudo-resistor scripts: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cobias_core.tcl

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    lappend ::pins $name $layer [list $x1 $y1 $x2 $y2]
}

# Stacked vias from metal level $from to $to, with every pad 0.06 um larger than its cut
proc stack {x y from to {width 0.5} {height 0.5}} {
    set metals {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] [expr {$x - $width / 2.0 - 0.06}] [expr {$y - $height / 2.0 - 0.06}] \
            [expr {$x + $width / 2.0 + 0.06}] [expr {$y + $height / 2.0 + 0.06}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
}

# Via1 down each listed strip of a device at (x, y), over the lower half (y - 12.25 to y - 1.25)
# or the upper half (y + 0.85 to y + 11.85), and a metal2 strap of half-width reach over them
proc strap {x y strips half reach} {
    if {$half eq "lower"} {
        set low [expr {$y - 12.25}]
    } else {
        set low [expr {$y + 0.85}]
    }
    set high [expr {$low + 11.0}]
    foreach strip $strips {
        set sx [expr {$x + $strip}]
        rect metal1 [expr {$sx - 0.165}] $low [expr {$sx + 0.165}] $high
        rect via1 [expr {$sx - 0.13}] [expr {$low + 0.05}] [expr {$sx + 0.13}] [expr {$high - 0.05}]
    }
    rect metal2 [expr {$x - $reach}] [expr {$low - 0.05}] [expr {$x + $reach}] [expr {$high + 0.05}]
}

# A straight piece of substrate tie: p-tap with its contacts and local interconnect, and with
# metal1 over it unless strap is 0
proc tie {x1 y1 x2 y2 {strap 1}} {
    rect mvpsd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    set inset 0.165
    rect mvpsc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    if {$strap} {
        rect viali [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
        rect metal1 $x1 $y1 $x2 $y2
    }
}

# Type names of the paint in an area, subcells included, in microns
proc paint_in {x1 y1 x2 y2 {layers *}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    select clear
    select area $layers
    set types [lindex [what -list] 0]
    select clear
    return [lsort -unique $types]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Device cells get fixed names, which keep them apart from the other scripts' cells
proc device {name generator args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$args]
    cellname rename $cell cobias_core_$name
    return cobias_core_$name
}

# The box in microns. The kit's generators draw in internal units, so the units go back at once.
proc microns {} {
    units microns
    set values [box values]
    units default
    return $values
}

package require struct::set

proc build {} {
    cd build/layout
    cellname rename (UNNAMED) cobias_core

    # DEVICE CELLS
    # The MOS generator takes the width of one finger, so an MCS unit of w = 125 and nf = 5 is
    # drawn as w = 25. Gate contacts sit on top only, which leaves the bottom free for the well tie.
    set unit [device unit pfet_g5v0d10v5 w 25 l 2 nf 5 topc 1 botc 0 viagb 100]
    set cascode [device cascode pfet_g5v0d10v5 w 25 l 1 nf 5 topc 1 botc 0 viagb 0]
    set resistor [device rfb res_high_po_2p85 l 25.1 viagb 100]
    set capacitor [device cac cap_mim_m3_1 w 28.7 l 28.7 nx 6 ny 6 bconnect 1 tconnect 1]

    # OP-AMP PINS
    load cobias_opamp
    select top cell
    lassign [microns] - - opamp_width opamp_height
    foreach name {VDDH VSS INP INN OUT NBIAS} {
        box 0 0 0 0
        findlabel $name
        set opamp_pin($name) [microns]
        if {[lindex $opamp_pin($name) 3] < $opamp_height - 1.0} {
            error "cobias_opamp has no pin $name at its top edge"
        }
    }

    load cobias_core

    # FLOORPLAN
    # The op-amp sits at the bottom with its pins facing a channel of five tracks, the source row
    # above the channel, the cascode row on the source row, the pseudo-resistor above the replica's
    # cascode, and CAC on top. The two rows' n-wells abut.
    set pitch 15.74
    set row_y [expr {$opamp_height + 32.81}]
    set casc_y [expr {$row_y + 27.62}]
    set x0 6.87
    for {set i 0} {$i < 19} {incr i} {
        set x($i) [expr {$x0 + $i * $pitch}]
    }
    set opamp_x [expr {$x(18) + 6.87 - $opamp_width}]
    set fb_y [list [expr {$opamp_height + 2.0}] [expr {$opamp_height + 4.0}]]
    set vss_y [list [expr {$opamp_height + 5.0}] [expr {$opamp_height + 6.5}]]
    set vref_y [list [expr {$opamp_height + 8.0}] [expr {$opamp_height + 9.5}]]
    set vddh_y [list [expr {$opamp_height + 11.0}] [expr {$opamp_height + 13.0}]]
    set s_y [list [expr {$opamp_height + 14.5}] [expr {$opamp_height + 17.0}]]
    set rp_y [expr {$casc_y + 18.12}]
    set rfb_x [expr {$x(18) + 6.87 + 3.0 + 2.255}]
    set rfb_y [expr {$opamp_height + 29.3}]
    set cac_x [expr {$rfb_x + 1.405 - 94.68}]
    set cac_y [expr {$rp_y + 97.4}]

    # Sites of the macro's other blocks, which the top cell places in this frame. The DAC sits
    # under CAC with its top at dac_top, and the reset switch to the right of the VB and GATE pads.
    # They follow RP, so that they move with the op-amp's height.
    set dac_site [list 3.0 [expr {$rp_y + 15.07}] 304.0]
    set dac_top [expr {$rp_y + 215.07}]
    set switch_site [list 164.5 [expr {$rp_y + 0.27}] 190.0 [expr {$rp_y + 12.07}]]
    set pad_x {162.5 164.5}
    set vb_pad_y [list [expr {$rp_y + 0.57}] [expr {$rp_y + 1.57}]]
    set gate_pad_y [list [expr {$rp_y + 3.07}] [expr {$rp_y + 4.07}]]
    set hold_port_x {170.0 174.0}

    # Substrate ties keep 0.43 um from every n-well. The left side of the ring round the two rows
    # sets the core's left edge, where the macro's pins meet the edge ports.
    set tie_width 0.5
    set tie_space 0.43
    set row_left [expr {$x(0) - 6.87}]
    set row_right [expr {$x(18) + 6.87}]
    set row_bottom [expr {$row_y - 13.81}]
    set row_top [expr {$casc_y + 13.81}]
    set edge [expr {$row_left - $tie_space - $tie_width}]

    place cobias_opamp $opamp_x 0

    # SOURCE ROW
    # Dummy, 8 MCS, replica, 8 MCS, dummy, each in its own n-well island 2.0 um from the next.
    # In every unit the source strips (0, 2, 4) go to a metal2 strap in the lower half and the
    # drain strips (1, 3, 5) to one in the upper half, the five gate pads share a metal1 bar, and
    # the source strips tie to the well ring. Each unit's drain strap meets its own cascode's
    # source strap through a metal3 plate.
    # Strip and pad positions are those the generator draws for this unit, about its origin.
    set sources {-5.725 -1.145 3.435}
    set drains {-3.435 1.145 5.725}
    for {set i 0} {$i < 19} {incr i} {
        set ux $x($i)
        place $unit $ux $row_y
        rect metal1 [expr {$ux - 5.84}] [expr {$row_y + 12.525}] [expr {$ux + 5.84}] [expr {$row_y + 12.815}]
        foreach strip $sources {
            set sx [expr {$ux + $strip}]
            rect metal1 [expr {$sx - 0.115}] [expr {$row_y - 13.22}] [expr {$sx + 0.115}] [expr {$row_y - 12.68}]
        }
        strap $ux $row_y $sources lower 6.0
        strap $ux $row_y $drains upper 6.0
    }

    # CASCODE ROW
    # A cascode over every unit, in the unit's n-well: sources (strips 0, 2, 4) to a metal2 strap
    # in the lower half, drains (1, 3, 5) to one in the upper half, and the gate pads on a metal1
    # bar. The ring of each cascode carries no metal, and the unit's ring ties the shared well.
    set casc_sources {-3.225 -0.645 1.935}
    set casc_drains {-1.935 0.645 3.225}
    for {set i 0} {$i < 19} {incr i} {
        set ux $x($i)
        place $cascode $ux $casc_y
        strap $ux $casc_y $casc_sources lower 3.5
        strap $ux $casc_y $casc_drains upper 3.5
        rect metal1 [expr {$ux - 3.34}] [expr {$casc_y + 12.525}] [expr {$ux + 3.34}] [expr {$casc_y + 12.815}]
    }

    # MCS, the replica and their cascodes
    # Each metal3 plate joins a unit's drain strap to its cascode's source strap. The via2 cuts in
    # the cascode row sit over the strips that carry no via1 in that half.
    foreach i {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17} {
        set ux $x($i)
        rect via2 [expr {$ux - 0.8}] [expr {$row_y + 1.1}] [expr {$ux + 0.8}] [expr {$row_y + 11.6}]
        rect via2 [expr {$ux + 0.245}] [expr {$casc_y - 12.0}] [expr {$ux + 1.045}] [expr {$casc_y - 1.5}]
        rect metal3 [expr {$ux - 2.0}] [expr {$row_y + 0.8}] [expr {$ux + 2.0}] [expr {$casc_y - 1.2}]
    }
    foreach i {1 2 3 4 5 6 7 8 10 11 12 13 14 15 16 17} {
        set ux $x($i)
        rect via2 [expr {$ux - 0.8}] [expr {$row_y - 12.0}] [expr {$ux + 0.8}] [expr {$row_y - 1.5}]
        rect via2 [expr {$ux - 1.045}] [expr {$casc_y + 1.1}] [expr {$ux - 0.245}] [expr {$casc_y + 11.6}]
        if {$i != 8 && $i != 17} {
            set next [expr {$ux + $pitch}]
            rect metal2 [expr {$ux + 6.0}] [expr {$row_y - 12.3}] [expr {$next - 6.0}] [expr {$row_y - 1.2}]
            rect metal1 [expr {$ux + 5.84}] [expr {$row_y + 12.525}] [expr {$next - 5.84}] [expr {$row_y + 12.815}]
        }
    }
    rect metal3 [expr {$x(1) - 6.0}] [expr {$row_y - 12.3}] [expr {$x(17) + 6.0}] [expr {$row_y - 1.2}]
    rect metal3 $edge [expr {$casc_y + 0.8}] [expr {$x(17) + 3.5}] [expr {$casc_y + 11.9}]

    # Cascode gates on VSS: one bar from unit 1 to unit 17, tied up to the substrate ring at
    # every unit outside the ring's notch round RP
    rect metal1 [expr {$x(1) - 3.34}] [expr {$casc_y + 12.525}] [expr {$x(17) + 3.34}] [expr {$casc_y + 12.815}]
    foreach i {1 2 3 4 5 6 7 8 10 11 12 13 14 15 16 17} {
        rect metal1 [expr {$x($i) - 0.5}] [expr {$casc_y + 12.815}] [expr {$x($i) + 0.5}] [expr {$casc_y + 14.5}]
    }

    # GATE across the replica
    rect via1 [expr {$x(8) + 4.6}] [expr {$row_y + 12.54}] [expr {$x(8) + 5.2}] [expr {$row_y + 12.80}]
    rect via1 [expr {$x(10) - 5.2}] [expr {$row_y + 12.54}] [expr {$x(10) - 4.6}] [expr {$row_y + 12.80}]
    rect metal2 [expr {$x(8) + 4.5}] [expr {$row_y + 12.525}] [expr {$x(10) - 4.5}] [expr {$row_y + 12.815}]

    # REPLICA
    # The gate bar (VB) rises in metal1 over the ring, steps right into the gap before unit 10, and
    # climbs in metal2 to the cascode's drain strap.
    set vb_riser [expr {$x(9) + 7.0}]
    rect metal1 [expr {$x(9) + 4.5}] [expr {$row_y + 12.815}] [expr {$x(9) + 5.5}] [expr {$row_y + 13.8}]
    rect metal1 [expr {$x(9) + 4.5}] [expr {$row_y + 13.2}] [expr {$vb_riser + 0.4}] [expr {$row_y + 13.8}]
    rect via1 [expr {$vb_riser - 0.15}] [expr {$row_y + 13.35}] [expr {$vb_riser + 0.15}] [expr {$row_y + 13.65}]
    rect metal2 [expr {$vb_riser - 0.4}] [expr {$row_y + 13.2}] [expr {$vb_riser + 0.4}] [expr {$casc_y + 11.9}]
    rect metal2 [expr {$x(9) + 3.5}] [expr {$casc_y + 0.8}] [expr {$vb_riser + 0.4}] [expr {$casc_y + 11.9}]

    # DUMMIES
    # Gate, source, drain and well all on VDDH, in both rows.
    foreach i {0 18} {
        set ux $x($i)
        rect metal2 [expr {$ux - 6.0}] [expr {$row_y - 1.2}] [expr {$ux + 6.0}] [expr {$row_y + 0.8}]
        foreach strip $drains {
            set dx [expr {$ux + $strip}]
            rect metal1 [expr {$dx - 0.115}] [expr {$row_y + 12.32}] [expr {$dx + 0.115}] [expr {$row_y + 12.525}]
        }
        rect metal2 [expr {$ux - 3.5}] [expr {$row_y + 11.9}] [expr {$ux + 3.5}] [expr {$casc_y + 0.8}]
        foreach strip $casc_drains {
            set dx [expr {$ux + $strip}]
            rect metal1 [expr {$dx - 0.115}] [expr {$casc_y + 12.32}] [expr {$dx + 0.115}] [expr {$casc_y + 12.525}]
        }
    }

    # PSEUDO-RESISTOR
    # Above the replica's cascode: B and the well drop onto the cascode's drain strap (VB), in
    # metal2 over the cascode's gate bar, and A rises to the HOLD bar under CAC.
    place cobias_pseudores $x(9) $rp_y
    rect metal2 [expr {$x(9) - 1.0}] [expr {$casc_y + 11.9}] [expr {$x(9) + 1.0}] [expr {$casc_y + 15.9}]
    rect via1 [expr {$x(9) - 0.8}] [expr {$casc_y + 15.0}] [expr {$x(9) + 0.8}] [expr {$casc_y + 15.7}]
    rect metal1 [expr {$x(9) - 1.0}] [expr {$casc_y + 14.9}] [expr {$x(9) + 1.0}] [expr {$rp_y - 1.22}]
    rect metal1 [expr {$x(9) + 10.175}] [expr {$rp_y - 1.22}] [expr {$x(9) + 10.405}] [expr {$rp_y - 0.68}]
    set hold_x [expr {$x(9) - 10.2}]
    rect metal1 [expr {$hold_x - 0.4}] [expr {$rp_y + 0.3}] [expr {$hold_x + 0.4}] [expr {$rp_y + 3.2}]
    rect metal2 [expr {$hold_x - 0.4}] [expr {$rp_y + 2.4}] [expr {$hold_x + 0.4}] [expr {$rp_y + 4.3}]
    rect metal3 [expr {$hold_x - 0.4}] [expr {$rp_y + 3.5}] [expr {$hold_x + 0.4}] [expr {$rp_y + 5.6}]
    rect via1 [expr {$hold_x - 0.3}] [expr {$rp_y + 2.5}] [expr {$hold_x + 0.3}] [expr {$rp_y + 3.1}]
    rect via2 [expr {$hold_x - 0.3}] [expr {$rp_y + 3.6}] [expr {$hold_x + 0.3}] [expr {$rp_y + 4.2}]
    rect via3 [expr {$hold_x - 0.35}] [expr {$rp_y + 4.8}] [expr {$hold_x + 0.35}] [expr {$rp_y + 5.5}]

    # CAC
    # The generator joins the plates within each column only. Each column's top-plate strap
    # comes down to one met4 HOLD bar under the array, and the bottom plates are joined in met3
    # across the gaps between columns.
    place $capacitor $cac_x $cac_y
    set hold_left [expr {$cac_x - 80.13 - 0.5}]
    set hold_right [expr {$cac_x - 80.13 + 5 * 31.76 + 0.5}]
    rect metal4 $hold_left [expr {$rp_y + 4.5}] $hold_right [expr {$rp_y + 6.0}]
    for {set k 0} {$k < 6} {incr k} {
        set strap [expr {$cac_x - 80.13 + $k * 31.76}]
        rect metal4 [expr {$strap - 0.26}] [expr {$rp_y + 5.9}] [expr {$strap + 0.26}] [expr {$cac_y - 90.8}]
    }
    for {set k 0} {$k < 5} {incr k} {
        set gap [expr {$cac_x - 64.12 + $k * 31.76}]
        rect metal3 $gap [expr {$cac_y - 90.3}] [expr {$gap + 1.2}] [expr {$cac_y + 90.3}]
    }

    # RFB
    # S at the bottom contact, on the S track. FB at the top contact rises in met3 into the
    # bottom plate of CAC's last column, and falls in met2 beside the bar to the FB track.
    place $resistor $rfb_x $rfb_y
    foreach side {-1 1} {
        set low [expr {$rfb_y + $side * 12.525}]
        set high [expr {$rfb_y + $side * 14.57}]
        if {$side < 0} { lassign [list $high $low] low high }
        rect via1 [expr {$rfb_x - 1.3}] [expr {$low + 0.12}] [expr {$rfb_x + 1.3}] [expr {$high - 0.12}]
        rect via2 [expr {$rfb_x - 1.2}] [expr {$low + 0.2}] [expr {$rfb_x + 1.2}] [expr {$high - 0.2}]
        rect metal2 [expr {$rfb_x - 1.405}] $low [expr {$rfb_x + 1.405}] $high
    }
    set fb_low [expr {$rfb_y + 12.525}]
    set fb_high [expr {$rfb_y + 14.57}]
    rect metal3 [expr {$rfb_x - 1.405}] $fb_low [expr {$rfb_x + 1.405}] [expr {$cac_y - 89.3}]
    rect metal2 [expr {$rfb_x + 1.405}] $fb_low [expr {$rfb_x + 5.0}] $fb_high
    rect metal2 [expr {$rfb_x + 3.0}] [lindex $fb_y 0] [expr {$rfb_x + 5.0}] $fb_high
    rect via2 [expr {$rfb_x + 3.2}] [expr {[lindex $fb_y 0] + 0.2}] [expr {$rfb_x + 4.8}] [expr {[lindex $fb_y 1] - 0.2}]

    # Substrate ring to the VSS track
    rect metal1 [expr {$rfb_x - 1.965}] [expr {$rfb_y - 16.4}] [expr {$rfb_x + 1.965}] [expr {$rfb_y - 15.08}]
    rect via1 [expr {$rfb_x - 1.8}] [expr {$rfb_y - 16.3}] [expr {$rfb_x + 1.8}] [expr {$rfb_y - 15.6}]
    rect metal2 [expr {$rfb_x - 1.965}] [lindex $vss_y 0] [expr {$rfb_x + 1.965}] [expr {$rfb_y - 15.5}]

    # CHANNEL
    # Five met3 tracks between the op-amp and the row, met2 for everything that runs up or down.
    foreach {name track} [list VSS $vss_y INP $vref_y VDDH $vddh_y INN $s_y] {
        lassign $opamp_pin($name) x1 y1 x2 y2
        set center [expr {$opamp_x + ($x1 + $x2) / 2.0}]
        lassign $track low high
        rect metal2 [expr {$opamp_x + $x1}] $y1 [expr {$opamp_x + $x2}] $high
        rect metal2 [expr {$center - 0.5}] [expr {$opamp_height + 0.5}] [expr {$center + 0.5}] $high
        rect via2 [expr {$center - 0.35}] [expr {$low + 0.2}] [expr {$center + 0.35}] [expr {$high - 0.2}]
        set tap($name) $center
    }
    foreach name {OUT NBIAS} {
        lassign $opamp_pin($name) x1 y1 x2 y2
        rect metal2 [expr {$opamp_x + $x1}] $y1 [expr {$opamp_x + $x2}] [expr {$opamp_height + 1.2}]
        set stub($name) [list [expr {$opamp_x + $x1}] [expr {$opamp_x + $x2}]]
    }

    # FB: from RFB back to the op-amp's OUT, so that the two ports that the macro joins lie side by side
    lassign $fb_y low high
    set fb_left [expr {[lindex $stub(OUT) 1] + 1.0}]
    rect metal3 $fb_left $low [expr {$rfb_x + 5.0}] $high

    # VSS
    lassign $vss_y low high
    rect metal3 $edge $low [expr {$rfb_x + 1.965}] $high
    rect via2 [expr {$rfb_x - 1.6}] [expr {$low + 0.2}] [expr {$rfb_x + 1.6}] [expr {$high - 0.2}]

    # VREF: replica source down to the op-amp's INP
    lassign $vref_y low high
    set drop [expr {$x(9) - 3.0}]
    rect metal2 [expr {$drop - 1.0}] $low [expr {$drop + 1.0}] [expr {$row_y - 11.0}]
    rect via2 [expr {$drop - 0.7}] [expr {$low + 0.2}] [expr {$drop + 0.7}] [expr {$high - 0.2}]
    rect metal3 $edge $low [expr {max($tap(INP), $drop) + 1.0}] $high

    # VDDH: both dummies and the op-amp
    lassign $vddh_y low high
    foreach i {0 18} {
        set drop $x($i)
        rect metal2 [expr {$drop - 1.0}] $low [expr {$drop + 1.0}] [expr {$row_y - 11.0}]
        rect via2 [expr {$drop - 0.7}] [expr {$low + 0.2}] [expr {$drop + 0.7}] [expr {$high - 0.2}]
    }
    rect metal3 $edge $low [expr {$x(18) + 1.0}] $high

    # S: the source bus, the op-amp's INN and the bottom of RFB
    lassign $s_y low high
    rect metal3 [expr {$x(17) - 2.0}] $low [expr {$x(17) + 2.0}] [expr {$row_y - 11.0}]
    rect metal3 [expr {min($tap(INN), $x(17)) - 1.0}] $low [expr {$rfb_x + 1.405}] $high

    # NBIAS: from the op-amp's stub along the channel to the left edge on metal4, where the DAC feeds it
    set nbias_x [expr {([lindex $stub(NBIAS) 0] + [lindex $stub(NBIAS) 1]) / 2.0}]
    stack $nbias_x [expr {$opamp_height + 0.6}] 2 4
    set nbias_y [list [expr {$opamp_height + 0.8}] [expr {$opamp_height + 1.8}]]
    rect metal4 $edge [lindex $nbias_y 0] [expr {$nbias_x + 0.31}] [lindex $nbias_y 1]

    # VB PAD
    # Metal1 from the pad over the tie ring onto B of the pseudo-resistor, which joins the replica's
    # gate bar through the well-tie bar.
    lassign $pad_x pad_left pad_right
    lassign $vb_pad_y low high
    rect metal1 [expr {$x(9) + 10.27}] $low [expr {$pad_right - 0.1}] $high
    rect metal2 $pad_left $low $pad_right $high
    rect via1 [expr {$pad_left + 0.2}] [expr {$low + 0.2}] [expr {$pad_right - 0.2}] [expr {$high - 0.2}]

    # GATE PAD
    # A metal2 riser from the end of the bridge over the replica, past the left of unit 10's
    # cascode, then right under RP's corner and up to the pad
    set riser [expr {$pad_left - 0.7}]
    set bridge_end [expr {$x(10) - 4.9}]
    set jog [list [expr {$casc_y + 15.0}] [expr {$casc_y + 15.8}]]
    lassign $gate_pad_y low high
    rect metal2 [expr {$bridge_end - 0.4}] [expr {$row_y + 12.525}] [expr {$bridge_end + 0.4}] [lindex $jog 1]
    rect metal2 [expr {$bridge_end - 0.4}] [lindex $jog 0] [expr {$riser + 0.4}] [lindex $jog 1]
    rect metal2 [expr {$riser - 0.4}] [lindex $jog 0] [expr {$riser + 0.4}] $high
    rect metal2 [expr {$riser - 0.4}] $low $pad_right $high

    # SUBSTRATE TIES
    # One ring round the source row and RP, with a notch up round RP. The notch and the side under RP
    # carry no metal1, so that HOLD and VB can cross them in metal1.
    set ring_bottom [expr {$row_bottom - $tie_space - $tie_width}]
    set ring_top [expr {$row_top + $tie_space + $tie_width}]
    set ring_right [expr {$row_right + $tie_space + $tie_width}]
    set rp_left [expr {$x(9) - 11.435 - $tie_space}]
    set rp_right [expr {$x(9) + 11.435 + $tie_space}]
    set rp_top [expr {$rp_y + 1.81 + $tie_space}]
    tie $edge $ring_bottom $ring_right [expr {$ring_bottom + $tie_width}]
    tie $edge $ring_bottom [expr {$edge + $tie_width}] $ring_top
    tie [expr {$ring_right - $tie_width}] $ring_bottom $ring_right $ring_top
    tie $edge [expr {$ring_top - $tie_width}] $rp_left $ring_top
    tie $rp_left [expr {$ring_top - $tie_width}] $rp_right $ring_top 0
    tie $rp_right [expr {$ring_top - $tie_width}] $ring_right $ring_top
    tie [expr {$rp_left - $tie_width}] [expr {$ring_top - $tie_width}] $rp_left [expr {$rp_top + $tie_width}] 0
    tie $rp_right [expr {$ring_top - $tie_width}] [expr {$rp_right + $tie_width}] [expr {$rp_top + $tie_width}] 0
    tie [expr {$rp_left - $tie_width}] $rp_top [expr {$rp_right + $tie_width}] [expr {$rp_top + $tie_width}] 0

    # A second ring round CAC and the DAC's site, above the switch, joined to the first by three
    # straps that keep clear of the switch
    lassign $dac_site dac_left dac_bottom dac_right
    set cac_ring [list 1.0 [expr {$dac_bottom - 2.0}] [expr {$dac_right + 2.0}] [expr {$dac_top + 2.0}]]
    lassign $cac_ring left bottom right top
    tie $left $bottom $right [expr {$bottom + $tie_width}]
    tie $left [expr {$top - $tie_width}] $right $top
    tie $left $bottom [expr {$left + $tie_width}] $top
    tie [expr {$right - $tie_width}] $bottom $right $top
    foreach strap [list $left 100.0 230.0] {
        tie $strap [expr {$ring_top - $tie_width}] [expr {$strap + $tie_width}] [expr {$bottom + $tie_width}]
    }

    # Every op-amp device sits in its own guard ring, but its PMOS wells reach 20 um from the nearest
    # substrate tie, so ties also run along its left and top edges, into its VSS rail and VSS pin.
    set opamp_tie [expr {$opamp_height + 0.2}]
    tie [expr {$opamp_x - 0.76}] 0.2 [expr {$opamp_x - 0.26}] [expr {$opamp_tie + $tie_width}]
    rect metal1 [expr {$opamp_x - 0.76}] 0.2 [expr {$opamp_x + 0.1}] 1.3
    tie [expr {$opamp_x - 0.76}] $opamp_tie [expr {$opamp_x + [lindex $opamp_pin(VSS) 2]}] [expr {$opamp_tie + $tie_width}]
    lassign $opamp_pin(VSS) x1 - x2
    rect via1 [expr {$opamp_x + $x1 + 0.3}] [expr {$opamp_tie + 0.12}] [expr {$opamp_x + $x2 - 0.3}] [expr {$opamp_tie + 0.38}]

    # The first ring down to the VSS track
    lassign $vss_y low high
    foreach drop [list 1.0 70.0 [expr {$ring_right - 1.0}]] {
        rect metal2 $drop $low [expr {$drop + 1.0}] [expr {$ring_bottom + $tie_width}]
        rect via1 [expr {$drop + 0.1}] [expr {$ring_bottom + 0.12}] [expr {$drop + 0.9}] [expr {$ring_bottom + 0.38}]
        rect via2 [expr {$drop + 0.2}] [expr {$low + 0.2}] [expr {$drop + 0.8}] [expr {$high - 0.2}]
    }

    # PORTS
    # The supplies, VREF, IOUT and NBIAS at the left edge, VB and GATE on their pads beside the
    # switch, HOLD on its metal4 bar above the switch, OPOUT and FB side by side at the op-amp's top.
    set ::pins {}
    pin VDDH metal3 $edge [lindex $vddh_y 0] [expr {$edge + 2.0}] [lindex $vddh_y 1] 1
    pin VSS metal3 $edge [lindex $vss_y 0] [expr {$edge + 2.0}] [lindex $vss_y 1] 2
    pin VREF metal3 $edge [lindex $vref_y 0] [expr {$edge + 2.0}] [lindex $vref_y 1] 3
    pin IOUT metal3 $edge [expr {$casc_y + 0.8}] [expr {$edge + 2.0}] [expr {$casc_y + 11.9}] 4
    pin VB metal2 $pad_left [lindex $vb_pad_y 0] $pad_right [lindex $vb_pad_y 1] 5
    pin NBIAS metal4 $edge [lindex $nbias_y 0] [expr {$edge + 2.0}] [lindex $nbias_y 1] 6
    pin OPOUT metal2 [lindex $stub(OUT) 0] $opamp_height [lindex $stub(OUT) 1] [expr {$opamp_height + 1.2}] 7
    pin FB metal3 $fb_left [lindex $fb_y 0] [expr {$fb_left + 3.0}] [lindex $fb_y 1] 8
    pin GATE metal2 $pad_left [lindex $gate_pad_y 0] $pad_right [lindex $gate_pad_y 1] 9
    pin HOLD metal4 [lindex $hold_port_x 0] [expr {$rp_y + 4.5}] [lindex $hold_port_x 1] [expr {$rp_y + 6.0}] 10

    # CHECKS
    select top cell
    expand
    lassign [microns] left bottom right top
    puts [format "cobias_core: %.2f x %.2f um, %.0f um2" [expr {$right - $left}] [expr {$top - $bottom}] \
        [expr {($right - $left) * ($top - $bottom)}]]
    puts [format "cobias_core: bounding box %.3f %.3f %.3f %.3f" $left $bottom $right $top]
    if {abs($left - $edge) > 0.001} {
        error "the left edge is at $left um, not at the edge ports ($edge um)"
    }
    foreach {name layer area} $::pins {
        puts [format "cobias_core: port %-5s %-6s %.3f %.3f %.3f %.3f" $name $layer {*}$area]
    }

    # The sites the top cell fills. Only CAC and its metal4 straps may cover the DAC's site, and
    # only the HOLD bar and the bottom edge of CAC the switch's.
    set above_metal2 {metal3 via3 metal4 mimcap mimcapcontact}
    set found [paint_in {*}$dac_site $dac_top]
    if {[llength [struct::set difference $found $above_metal2]]} {
        error "the DAC's site holds [struct::set difference $found $above_metal2]"
    }
    lassign $switch_site x1 y1 x2 y2
    set found [paint_in $x1 $y1 $x2 $y2]
    if {[llength [struct::set difference $found $above_metal2]]} {
        error "the switch's site holds [struct::set difference $found $above_metal2]"
    }
    set found [paint_in $x1 $y1 $x2 [expr {$cac_y - 90.8}]]
    if {$found ne "metal4"} {
        error "the switch's site below CAC holds $found"
    }
    set found [paint_in [expr {$x1 - 4.5}] [expr {$y1 - 4.5}] [expr {$x2 + 4.5}] [expr {$y2 + 4.5}] nwell]
    if {[llength $found]} {
        error "n-well within 4.5 um of the switch's site"
    }
    # The GATE pad sits in the column of the DAC's OUT, so OUT must step down to metal1 past it
    lassign $pad_x x1 x2
    foreach {y1 y2} [list [lindex $vb_pad_y 1] [lindex $gate_pad_y 0] [lindex $gate_pad_y 1] $dac_bottom] {
        if {[llength [paint_in $x1 $y1 $x2 $y2 metal2,via1,via2]]} {
            error "metal2 in the column of the DAC's OUT between $y1 and $y2 um"
        }
    }
    if {[llength [paint_in $x1 [lindex $vb_pad_y 1] $x2 [lindex $switch_site 3] metal1,via1]]} {
        error "metal1 in the column of the DAC's OUT above the VB pad"
    }
    lassign $cac_ring x1 y1 x2 y2
    if {$x1 + $tie_width >= $dac_left || $x2 - $tie_width <= $dac_right || $y1 + $tie_width >= $dac_bottom || $y2 - $tie_width <= $dac_top
            || $y1 <= [lindex $switch_site 3]} {
        error "the tie ring round CAC crosses the DAC's or the switch's site"
    }
    drc check
    drc catchup
    set errors [drc list count total]
    puts "cobias_core: $errors DRC errors in Magic"
    # Only the core's own cells are written. Rewriting the op-amp's and pseudo-resistor's cells,
    # which their scripts wrote moments before, made Magic report out-of-date timestamps whenever
    # those scripts crossed a second boundary.
    writeall force cobias_core cobias_core_unit cobias_core_cascode cobias_core_rfb cobias_core_cac
    gds write cobias_core.gds
    if {$errors != 0} {
        error "$errors DRC errors"
    }
}

if {[catch build message]} {
    puts stderr "cobias_core: $message"
    exit 1
}
quit -noprompt
