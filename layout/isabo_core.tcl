# device sizes (um)
set w_bias 2.0
set l_bias 4.0
set w_sink_low 3.7
set w_sink_high 4.3
set w_pair 5.0
set l_pair 2.0
set w_load 4.0
set l_load 2.0
set w_slew 4.0
set l_slew 4.0
set w_diode 2.0
set l_diode 2.0
set l_m18 1.0
set w_m16 6.0
set l_m16 1.0
set w_m14 4.0
set l_m14 2.0
set w_m12 4.0
set w_m11 6.0
set l_out 0.5
set w_switch 0.6
set w_header 4.0
set l_switch 0.5
set w_inv_n 0.5
set w_inv_p 1.0
set l_inv 0.5
set l_inv_slow 4.0
set w_res 0.5
set l_degen 38.0
set l_rbias 19.0
set l_r2_segment 38.0
set r2_segments 13
set cc_unit 26.54
set ch_unit 25.81
set cbias_unit 26.0

# cap_cmim stops at 30 um, so CC is six units and CH two, each of the schematic's
# area (65 x 65 and 36.5 x 36.5 um); R2 is thirteen segments of its 494 um

# grid
set pitch 0.8
set device_gap 0.8
set spine_left 1.0

set script_folder [file dirname [file normalize [info script]]]

drc off
load isabo_core
cellname delete (UNNAMED)
box values 0 0 0 0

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

proc cell_of {kind args} {
    set key [list $kind {*}$args]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sg13g2::$kind {*}$args doports 0]
    }
    return $::cells($key)
}

proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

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

# vertical stub from a terminal to its track; metal2 lands on via2, metal4 on via3
proc stub {name net x y {layer m2}} {
    set ytrack [reach $name $net $x]
    set bottom [expr {min($y, $ytrack - 0.15)}]
    set top [expr {max($y, $ytrack + 0.15)}]
    rect $layer [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    via [expr {$layer eq "m2" ? "via2" : "via3"}] $x $ytrack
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

# tie strip under a transistor row, 1 um of tap diffusion, fed from its left end
proc tie {kind net x1 x2} {
    global base below
    set y1 [expr {$base - 2.0}]
    set y2 [expr {$base - 1.0}]
    rect hv${kind}sd $x1 $y1 $x2 $y2
    rect hv${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 - 1.3}] [expr {$y1 + 0.07}] [expr {$x2 - 0.02}] [expr {$y2 - 0.07}]
    set xv [expr {$x1 - 0.9}]
    via via1 $xv [expr {$y1 + 0.5}]
    stub $below $net $xv [expr {$y1 + 0.65}]
}

# a row of fingers on a common gate bottom, with its tie strip and both channels
proc row {name kind supply sd_nets gate_nets devices} {
    global x base below above y xstart
    set below ${name}_sd
    set y [channel $below $y $sd_nets]
    set base [expr {$y + 2.3}]
    set above ${name}_gate
    set height 0
    foreach device $devices {set height [expr {max($height, [lindex $device 1])}]}
    set top [channel $above [expr {$base + $height + 0.6}] $gate_nets]
    set x $xstart
    foreach device $devices {mos $kind {*}$device}
    set ::row_end($name) $x
    tie [expr {$kind eq "n" ? "p" : "n"}] $supply $xstart [expr {$x - $::device_gap}]
    set ::row_span($name) [list [expr {$base - 2.0}] [expr {$base + $height + 0.5}]]
    set y $top
}

# Magic writes rppd without EXTBlock (111/0), so the kit's decks would find no
# resistor. Each bar is written to GDS, given that layer and read back read-only,
# which keeps the layer in every later GDS.
proc bar_cell {l} {
    if {[info exists ::bars($l)]} {return $::bars($l)}
    set cell [magic::gencell_makecell sg13g2::rppd w $::w_res l $l bar 0 guard 0 doports 0]
    load $cell
    gds write ${cell}_raw
    exec python3 [file join $::script_folder extblock.py] ${cell}_raw.gds ${cell}.gds
    load isabo_core
    cellname delete $cell
    gds readonly true
    gds read [file normalize ${cell}.gds]
    gds readonly false
    load isabo_core
    set ::bars($l) $cell
    return $cell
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

# MIM unit; its plates are joined to neighbours by straps
proc mim {name size cx cy} {
    place [cell_of cap_cmim w $size l $size] $name $cx $cy
}

# plate terminals above a MIM unit, each ending on metal4 at (x, top of stack)
proc bottom_plate {cx cy size bx} {
    set edge [expr {$cy + $size / 2.0}]
    rect m5 [expr {$bx - 0.75}] $edge [expr {$bx + 0.75}] [expr {$edge + 3.2}]
    rect m4 [expr {$bx - 0.4}] [expr {$edge + 2.1}] [expr {$bx + 0.4}] [expr {$edge + 2.9}]
    via via4 $bx [expr {$edge + 2.5}] 0.6
    return [expr {$edge + 2.5}]
}

proc top_plate {cx cy size tx} {
    set edge [expr {$cy + $size / 2.0}]
    rect m6 [expr {$tx - 1.0}] [expr {$edge - 2.0}] [expr {$tx + 1.0}] [expr {$edge + 6.4}]
    rect m5 [expr {$tx - 1.0}] [expr {$edge + 3.2}] [expr {$tx + 1.0}] [expr {$edge + 6.2}]
    rect m4 [expr {$tx - 0.4}] [expr {$edge + 3.4}] [expr {$tx + 0.4}] [expr {$edge + 4.2}]
    via via4 $tx [expr {$edge + 3.8}] 0.6
    via via5 $tx [expr {$edge + 5.5}] 1.0
    return [expr {$edge + 3.8}]
}

# straps between neighbouring units of one capacitor
proc join_plates {size x1 y1 x2 y2} {
    set inner [expr {$size / 2.0 - 1.0}]
    if {$y1 == $y2} {
        rect m5 $x1 [expr {$y1 - 1.5}] $x2 [expr {$y1 + 1.5}]
        rect m6 [expr {$x1 + $inner}] [expr {$y1 - 1.0}] [expr {$x2 - $inner}] [expr {$y1 + 1.0}]
    } else {
        rect m5 [expr {$x1 - 1.5}] $y1 [expr {$x1 + 1.5}] $y2
        rect m6 [expr {$x1 - 1.0}] [expr {$y1 + $inner}] [expr {$x1 + 1.0}] [expr {$y2 - $inner}]
    }
}

# floor plan, from the bottom: capacitors, resistors, then the transistor rows
set spine_nets {PH2 PH1 P1F P1FB P1S P1SB P2F P2FB VSS VDD GA GB GC GD TAIL SA SB TRIMA
    TRIMB VBN IBIAS OUT INN CHB VINS VIN STBYH STBYB VDDS}
set xstart [expr {$spine_left + [llength $spine_nets] * $pitch + 2.0}]

# compensation CC in 3 x 2 units and hold CH in 2 units
set cap_pitch [expr {max($cc_unit, $ch_unit) + 3.2}]
set cap_y0 [expr {$cap_pitch / 2.0}]
set cap_y1 [expr {$cap_y0 + $cap_pitch}]
set cap_x {}
for {set column 0} {$column < 4} {incr column} {
    lappend cap_x [expr {$xstart + $cap_pitch / 2.0 + $column * $cap_pitch}]
}
foreach cy [list $cap_y0 $cap_y1] row {a b} {
    foreach cx [lrange $cap_x 0 2] column {1 2 3} {mim xcc_$row$column $cc_unit $cx $cy}
    mim xch_$row $ch_unit [lindex $cap_x 3] $cy
}
foreach cx [lrange $cap_x 0 2] {join_plates $cc_unit $cx $cap_y0 $cx $cap_y1}
foreach x1 [lrange $cap_x 0 1] x2 [lrange $cap_x 1 2] {join_plates $cc_unit $x1 $cap_y1 $x2 $cap_y1}
join_plates $ch_unit [lindex $cap_x 3] $cap_y0 [lindex $cap_x 3] $cap_y1

set cc_x [lindex $cap_x 1]
set ch_x [lindex $cap_x 3]
set cap_terminals [list \
    TRIMB [bottom_plate $cc_x $cap_y1 $cc_unit [expr {$cc_x - 6}]] [expr {$cc_x - 6}] \
    OUT [top_plate $cc_x $cap_y1 $cc_unit [expr {$cc_x + 6}]] [expr {$cc_x + 6}] \
    CHB [bottom_plate $ch_x $cap_y1 $ch_unit [expr {$ch_x - 6}]] [expr {$ch_x - 6}] \
    INN [top_plate $ch_x $cap_y1 $ch_unit [expr {$ch_x + 6}]] [expr {$ch_x + 6}]]
set y [channel caps [expr {$cap_y1 + $cap_pitch / 2.0 + 5.0}] {TRIMB OUT INN CHB}]
foreach {net ystack xstack} $cap_terminals {stub caps $net $xstack $ystack m4}

# resistors: R2 in segments, RA and RB side by side, RBIAS; then CBIAS
set y [channel res_low $y {VIN TAIL IBIAS}]
set res_base [expr {$y + 0.5}]
set res_x {}
set res_bars [expr {$r2_segments + 3}]
for {set bar 0} {$bar < $res_bars} {incr bar} {lappend res_x [expr {$xstart + 1.0 + 2.0 * $bar}]}
set heads {}
for {set segment 1} {$segment <= $r2_segments} {incr segment} {
    lappend heads [resistor xr2_$segment $l_r2_segment [lindex $res_x [expr {$segment - 1}]] $res_base]
}
set ra_bar $r2_segments
set rb_bar [expr {$r2_segments + 1}]
set rbias_bar [expr {$r2_segments + 2}]
lappend heads [resistor xra $l_degen [lindex $res_x $ra_bar] $res_base]
lappend heads [resistor xrb $l_degen [lindex $res_x $rb_bar] $res_base]
lappend heads [resistor xrbias $l_rbias [lindex $res_x $rbias_bar] $res_base]
set res_top [expr {$res_base + max($l_degen, $l_r2_segment) + 1.0}]
set y [channel res_high $res_top {VINS SA SB VBN VSS}]

# R2's segments in a meander, joined at alternate ends
for {set first 0} {$first < $r2_segments - 1} {incr first} {
    jumper [lindex $res_x $first] [lindex $res_x [expr {$first + 1}]] [lindex $heads $first [expr {1 - $first % 2}]]
}
foreach bar [list 0 $ra_bar $rb_bar $rbias_bar] net {VIN TAIL TAIL IBIAS} {
    stub res_low $net [lindex $res_x $bar] [lindex $heads $bar 0]
}
foreach bar [list [expr {$r2_segments - 1}] $ra_bar $rb_bar $rbias_bar] net {VINS SA SB VBN} {
    stub res_high $net [lindex $res_x $bar] [lindex $heads $bar 1]
}

set cbias_x [expr {[lindex $res_x $rbias_bar] + 4.0 + $cbias_unit / 2.0}]
set cbias_y [expr {$res_base + $cbias_unit / 2.0 + 1.0}]
mim xcbias $cbias_unit $cbias_x $cbias_y
stub res_high VSS [expr {$cbias_x - 6}] [bottom_plate $cbias_x $cbias_y $cbias_unit [expr {$cbias_x - 6}]] m4
stub res_high VBN [expr {$cbias_x + 6}] [top_plate $cbias_x $cbias_y $cbias_unit [expr {$cbias_x + 6}]] m4

# transistor rows: name, n or p, supply, source/drain tracks, gate tracks, fingers
# finger: instance, w, l, gate, source, drain
set y [expr {$y + 0.5}]
row switch n VSS {P1FB P1F P1SB P1S P2FB P2F VSS GA GC GD OUT INN CHB VINS VBN STBYB} \
    {GA GD VSS P1F P1S P2F PH1 P1FB P1SB PH2 P2FB STBYH} [subst {
    {xm13 $w_diode $l_diode GA VSS GA}
    {xm15 $w_diode $l_diode GA VSS GC}
    {xm18 $w_diode $l_m18 GD VSS GD}
    {xm12_1 $w_m12 $l_out GD VSS OUT}
    {xm12_2 $w_m12 $l_out GD VSS OUT}
    {xt1n $w_switch $l_switch P1F INN OUT}
    {xt2n $w_switch $l_switch P1S CHB VINS}
    {xt3n $w_switch $l_switch P2F CHB OUT}
    {xi1n $w_inv_n $l_inv PH1 VSS P1FB}
    {xi2n $w_inv_n $l_inv P1FB VSS P1F}
    {xi3n $w_inv_n $l_inv_slow PH1 VSS P1SB}
    {xi4n $w_inv_n $l_inv P1SB VSS P1S}
    {xi5n $w_inv_n $l_inv PH2 VSS P2FB}
    {xi6n $w_inv_n $l_inv P2FB VSS P2F}
    {xsbn $w_switch $l_switch STBYH VSS VBN}
    {xsgd $w_switch $l_switch STBYH VSS GD}
    {xsin $w_inv_n $l_inv STBYH VSS STBYB}
}]

# a supply track shields the output-stage gates from the phase lines over the whole row
reach switch_gate VSS $row_end(switch)

# bias row: M1 in the middle, M8 and M10 on either side of it, tail units outside
row bias n VSS {VSS TAIL GA IBIAS GB} {VSS VBN IBIAS} [subst {
    {xdn_1 $w_bias $l_bias VSS VSS VSS}
    {xm2a $w_bias $l_bias VBN VSS TAIL}
    {xm2b $w_bias $l_bias VBN VSS TAIL}
    {xm8 $w_sink_low $l_bias VBN VSS GA}
    {xm1 $w_bias $l_bias IBIAS VSS IBIAS}
    {xm10 $w_sink_high $l_bias VBN VSS GB}
    {xm2c $w_bias $l_bias VBN VSS TAIL}
    {xm2d $w_bias $l_bias VBN VSS TAIL}
    {xdn_2 $w_bias $l_bias VSS VSS VSS}
}]

# input pair, A B B A A B B A
set pair {}
set dummy [subst {$w_pair $l_pair VSS VSS VSS}]
set finger_a [subst {$w_pair $l_pair INN SA TRIMA}]
set finger_b [subst {$w_pair $l_pair VIN SB TRIMB}]
lappend pair [list xdp_1 {*}$dummy]
foreach side {a b b a a b b a} index {1 1 2 2 3 3 4 4} {
    set device [expr {$side eq "a" ? "xm3_$index" : "xm4_$index"}]
    lappend pair [list $device {*}[set finger_$side]]
}
lappend pair [list xdp_2 {*}$dummy]
row pair n VSS {VSS SA SB TRIMA TRIMB} {VSS INN VIN} $pair

# mirror row: M7 and M9 around M5 and M6, all on one centroid
set mirror {}
set fingers [dict create \
    7 [subst {$w_slew $l_slew TRIMB VDDS GA}] 9 [subst {$w_slew $l_slew TRIMB VDDS GB}] \
    5 [subst {$w_load $l_load TRIMA VDD TRIMA}] 6 [subst {$w_load $l_load TRIMA VDD TRIMB}]]
lappend mirror [subst {xdm_1 $w_slew $l_slew VDD VDD VDD}]
set count [dict create 5 0 6 0 7 0 9 0]
foreach device {7 9 9 7 5 6 6 5 7 9 9 7} {
    dict incr count $device
    lappend mirror [list xm${device}_[dict get $count $device] {*}[dict get $fingers $device]]
}
lappend mirror [subst {xdm_2 $w_slew $l_slew VDD VDD VDD}]
row mirror p VDD {VDD VDDS GA GB TRIMA TRIMB} {TRIMB TRIMA VDD} $mirror
reach mirror_gate VDD $row_end(mirror)

row output p VDD {P1FB P1F P1SB P1S P2FB P2F VDD GC GB GD OUT INN CHB VINS STBYB VDDS} \
    {GC GB VDD P1FB P1SB P2FB PH1 PH2 STBYH STBYB} [subst {
    {xm16 $w_m16 $l_m16 GC VDD GC}
    {xm14 $w_m14 $l_m14 GB VDDS GB}
    {xm17 $w_m14 $l_m14 GB VDDS GD}
    {xm11_1 $w_m11 $l_out GC VDD OUT}
    {xm11_2 $w_m11 $l_out GC VDD OUT}
    {xm11_3 $w_m11 $l_out GC VDD OUT}
    {xm11_4 $w_m11 $l_out GC VDD OUT}
    {xt1p $w_switch $l_switch P1FB INN OUT}
    {xt2p $w_switch $l_switch P1SB CHB VINS}
    {xt3p $w_switch $l_switch P2FB CHB OUT}
    {xi1p $w_inv_p $l_inv PH1 VDD P1FB}
    {xi2p $w_inv_p $l_inv P1FB VDD P1F}
    {xi3p $w_inv_p $l_inv_slow PH1 VDD P1SB}
    {xi4p $w_inv_p $l_inv P1SB VDD P1S}
    {xi5p $w_inv_p $l_inv PH2 VDD P2FB}
    {xi6p $w_inv_p $l_inv P2FB VDD P2F}
    {xsgc $w_switch $l_switch STBYB VDD GC}
    {xsip $w_inv_p $l_inv STBYH VDD STBYB}
    {xhead_1 $w_header $l_switch STBYH VDD VDDS}
    {xhead_2 $w_header $l_switch STBYH VDD VDDS}
}]

reach output_gate VDD $row_end(output)

# one n-well over both PMOS rows
set well_right [expr {max($row_end(mirror), $row_end(output)) + 0.5}]
rect nwell [expr {$xstart - 2.5}] [expr {[lindex $row_span(mirror) 0] - 1.0}] \
    $well_right [expr {[lindex $row_span(output) 1] + 1.0}]

# tracks, then one metal4 spine for each net that spans channels
foreach key [array names reach] {
    set xs $reach($key)
    set net [lindex [split $key ,] 1]
    set spine [lsearch $spine_nets $net]
    if {[llength $channels($net)] > 1} {
        lappend xs [expr {$spine_left + $spine * $pitch}]
    }
    set ytrack $track($key)
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$ytrack - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$ytrack + 0.15}]
}
foreach net $spine_nets {
    if {[llength $channels($net)] < 2} continue
    set xs [expr {$spine_left + [lsearch $spine_nets $net] * $pitch}]
    set ys {}
    foreach name $channels($net) {
        lappend ys $track($name,$net)
        via via3 $xs $track($name,$net)
    }
    rect m4 [expr {$xs - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$xs + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

foreach item $vias {
    lassign $item type xv yv size
    set half [expr {$size / 2.0}]
    rect $type [expr {$xv - $half}] [expr {$yv - $half}] [expr {$xv + $half}] [expr {$yv + $half}]
}

# ports, labelled on their spine
set index 0
foreach net {VDD VSS VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN STBYH} {
    set xs [expr {$spine_left + [lsearch $spine_nets $net] * $pitch}]
    set name [lindex $channels($net) 0]
    set ytrack $track($name,$net)
    box values [um [expr {$xs - 0.1}]] [um [expr {$ytrack - 0.1}]] [um [expr {$xs + 0.1}]] [um [expr {$ytrack + 0.1}]]
    label $net c m4
    port make [incr index]
}

select top cell
writeall force
gds write isabo_core
quit -noprompt
