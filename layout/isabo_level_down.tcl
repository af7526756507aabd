# 40 um wide, the strip's pitch, and 5.5 um high. The row holds two NMOS and four PMOS
# fingers on one VDDD well, from x = 10.5 to 25 um. The 2 um pull-ups are drawn as two
# 1 um fingers, so the row is 1 um high, and the height is set by the well, which stays
# 0.9 um inside the cell's edges, over the four source and drain tracks under the row.

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder strip.tcl]
source [file join $script_folder shifter.tcl]

drc off
load isabo_level_down
cellname delete (UNNAMED)
box values 0 0 0 0

# channels and row
set height 1.0
set below_top [channel below 0 {VSS VDDD mid OUT}]
set base [row_base $below_top]
set top [channel above [gate_channel $base $height] {IN mid}]
set top [cell_top $top $base $height]

set x 10.5
group n VSS {
    {xinan 0.5 0.45 IN VSS mid}
    {xoutn 0.5 0.45 mid VSS OUT}
} {mid}
group p VDDD {
    {xinap_1 1.0 0.4 IN VDDD mid}
    {xinap_2 1.0 0.4 IN VDDD mid}
    {xoutp_1 1.0 0.4 mid VDDD OUT}
    {xoutp_2 1.0 0.4 mid VDDD OUT}
}

finish {IN above OUT below}
strip_lines $top {VSS VSS VDDD VDDD}
ports {VDDD VSS IN OUT} $top

select top cell
writeall force
gds write isabo_level_down
puts [format "width_um %.2f height_um %.2f area_um2 %.1f" $strip_width $top [expr {$strip_width * $top}]]
quit -noprompt
