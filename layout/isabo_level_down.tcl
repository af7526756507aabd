# A full-width slice of the 40 um strip, as short as one row of 1 um fingers allows.
# The 2 um pull-ups are drawn as two 1 um fingers each, so the row is 1 um high and
# the height is set by the channels: four source and drain tracks below the row and
# two gate tracks above it.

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
set base [expr {$below_top + 2.3}]
set top [channel above [expr {$base + $height + 0.6}] {IN mid}]

set x 7.8
jumper mid

set x 10.5
group n VSS {
    {xinan 0.5 0.45 IN VSS mid}
    {xoutn 0.5 0.45 mid VSS OUT}
}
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
