.subckt isabo_level_down VDDD VSS IN OUT

* thick oxide takes the full VDD swing on the gate, and the pull-ups see only
* VDDD, so they are four times the width of the pull-downs
xinan mid IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinap mid IN VDDD VDDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u

xoutn OUT mid VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xoutp OUT mid VDDD VDDD sg13_hv_pmos w=2u l=0.4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends isabo_level_down
