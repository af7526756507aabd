# drawing procedures shared by the block scripts

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# vias are painted last, over finished metal
set vias {}
proc via {type x y {size 0.2}} {
    lappend ::vias [list $type $x $y $size]
}

proc paint_vias {} {
    foreach item $::vias {
        lassign $item type xv yv size
        set half [expr {$size / 2.0}]
        rect $type [expr {$xv - $half}] [expr {$yv - $half}] [expr {$xv + $half}] [expr {$yv + $half}]
    }
}

proc cell_of {kind args} {
    set key [list $kind {*}$args]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sg13g2::$kind {*}$args doports 0]
    }
    return $::cells($key)
}

proc place {cell name x y {orientation 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orientation == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    identify $name
}
