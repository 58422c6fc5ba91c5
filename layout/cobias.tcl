# Writes build/layout/cobias.mag and .gds; run from the project root after the core and level
# shifter scripts: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cobias.tcl
# Coordinates are in the core's frame, with the core placed at the origin.

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Magic only warns about an unknown layer, so the script stops on one here
proc rect {layer x1 y1 x2 y2} {
    if {$layer ni {dnwell nwell mvnsd mvnsc psd psc locali mcon metal1 metal2 metal3 metal4 via1 via2 via3}} {
        error "no layer $layer"
    }
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Stacked vias from metal level $from to $to. Metals are painted first so that the cuts stay,
# and every pad is 0.06 um larger than its cut, which covers each enclosure rule.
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

# Via1 on a generator's source or drain strip. The pads overhang the cut at its ends only, so
# that they stay off the gate beside it.
proc strip_via {x y height} {
    set half [expr {$height / 2.0}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - $half - 0.03}] [expr {$x + 0.13}] [expr {$y + $half + 0.03}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - $half - 0.03}] [expr {$x + 0.13}] [expr {$y + $half + 0.03}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}

# A ring of four bars, $width wide, whose outer edge is the box x1 y1 x2 y2
proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# A tap ring: diffusion, contacts, local interconnect and metal1, with its outer edge on the box.
# The contacts are 0.17 um strips, which Magic writes as rows of cuts.
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    ring $diffusion $x1 $y1 $x2 $y2 0.41
    ring locali $x1 $y1 $x2 $y2 0.41
    ring $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] 0.17
    ring metal1 [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}] 0.33
    ring mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] 0.17
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# Device cells get fixed names, which keep them apart from the blocks' own cells
proc device {name generator args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$args]
    cellname rename $cell cobias_$name
    return cobias_$name
}

proc microns {} {
    units microns
    set values [box values]
    units default
    return $values
}

proc build {} {
    cd build/layout
    cellname rename (UNNAMED) cobias

    # DEVICE CELLS
    # The switch's gate contact is at the bottom, towards RST5, and its ring is contacted on the
    # left, towards VB.
    set switch [device switch nfet_g5v0d10v5 w 1 l 0.5 topc 0 botc 1 viagl 100]

    # BLOCKS
    load cobias_ls
    select top cell
    lassign [microns] - - ls_width ls_height
    load cobias_core
    foreach name {VB GATE HOLD} {
        box 0 0 0 0
        findlabel $name
        set core_pin($name) [microns]
    }
    load cobias
    place cobias_core 0 0

    # RESET SWITCH
    # In the box the core leaves free right of its VB and GATE pads, under the HOLD bar and the
    # lower edge of CAC. Its p-well is isolated by a deep n-well on VREF, and the n-well ring
    # around it overlaps the deep n-well by 0.4 um outside and 1.1 um inside. Nothing else in the macro has n-well within
    # 4.5 um of the deep n-well. The drain rises straight into the HOLD bar, and the source and
    # body go to VB. The switch and its wires are placed from the core's VB, GATE and HOLD pads.
    lassign $core_pin(VB) - vb_low vb_right vb_high
    lassign $core_pin(GATE) - gate_low gate_right gate_high
    lassign $core_pin(HOLD) - hold_low - hold_high
    set switch_x 172.0
    set switch_y [expr {$vb_low + 3.2}]
    place $switch $switch_x $switch_y
    set hole [list [expr {$switch_x - 1.64}] [expr {$switch_y - 1.885}] \
                   [expr {$switch_x + 1.64}] [expr {$switch_y + 1.885}]]
    lassign $hole hole_left hole_bottom hole_right hole_top
    rect dnwell [expr {$hole_left - 1.1}] [expr {$hole_bottom - 1.1}] [expr {$hole_right + 1.1}] [expr {$hole_top + 1.1}]
    ring nwell [expr {$hole_left - 1.5}] [expr {$hole_bottom - 1.5}] [expr {$hole_right + 1.5}] [expr {$hole_top + 1.5}] 1.5
    tap_ring mvnsd mvnsc [expr {$hole_left - 0.74}] [expr {$hole_bottom - 0.74}] \
        [expr {$hole_right + 0.74}] [expr {$hole_top + 0.74}]

    # Drain into HOLD
    set drain [expr {$switch_x + 0.395}]
    set hold_y [expr {($hold_low + $hold_high) / 2.0}]
    strip_via $drain [expr {$switch_y + 0.155}] 0.94
    rect metal2 [expr {$drain - 0.13}] [expr {$switch_y + 0.155}] [expr {$drain + 0.13}] $hold_y
    stack $drain $hold_y 2 4

    # Source and body to VB
    set ring_x [expr {$switch_x - 1.065}]
    set vb_y [list $vb_low $vb_high]
    rect metal1 $ring_x $switch_y [expr {$switch_x - 0.28}] [expr {$switch_y + 0.3}]
    set vb_via [expr {$switch_y - 0.9}]
    rect metal1 [expr {$ring_x - 0.16}] [expr {$vb_via - 0.19}] [expr {$ring_x + 0.16}] [expr {$vb_via + 0.19}]
    rect via1 [expr {$ring_x - 0.13}] [expr {$vb_via - 0.13}] [expr {$ring_x + 0.13}] [expr {$vb_via + 0.13}]
    rect metal2 [expr {$ring_x - 0.19}] [lindex $vb_y 0] [expr {$ring_x + 0.19}] [expr {$vb_via + 0.19}]
    rect metal2 $vb_right [lindex $vb_y 0] [expr {$ring_x + 0.19}] [lindex $vb_y 1]

    # Gate down to RST5
    set rst_y [expr {$switch_y - 1.3}]
    rect metal1 [expr {$switch_x - 0.23}] $rst_y [expr {$switch_x + 0.23}] [expr {$switch_y - 0.505}]
    stack $switch_x $rst_y 1 4

    # GATE TO HOLD
    # From the core's GATE pad to the HOLD bar
    rect metal2 $gate_right $gate_low [expr {$gate_right + 1.5}] $gate_high
    rect metal2 [expr {$gate_right + 0.7}] $gate_low [expr {$gate_right + 1.5}] $hold_y
    stack [expr {$gate_right + 1.1}] $hold_y 2 4

    # SHIFTER ROW
    # TRIM7 to TRIM0 from the left, then RESET, nearest to the core. The cells abut, so their
    # rails run through the row.
    set row_x 8.0
    set row_y 8.0
    for {set i 0} {$i < 9} {incr i} {
        place cobias_ls [expr {$row_x + $i * $ls_width}] $row_y
    }

    # RST5
    # From the RESET shifter's OUT up on metal2, then on metal4 past the op-amp's left edge, over
    # the channel and the source row, which use metal3 and below there, and along the free band
    # above the source row to the switch. The core's NBIAS route on metal4 is still to come and
    # may need this column moved.
    set out_x [expr {$row_x + 8 * $ls_width + 10.09}]
    set rst_lift [expr {$row_y + $ls_height + 2.0}]
    set rst_column 135.5
    set rst_band [expr {$vb_low - 2.2}]
    rect metal2 [expr {$out_x - 0.19}] [expr {$row_y + $ls_height}] [expr {$out_x + 0.19}] $rst_lift
    stack $out_x $rst_lift 2 4
    rect metal4 [expr {$out_x - 0.3}] [expr {$rst_lift - 0.3}] [expr {$rst_column + 0.3}] [expr {$rst_lift + 0.3}]
    rect metal4 [expr {$rst_column - 0.3}] [expr {$rst_lift - 0.3}] [expr {$rst_column + 0.3}] [expr {$rst_band + 0.3}]
    rect metal4 [expr {$rst_column - 0.3}] [expr {$rst_band - 0.3}] [expr {$switch_x + 0.3}] [expr {$rst_band + 0.3}]
    rect metal4 [expr {$switch_x - 0.3}] [expr {$rst_band - 0.3}] [expr {$switch_x + 0.3}] $rst_y

    # CHECKS
    select top cell
    lassign [microns] left bottom right top
    puts [format "cobias: %.2f x %.2f um, %.0f um2" [expr {$right - $left}] [expr {$top - $bottom}] \
        [expr {($right - $left) * ($top - $bottom)}]]
    drc check
    drc catchup
    set errors [drc list count total]
    puts "cobias: $errors DRC errors in Magic"
    writeall force cobias $switch
    gds write cobias.gds

    # The deep n-well overlap rules are in Magic's full rules only. The style changes after the
    # GDS is written, because a DRC style set before the write drops the resistor marker.
    drc style drc(full)
    drc check
    drc catchup
    set full [drc list count total]
    puts "cobias: $full DRC errors in Magic's full rules"
    if {$errors != 0 || $full != 0} {
        error "[expr {$errors + $full}] DRC errors"
    }
}

if {[catch build message]} {
    puts stderr "cobias: $message"
    exit 1
}
quit -noprompt
