ISABO slice: eight columns and an aggregate of 248 on one gamma tap, shared bias and phase lines

* the eight columns and their logic
SLICE_COLUMNS

* supplies; the references, the bias reference and the supply monitor on their own
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vmonitor msup 0 {vdd}
xmonitor msup VDDD 0 HOLD isabo_supply_monitor
xwhold HOLD 0 cparasitic c=5p

* gamma reference: the reference buffers' output through 100 Ohm at each end
vreflow reflow 0 dc 1.3
vrefhigh refhigh 0 dc 2.4
xrlow reflow TAP0 0 rppd w=5u l=1.65u
xrhigh refhigh TAP63 0 rppd w=5u l=1.65u
xgamma 0 TAP0 TAP32 TAP63 isabo_gamma
xwtap0 TAP0 0 cparasitic c=2p
xwtap32 TAP32 0 cparasitic c=2p
xwtap63 TAP63 0 cparasitic c=2p

* decoder selects, one image for all columns: tap 32 during the warm-up and the
* calibration, then the schedule of levels; each changes at the line boundary
vsel0 s0s 0 pwl(SELECT_0)
vsel0b s0bs 0 pwl(SELECT_0B)
vsel32 s32s 0 pwl(SELECT_32)
vsel32b s32bs 0 pwl(SELECT_32B)
vsel63 s63s 0 pwl(SELECT_63)
vsel63b s63bs 0 pwl(SELECT_63B)
rsel0 s0s S0 1k
rsel0b s0bs S0B 1k
rsel32 s32s S32 1k
rsel32b s32bs S32B 1k
rsel63 s63s S63 1k
rsel63b s63bs S63B 1k

* phase lines: the timing generator through 1 kOhm into the driver's buffers, then
* across the driver; the eight columns sit at the far end and the aggregate in the
* middle, which gives the far end's edges within a nanosecond of a spread load
vdriver dsup 0 {vdd}
.param phase_edge=10n
vph1 ph1s 0 pulse({vdd} 0 {9.905u - phase_edge/2} {phase_edge} {phase_edge} {10.1u - phase_edge} 20u)
vph2 ph2s 0 pulse(0 {vdd} {10.005u - phase_edge/2} {phase_edge} {phase_edge} {9.9u - phase_edge} 20u)
rph1 ph1s ph1in 1k
rph2 ph2s ph2in 1k
xdrive1 dsup 0 ph1in ph1near isabo_phase_driver
xdrive2 dsup 0 ph2in ph2near isabo_phase_driver
xline1 ph1near p1a p1b p1c p1d p1e p1f p1g PH1 0 isabo_driver_line width=2
xline2 ph2near p2a p2b p2c p2d p2e p2f p2g PH2 0 isabo_driver_line width=2

* bias: the 1 uA reference on its own supply into the master, its line across the
* driver, and a source of 1 uA at each column
vbias bsup 0 {vdd}
iref bsup IREF 1u
xmaster VDD 0 IREF 0 bnear isabo_bias_master
xbline bnear bga bgb bgc bgd bge bgf bgg BIAS 0 isabo_driver_line width=2

* reset, calibration enable and standby, shared
vrst rsts 0 pwl(0 0 10.2u 0 10.21u {vddd})
rrst rsts RST_N 1k
vcal cals 0 {calibrate*vddd}
rcal cals CAL_EN 1k
vstby stbys 0 0
rstby stbys STBY 1k

* the other 248 columns: core, decoder path, bias source and data line, trim off,
* on a supply of their own so the scaling can be checked, with the level-down
* shifter on PH1 and the trim DAC's and comparator's PH2 gates as their phase load
vaggregate asup 0 {vdd}
xaggregate asup 0 VINA OUTA p1d p2d IBIASA TRIMAA TRIMBA VBNA 0 isabo_core m=248
xaggpath VDD 0 TAP0 TAP32 TAP63 S0 S0B S32 S32B S63 S63B VINA isabo_decoder_path m=248
xaggbias VDD 0 bgd IBIASA isabo_bias_tap m=248
xaggline OUTA FARA panel_line columns=248
xaggclock VDDD 0 p1d CLKA isabo_level_down m=248
xaggclockload CLKA 0 cparasitic c={248*3f}
xaggphase p2d 0 cparasitic c={248*27f}

* m keeps one copy of each kit capacitor inside a scaled subcircuit (cap_cmim and
* cparasitic), so the other 247 copies of CH, CC, the bias capacitor and the
* decoder's wiring are placed here, each as one capacitor of the same total area
xchaggregate xaggregate.inn xaggregate.chb cap_cmim w={36.5u*sqrt(247)} l={36.5u*sqrt(247)}
xccaggregate OUTA TRIMBA cap_cmim w={65u*sqrt(247)} l={65u*sqrt(247)}
xcbiasaggregate VBNA 0 cap_cmim w={26u*sqrt(247)} l={26u*sqrt(247)}
xwpathaggregate1 xaggpath.n1 0 cparasitic c={247*5f}
xwpathaggregate2 xaggpath.n2 0 cparasitic c={247*5f}
xwpathaggregate3 xaggpath.n3 0 cparasitic c={247*5f}
xwpathaggregate4 xaggpath.n4 0 cparasitic c={247*5f}
xwpathaggregate5 xaggpath.n5 0 cparasitic c={247*5f}
xwbiasaggregate IBIASA 0 cparasitic c={247*2f}

.include $ROOT/benches/panel_line.inc
.include $ROOT/benches/driver_lines.inc

.option method=gear reltol=1e-4 rshunt=1e12
.control
* reference levels trimmed so the string's ends sit at 1.3 and 2.4 V, as buffers
* that sense the ends hold them; the drop in the 100 Ohm scales with the span
let pass = 0
while pass < 2
  op
  let scale = 1.1/(v(TAP63) - v(TAP0))
  let next_low = 1.3 - (v(TAP0) - v(reflow))*scale
  let next_high = 2.4 - (v(TAP63) - v(refhigh))*scale
  alter vreflow dc = $&next_low
  alter vrefhigh dc = $&next_high
  let pass = pass + 1
end

save SAVED
tran 50n STOP

* far ends, taps and phases for the measurement
let ph1 = v(PH1)
let ph2 = v(PH2)
let tap0 = v(TAP0)
let tap32 = v(TAP32)
let tap63 = v(TAP63)
let farall = v(FARA)
let vdd_first = i(vdd1)
let vdd_aggregate = i(vaggregate)
WAVES
set wr_singlescale
set wr_vecnames
wrdata slice.txt ph1 ph2 tap0 tap32 tap63 farall vdd_first vdd_aggregate FARS

* unloaded taps: at the operating point no column draws current through its CH
op
print v(TAP0) v(TAP32) v(TAP63)
echo "unloaded $&v(TAP0) $&v(TAP32) $&v(TAP63)"
.endc
.end
