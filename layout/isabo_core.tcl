# The core is drawn to the 40 um column strip. The widest rows are the bias and
# sink rows, seven fingers of l=4u side by side, and the M7/M9 row, six. The height
# is set by the MIM capacitors: CC and CH in units 28.8 um wide over the transistor
# rows, right of the shared lines that are no port of the core, and CBIAS in units
# 7.2 um wide over the shared lines, where its VSS plate screens them from above.

# device sizes (um)
set w_bias 2.0
set l_bias 4.0
set w_sink 0.62
set w_pair 10.0
set l_pair 2.0
set w_load 4.0
set l_load 2.0
set w_slew 8.0
set l_slew 4.0
set w_diode 2.0
set l_diode 2.0
set w_m14 4.0
set l_m14 2.0
set l_out 0.5
set w_gc_unit [expr {12 * $l_out}]
set w_gd_unit [expr {4 * $l_out}]
set w_switch 0.6
set w_header 4.0
set l_switch 0.5
set w_inv_n 0.5
set w_inv_p 1.0
set l_inv 0.5
set l_inv_slow 4.0
set w_res 0.5
set l_bar 19.0
set r2_bars 26
set degen_bars 2

# MIM units: each capacitor keeps the schematic's area (CC 4225, CH 1332, CBIAS 676 um2)
set cap_left 10.1
set cap_width 28.8
set cc_area 4225.0
set ch_unit 23.13
set cbias_width 7.2
set cbias_unit 23.47
set cbias_units 4

# grid
set pitch 0.8
set device_gap 0.6
set group_gap 3.0
set res_pitch 1.2
set row_left 1.0
set res_left 2.0

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder strip.tcl]
source [file join $script_folder draw.tcl]
source [file join $script_folder rows.tcl]

drc off
load isabo_core
cellname delete (UNNAMED)
box values 0 0 0 0

# vertical stub from a terminal to its track; metal2 lands on via2
proc stub {name net x y} {
    set ytrack [reach $name $net $x]
    set bottom [expr {min($y, $ytrack - 0.15)}]
    set top [expr {max($y, $ytrack + 0.15)}]
    rect m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    via via2 $x $ytrack
}

proc tap {kind x1 y1 x2 y2} {
    rect hv${kind}sd $x1 $y1 $x2 $y2
    rect hv${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# tie strip under a group, 1 um of tap diffusion, fed from its left end
proc tie {kind net x1 x2} {
    global base below
    set y1 [expr {$base - 2.0}]
    set y2 [expr {$base - 1.0}]
    tap $kind $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 1.3}] [expr {$y1 + 0.07}] [expr {$x1 + 0.07}] [expr {$y2 - 0.07}]
    set xv [expr {$x1 - 0.9}]
    via via1 $xv [expr {$y1 + 0.5}]
    stub $below $net $xv [expr {$y1 + 0.65}]
}

# closed tie ring round a group, fed from its lower left corner
proc ring {kind net x1 y1 x2 y2} {
    global below
    tap $kind [expr {$x1 - 1.0}] [expr {$y1 - 1.0}] [expr {$x2 + 1.0}] $y1
    tap $kind [expr {$x1 - 1.0}] $y2 [expr {$x2 + 1.0}] [expr {$y2 + 1.0}]
    tap $kind [expr {$x1 - 1.0}] $y1 $x1 $y2
    tap $kind $x2 $y1 [expr {$x2 + 1.0}] $y2
    rect m1 [expr {$x1 - 0.98}] [expr {$y1 - 0.98}] [expr {$x1 - 0.02}] [expr {$y2 + 0.98}]
    rect m1 [expr {$x2 + 0.02}] [expr {$y1 - 0.98}] [expr {$x2 + 0.98}] [expr {$y2 + 0.98}]
    set xv [expr {$x1 - 0.5}]
    via via1 $xv [expr {$y1 - 0.5}]
    stub $below $net $xv [expr {$y1 - 0.35}]
}

# a band of fingers on a common gate bottom: groups side by side, each with its
# own tie strip or ring, between a source/drain channel below and a gate channel above
# group: n or p, supply, tie or ring, fingers {instance w l gate source drain}
proc band {name sd_nets gate_nets groups} {
    global x base below above y
    set below ${name}_sd
    set y [channel $below $y $sd_nets]
    set base [expr {$y + 2.3}]
    set above ${name}_gate
    set height 0
    set ringed 0
    foreach group $groups {
        lassign $group kind supply guard devices
        if {$guard eq "ring"} {set ringed 1}
        foreach device $devices {set height [expr {max($height, [lindex $device 1])}]}
    }
    set top [expr {$base + $height + ($ringed ? 2.6 : 0.6)}]
    set top [channel $above $top $gate_nets]

    set x $::row_left
    foreach group $groups {
        lassign $group kind supply guard devices
        set margin [expr {$guard eq "ring" ? 2.0 : 1.3}]
        set x [expr {$x + $margin}]
        set x1 $x
        foreach device $devices {mos $kind {*}$device}
        set x2 [expr {$x - $::device_gap}]
        set tap_kind [expr {$kind eq "n" ? "p" : "n"}]
        if {$guard eq "ring"} {
            ring $tap_kind $supply [expr {$x1 - 1.0}] [expr {$base - 1.0}] [expr {$x2 + 1.0}] [expr {$base + $height + 1.0}]
            set outer [list [expr {$x1 - 2.0}] [expr {$base - 2.0}] [expr {$x2 + 2.0}] [expr {$base + $height + 2.0}]]
        } else {
            tie $tap_kind $supply $x1 $x2
            set outer [list [expr {$x1 - 1.3}] [expr {$base - 2.0}] $x2 [expr {$base + $height + 0.5}]]
        }
        if {$kind eq "p"} {
            lassign $outer wx1 wy1 wx2 wy2
            rect nwell [expr {$wx1 - 1.0}] [expr {$wy1 - 1.0}] [expr {$wx2 + 1.0}] [expr {$wy2 + 1.0}]
        }
        set x [expr {[lindex $outer 2] + $::group_gap}]
    }
    set ::band_span($name) [list [expr {$base - 2.0}] [expr {$base + $height + 2.0}]]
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

# a column of MIM units of one capacitor, bottom plates abutting on metal5 and
# top plates joined on TopMetal1; returns its top and the heights between units
proc mim_column {name cx bottom w lengths} {
    set y $bottom
    set joints {}
    set index 0
    foreach l $lengths {
        set cy [expr {$y + 0.6 + $l / 2.0}]
        place [cell_of cap_cmim w $w l $l] ${name}_[incr index] $cx $cy
        if {$index > 1} {lappend joints $y}
        set y [expr {$y + $l + 1.2}]
    }
    rect m6 [expr {$cx - $w / 2.0 + 0.2}] [expr {$bottom + 0.8}] [expr {$cx + $w / 2.0 - 0.2}] [expr {$y - 0.8}]
    return [list $y $joints]
}

# top plate brought out on a TopMetal1 tab to a metal5 island, then via4 to metal4
# at x; plate is the metal5 edge of the capacitor, the tab leaves it up or down
proc top_tab {x plate direction} {
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set inner [expr {$plate - $sign * 1.8}]
    set outer [expr {$plate + $sign * 3.7}]
    rect m6 [expr {$x - 1.0}] [expr {min($inner, $outer)}] [expr {$x + 1.0}] [expr {max($inner, $outer)}]
    set near [expr {$plate + $sign * 0.7}]
    set far [expr {$plate + $sign * 3.3}]
    rect m5 [expr {$x - 1.0}] [expr {min($near, $far)}] [expr {$x + 1.0}] [expr {max($near, $far)}]
    via via5 $x [expr {$plate + $sign * 2.7}] 1.0
    set yv [expr {$plate + $sign * 1.3}]
    bottom_via $x $yv
    return $yv
}

proc bottom_via {x yv} {
    rect m4 [expr {$x - 0.2}] [expr {$yv - 0.3}] [expr {$x + 0.2}] [expr {$yv + 0.3}]
    via via4 $x $yv 0.3
}

proc spine_point {net yv} {
    lappend ::points($net) $yv
}

# floor plan, from the bottom: bias and sinks, output stage, mirrors, resistors,
# input pair, hold switches, phase inverters
set y 0.3

band bias {VSS TAIL IBIAS} {VSS VBN IBIAS} [list [list n VSS tie [subst {
    {xdn_1 $w_bias $l_bias VSS VSS VSS}
    {xm2a $w_bias $l_bias VBN VSS TAIL}
    {xm2b $w_bias $l_bias VBN VSS TAIL}
    {xm1 $w_bias $l_bias IBIAS VSS IBIAS}
    {xm2c $w_bias $l_bias VBN VSS TAIL}
    {xm2d $w_bias $l_bias VBN VSS TAIL}
    {xdn_2 $w_bias $l_bias VSS VSS VSS}
}]]]

# M8 in six units and M10 in seven, interdigitated over two rows with one dummy
set sink_rows {{10 8 10 8 10 8 10} {8 10 8 0 10 8 10}}
set count [dict create 8 0 10 0]
foreach pattern $sink_rows index {1 2} {
    set fingers {}
    foreach device $pattern {
        if {$device == 0} {
            lappend fingers [list xds_$index $w_sink $l_bias VSS VSS VSS]
            continue
        }
        dict incr count $device
        set drain [expr {$device == 8 ? "GA" : "GB"}]
        lappend fingers [list xm${device}_[dict get $count $device] $w_sink $l_bias VBN VSS $drain]
    }
    band sink$index {VSS GA GB} {VSS VBN} [list [list n VSS tie $fingers]]
}

# output stage: each diode is two units in series amid the four units of its
# output device
set fingers [subst {
    {xm13 $w_diode $l_diode GA VSS GA}
    {xm15 $w_diode $l_diode GA VSS GC}
    {xdo_1 $w_gd_unit $l_out VSS VSS VSS}
    {xm12_1 $w_gd_unit $l_out GD VSS OUT}
    {xm18a $w_gd_unit $l_out GD GDS GD}
    {xm12_2 $w_gd_unit $l_out GD VSS OUT}
    {xm12_3 $w_gd_unit $l_out GD VSS OUT}
    {xm18b $w_gd_unit $l_out GD VSS GDS}
    {xm12_4 $w_gd_unit $l_out GD VSS OUT}
    {xdo_2 $w_gd_unit $l_out VSS VSS VSS}
    {xsbn $w_switch $l_switch STBYH VSS VBN}
    {xsgd $w_switch $l_switch STBYH VSS GD}
}]
band nout {VSS VBN GC GA GDS GD OUT} {VSS GD GA STBYH} [list [list n VSS tie $fingers]]

band pout {VDD OUT GC GCS VDDS} {VDD GC STBYH STBYB} [list [list p VDD tie [subst {
    {xdp_1 $w_gc_unit $l_out VDD VDD VDD}
    {xm11_1 $w_gc_unit $l_out GC VDD OUT}
    {xm16a $w_gc_unit $l_out GC GCS GC}
    {xm11_2 $w_gc_unit $l_out GC VDD OUT}
    {xm11_3 $w_gc_unit $l_out GC VDD OUT}
    {xm16b $w_gc_unit $l_out GC VDD GCS}
    {xm11_4 $w_gc_unit $l_out GC VDD OUT}
    {xdp_2 $w_gc_unit $l_out VDD VDD VDD}
    {xhead_1 $w_header $l_switch STBYH VDD VDDS}
    {xhead_2 $w_header $l_switch STBYH VDD VDDS}
    {xsgc $w_switch $l_switch STBYB VDD GC}
}]]]

# mirror load and the GB mirror
band load {VDD TRIMA TRIMB VDDS GB GD} {VDD TRIMA GB} [list [list p VDD tie [subst {
    {xdl_1 $w_load $l_load VDD VDD VDD}
    {xm5_1 $w_load $l_load TRIMA VDD TRIMA}
    {xm6_1 $w_load $l_load TRIMA VDD TRIMB}
    {xm6_2 $w_load $l_load TRIMA VDD TRIMB}
    {xm5_2 $w_load $l_load TRIMA VDD TRIMA}
    {xdl_2 $w_load $l_load VDD VDD VDD}
    {xm14 $w_m14 $l_m14 GB VDDS GB}
    {xm17 $w_m14 $l_m14 GB VDDS GD}
}]]]

# slew stage, M7 and M9 on one centroid
band slew {VDD VDDS GA GB} {VDD TRIMB} [list [list p VDD tie [subst {
    {xdm_1 $w_slew $l_slew VDD VDD VDD}
    {xm7_1 $w_slew $l_slew TRIMB VDDS GA}
    {xm9_1 $w_slew $l_slew TRIMB VDDS GB}
    {xm9_2 $w_slew $l_slew TRIMB VDDS GB}
    {xm7_2 $w_slew $l_slew TRIMB VDDS GA}
    {xdm_2 $w_slew $l_slew VDD VDD VDD}
}]]]

# resistors: R2 in bars of 19 um joined at alternate ends, RA and RB in two bars
# each, RBIAS in one
set y [channel res [expr {$y + 0.3}] {VIN VINS TAIL SA SB IBIAS}]
set res_base [expr {$y + 1.0}]
set bar 0
set heads {}
foreach {name segments} [list r2 $r2_bars ra $degen_bars rb $degen_bars rbias 1] {
    set first($name) $bar
    for {set index 1} {$index <= $segments} {incr index} {
        set xc [expr {$res_left + $bar * $res_pitch}]
        lappend res_x $xc
        lappend heads [resistor x${name}_$index $l_bar $xc $res_base]
        incr bar
    }
    set last($name) [expr {$bar - 1}]
}
foreach name {r2 ra rb} {
    for {set index $first($name)} {$index < $last($name)} {incr index} {
        set end [expr {1 - ($index - $first($name)) % 2}]
        jumper [lindex $res_x $index] [lindex $res_x [expr {$index + 1}]] [lindex $heads $index $end]
    }
}
foreach index [list $first(r2) $last(r2) $first(ra) $last(ra) $first(rb) $last(rb) $first(rbias)] \
        net {VIN VINS TAIL SA TAIL SB IBIAS} {
    stub res $net [lindex $res_x $index] [lindex $heads $index 0]
}
set y [expr {$res_base + $l_bar + 1.0}]

# input pair in its ring, A B B A with dummies; RBIAS ends in the pair's channel
band pair {VSS VBN SA SB TRIMA TRIMB} {VSS VIN INN} [list [list n VSS ring [subst {
    {xdp_1 $w_pair $l_pair VSS VSS VSS}
    {xm3_1 $w_pair $l_pair INN SA TRIMA}
    {xm4_1 $w_pair $l_pair VIN SB TRIMB}
    {xm4_2 $w_pair $l_pair VIN SB TRIMB}
    {xm3_2 $w_pair $l_pair INN SA TRIMA}
    {xdp_2 $w_pair $l_pair VSS VSS VSS}
}]]]
stub pair_sd VBN [lindex $res_x $first(rbias)] [lindex $heads $first(rbias) 1]

# hold switches, each half in its ring; INN between CHB and OUT
band hold {VSS VINS CHB INN OUT VDD} {VSS P1S P1F P2F P1SB P1FB P2FB} [list \
    [list n VSS ring [subst {
        {xt2n $w_switch $l_switch P1S CHB VINS}
        {xt1n $w_switch $l_switch P1F INN OUT}
        {xt3n $w_switch $l_switch P2F CHB OUT}
    }]] \
    [list p VDD ring [subst {
        {xt2p $w_switch $l_switch P1SB CHB VINS}
        {xt1p $w_switch $l_switch P1FB INN OUT}
        {xt3p $w_switch $l_switch P2FB CHB OUT}
    }]]]
set hold_top [lindex $band_span(hold) 1]

# phase and standby inverters in a band of their own
band phase {VSS P1S P1SB P1F P1FB P2F P2FB STBYB VDD} {PH1 PH2 P1FB P1SB P2FB STBYH} [list \
    [list n VSS tie [subst {
        {xi1n $w_inv_n $l_inv PH1 VSS P1FB}
        {xi2n $w_inv_n $l_inv P1FB VSS P1F}
        {xi3n $w_inv_n $l_inv_slow PH1 VSS P1SB}
        {xi4n $w_inv_n $l_inv P1SB VSS P1S}
        {xi5n $w_inv_n $l_inv PH2 VSS P2FB}
        {xi6n $w_inv_n $l_inv P2FB VSS P2F}
        {xsin $w_inv_n $l_inv STBYH VSS STBYB}
    }]] \
    [list p VDD tie [subst {
        {xi1p $w_inv_p $l_inv PH1 VDD P1FB}
        {xi2p $w_inv_p $l_inv P1FB VDD P1F}
        {xi3p $w_inv_p $l_inv_slow PH1 VDD P1SB}
        {xi4p $w_inv_p $l_inv P1SB VDD P1S}
        {xi5p $w_inv_p $l_inv PH2 VDD P2FB}
        {xi6p $w_inv_p $l_inv P2FB VDD P2F}
        {xsip $w_inv_p $l_inv STBYH VDD STBYB}
    }]]]
set rows_top $y

# MIM column: CC below and above CH, CH over the input pair and the hold switches
set cap_x [expr {$cap_left + $cap_width / 2.0}]
set ch_top [expr {$hold_top + 0.2}]
set ch_bottom [expr {$ch_top - 2 * ($ch_unit + 1.2)}]
set cc_low_top [expr {$ch_bottom - 4.6}]
set cc_low_units [expr {int(ceil(($cc_low_top - 0.5) / 31.2))}]
set cc_low_l [expr {floor((($cc_low_top - 0.5) / $cc_low_units - 1.2) * 100) / 100.0}]
set cc_high_area [expr {$cc_area - $cap_width * $cc_low_units * $cc_low_l}]
set cc_high_units [expr {int(ceil($cc_high_area / ($cap_width * 30.0)))}]
set cc_high_l [expr {round($cc_high_area / ($cap_width * $cc_high_units) * 100) / 100.0}]
set cc_low_top [expr {0.5 + $cc_low_units * ($cc_low_l + 1.2)}]

lassign [mim_column xcc_low $cap_x 0.5 $cap_width [lrepeat $cc_low_units $cc_low_l]] edge joints
foreach joint $joints {bottom_via [strip_x OUT] $joint; spine_point OUT $joint}
spine_point TRIMB [top_tab [strip_x TRIMB] $edge up]

lassign [mim_column xch $cap_x $ch_bottom $cap_width [list $ch_unit $ch_unit]] edge joints
set inn_x 26.6
set chb_x 26.0
spine_point INN [top_tab $inn_x $edge up]
foreach joint $joints {bottom_via $chb_x $joint; spine_point CHB $joint}

set cc_high_bottom [expr {$edge + 4.6}]
lassign [mim_column xcc_high $cap_x $cc_high_bottom $cap_width [lrepeat $cc_high_units $cc_high_l]] edge joints
foreach joint $joints {bottom_via [strip_x OUT] $joint; spine_point OUT $joint}
spine_point TRIMB [top_tab [strip_x TRIMB] $cc_high_bottom down]
set height [expr {ceil(max($edge, $rows_top) + 0.5)}]

# CBIAS over the shared lines, VSS plate down
set cbias_x [expr {1.1 + $cbias_width / 2.0}]
lassign [mim_column xcbias $cbias_x 0.5 $cbias_width [lrepeat $cbias_units $cbias_unit]] edge joints
foreach joint $joints {bottom_via [strip_x VSS] $joint}
top_tab [strip_x VBN] $edge up

# a VSS plate over the shared lines above CBIAS keeps OUT and CHB off the lines
# that are no port of the core
set shield_bottom [expr {$edge + 4.0}]
rect m5 0.5 $shield_bottom [expr {$cap_left - 1.2}] [expr {$height - 0.3}]
bottom_via [strip_x VSS] [expr {$shield_bottom + 1.0}]

# spines: a net on a line or column track uses it; the others share the free
# metal4 between x = 17 and 27 wherever their spans do not overlap. The phase
# nets take the left end, INN, CHB and VINS the right end, and the output-stage
# gates stay off the tracks beside TRIMA and TRIMB.
set own_nets {VSS VDD VBN PH1 PH2 TRIMA TRIMB VIN IBIAS STBYH OUT}
set slot_order {
    INN {26.6}
    CHB {26.0}
    VINS {25.4 24.8}
    P1F {17.2 17.8 19.2 19.8 21.2 21.8}
    P1FB {17.2 17.8 19.2 19.8 21.2 21.8}
    P1S {17.2 17.8 19.2 19.8 21.2 21.8}
    P1SB {17.2 17.8 19.2 19.8 21.2 21.8}
    P2F {17.2 17.8 19.2 19.8 21.2 21.8}
    P2FB {17.2 17.8 19.2 19.8 21.2 21.8}
    GA {23.0 23.6 24.2 24.8 22.4}
    GB {23.0 23.6 24.2 24.8 22.4}
    GC {23.0 23.6 24.2 24.8 22.4}
    GD {23.0 23.6 24.2 24.8 22.4}
    SA {23.0 23.6 24.2 24.8 22.4}
    SB {23.0 23.6 24.2 24.8 22.4}
    VDDS {19.2 19.8 21.2 21.8 17.2 17.8 22.4}
    TAIL {17.8 19.2 19.8 21.2 21.8 17.2 22.4}
    STBYB {22.4 21.8 21.2}
}
foreach net [array names channels] {
    set ys {}
    foreach name $channels($net) {lappend ys $track($name,$net)}
    if {[info exists points($net)]} {lappend ys {*}$points($net)}
    set span($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
foreach {net slots} $slot_order {
    if {![info exists span($net)]} continue
    if {[llength $channels($net)] < 2 && ![info exists points($net)]} continue
    lassign $span($net) low high
    set spine_x($net) ""
    foreach slot $slots {
        set clear 1
        if {[info exists taken($slot)]} {
            foreach other $taken($slot) {
                lassign $other other_low other_high
                if {$low < $other_high + 1.0 && $high > $other_low - 1.0} {set clear 0}
            }
        }
        if {$clear} {
            set spine_x($net) $slot
            lappend taken($slot) $span($net)
            break
        }
    }
    if {$spine_x($net) eq ""} {error "no free metal4 for the spine of $net"}
}
foreach net $own_nets {
    if {[info exists span($net)]} {set spine_x($net) [strip_x $net]}
}
foreach net [array names channels] {
    if {[llength $channels($net)] > 1 && ![info exists spine_x($net)]} {error "$net has no spine"}
}

# tracks, then the spines
foreach key [array names reach] {
    set net [lindex [split $key ,] 1]
    set xs $reach($key)
    if {[info exists spine_x($net)]} {
        lappend xs $spine_x($net)
        via via3 $spine_x($net) $track($key)
    }
    set ytrack $track($key)
    if {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] < 0.6} {
        lappend xs [expr {[tcl::mathfunc::min {*}$xs] + 0.6}]
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$ytrack - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$ytrack + 0.15}]
}
foreach net [array names spine_x] {
    if {$net in $own_nets} continue
    lassign $span($net) low high
    rect m4 [expr {$spine_x($net) - 0.15}] [expr {$low - 0.15}] [expr {$spine_x($net) + 0.15}] [expr {$high + 0.15}]
}

paint_vias

# shared lines and the column wires of the core's own ports
set labels [strip_lines $height {VSS VSS VBN VBN PH1 PH1 PH2 PH2 VDD VDD}]
foreach net {TRIMA TRIMB IBIAS STBYH} {
    strip_wire $net $net 0 [expr {[lindex $span($net) 1] + 0.4}]
}
strip_wire VIN VIN 0 $height
strip_wire OUT OUT [expr {[lindex $span(OUT) 0] - 0.4}] $height

# ports in the schematic's order, found by their labels
set index 0
foreach net {VDD VSS VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN STBYH} {
    select clear
    findlabel $net
    port make [incr index]
}

select top cell
writeall force
gds write isabo_core
puts [format "width_um %.1f height_um %.1f area_um2 %.0f" $strip_width $height [expr {$strip_width * $height}]]
quit -noprompt
