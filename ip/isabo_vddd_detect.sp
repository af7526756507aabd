.subckt isabo_vddd_detect VDDD VDD VSS VBN HOLD

* reference, 1/100 of the core's bias diode
xref ref VBN VSS VSS sg13_hv_nmos w=0.4u l=80u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xmirror ref ref VDD VDD sg13_hv_pmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* twice the reference against a long sense device on VDDD
* the sense device is sized so that HOLD falls above the point where a
* level-up shifter can flip its latch, and still below 1.0 V at every corner;
* without VBN there is no pull-up, but then the trim DAC and the comparator
* draw nothing either
* no hysteresis: its positive feedback on these nanoampere nodes stopped the
* column's operating point from converging
xpulla sense ref VDD VDD sg13_hv_pmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xpullb sense ref VDD VDD sg13_hv_pmos w=1u l=20u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xsense sense VDDD VSS VSS sg13_hv_nmos w=0.3u l=50u as=0.09p ad=0.09p ps=1.2u pd=1.2u

* output to the nine shifters
xinvan senseb sense VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xinvap senseb sense VDD VDD sg13_hv_pmos w=0.3u l=1u as=0.09p ad=0.09p ps=1.2u pd=1.2u
xinvbn HOLD senseb VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinvbp HOLD senseb VDD VDD sg13_hv_pmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* wiring
xwireref ref VSS cparasitic c=2f
xwiresense sense VSS cparasitic c=2f
xwiresenseb senseb VSS cparasitic c=1f
.ends isabo_vddd_detect
