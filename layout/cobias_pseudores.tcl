# Writes build/layout/cobias_pseudores.mag and .gds; run from the project root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cobias_pseudores.tcl

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc build {} {
    file mkdir build/layout
    cd build/layout
    cellname rename (UNNAMED) cobias_pseudores

    # DEVICES
    # Both devices are one two-finger generator call: the fingers share MID as the middle
    # diffusion, the guard ring is the well tap (W), and the gate contacts sit on top only so
    # that each source can reach its own gate pad.
    set pair [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
        w 1 l 10 nf 2 topc 1 botc 0 viagb 100]
    cellname rename $pair cobias_pseudores_pair
    set pair cobias_pseudores_pair
    load cobias_pseudores
    box 0 0 0 0
    getcell $pair child 0 0 parent 0 0

    # GATES ON THEIR OWN SOURCES
    rect metal1 -10.405 0.26 -10.0 0.755
    rect metal1 10.0 0.26 10.405 0.755

    # PORTS
    pin A metal1 -10.405 -0.68 -10.175 0.32 1
    pin B metal1 10.175 -0.68 10.405 0.32 2
    pin W metal1 -10.935 -1.45 10.935 -1.22 3

    # CHECKS
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    puts "cobias_pseudores: $errors DRC errors in Magic"
    writeall force
    gds write cobias_pseudores.gds
    if {$errors != 0} {
        error "$errors DRC errors"
    }
}

if {[catch build message]} {
    puts stderr "cobias_pseudores: $message"
    exit 1
}
quit -noprompt
