.include $ROOT/benches/supplies.inc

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

* standby held low
vstby stbys 0 0
rstby stbys STBY 1k

xdut VDD VDDD 0 VIN OUT PH1 PH2 IBIAS RST_N CAL_EN DONE HOLD STBY isabo_column
cdone DONE 0 10f

.include $ROOT/benches/line.inc
