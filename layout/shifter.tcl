# drawing procedures shared by the level shifters

source [file join $script_folder draw.tcl]

set pitch 0.5
set track_width 0.28
set edge 0.45
set device_gap 0.8
# wells of different nets need 1.8 um of p-well between them (NW.b1)
set group_gap 4.0
set well_margin 0.7
# a well stays this far inside the cell, so wells of stacked cells are 1.8 um apart
set well_edge 0.9

# channels: one horizontal metal3 track for each net
proc channel {name bottom nets} {
    set y [expr {$bottom + $::edge}]
    foreach net $nets {
        set ::track($name,$net) $y
        set y [expr {$y + $::pitch}]
    }
    return [expr {$y - $::pitch + $::edge}]
}

proc reach {name net x} {
    set key $name,$net
    if {![info exists ::track($key)]} {error "net $net has no track in channel $name"}
    lappend ::reach($key) $x
    return $::track($key)
}

proc stub {name net x y} {
    set ytrack [reach $name $net $x]
    set bottom [expr {min($y, $ytrack - 0.15)}]
    set top [expr {max($y, $ytrack + 0.15, $bottom + 0.5)}]
    rect m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    via via2 $x $ytrack
}

# row height: the lower channel's top track runs just under the row and the upper
# channel's first track at the gate contacts of the tallest fingers
proc row_base {below_top} {
    return [expr {max($below_top - $::edge + 0.1, 1.2 + $::well_margin + $::well_edge)}]
}

proc gate_channel {base height} {
    return [expr {$base + $height + 0.29 - $::edge}]
}

# stacked cells abut, so the height is rounded up to 0.1 um
proc cell_top {top base height} {
    set top [expr {max($top, $base + $height + 0.095 + $::well_margin + $::well_edge)}]
    return [expr {ceil($top * 10.0 - 1e-6) / 10.0}]
}

# one MOS finger with its source and drain down, its gate up
proc mos {kind name w l gate source drain} {
    global x base
    set half [expr {$l / 2.0 + 0.34}]
    set xc [expr {$x + $half}]
    set cell [cell_of sg13_hv_${kind}mos w $w l $l nf 1 topc 1 botc 0 guard 0 \
                  viasrc 0 viadrn 0 viagate 0]
    place $cell $name $xc [expr {$base + $w / 2.0 + 0.095}]

    set ygate [expr {$base + $w + 0.29}]
    rect m1 [expr {$xc - 0.15}] [expr {$ygate - 0.15}] [expr {$xc + 0.15}] [expr {$ygate + 0.15}]
    via via1 $xc $ygate
    stub above $gate $xc [expr {$ygate - 0.15}]

    # a narrow finger's pads drop below the diffusion, clear of its gate contact
    set offset [expr {$l / 2.0 + 0.19}]
    set pad [expr {$base + min(0.37, $w - 0.06)}]
    foreach net [list $source $drain] side {-1 1} {
        set xs [expr {$xc + $side * $offset}]
        rect m1 [expr {$xs - 0.15}] [expr {$pad - 0.3}] [expr {$xs + 0.15}] $pad
        via via1 $xs [expr {$pad - 0.15}]
        stub below $net $xs $pad
    }
    set x [expr {$x + 2 * $half + $::device_gap}]
}

# tie strip under a group, under the lower channel, fed from its left end
proc tie {kind net x1 x2} {
    global base
    set y1 [expr {$base - 1.2}]
    set y2 [expr {$base - 0.6}]
    rect hv${kind}sd $x1 $y1 $x2 $y2
    rect hv${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 - 1.3}] [expr {$y1 + 0.07}] [expr {$x2 - 0.02}] [expr {$y2 - 0.07}]
    set xv [expr {$x1 - 0.9}]
    via via1 $xv [expr {$y1 + 0.3}]
    stub below $net $xv [expr {$y1 + 0.45}]
}

# fingers of one kind on one body, with their tie strip; a PMOS group gets its own n-well
# finger: instance, w, l, gate, source, drain; jumps go in the gap after the group
proc group {kind body fingers {jumps {}}} {
    global x base height
    set x1 $x
    foreach finger $fingers {mos $kind {*}$finger}
    set x2 [expr {$x - $::device_gap}]
    tie [expr {$kind eq "n" ? "p" : "n"}] $body $x1 $x2
    if {$kind eq "p"} {
        rect nwell [expr {$x1 - 1.5}] [expr {$base - 1.2 - $::well_margin}] \
            [expr {$x2 + $::well_margin}] [expr {$base + $height + 0.095 + $::well_margin}]
    }
    set x [expr {$x + 0.6}]
    foreach net $jumps {jumper $net}
    set x [expr {$x2 + $::device_gap + $::group_gap}]
}

# metal2 from a net's track below the row to its track above, between two groups
proc jumper {net} {
    global x
    set y1 [reach below $net $x]
    set y2 [reach above $net $x]
    rect m2 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    via via2 $x $y1
    via via2 $x $y2
    set x [expr {$x + 0.8}]
}

# tracks; a shared line's track ends on a via3 under its line, and a port bar spans x = 10 to 34
proc finish {bars} {
    global track reach
    set lines [lmap {name centre width} $::strip_lines {set name}]
    foreach key [array names reach] {
        lassign [split $key ,] name net
        set xs $reach($key)
        if {$net in $lines} {
            lappend xs [strip_x $net]
            via via3 [strip_x $net] $track($key)
        }
        if {[dict exists $bars $net] && [dict get $bars $net] eq $name} {
            lappend xs 10.0 34.0
            set ::bar($net) $track($key)
        }
        set half [expr {$::track_width / 2.0}]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$track($key) - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$track($key) + $half}]
    }
    paint_vias
}

# ports in the schematic's order: shared lines labelled by strip_lines, bars on metal3
proc ports {order top} {
    set index 0
    foreach port $order {
        if {[info exists ::bar($port)]} {
            set xl 22.0
            set yl $::bar($port)
            box values [um [expr {$xl - 0.1}]] [um [expr {$yl - 0.1}]] [um [expr {$xl + 0.1}]] [um [expr {$yl + 0.1}]]
            label $port c m3
        } else {
            set xl [strip_x $port]
            set yl [expr {$top / 2.0}]
            box values [um [expr {$xl - 0.1}]] [um [expr {$yl - 0.1}]] [um [expr {$xl + 0.1}]] [um [expr {$yl + 0.1}]]
        }
        port make [incr index]
    }
}
