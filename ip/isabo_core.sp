.subckt isabo_core VDD VSS VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN STBYH

* bias
* 1 uA at w/l = 0.5 sets VBN; the mirrors below reuse this w and l
xm1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.7u pd=4.7u
* filter against kicks from the comparator and the trim DAC mirrors
xrbias IBIAS VBN VSS rppd w=0.5u l=19u
xcbias VBN VSS cap_cmim w=26u l=26u

* tail, four unit mirrors for 4 uA
xm2a TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xm2b TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xm2c TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xm2d TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.7u pd=4.7u

* input pair, weak inversion for gm near 50 uS at 2 uA
* INN drives the diode side, so the first-stage output TRIMB rises with INN
xm3 TRIMA INN SA VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u
xm4 TRIMB VIN SB VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u
* degeneration halves gm and doubles the linear range, which lowers the
* unity-gain frequency and the overshoot out of a 100 mV step
xra SA TAIL VSS rppd w=0.5u l=38u
xrb SB TAIL VSS rppd w=0.5u l=38u

* mirror load; wide so the drains stay high for a 2.4 V input at slow_cold
xm5 TRIMA TRIMA VDD VDD sg13_hv_pmos w=8u l=2u ng=2 as=1.4p ad=1.4p ps=12u pd=12u
xm6 TRIMB TRIMA VDD VDD sg13_hv_pmos w=8u l=2u ng=2 as=1.4p ad=1.4p ps=12u pd=12u

* skewed slew-rate enhancement stage, gates on the first-stage output
* m8 sinks 7.5% under and m10 7.5% over the 2 uA of m7 and m9 at balance, so
* each excess mirror idles near 0.3 uA and never starves (see design notes).
* a smaller skew leaves the wired gate nodes too slow after a large step
* m7 and m9 have four times the area of m5 at its w/l, for matching.
* m8 and m10 are six and seven interdigitated units of 0.62u by 4u, within 1%
* of 3.7u and 4.3u
xm7 GA TRIMB VDDS VDD sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u
xm8 GA VBN VSS VSS sg13_hv_nmos w=3.72u l=4u ng=6 as=1.26p ad=1.26p ps=11.5u pd=11.5u
xm9 GB TRIMB VDDS VDD sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u
xm10 GB VBN VSS VSS sg13_hv_nmos w=4.34u l=4u ng=7 as=1.48p ad=1.48p ps=13.4u pd=13.4u

* excess-current mirrors
* only the excess over m8 (or m10) flows in the diodes m13 and m14; one more
* mirror each makes the second stage inverting, so cc can be a plain Miller
* cap from the output to TRIMB, and keeps GA to GD low-impedance.
* each device here scales the output's rest current, so all are sized for
* matching. m11 and m12 keep l=0.5u, because their gate capacitance sets the
* output pole. each eight-fold ratio is drawn in equal units of l=0.5u: the
* diode is two units in series (m16a/b, m18a/b, the former 6/1 and 2/1) amid
* four in parallel for the output device; one unit of l=0.5u as the diode
* raised the rest current's sigma/mean from 0.12 to 0.16 at typical
xm13 GA GA VSS VSS sg13_hv_nmos w=2u l=2u as=0.7p ad=0.7p ps=4.7u pd=4.7u
xm15 GC GA VSS VSS sg13_hv_nmos w=2u l=2u as=0.7p ad=0.7p ps=4.7u pd=4.7u
xm16a GC GC GCS VDD sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.7u pd=12.7u
xm16b GCS GC VDD VDD sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.7u pd=12.7u
xm14 GB GB VDDS VDD sg13_hv_pmos w=4u l=2u as=1.4p ad=1.4p ps=8.7u pd=8.7u
xm17 GD GB VDDS VDD sg13_hv_pmos w=4u l=2u as=1.4p ad=1.4p ps=8.7u pd=8.7u
xm18a GD GD GDS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm18b GDS GD VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* push-pull output, eight times its diode, about 2 uA at rest
xm11 OUT GC VDD VDD sg13_hv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=50.7u pd=50.7u
xm12 OUT GD VSS VSS sg13_hv_nmos w=8u l=0.5u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u

* compensation, the bottom plate on the low-impedance output
xcc TRIMB OUT cap_cmim w=65u l=65u

* offset hold
xch INN CHB cap_cmim w=36.5u l=36.5u
* t1: output to the inverting input, phase one
xt1n OUT P1F INN VSS sg13_hv_nmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xt1p OUT P1FB INN VDD sg13_hv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
* t2: plate B to the input, phase one
* the series resistor keeps the output's pull on VIN through CH small near the
* unity-gain frequency, where it acts as positive feedback. on a gamma tap shared
* by 256 columns the source is 256 times the tap's impedance, so r2 is 250 kOhm,
* which keeps 45 degrees with 100 kOhm more source and still settles CH in phase one
xr2 VIN VINS VSS rppd w=0.5u l=494u
xt2n VINS P1S CHB VSS sg13_hv_nmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xt2p VINS P1SB CHB VDD sg13_hv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
* t3: plate B to the output, phase two
xt3n OUT P2F CHB VSS sg13_hv_nmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xt3p OUT P2FB CHB VDD sg13_hv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u

* phase inverters
* t2's chain starts with a long, weak inverter, so t1 opens first
xi1n P1FB PH1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xi1p P1FB PH1 VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xi2n P1F P1FB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xi2p P1F P1FB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xi3n P1SB PH1 VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xi3p P1SB PH1 VDD VDD sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xi4n P1S P1SB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xi4p P1S P1SB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xi5n P2FB PH2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xi5p P2FB PH2 VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.7u pd=2.7u
xi6n P2F P2FB VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xi6p P2F P2FB VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.7u pd=2.7u

* standby
* with the bias gone, TRIMB floats and leaves m7 and m9 conducting, so they and
* the excess mirror m14 and m17, through which m9 would be fed backwards from GB,
* share a header that opens in standby. the output pair's gates are clamped, so
* OUT floats, after a step through their gate-drain capacitance as the clamps
* close; pulling TRIMB up instead would kick OUT through cc. two fingers halve
* the header's drop while writing
xhead VDDS STBYH VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 as=2.8p ad=1.4p ps=17.4u pd=8.7u
xsbn VBN STBYH VSS VSS sg13_hv_nmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xsgd GD STBYH VSS VSS sg13_hv_nmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xsgc GC STBYB VDD VDD sg13_hv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.9u pd=1.9u
xsin STBYB STBYH VSS VSS sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
xsip STBYB STBYH VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.7u pd=2.7u

.ends isabo_core
