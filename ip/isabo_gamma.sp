.subckt isabo_gamma VSS TAP0 TAP32 TAP63

* 63 equal segments of 16.5 Ohm at typical (13.0 Ohm of body at 260 Ohm/sq and
* 3.5 Ohm of heads), 1.04 kOhm in all, about 1.06 mA while the driver writes.
* tap 32 is the worst tap: 310 Ohm Thevenin at typical and 335 Ohm at slow_cold with
* 100 Ohm at each reference, so 256 columns moving together add at most 86 kOhm to
* a column's source, within the 100 kOhm for which the phase-one loop keeps 45
* degrees with r2 at 250 kOhm. the loaded tap then settles with about
* (250k + 20k + 86k) x 2.1 pF, 0.75 us. a longer string saves current, but a
* 1.4 kOhm string puts tap 32 at 400 Ohm, and the wcs sheet adds 10%.
* 20 um wide, so a segment is 0.05 square and its heads stay a fifth of it
xr1 TAP0 T1 VSS rppd w=20u l=1u
xr2 T1 T2 VSS rppd w=20u l=1u
xr3 T2 T3 VSS rppd w=20u l=1u
xr4 T3 T4 VSS rppd w=20u l=1u
xr5 T4 T5 VSS rppd w=20u l=1u
xr6 T5 T6 VSS rppd w=20u l=1u
xr7 T6 T7 VSS rppd w=20u l=1u
xr8 T7 T8 VSS rppd w=20u l=1u
xr9 T8 T9 VSS rppd w=20u l=1u
xr10 T9 T10 VSS rppd w=20u l=1u
xr11 T10 T11 VSS rppd w=20u l=1u
xr12 T11 T12 VSS rppd w=20u l=1u
xr13 T12 T13 VSS rppd w=20u l=1u
xr14 T13 T14 VSS rppd w=20u l=1u
xr15 T14 T15 VSS rppd w=20u l=1u
xr16 T15 T16 VSS rppd w=20u l=1u
xr17 T16 T17 VSS rppd w=20u l=1u
xr18 T17 T18 VSS rppd w=20u l=1u
xr19 T18 T19 VSS rppd w=20u l=1u
xr20 T19 T20 VSS rppd w=20u l=1u
xr21 T20 T21 VSS rppd w=20u l=1u
xr22 T21 T22 VSS rppd w=20u l=1u
xr23 T22 T23 VSS rppd w=20u l=1u
xr24 T23 T24 VSS rppd w=20u l=1u
xr25 T24 T25 VSS rppd w=20u l=1u
xr26 T25 T26 VSS rppd w=20u l=1u
xr27 T26 T27 VSS rppd w=20u l=1u
xr28 T27 T28 VSS rppd w=20u l=1u
xr29 T28 T29 VSS rppd w=20u l=1u
xr30 T29 T30 VSS rppd w=20u l=1u
xr31 T30 T31 VSS rppd w=20u l=1u
xr32 T31 TAP32 VSS rppd w=20u l=1u
xr33 TAP32 T33 VSS rppd w=20u l=1u
xr34 T33 T34 VSS rppd w=20u l=1u
xr35 T34 T35 VSS rppd w=20u l=1u
xr36 T35 T36 VSS rppd w=20u l=1u
xr37 T36 T37 VSS rppd w=20u l=1u
xr38 T37 T38 VSS rppd w=20u l=1u
xr39 T38 T39 VSS rppd w=20u l=1u
xr40 T39 T40 VSS rppd w=20u l=1u
xr41 T40 T41 VSS rppd w=20u l=1u
xr42 T41 T42 VSS rppd w=20u l=1u
xr43 T42 T43 VSS rppd w=20u l=1u
xr44 T43 T44 VSS rppd w=20u l=1u
xr45 T44 T45 VSS rppd w=20u l=1u
xr46 T45 T46 VSS rppd w=20u l=1u
xr47 T46 T47 VSS rppd w=20u l=1u
xr48 T47 T48 VSS rppd w=20u l=1u
xr49 T48 T49 VSS rppd w=20u l=1u
xr50 T49 T50 VSS rppd w=20u l=1u
xr51 T50 T51 VSS rppd w=20u l=1u
xr52 T51 T52 VSS rppd w=20u l=1u
xr53 T52 T53 VSS rppd w=20u l=1u
xr54 T53 T54 VSS rppd w=20u l=1u
xr55 T54 T55 VSS rppd w=20u l=1u
xr56 T55 T56 VSS rppd w=20u l=1u
xr57 T56 T57 VSS rppd w=20u l=1u
xr58 T57 T58 VSS rppd w=20u l=1u
xr59 T58 T59 VSS rppd w=20u l=1u
xr60 T59 T60 VSS rppd w=20u l=1u
xr61 T60 T61 VSS rppd w=20u l=1u
xr62 T61 T62 VSS rppd w=20u l=1u
xr63 T62 TAP63 VSS rppd w=20u l=1u

.ends isabo_gamma
