# 40 um wide, the strip's pitch, and 6.8 um high. The widest row is one row of nine
# fingers from x = 10.5 to 36 um: six NMOS, the inverter's PMOS on a VDDD well and the
# latch loads on a VDD well 2.6 um from it. The 2 um pull-downs are drawn as two 1 um
# fingers, so the row is 1 um high and the height is set by the six source and drain
# tracks under the row and the five gate tracks over it.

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
set base [row_base $below_top]
set top [channel above [gate_channel $base $height] {IN inb OUT x HOLD}]
set top [cell_top $top $base $height]

set x 10.5
group n VSS {
    {xinvn 0.5 0.45 IN VSS inb}
    {xdowna_1 1.0 0.45 IN VSS x}
    {xdowna_2 1.0 0.45 IN VSS x}
    {xdownb_1 1.0 0.45 inb VSS OUT}
    {xdownb_2 1.0 0.45 inb VSS OUT}
    {xhold 0.5 0.45 HOLD VSS OUT}
} {x inb OUT}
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
