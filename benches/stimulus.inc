* supplies, bias, phases and the data line shared by the column benches
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
* the bias comes from its own supply, so the supply current leaves it out
vbias bsup 0 {vdd}
ibias bsup IBIAS 1u
* the bias line from the driver; an ideal source alone left the diode node so
* bare that ngspice stalled at a phase edge in one seed of a hundred
xwbias IBIAS 0 cparasitic c=100f

* PH1 high 9.9 us, 100 ns gap, PH2 high 9.9 us, 100 ns gap
* PH1 starts high, so the hold capacitor has a DC path at the operating point
* the edges are centred on the half-supply crossings at 0.005, 9.905, 10.005 and
* 19.905 us of each line, so a slower edge keeps the 100 ns gap between phases
.param phase_edge=10n
vph1 ph1s 0 pulse({vdd} 0 {9.905u - phase_edge/2} {phase_edge} {phase_edge} {10.1u - phase_edge} 20u)
rph1 ph1s PH1 1k
vph2 ph2s 0 pulse(0 {vdd} {10.005u - phase_edge/2} {phase_edge} {phase_edge} {9.9u - phase_edge} 20u)
rph2 ph2s PH2 1k

* DAC level through its 20 kOhm source
xrsrc lvl VIN 0 rppd w=0.5u l=38u

* the driver's supply monitor, one for all columns, on its own source so that
* the column's supply current leaves it out
vmonitor msup 0 {vdd}
xmonitor msup VDDD 0 HOLD isabo_supply_monitor
* the other 255 columns' HOLD inputs and the line across the driver
xwhold HOLD 0 cparasitic c=5p

* standby held low
vstby stbys 0 0
rstby stbys STBY 1k

xdut VDD VDDD 0 VIN OUT PH1 PH2 IBIAS RST_N CAL_EN DONE HOLD STBY isabo_column
cdone DONE 0 10f

.include $ROOT/benches/line.inc
