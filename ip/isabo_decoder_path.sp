.subckt isabo_decoder_path VDD VSS TAP0 TAP32 TAP63 S0 S0B S32 S32B S63 S63B VIN

* every gate of the 126 in a column is this transmission gate at minimum length.
* six in series give 15.1 kOhm at 1.85 V and 17.9 kOhm at the worst level, near
* 2.0 V, at slow_cold, against the 20 kOhm source that the column's rows assume.
* the pmos is twice as wide because it carries the upper levels alone

* first level, one gate of three from the taps
xs0n TAP0 S0 N1 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xs0p TAP0 S0B N1 VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xs32n TAP32 S32 N1 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xs32p TAP32 S32B N1 VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xs63n TAP63 S63 N1 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xs63p TAP63 S63B N1 VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* levels two to six, selected
xl2n N1 VDD N2 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xl2p N1 VSS N2 VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xl3n N2 VDD N3 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xl3p N2 VSS N3 VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xl4n N3 VDD N4 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xl4p N3 VSS N4 VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xl5n N4 VDD N5 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xl5p N4 VSS N5 VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xl6n N5 VDD VIN VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xl6p N5 VSS VIN VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* unselected siblings, off
* the far side of a sibling is a node of the other subtree, whose level lies within
* a few taps of the selected one, so it is tied to the path node before it
xo2n N1 VSS N2 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xo2p N1 VDD N2 VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xo3n N2 VSS N3 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xo3p N2 VDD N3 VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xo4n N3 VSS N4 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xo4p N3 VDD N4 VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xo5n N4 VSS N5 VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xo5p N4 VDD N5 VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xo6n N5 VSS VIN VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xo6p N5 VDD VIN VDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.7u pd=8.7u

* wiring inside the tree, about 30 um a node
xw1 N1 VSS cparasitic c=5f
xw2 N2 VSS cparasitic c=5f
xw3 N3 VSS cparasitic c=5f
xw4 N4 VSS cparasitic c=5f
xw5 N5 VSS cparasitic c=5f

.ends isabo_decoder_path
