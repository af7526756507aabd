# rows of fingers between metal3 channels, shared by the core, the trim DAC and the comparator

# channels: one horizontal metal3 track for each net
proc channel {name bottom nets} {
    set y [expr {$bottom + 0.6}]
    foreach net $nets {
        set ::track($name,$net) $y
        set y [expr {$y + $::pitch}]
    }
    return [expr {$y - $::pitch + 0.6}]
}

proc reach {name net x} {
    set key $name,$net
    if {![info exists ::track($key)]} {error "net $net has no track in channel $name"}
    if {![info exists ::reach($key)]} {lappend ::channels($net) $name}
    lappend ::reach($key) $x
    return $::track($key)
}

# one MOS finger with its source and drain down, its gate up
proc mos {kind name w l gate source drain} {
    global x base below above
    set half [expr {$l / 2.0 + 0.34}]
    set xc [expr {$x + $half}]
    set cell [cell_of sg13_hv_${kind}mos w $w l $l nf 1 topc 1 botc 0 guard 0 \
                  viasrc 0 viadrn 0 viagate 0]
    place $cell $name $xc [expr {$base + $w / 2.0 + 0.095}]

    set ygate [expr {$base + $w + 0.29}]
    rect m1 [expr {$xc - 0.15}] [expr {$ygate - 0.15}] [expr {$xc + 0.15}] [expr {$ygate + 0.15}]
    via via1 $xc $ygate
    stub $above $gate $xc [expr {$ygate - 0.15}]

    set offset [expr {$l / 2.0 + 0.19}]
    foreach net [list $source $drain] side {-1 1} {
        set xs [expr {$xc + $side * $offset}]
        rect m1 [expr {$xs - 0.15}] [expr {$base + 0.07}] [expr {$xs + 0.15}] [expr {$base + 0.37}]
        via via1 $xs [expr {$base + 0.22}]
        stub $below $net $xs [expr {$base + 0.37}]
    }
    set x [expr {$x + 2 * $half + $::device_gap}]
}

# rppd bar with heads on metal2; returns the head heights
proc resistor {name l xc bottom} {
    set yc [expr {$bottom + $l / 2.0 + 0.28}]
    place [bar_cell $l] $name $xc $yc
    return [list [expr {$yc - $l / 2.0 - 0.28}] [expr {$yc + $l / 2.0 + 0.28}]]
}

proc jumper {x1 x2 yh} {
    rect m2 [expr {$x1 - 0.18}] [expr {$yh - 0.185}] [expr {$x2 + 0.18}] [expr {$yh + 0.185}]
}
