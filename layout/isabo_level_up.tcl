# A full-width slice of the 40 um strip, as short as one row of 1 um fingers allows.
# The 2 um pull-downs are drawn as two 1 um fingers each, so the row is 1 um high and
# the height is set by the channels: six source and drain tracks below the row and
# five gate tracks above it. The row runs from x = 10.5 to 37 um: six NMOS fingers,
# then the inverter's PMOS on its VDDD well and the latch loads on their VDD well.

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder strip.tcl]
source [file join $script_folder shifter.tcl]

drc off
load isabo_level_up
cellname delete (UNNAMED)
box values 0 0 0 0

# channels and row
set height 1.0
set below_top [channel below 0 {VSS VDDD VDD x inb OUT}]
set base [expr {$below_top + 2.3}]
set top [channel above [expr {$base + $height + 0.6}] {IN inb OUT x HOLD}]

# nets that meet both channels
set x 7.0
foreach net {x inb OUT} {jumper $net}

set x 10.5
group n VSS {
    {xinvn 0.5 0.45 IN VSS inb}
    {xdowna_1 1.0 0.45 IN VSS x}
    {xdowna_2 1.0 0.45 IN VSS x}
    {xdownb_1 1.0 0.45 inb VSS OUT}
    {xdownb_2 1.0 0.45 inb VSS OUT}
    {xhold 0.5 0.45 HOLD VSS OUT}
}
group p VDDD {
    {xinvp 1.0 0.4 IN VDDD inb}
}
group p VDD {
    {xupa 0.3 1.0 OUT VDD x}
    {xupb 0.3 1.0 x VDD OUT}
}

finish {IN above OUT below}
strip_lines $top {VSS VSS VDDD VDDD VDD VDD HOLD HOLD}
ports {VDDD VDD VSS IN OUT HOLD} $top

select top cell
writeall force
gds write isabo_level_up
puts [format "width_um %.2f height_um %.2f area_um2 %.1f" $strip_width $top [expr {$strip_width * $top}]]
quit -noprompt
