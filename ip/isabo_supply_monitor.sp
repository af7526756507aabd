.subckt isabo_supply_monitor VDD VDDD VSS HOLD

* sense
* 1.2 to 3 uA through the resistor once the logic supply is up; the sense
* device is narrow and long, so HOLD falls at 0.83 to 0.89 V of VDDD, clear
* of the 1.08 V at which every shifter must switch, and no feedback acts on
* the sense node
xload VDD sense VSS rhigh w=0.5u l=550u
xsense sense VDDD VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output to the level-up shifters
* long devices keep the first inverter's current small while sense is near mid-rail
xinvan senseb sense VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xinvap senseb sense VDD VDD sg13_hv_pmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xinvbn HOLD senseb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvbp HOLD senseb VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wiring
xwiresense sense VSS cparasitic c=5f
xwiresenseb senseb VSS cparasitic c=1f
.ends isabo_supply_monitor
