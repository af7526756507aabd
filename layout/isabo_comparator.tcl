# The comparator fills the 40 um strip with its widest row, the input pair: XMINP and
# XMINN as four fingers of 8 um by 2 um each, A B B A A B B A between two dummies, 35 um
# across. The height is set by the two 300 kOhm loads. Each is a meander of nine rppd
# segments, 1 um by 127.78 um, and the segments of XRLP and XRLN alternate across one
# bank of twenty bars 1.9 um apart, with a dummy bar at each end tied to VSS. The bars of
# XRLN sit 1 um higher than those of XRLP, so the jumpers of the two meanders never meet.

# device sizes (um)
set w_pair 8.0
set l_pair 2.0
set w_load 1.0
set l_load 127.78
set load_segments 9
set load_pitch 1.9
set load_shift 1.0
set w_timing 2.0
set l_timing 2.0

# grid
set pitch 0.6
set device_gap 0.8
set xstart 3.5

# metal4 spines of the internal nets, clear of the strip's tracks
set spine_slots {17.2 17.8 19.2 19.8 21.2 21.8 22.4 23.0 23.6 24.2 24.8 25.4 26.0 26.6}

# The preamplifier outputs pass the bank on spines of their own between the empty TRIMA
# and TRIMB tracks, and the next slots stay empty beside them. Beside STROBE, the strobe
# edge kicked PREN by 95 mV through 27 fF and the latch decided against a 16 mV input.
set fixed_slots {PREP 19.2 PREN 19.8}
set guard_slots {17.8 21.2}

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder strip.tcl]
source [file join $script_folder draw.tcl]
source [file join $script_folder rows.tcl]

drc off
load isabo_comparator
cellname delete (UNNAMED)
box values 0 0 0 0

# vertical stub from a terminal to its track. Every stub is kept for the check of
# crossings, since a channel between two rows serves stubs from both sides.
set stubs {}
proc stub {name net x y} {
    set ytrack [reach $name $net $x]
    set bottom [expr {min($y, $ytrack - 0.15)}]
    set top [expr {max($y, $ytrack + 0.15)}]
    rect m2 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
    via via2 $x $ytrack
    lappend ::stubs [list $x $bottom $top $net]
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

# a row of fingers on a common gate bottom over the channel below, with its tie strip.
# The channel above, named after the row, serves its gates and the row above it, with
# the tracks of its own gates lowest.
proc row {name kind supply channel_below nets_above devices {start ""}} {
    global x base below above y xstart
    set below $channel_below
    set above $name
    set base [expr {$y + 2.3}]
    set height 0
    foreach device $devices {set height [expr {max($height, [lindex $device 1])}]}
    set top [channel $above [expr {$base + $height + 0.6}] $nets_above]
    set left [expr {$start eq "" ? $xstart : $start}]
    set x $left
    foreach device $devices {mos $kind {*}$device}
    set ::row_end($name) $x
    tie [expr {$kind eq "n" ? "p" : "n"}] $supply $left [expr {$x - $::device_gap}]
    set ::row_span($name) [list [expr {$base - 2.0}] [expr {$base + $height + 0.5}]]
    set y $top
}

proc well {name} {
    lassign $::row_span($name) bottom top
    rect nwell [expr {$::xstart - 2.5}] [expr {$bottom - 1.0}] [expr {$::row_end($name) + 0.5}] [expr {$top + 1.0}]
}

# Magic writes rppd without EXTBlock (111/0), so the kit's decks would find no
# resistor. Each bar is written to GDS, given that layer and read back read-only,
# which keeps the layer in every later GDS.
proc bar_cell {l} {
    if {[info exists ::bars($l)]} {return $::bars($l)}
    set cell [magic::gencell_makecell sg13g2::rppd w $::w_load l $l bar 0 guard 0 doports 0]
    load $cell
    gds write ${cell}_raw
    exec python3 [file join $::script_folder extblock.py] ${cell}_raw.gds ${cell}.gds
    load isabo_comparator
    cellname delete $cell
    gds readonly true
    gds read [file normalize ${cell}.gds]
    gds readonly false
    load isabo_comparator
    set ::bars($l) $cell
    return $cell
}

# transistor rows: name, n or p, supply, channel below, tracks of the channel above, fingers
# finger: instance, w, l, gate, source, drain
set y [channel inputs 0.4 {INA INP INB INN VSS SWAPN ENN STROBE}]

# the input switches sit at the right end of their rows, so that no track of the inputs
# passes under the shared lines, which are left floating in the extracted block
row switch n VSS inputs {SWAP EN PH2 SWAPN ENN INA INP INB INN VDD STMID STROBE PBIAS LBN} {
    {xmstn2 0.5 5.0 PH2 VSS STROBE}
    {xmstn1 0.5 5.0 ENN VSS STROBE}
    {xmenn 0.5 4.0 EN VSS ENN}
    {xmswapn 0.6 0.45 SWAP VSS SWAPN}
    {xmsan 1.0 0.45 SWAPN INA INP}
    {xmxbn 1.0 0.45 SWAP INB INP}
    {xmxan 1.0 0.45 SWAP INA INN}
    {xmsbn 1.0 0.45 SWAPN INB INN}
}

row control p VDD switch {SWAP SWAPN EN ENN PH2 PBIAS VSS REFD LBN TAIL} {
    {xmstp2 1.4 2.0 PH2 STMID STROBE}
    {xmstp1 1.4 2.0 ENN VDD STMID}
    {xmenp 1.0 2.0 EN VDD ENN}
    {xmpoff 1.0 0.4 EN VDD PBIAS}
    {xmpd 0.5 4.0 PBIAS VDD PBIAS}
    {xmpm 0.5 4.0 PBIAS VDD LBN}
    {xmswapp 1.2 0.4 SWAP VDD SWAPN}
    {xmsap 1.0 0.4 SWAP INA INP}
    {xmxbp 1.0 0.4 SWAPN INB INP}
    {xmxap 1.0 0.4 SWAPN INA INN}
    {xmsbp 1.0 0.4 SWAP INB INN}
}
well control

row bias n VSS control {VBN EN ENN LBN VSS TAIL PREN PREP} {
    {xmref 0.5 4.0 VBN VSS REFD}
    {xmrefen 1.0 0.45 EN REFD PBIAS}
    {xmnoff 1.0 0.45 ENN VSS LBN}
    {xmnd 0.5 4.0 LBN VSS LBN}
    {xmtail_1 4.0 4.0 LBN VSS TAIL}
    {xmtail_2 4.0 4.0 LBN VSS TAIL}
}

# input pair, A B B A A B B A between dummies
set pair {}
set dummy [list $w_pair $l_pair VSS VSS VSS]
set finger_a [list $w_pair $l_pair INP TAIL PREN]
set finger_b [list $w_pair $l_pair INN TAIL PREP]
lappend pair [list xdp_1 {*}$dummy]
foreach side {a b b a a b b a} index {1 1 2 2 3 3 4 4} {
    set device [expr {$side eq "a" ? "xminp_$index" : "xminn_$index"}]
    lappend pair [list $device {*}[set finger_$side]]
}
lappend pair [list xdp_2 {*}$dummy]
row pair n VSS bias {INP INN VSS VDD} $pair 5.2

# load bank: dummy, then XRLP and XRLN segment by segment, then dummy
set load_base [expr {$y + 0.8}]
set bar_count [expr {2 * $load_segments + 2}]
set load_x0 [expr {(40.0 - ($bar_count - 1) * $load_pitch) / 2.0}]
set heads {}
for {set bar 0} {$bar < $bar_count} {incr bar} {
    set xb [expr {$load_x0 + $bar * $load_pitch}]
    lappend load_x $xb
    set shift [expr {$bar % 2 == 0 && $bar > 0 && $bar < $bar_count - 1 ? $load_shift : 0.0}]
    if {$bar == 0 || $bar == $bar_count - 1} {
        set name xdr_[expr {$bar == 0 ? 1 : 2}]
    } elseif {$bar % 2 == 1} {
        set name xrlp_[expr {($bar + 1) / 2}]
    } else {
        set name xrln_[expr {$bar / 2}]
    }
    lappend heads [resistor $name $l_load $xb [expr {$load_base + $shift}]]
}
set y [channel loads [expr {$load_base + $l_load + $load_shift + 1.2}] \
    {PREP PREN VSS LTAIL XP XN SETN RSTN SET RST Q QB OUT}]

# each meander starts at VDD on the bottom and turns at alternate ends
foreach first {1 2} net {PREP PREN} {
    set last [expr {$first + 2 * ($load_segments - 1)}]
    stub pair VDD [lindex $load_x $first] [lindex $heads $first 0]
    for {set bar $first} {$bar < $last} {incr bar 2} {
        set end [expr {(($bar - $first) / 2) % 2 == 0 ? 1 : 0}]
        jumper [lindex $load_x $bar] [lindex $load_x [expr {$bar + 2}]] [lindex $heads $bar $end]
    }
    stub loads $net [lindex $load_x $last] [lindex $heads $last 1]
}
foreach bar [list 0 [expr {$bar_count - 1}]] {
    stub pair VSS [lindex $load_x $bar] [lindex $heads $bar 0]
    stub loads VSS [lindex $load_x $bar] [lindex $heads $bar 1]
}

# regenerative latch, its buffers, the holding latch and the output inverter
# SETN and RSTN each carry a gate of 2 um by 2 um on VSS as their timing load
row latch n VSS loads {PREP PREN ENN STROBE SETN RSTN RST QB SET Q VDD XP XN QM1 QM2 QBM OUT} [subst {
    {xmcset $w_timing $l_timing SETN VSS VSS}
    {xmbsn 0.6 0.45 SETN VSS SET}
    {xmxp 2.0 0.45 RSTN XP SETN}
    {xmlp 4.0 1.0 PREP LTAIL XP}
    {xmclk 4.0 0.45 STROBE VSS LTAIL}
    {xmln 4.0 1.0 PREN LTAIL XN}
    {xmxn 2.0 0.45 SETN XN RSTN}
    {xmbrn 0.6 0.45 RSTN VSS RST}
    {xmcrst $w_timing $l_timing RSTN VSS VSS}
    {xmqn1 0.6 0.45 RST VSS Q}
    {xmqn2 0.6 0.45 ENN VSS Q}
    {xmqn3 0.6 0.45 QB VSS Q}
    {xmbn1 0.6 0.45 SET VSS QB}
    {xmbn2 0.6 0.45 Q VSS QB}
    {xmoutn 0.6 0.45 QB VSS OUT}
}]

row hold p VDD latch {STROBE RSTN SETN RST ENN QB SET Q} {
    {xmbsp 1.2 0.4 SETN VDD SET}
    {xmpsp 1.0 0.4 STROBE VDD SETN}
    {xmyp 2.0 0.4 RSTN VDD SETN}
    {xmpxp 1.0 0.4 STROBE VDD XP}
    {xmpxn 1.0 0.4 STROBE VDD XN}
    {xmyn 2.0 0.4 SETN VDD RSTN}
    {xmpsn 1.0 0.4 STROBE VDD RSTN}
    {xmbrp 1.2 0.4 RSTN VDD RST}
    {xmqp1 2.4 0.4 RST VDD QM1}
    {xmqp2 2.4 0.4 ENN QM1 QM2}
    {xmqp3 2.4 0.4 QB QM2 Q}
    {xmbp1 2.4 0.4 SET VDD QBM}
    {xmbp2 2.4 0.4 Q QBM QB}
    {xmoutp 1.2 0.4 QB VDD OUT}
}
well hold

set height [expr {ceil($y + 1.0)}]

set crossings 0
foreach first $stubs {
    lassign $first x1 bottom1 top1 net1
    foreach second $stubs {
        lassign $second x2 bottom2 top2 net2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.51 && $bottom1 < $top2 + 0.21 && $bottom2 < $top1 + 0.21} {
            puts "stubs of $net1 and $net2 meet at x $x1 $x2, y $bottom1 to $top1"
            incr crossings
        }
    }
}
if {$crossings > 0} {error "$crossings stub crossings"}

# ports on the strip's lines and on the column wires below
set shared {}
foreach net {VSS VBN PH2 VDD} {lappend shared $net [strip_x $net]}
set wires {INA VIN INB OUT EN COMP_EN SWAP SWAP OUT COMPOUT}

# tracks run to their port line or to a spine, and spines share a slot where their
# spans do not overlap
set spine_nets {}
foreach key [array names reach] {
    set net [lindex [split $key ,] 1]
    if {[dict exists $shared $net] || [dict exists $wires $net]} continue
    if {[llength $channels($net)] > 1 && [lsearch $spine_nets $net] < 0} {lappend spine_nets $net}
}
set spans {}
foreach net $spine_nets {
    set ys {}
    foreach name $channels($net) {lappend ys $track($name,$net)}
    lappend spans [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
set free {}
foreach slot $spine_slots {dict set free $slot -1e9}
foreach span $spans {
    lassign $span net low high
    if {[dict exists $fixed_slots $net]} {
        set spine_x($net) [dict get $fixed_slots $net]
        foreach slot [list $spine_x($net) {*}$guard_slots] {
            dict set free $slot [expr {max([dict get $free $slot], $high)}]
        }
    }
}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net low high
    if {[dict exists $fixed_slots $net]} continue
    set slot ""
    foreach candidate $spine_slots {
        if {[dict get $free $candidate] < $low - 1.0} {
            set slot $candidate
            break
        }
    }
    if {$slot eq ""} {error "no spine slot left for $net"}
    dict set free $slot $high
    set spine_x($net) $slot
}

foreach net [dict keys $shared] {set spine_x($net) [dict get $shared $net]}
foreach {net track_name} $wires {set spine_x($net) [strip_x $track_name]}

foreach key [array names reach] {
    set xs $reach($key)
    set net [lindex [split $key ,] 1]
    set ytrack $track($key)
    if {[info exists spine_x($net)]} {
        lappend xs $spine_x($net)
        via via3 $spine_x($net) $ytrack
    }
    # a track that is only a landing still needs the metal3 minimum area
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.6)}]
    rect m3 $left [expr {$ytrack - 0.15}] $right [expr {$ytrack + 0.15}]
}
foreach net $spine_nets {
    set ys {}
    foreach name $channels($net) {lappend ys $track($name,$net)}
    rect m4 [expr {$spine_x($net) - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$spine_x($net) + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

paint_vias

strip_lines $height {VSS VSS VBN VBN PH2 PH2 VDD VDD}

# INB carries the column's OUT on to the top edge. The other wires are pins from the
# bottom edge up to their highest track.
foreach {port track_name} $wires {
    set ys {}
    foreach name $channels($port) {lappend ys $track($name,$port)}
    set top [expr {$port eq "INB" ? $height : [tcl::mathfunc::max {*}$ys] + 0.15}]
    strip_wire $track_name $port 0 $top
    set pin_top($port) $top
}

# ports in the schematic's order, each made on its label
set index 0
foreach port {VDD VSS INA INB SWAP EN PH2 VBN OUT} {
    if {[dict exists $shared $port]} {
        set xl [dict get $shared $port]
        set yl [expr {$height / 2.0}]
    } else {
        set xl [strip_x [dict get $wires $port]]
        set yl [expr {$pin_top($port) / 2.0}]
    }
    box values [um [expr {$xl - 0.1}]] [um [expr {$yl - 0.1}]] [um [expr {$xl + 0.1}]] [um [expr {$yl + 0.1}]]
    port make [incr index]
}

select top cell
writeall force
gds write isabo_comparator
puts "width_um 40.0 height_um $height area_um2 [expr {40.0 * $height}]"
quit -noprompt
