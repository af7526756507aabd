* lines across the driver's 256 columns, metal2 beside a neighbour on each side
* eight pi sections; T1 to T8 lie at the ends of the sections, T8 at the far end
* values from the kit's Magic extraction rules (ihp-sg13g2-extract.tech), high-R
* high-C variant: 103 mOhm/sq, 19.561 aF/um2 to substrate, 38.041 aF/um fringe a
* side, 45.307 aF/um over (spacing - 0.032 um) to each neighbour, counted to ground
.subckt isabo_driver_line NEAR T1 T2 T3 T4 T5 T6 T7 T8 VSS length=10240 width=2 spacing=1
.param sheet=0.103
.param per_um={19.561e-18*width + 2*38.041e-18 + 2*45.307e-18/(spacing - 0.032)}
.param rsec={sheet*length/8/width}
.param csec={per_um*length/8}

xc0 NEAR VSS cparasitic c={csec/2}
xr1 NEAR T1 Rparasitic r={rsec}
xc1 T1 VSS cparasitic c={csec}
xr2 T1 T2 Rparasitic r={rsec}
xc2 T2 VSS cparasitic c={csec}
xr3 T2 T3 Rparasitic r={rsec}
xc3 T3 VSS cparasitic c={csec}
xr4 T3 T4 Rparasitic r={rsec}
xc4 T4 VSS cparasitic c={csec}
xr5 T4 T5 Rparasitic r={rsec}
xc5 T5 VSS cparasitic c={csec}
xr6 T5 T6 Rparasitic r={rsec}
xc6 T6 VSS cparasitic c={csec}
xr7 T6 T7 Rparasitic r={rsec}
xc7 T7 VSS cparasitic c={csec}
xr8 T7 T8 Rparasitic r={rsec}
xc8 T8 VSS cparasitic c={csec/2}
.ends isabo_driver_line
