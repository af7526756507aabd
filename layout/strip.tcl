# column strip shared by every drawn block of the column
#
# One column of the driver is 40 um wide, so 256 columns fit 10.24 mm. The width is
# set by the widest rows that cannot fold: the core's MIM units (at most 30 um on a
# side, with the plate straps beside them) and the trim DAC's 40 um unit channels,
# laid along the column. Blocks are stacked bottom to top in signal order: level
# shifters, trim DAC, core, comparator.
#
# Supplies and shared lines run on metal4 from the bottom edge to the top edge of
# every block at the x below, so stacked blocks join by abutment. A block draws only
# the lines that are its ports and keeps its metal4 off the tracks of the others,
# which the column draws past it. Unported lines drawn inside a block floated in its
# extracted netlist and passed the phase edges from line to line into the core's
# bias. VSS and VDD stay 0.5 um inside the strip, so the VDD of one column and the
# VSS of the next are 1 um apart.
#
# The column's own wires between blocks use the metal4 tracks of strip_wires. A
# block keeps its metal4 off those tracks, except a track that carries one of its
# own ports, which it draws full height (a port met from above and below) or as a
# pin at the edge where its neighbour meets it.

set strip_width 40.0
set strip_wire_width 0.6

# name, centre, width
# VBN lies 2 um from PH1, because PH1 at 0.4 um beside it put 20 fF from the phase
# edges onto the bias over the trim DAC alone, and 8 fF at 1.4 um lifted the stability
# bench's overshoot to 9.5% at fast_hot. HOLD lies between the two phase lines, which
# 256 columns would otherwise couple enough to lift the resting phase line past 10% of
# VDD, and STBY keeps PH2 away from the core's MIM column at x = 10 um, whose OUT
# plate took 9 fF from PH2 at 0.6 um and 2.8 fF at 1.6 um.
set strip_lines {
    VSS  1.3 1.6
    VBN  2.8 0.6
    VDDD 3.8 0.6
    PH1  5.4 0.6
    HOLD 6.4 0.6
    PH2  7.4 0.6
    STBY 8.4 0.6
    VDD 38.5 2.0
}

# name, centre
set strip_wires {
    TRIM_ON 10.5
    H 11.5
    B4 12.5
    B3 13.5
    B2 14.5
    B1 15.5
    B0 16.5
    TRIMA 18.5
    TRIMB 20.5
    VIN 27.5
    IBIAS 28.5
    STBYH 29.5
    COMP_EN 30.5
    SWAP 31.5
    COMPOUT 32.5
    OUT 33.5
}

proc strip_x {net} {
    foreach {name centre width} $::strip_lines {
        if {$name eq $net} {return $centre}
    }
    foreach {name centre} $::strip_wires {
        if {$name eq $net} {return $centre}
    }
    error "strip: no track for $net"
}

proc strip_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# the block's own shared lines over its height; ports maps a line to the block's port name
proc strip_lines {height ports} {
    set labelled {}
    foreach {name centre width} $::strip_lines {
        if {[dict exists $ports $name]} {
            set half [expr {$width / 2.0}]
            strip_box m4 [expr {$centre - $half}] 0 [expr {$centre + $half}] $height
            set port [dict get $ports $name]
            box values [format %.3fum [expr {$centre - 0.1}]] [format %.3fum [expr {$height / 2.0 - 0.1}]] \
                [format %.3fum [expr {$centre + 0.1}]] [format %.3fum [expr {$height / 2.0 + 0.1}]]
            label $port c m4
            lappend labelled $port
        }
    }
    return $labelled
}

# a port on a column wire's track: from y1 to y2 (the full height, or a pin at an edge)
proc strip_wire {net port y1 y2} {
    set centre [strip_x $net]
    set half [expr {$::strip_wire_width / 2.0}]
    strip_box m4 [expr {$centre - $half}] $y1 [expr {$centre + $half}] $y2
    set middle [expr {($y1 + $y2) / 2.0}]
    box values [format %.3fum [expr {$centre - 0.1}]] [format %.3fum [expr {$middle - 0.1}]] \
        [format %.3fum [expr {$centre + 0.1}]] [format %.3fum [expr {$middle + 0.1}]]
    label $port c m4
    return $port
}
