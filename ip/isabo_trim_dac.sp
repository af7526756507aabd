.subckt isabo_trim_dac VDD VSS VBN PH2 TRIM_ON H B0 B1 B2 B3 B4 TRIMA TRIMB

* enable = PH2 and TRIM_ON
xnandp1 enable_bar PH2 VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnandp2 enable_bar TRIM_ON VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnandn1 enable_bar PH2 nand_mid VSS sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xnandn2 nand_mid TRIM_ON VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xenp enable enable_bar VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xenn enable enable_bar VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* unit sinks
* a unit is 0.4u x 40u, 1/50 of the w/l of the core's bias diode; the long
* channel passes about 16 nA, which gives 1.6 mV steps on the degenerated pair;
* bit k has 2^k such fingers, so every finger sees the same narrow-width shift
xsink0 d0 VBN foot VSS sg13_hv_nmos w=0.4u l=40u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsink1 d1 VBN foot VSS sg13_hv_nmos w=0.8u l=40u ng=2 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xsink2 d2 VBN foot VSS sg13_hv_nmos w=1.6u l=40u ng=4 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xsink3 d3 VBN foot VSS sg13_hv_nmos w=3.2u l=40u ng=8 as=0.96p ad=0.96p ps=7u pd=7u
xsink4 d4 VBN foot VSS sg13_hv_nmos w=6.4u l=40u ng=16 as=1.92p ad=1.92p ps=13.4u pd=13.4u
* half unit, twice the length
xsinkh dh VBN foot VSS sg13_hv_nmos w=0.4u l=80u as=0.12p ad=0.12p ps=1.4u pd=1.4u
* off with TRIM_ON low; wide so its drop is a few mV at 0.7 uA
xfoot foot TRIM_ON VSS VSS sg13_hv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* steering, pmos: a low gate conducts, so bit 0 steers to bus a and bit 1 to bus b
xinv0p b0n B0 VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xinv0n b0n B0 VSS VSS sg13_hv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsteer0a d0 B0 busa VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsteer0b d0 b0n busb VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv1p b1n B1 VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xinv1n b1n B1 VSS VSS sg13_hv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsteer1a d1 B1 busa VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsteer1b d1 b1n busb VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv2p b2n B2 VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xinv2n b2n B2 VSS VSS sg13_hv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsteer2a d2 B2 busa VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsteer2b d2 b2n busb VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv3p b3n B3 VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xinv3n b3n B3 VSS VSS sg13_hv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsteer3a d3 B3 busa VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsteer3b d3 b3n busb VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinv4p b4n B4 VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xinv4n b4n B4 VSS VSS sg13_hv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsteer4a d4 B4 busa VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsteer4b d4 b4n busb VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xinvhp hn H VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.18p ad=0.18p ps=1.8u pd=1.8u
xinvhn hn H VSS VSS sg13_hv_nmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
xsteerha dh H busa VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsteerhb dh hn busb VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* common-mode cancellation, 15.75 units into each bus
* fed by four units; the sources are 3.94 times the diode
xfeed vbp VBN foot VSS sg13_hv_nmos w=1.6u l=40u ng=4 as=0.48p ad=0.48p ps=3.8u pd=3.8u
xdiode vbp vbp VDD VDD sg13_hv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xcancela busa vbp VDD VDD sg13_hv_pmos w=3.94u l=4u ng=4 as=1.2p ad=1.2p ps=8.5u pd=8.5u
xcancelb busb vbp VDD VDD sg13_hv_pmos w=3.94u l=4u ng=4 as=1.2p ad=1.2p ps=8.5u pd=8.5u
* off with TRIM_ON low
xrelease vbp TRIM_ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* buses to the loads in phase two, parked on vbp otherwise
* parked, the two buses carry equal and opposite currents, so vbp holds and
* the sink drains stay near the load voltage across the PH2 edges
xtoa busa enable_bar TRIMA VDD sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xtob busb enable_bar TRIMB VDD sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xparka busa enable vbp VDD sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xparkb busb enable vbp VDD sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

.ends isabo_trim_dac
