.subckt isabo_phase_driver VDD VSS IN OUT

* four inverters, each about three times the one before, so the chain is
* non-inverting and its inner edges stay short enough to keep crowbar small
xi1n n1 IN VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xi1p n1 IN VDD VDD sg13_hv_pmos w=2.5u l=0.4u as=0.85p ad=0.85p ps=5.7u pd=5.7u
xi2n n2 n1 VSS VSS sg13_hv_nmos w=3u l=0.45u as=1p ad=1p ps=6.7u pd=6.7u
xi2p n2 n1 VDD VDD sg13_hv_pmos w=7.5u l=0.4u ng=2 as=1.3p ad=1.3p ps=9u pd=9u
xi3n n3 n2 VSS VSS sg13_hv_nmos w=9u l=0.45u ng=2 as=1.6p ad=1.6p ps=10.5u pd=10.5u
xi3p n3 n2 VDD VDD sg13_hv_pmos w=22u l=0.4u ng=4 as=3.8p ad=3.8p ps=25u pd=25u

* output: 256 columns at 68 fF on PH1 (63 fF on PH2) and 2.1 pF of line, about
* 19.5 pF; 4 to 8 ns at the near end, so the line's own RC sets the far end
xi4n OUT n3 VSS VSS sg13_hv_nmos w=24u l=0.45u ng=6 as=4.1p ad=4.1p ps=30u pd=30u
xi4p OUT n3 VDD VDD sg13_hv_pmos w=60u l=0.4u ng=12 as=10p ad=10p ps=70u pd=70u

xw1 n1 VSS cparasitic c=2f
xw2 n2 VSS cparasitic c=4f
xw3 n3 VSS cparasitic c=8f
.ends isabo_phase_driver
