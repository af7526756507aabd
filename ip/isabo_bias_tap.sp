.subckt isabo_bias_tap VDD VSS BIAS IBIAS

* 10 um2 gives about 0.5% sigma at 1 uA; l=10u leaves the drain current nearly
* flat over the column's IBIAS voltage
xp IBIAS BIAS VDD VDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xwire IBIAS VSS cparasitic c=2f
.ends isabo_bias_tap
