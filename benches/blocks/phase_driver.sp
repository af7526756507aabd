phase drivers, lines across the driver and the phase inputs of 256 columns
.include $ROOT/ip/isabo_core.sp
.include $ROOT/ip/isabo_trim_dac.sp
.include $ROOT/ip/isabo_comparator.sp
.include $ROOT/ip/isabo_level_down.sp
.include $ROOT/ip/isabo_phase_driver.sp
.include $ROOT/benches/driver_lines.inc

* a column's gates on PH1 and PH2: the core, the level-down shifter for CLK, and
* the trim DAC's and comparator's PH2 gates lumped (dac_comparator, checked below
* against the blocks themselves).
* ngspice passes m down as a parameter and refuses it on a subcircuit without
* parameters, so m goes on each block of the column, not on a wrapper
.subckt column_phases VDD VDDD VSS LEVEL PH1 PH2 count=1 dac_comparator=27f
xcore VDD VSS LEVEL out PH1 PH2 VSS trima trimb vbn VSS isabo_core m={count}
xclk VDDD VSS PH1 clk isabo_level_down m={count}
xloadclk clk VSS cparasitic c={count*3f}
xloadout out VSS cparasitic c={count*1p}
xloadph2 PH2 VSS cparasitic c={count*dac_comparator}
.ends column_phases

* the whole column's phase gates, with the trim DAC on and the comparator enabled
* so that their PH2 gates switch; no bias, because the phase gates are logic
.subckt column_gates VDD VDDD VSS LEVEL PH1 PH2
xcore VDD VSS LEVEL out PH1 PH2 VSS trima trimb vbn VSS isabo_core
xdac VDD VSS vbn PH2 VDD VSS VSS VSS VSS VSS VSS trima trimb isabo_trim_dac
xcomp VDD VSS LEVEL out VSS VDD PH2 vbn compout isabo_comparator
xclk VDDD VSS PH1 clk isabo_level_down
xloadclk clk VSS cparasitic c=3f
xloadout out VSS cparasitic c=1p
xloadcomp compout VSS cparasitic c=3f
.ends column_gates

* supplies; the drivers on their own source
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vdriver dsup 0 {vdd}
vlevel LEVEL 0 1.85

* timing generator, as the column benches drive the phases
.param phase_edge=10n
vph1 ph1s 0 pulse({vdd} 0 {9.905u - phase_edge/2} {phase_edge} {phase_edge} {10.1u - phase_edge} 20u)
rph1 ph1s in1 1k
vph2 ph2s 0 pulse(0 {vdd} {10.005u - phase_edge/2} {phase_edge} {phase_edge} {9.9u - phase_edge} 20u)
rph2 ph2s in2 1k

* buffers and lines
xdrive1 dsup 0 in1 near1 isabo_phase_driver
xdrive2 dsup 0 in2 near2 isabo_phase_driver
xline1 near1 a1 a2 a3 a4 a5 a6 a7 far1 0 isabo_driver_line width=2
xline2 near2 b1 b2 b3 b4 b5 b6 b7 far2 0 isabo_driver_line width=2

* 32 columns at the end of each section; m stands for identical columns
xload1 VDD VDDD 0 LEVEL a1 b1 column_phases count=32
xload2 VDD VDDD 0 LEVEL a2 b2 column_phases count=32
xload3 VDD VDDD 0 LEVEL a3 b3 column_phases count=32
xload4 VDD VDDD 0 LEVEL a4 b4 column_phases count=32
xload5 VDD VDDD 0 LEVEL a5 b5 column_phases count=32
xload6 VDD VDDD 0 LEVEL a6 b6 column_phases count=32
xload7 VDD VDDD 0 LEVEL a7 b7 column_phases count=32
xload8 VDD VDDD 0 LEVEL far1 far2 column_phases count=32

* the whole column, the lumped column and 32 lumped columns by m, each on its own
* sources, to read a column's phase charge and to check the lumping and m
vwhole1 whole1s 0 pulse({vdd} 0 {9.905u - phase_edge/2} {phase_edge} {phase_edge} {10.1u - phase_edge} 20u)
rwhole1 whole1s whole1 1k
vwhole2 whole2s 0 pulse(0 {vdd} {10.005u - phase_edge/2} {phase_edge} {phase_edge} {9.9u - phase_edge} 20u)
rwhole2 whole2s whole2 1k
xwhole VDD VDDD 0 LEVEL whole1 whole2 column_gates
vone1 one1s 0 pulse({vdd} 0 {9.905u - phase_edge/2} {phase_edge} {phase_edge} {10.1u - phase_edge} 20u)
rone1 one1s one1 1k
vone2 one2s 0 pulse(0 {vdd} {10.005u - phase_edge/2} {phase_edge} {phase_edge} {9.9u - phase_edge} 20u)
rone2 one2s one2 1k
xone VDD VDDD 0 LEVEL one1 one2 column_phases
vmany1 many1s 0 pulse({vdd} 0 {9.905u - phase_edge/2} {phase_edge} {phase_edge} {10.1u - phase_edge} 20u)
rmany1 many1s many1 1k
vmany2 many2s 0 pulse(0 {vdd} {10.005u - phase_edge/2} {phase_edge} {phase_edge} {9.9u - phase_edge} 20u)
rmany2 many2s many2 1k
xmany VDD VDDD 0 LEVEL many1 many2 column_phases count=32

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(VDD) v(ph1s) v(ph2s) v(near1) v(near2) v(far1) v(far2) vdriver#branch
save vwhole1#branch vwhole2#branch vone1#branch vone2#branch vmany1#branch vmany2#branch
tran 50n 20.3u

let supply = v(VDD)[0]
let low = 0.1 * supply
let half = 0.5 * supply
let high = 0.9 * supply

* phase charge of a column on each phase's rising edge
meas tran q_whole1 integ vwhole1#branch from=19.95u to=20.3u > /dev/null
meas tran q_whole2 integ vwhole2#branch from=9.95u to=10.3u > /dev/null
meas tran q_one1 integ vone1#branch from=19.95u to=20.3u > /dev/null
meas tran q_one2 integ vone2#branch from=9.95u to=10.3u > /dev/null
meas tran q_many1 integ vmany1#branch from=19.95u to=20.3u > /dev/null
meas tran q_many2 integ vmany2#branch from=9.95u to=10.3u > /dev/null
let column_ph1_ff = -q_whole1 / supply * 1e15
let column_ph2_ff = -q_whole2 / supply * 1e15
let lumped_ph1_ff = -q_one1 / supply * 1e15
let lumped_ph2_ff = -q_one2 / supply * 1e15
let m_ratio_ph1 = q_many1 / q_one1
let m_ratio_ph2 = q_many2 / q_one2

* far-end edges, 10 to 90%; PH1 falls at 9.9 us and rises at 20 us, PH2 between
meas tran t1f90 when v(far1)=$&high fall=1 > /dev/null
meas tran t1f10 when v(far1)=$&low fall=1 > /dev/null
meas tran t1r10 when v(far1)=$&low rise=1 > /dev/null
meas tran t1r90 when v(far1)=$&high rise=1 > /dev/null
meas tran t2r10 when v(far2)=$&low rise=1 > /dev/null
meas tran t2r90 when v(far2)=$&high rise=1 > /dev/null
meas tran t2f90 when v(far2)=$&high fall=1 > /dev/null
meas tran t2f10 when v(far2)=$&low fall=1 > /dev/null
let ph1_rise_ns = (t1r90 - t1r10) * 1e9
let ph1_fall_ns = (t1f10 - t1f90) * 1e9
let ph2_rise_ns = (t2r90 - t2r10) * 1e9
let ph2_fall_ns = (t2f10 - t2f90) * 1e9
let rise_ns = max(ph1_rise_ns, ph2_rise_ns)
let fall_ns = max(ph1_fall_ns, ph2_fall_ns)

* the same at the near end
meas tran n1r10 when v(near1)=$&low rise=1 > /dev/null
meas tran n1r90 when v(near1)=$&high rise=1 > /dev/null
meas tran n1f90 when v(near1)=$&high fall=1 > /dev/null
meas tran n1f10 when v(near1)=$&low fall=1 > /dev/null
let near_rise_ns = (n1r90 - n1r10) * 1e9
let near_fall_ns = (n1f10 - n1f90) * 1e9

* delay from the timing generator's half-supply crossing to the far end's
meas tran s1f when v(ph1s)=$&half fall=1 > /dev/null
meas tran s1r when v(ph1s)=$&half rise=1 > /dev/null
meas tran s2r when v(ph2s)=$&half rise=1 > /dev/null
meas tran s2f when v(ph2s)=$&half fall=1 > /dev/null
meas tran h1f when v(far1)=$&half fall=1 > /dev/null
meas tran h1r when v(far1)=$&half rise=1 > /dev/null
meas tran h2r when v(far2)=$&half rise=1 > /dev/null
meas tran h2f when v(far2)=$&half fall=1 > /dev/null
let delay_rise_ns = max(h1r - s1r, h2r - s2r) * 1e9
let delay_fall_ns = max(h1f - s1f, h2f - s2f) * 1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)

* non-overlap at the far end, from one phase below 10% to the other above 10%
let gap_one_ns = (t2r10 - t1f10) * 1e9
let gap_two_ns = (t1r10 - t2f10) * 1e9
let gap_ns = min(gap_one_ns, gap_two_ns)
let gap_half_ns = min(h2r - h1f, h1r - h2f) * 1e9

* both buffers over one line, and what is left after charging the lines
meas tran idriver avg vdriver#branch from=0.2u to=20.2u > /dev/null
let driver_ua = -idriver * 1e6
* 2.138 pF is the 2 um line of driver_lines.inc
let line_pf = 2.138 + 0.256 * column_ph1_ff
let line_ph2_pf = 2.138 + 0.256 * column_ph2_ff
let charging_ua = (line_pf + line_ph2_pf) * 1e-12 * supply / 20e-6 * 1e6
let crowbar_ua = driver_ua - charging_ua

* far ends settled within each phase
meas tran p1_high find v(far1) at=9.8u > /dev/null
meas tran p1_low find v(far1) at=19.8u > /dev/null
meas tran p2_low find v(far2) at=9.8u > /dev/null
meas tran p2_high find v(far2) at=19.8u > /dev/null

* each count on its own, so that a missing figure leaves errors unset
let timing_errors = (gap_ns lt 50) + (rise_ns gt 50) + (fall_ns gt 50)
let level_errors = (p1_high lt 0.99 * supply) + (p2_high lt 0.99 * supply) + (p1_low gt 0.01 * supply) + (p2_low gt 0.01 * supply)
let m_errors = (abs(m_ratio_ph1 - 32) gt 0.32) + (abs(m_ratio_ph2 - 32) gt 0.32)
let load_errors = (abs(lumped_ph1_ff / column_ph1_ff - 1) gt 0.1) + (abs(lumped_ph2_ff / column_ph2_ff - 1) gt 0.1)
let errors = timing_errors + level_errors + m_errors + load_errors
print column_ph1_ff column_ph2_ff lumped_ph1_ff lumped_ph2_ff m_ratio_ph1 m_ratio_ph2
print rise_ns fall_ns ph1_rise_ns ph1_fall_ns ph2_rise_ns ph2_fall_ns near_rise_ns near_fall_ns
print delay_ns delay_rise_ns delay_fall_ns gap_ns gap_one_ns gap_two_ns gap_half_ns
print driver_ua charging_ua crowbar_ua errors
.endc
.end
