# The trim DAC is one column wide (40 um). The unit array sets most of its height: 35
# sinks of 0.4 x 40 um and the 80 um half unit, with their channels along the column,
# do not fit one row at a 1.3 um slot pitch, so they fill two rows of 21 slots (27.3 um
# with the end dummies and 91 um tall with their channels). The widest logic row, the
# PMOS gates and bus switches, takes 14 fingers (28 um), and the five logic rows with
# their channels take the other 71 um.
#
# The array is placed at the bottom and the logic above it, so TRIMA and TRIMB leave
# the top edge next to the core. The half unit fills the centre slot of both rows.
# Every other slot pairs with its point reflection through the array's centre, and
# both slots of a pair hold the same bit, so every bit from 1 to 4 and the four feed
# units share the array's centroid. Bit 0 has one unit beside the centre, and its
# reflection is a dummy (X).
#
#   row 2: D 3 4 F 4 2 4 3 4 X  H  1 4 3 4 2 4 F 4 3 D
#   row 1: D 3 4 F 4 2 4 3 4 1  H  0 4 3 4 2 4 F 4 3 D

# unit array
set slot_pitch 1.3
set unit_l 40.0
set unit_w 0.4
set row_one {D 3 4 F 4 2 4 3 4 1 H 0 4 3 4 2 4 F 4 3 D}
set row_two {D 3 4 F 4 2 4 3 4 X H 1 4 3 4 2 4 F 4 3 D}

# logic sizes
set l_logic 0.5
set w_inv_n 0.4
set w_inv_p 0.6
set w_gate 1.0
set w_steer 0.5
set w_narrow 0.5
set w_foot 1.0
# the PCell draws widths on a 10 nm grid, so each 3.94 um cancellation source is two
# fingers of 0.98 um and two of 0.99 um
set w_cancel_row_one 0.98
set w_cancel_row_two 0.99
set l_cancel 4.0

# grid
set pitch 0.6
set device_gap 0.8
set xstart 3.0
set array_x0 3.5

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder strip.tcl]
source [file join $script_folder draw.tcl]
source [file join $script_folder rows.tcl]

drc off
load isabo_trim_dac
cellname delete (UNNAMED)
box values 0 0 0 0

# vertical metal2 from a terminal to its track
proc stub {name net x y} {
    set ytrack [reach $name $net $x]
    set bottom [expr {min($y, $ytrack - 0.15)}]
    set top [expr {max($y, $ytrack + 0.15)}]
    rect m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    via via2 $x $ytrack
}

# metal1 and metal2 pads with via1 on a terminal, then its stub
proc terminal {name net x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via1 $x $y
    stub $name $net $x $y
}

# a gate strip's via stack onto its track; metal2 is drawn tall enough for its minimum area
proc gate_via {name net x} {
    set y [reach $name $net $x]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via via1 $x $y
    via via2 $x $y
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

# vertical substrate tie beside the array, fed from its bottom end
proc tie_column {x1 x2 y1 y2 channel} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.07}] [expr {$x2 - 0.02}] [expr {$y2 - 0.07}]
    terminal $channel VSS [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.3}]
}

# drain of each unit code
set drains {0 d0 1 d1 2 d2 3 d3 4 d4 F vbp}
set count {}

# one unit sink across a row, its channel vertical; orientation 270 puts the source at
# the bottom and the gate strip on the left, 90 the reverse
proc unit {code slot yc orientation low high middle} {
    set xc [expr {$::array_x0 + $slot * $::slot_pitch}]
    dict incr ::count $code
    set index [dict get $::count $code]
    if {$code in {D X}} {
        set name xdu_${code}$index
        set gate VSS
        set drain VSS
        set source VSS
    } elseif {$code eq "F"} {
        set name xfeed_$index
        set gate VBN
        set drain vbp
        set source foot
    } else {
        set name xsink${code}_$index
        set gate VBN
        set drain [dict get $::drains $code]
        set source foot
    }
    set cell [cell_of sg13_hv_nmos w $::unit_w l $::unit_l nf 1 topc 1 botc 0 guard 0 \
                  viasrc 0 viadrn 0 viagate 0]
    place $cell $name $xc $yc $orientation
    set end [expr {$::unit_l / 2.0 + 0.19}]
    if {$orientation == 270} {
        set xs [expr {$xc + 0.095}]
        set xg [expr {$xc - 0.325}]
        terminal $low $source $xs [expr {$yc - $end}]
        terminal $high $drain $xs [expr {$yc + $end}]
    } else {
        set xs [expr {$xc - 0.095}]
        set xg [expr {$xc + 0.325}]
        terminal $low $drain $xs [expr {$yc - $end}]
        terminal $high $source $xs [expr {$yc + $end}]
    }
    gate_via $middle $gate $xg
}

# spines: strip lines and port tracks on metal4, the column's own nets on metal4
# between x = 17 and 27 or on metal2 right of the rows (d0 to d4 beside the array,
# enable and enable_bar beside the logic)
set spines [dict create \
    VSS [list m4 [strip_x VSS]] VBN [list m4 [strip_x VBN]] PH2 [list m4 [strip_x PH2]] VDD [list m4 [strip_x VDD]] \
    TRIM_ON [list m4 [strip_x TRIM_ON]] H [list m4 [strip_x H]] \
    B4 [list m4 [strip_x B4]] B3 [list m4 [strip_x B3]] B2 [list m4 [strip_x B2]] \
    B1 [list m4 [strip_x B1]] B0 [list m4 [strip_x B0]] \
    TRIMA [list m4 [strip_x TRIMA]] TRIMB [list m4 [strip_x TRIMB]] \
    foot {m4 17.4} vbp {m4 19.5} busa {m4 21.3} busb {m4 22.05} \
    b0n {m4 22.8} b1n {m4 23.55} b2n {m4 24.3} b3n {m4 25.05} b4n {m4 25.8} hn {m4 26.55} \
    d0 {m2 32.6} d1 {m2 33.2} d2 {m2 33.8} d3 {m2 34.4} d4 {m2 35.0} \
    enable {m2 32.6} enable_bar {m2 33.2}]

# floor plan, from the bottom: the unit array, then the PMOS rows in one well, then
# the NMOS logic
set y [channel array_low 0 {foot VSS}]
set row_one_bottom [expr {$y + 1.0}]
set yc_one [expr {$row_one_bottom + $unit_l / 2.0 + 0.34}]
channel one_gate [expr {$yc_one - 1.0}] {VBN VSS}
# Row 1 drains stub up into this channel and row 2 drains down, 0.19 um apart. Where the
# two slots of a column differ (bits 0 and 1, bit 1 and the dummy), row 1's track is the
# lower one, so the stubs do not meet.
set y [channel array_middle [expr {$row_one_bottom + $unit_l + 0.68 + 0.3}] {d0 d1 d2 d3 d4 vbp VSS}]
set row_two_bottom [expr {$y + 0.3}]
set yc_two [expr {$row_two_bottom + $unit_l / 2.0 + 0.34}]
set row_two_top [expr {$row_two_bottom + $unit_l + 0.68}]
channel two_gate [expr {$yc_two - 1.0}] {VBN VSS}

# steering row, whose source and drain channel also takes the array's top
set y [expr {$row_two_top + 0.3}]
row steer p VDD {VDD VSS foot dh d0 d1 d2 d3 d4 busa busb} \
    {B0 B1 B2 B3 B4 H b0n b1n b2n b3n b4n hn} [subst {
    {xsteer4a $w_steer $l_logic B4 busa d4}
    {xsteer3a $w_steer $l_logic B3 busa d3}
    {xsteer2a $w_steer $l_logic B2 busa d2}
    {xsteer1a $w_steer $l_logic B1 busa d1}
    {xsteer0a $w_steer $l_logic B0 busa d0}
    {xsteerha $w_steer $l_logic H busa dh}
    {xsteerhb $w_steer $l_logic hn busb dh}
    {xsteer0b $w_steer $l_logic b0n busb d0}
    {xsteer1b $w_steer $l_logic b1n busb d1}
    {xsteer2b $w_steer $l_logic b2n busb d2}
    {xsteer3b $w_steer $l_logic b3n busb d3}
    {xsteer4b $w_steer $l_logic b4n busb d4}
}]

foreach code $row_one slot [lsearch -all $row_one *] {
    if {$code eq "H"} continue
    unit $code $slot $yc_one 270 array_low array_middle one_gate
}
foreach code $row_two slot [lsearch -all $row_two *] {
    if {$code eq "H"} continue
    unit $code $slot $yc_two 90 array_middle steer_sd two_gate
}

# half unit: the centre slot of both rows, source at the bottom, drain above row 2
set centre [lsearch $row_one H]
set xh [expr {$array_x0 + $centre * $slot_pitch}]
set yh [expr {$row_one_bottom + $unit_l + 0.34}]
place [cell_of sg13_hv_nmos w $unit_w l [expr {2 * $unit_l}] nf 1 topc 1 botc 0 guard 0 \
           viasrc 0 viadrn 0 viagate 0] xsinkh $xh $yh 270
terminal array_low foot [expr {$xh + 0.095}] [expr {$yh - $unit_l - 0.19}]
terminal steer_sd dh [expr {$xh + 0.095}] [expr {$yh + $unit_l + 0.19}]
gate_via one_gate VBN [expr {$xh - 0.325}]

# substrate ties on both sides of the array
set array_x1 [expr {$array_x0 + ([llength $row_one] - 1) * $slot_pitch}]
tie_column 1.2 2.2 [expr {$row_one_bottom - 0.5}] [expr {$row_two_top + 0.2}] array_low
tie_column [expr {$array_x1 + 1.3}] [expr {$array_x1 + 2.3}] [expr {$row_one_bottom - 0.5}] \
    [expr {$row_two_top + 0.2}] array_low

# The phase lines and the bit inputs cross the array on metal4 over the unit gates, so
# each row is shielded under them by metal3 plates on VSS, kept 0.7 um off every track
# for the wide-metal spacing and tied to the VSS line
set shield_right 17.9
foreach {bottom_channel bottom_net top_channel top_net} [list \
        array_low VSS one_gate VBN  one_gate VSS array_middle d0 \
        array_middle VSS two_gate VBN  two_gate VSS steer_sd VDD] {
    set y1 [expr {$track($bottom_channel,$bottom_net) + 0.85}]
    set y2 [expr {$track($top_channel,$top_net) - 0.85}]
    rect m3 1.0 $y1 $shield_right $y2
    for {set yv [expr {$y1 + 0.5}]} {$yv < $y2 - 0.4} {set yv [expr {$yv + 4.0}]} {
        via via3 1.5 $yv
    }
}

# cancellation mirrors with their diode in the middle, in two rows
row cancel_one p VDD {VDD vbp busa busb} {vbp} [subst {
    {xcancela_1 $w_cancel_row_one $l_cancel vbp VDD busa}
    {xcancelb_1 $w_cancel_row_one $l_cancel vbp VDD busb}
    {xdiode $w_gate $l_cancel vbp VDD vbp}
    {xcancelb_2 $w_cancel_row_one $l_cancel vbp VDD busb}
    {xcancela_2 $w_cancel_row_one $l_cancel vbp VDD busa}
}]
row cancel_two p VDD {VDD vbp busa busb} {vbp} [subst {
    {xcancelb_3 $w_cancel_row_two $l_cancel vbp VDD busb}
    {xcancela_3 $w_cancel_row_two $l_cancel vbp VDD busa}
    {xcancela_4 $w_cancel_row_two $l_cancel vbp VDD busa}
    {xcancelb_4 $w_cancel_row_two $l_cancel vbp VDD busb}
}]

# gate logic, bit inverters and the bus switches
row logic_p p VDD {VDD enable_bar enable b0n b1n b2n b3n b4n hn vbp busa busb TRIMA TRIMB} \
    {PH2 TRIM_ON enable_bar enable B0 B1 B2 B3 B4 H} [subst {
    {xnandp1 $w_gate $l_logic PH2 VDD enable_bar}
    {xnandp2 $w_gate $l_logic TRIM_ON VDD enable_bar}
    {xenp $w_gate $l_logic enable_bar VDD enable}
    {xinv4p $w_inv_p $l_logic B4 VDD b4n}
    {xinv3p $w_inv_p $l_logic B3 VDD b3n}
    {xinv2p $w_inv_p $l_logic B2 VDD b2n}
    {xinv1p $w_inv_p $l_logic B1 VDD b1n}
    {xinv0p $w_inv_p $l_logic B0 VDD b0n}
    {xinvhp $w_inv_p $l_logic H VDD hn}
    {xrelease $w_narrow $l_logic TRIM_ON VDD vbp}
    {xparka $w_gate $l_logic enable vbp busa}
    {xtoa $w_gate $l_logic enable_bar TRIMA busa}
    {xtob $w_gate $l_logic enable_bar TRIMB busb}
    {xparkb $w_gate $l_logic enable vbp busb}
}]

# one n-well over the four PMOS rows
set well_right [expr {max($row_end(steer), $row_end(cancel_one), $row_end(cancel_two), $row_end(logic_p)) + 0.5}]
rect nwell [expr {$xstart - 2.5}] [expr {[lindex $row_span(steer) 0] - 1.0}] \
    $well_right [expr {[lindex $row_span(logic_p) 1] + 1.0}]

row logic_n n VSS {VSS nand_mid enable_bar enable b0n b1n b2n b3n b4n hn foot} \
    {PH2 TRIM_ON enable_bar B0 B1 B2 B3 B4 H} [subst {
    {xnandn1 $w_gate $l_logic PH2 nand_mid enable_bar}
    {xnandn2 $w_gate $l_logic TRIM_ON VSS nand_mid}
    {xenn $w_narrow $l_logic enable_bar VSS enable}
    {xinv4n $w_inv_n $l_logic B4 VSS b4n}
    {xinv3n $w_inv_n $l_logic B3 VSS b3n}
    {xinv2n $w_inv_n $l_logic B2 VSS b2n}
    {xinv1n $w_inv_n $l_logic B1 VSS b1n}
    {xinv0n $w_inv_n $l_logic B0 VSS b0n}
    {xinvhn $w_inv_n $l_logic H VSS hn}
    {xfoot_1 $w_foot $l_logic TRIM_ON VSS foot}
    {xfoot_2 $w_foot $l_logic TRIM_ON VSS foot}
    {xfoot_3 $w_foot $l_logic TRIM_ON VSS foot}
    {xfoot_4 $w_foot $l_logic TRIM_ON VSS foot}
}]
set height [expr {ceil($y + 0.5)}]

# tracks, each run to its net's spine
set ends {}
foreach key [array names reach] {
    lassign [split $key ,] name net
    set xs $reach($key)
    set ytrack $track($key)
    if {[dict exists $spines $net]} {
        lassign [dict get $spines $net] layer xspine
        lappend xs $xspine
        via [expr {$layer eq "m4" ? "via3" : "via2"}] $xspine $ytrack
        dict lappend ends $net $ytrack
    } elseif {[llength $channels($net)] > 1} {
        error "net $net spans channels without a spine"
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.6)}]
    rect m3 $left [expr {$ytrack - 0.15}] $right [expr {$ytrack + 0.15}]
}

# the column's own nets
set shared {VSS VBN PH2 VDD TRIM_ON H B4 B3 B2 B1 B0 TRIMA TRIMB}
dict for {net ys} $ends {
    if {$net in $shared} continue
    lassign [dict get $spines $net] layer xspine
    rect $layer [expr {$xspine - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$xspine + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

paint_vias

# shared lines, then the pins: inputs from the level shifters below, loads to the core above
strip_lines $height {VSS VSS VDD VDD VBN VBN PH2 PH2}
foreach net {TRIM_ON H B4 B3 B2 B1 B0} {
    set top [expr {[tcl::mathfunc::max {*}[dict get $ends $net]] + 0.3}]
    strip_wire $net $net 0 $top
    set pin($net) [expr {$top / 2.0}]
}
foreach net {TRIMA TRIMB} {
    set bottom [expr {[tcl::mathfunc::min {*}[dict get $ends $net]] - 0.3}]
    strip_wire $net $net $bottom $height
    set pin($net) [expr {($bottom + $height) / 2.0}]
}
foreach net {VSS VDD VBN PH2} {set pin($net) [expr {$height / 2.0}]}

# ports in the schematic's order
set index 0
foreach net {VDD VSS VBN PH2 TRIM_ON H B0 B1 B2 B3 B4 TRIMA TRIMB} {
    set xp [strip_x $net]
    box values [um [expr {$xp - 0.1}]] [um [expr {$pin($net) - 0.1}]] [um [expr {$xp + 0.1}]] [um [expr {$pin($net) + 0.1}]]
    port make [incr index]
}

select top cell
writeall force
gds write isabo_trim_dac
puts [format "width_um %.2f height_um %.2f area_um2 %.1f" $strip_width $height [expr {$strip_width * $height}]]
quit -noprompt
