ISABO driver blocks: the shared tap, a column's current in each state, the phase buffers and the bias
* run by benches/model_bench.py in its nominal run, which adds the models, the cells
* and R2 copied from the core's netlist

R2_COPY

* supplies: the column, its logic supply, the phase buffers, the bias master and the
* column's source each on their own, so each part's current is read alone
vcolumn VDD 0 {vdd}
vddd VDDD 0 {vddd}
vdriver dsup 0 {vdd}
vmaster msup 0 {vdd}

* the column's bias source, on the master's line
vtap tsup 0 {vdd}
xtap tsup 0 BIAS IBIAS isabo_bias_tap

* one column as the model bench wires it, with its ten level-up shifters; the
* logic's outputs come from levels through 1 kOhm, as the kit buffers drive them
vph1 ph1s 0 pwl(0 {vdd} 1 {vdd})
rph1 ph1s PH1 1k
vph2 ph2s 0 pwl(0 0 1 0)
rph2 ph2s PH2 1k
vlvl lvl 0 pwl(0 1.85 1 1.85)
xrsrc lvl VINR 0 rppd w=0.5u l=38u
vsense VINR VIN 0

xcore VDD 0 VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN STBYH isabo_core
xdac VDD 0 VBN PH2 TRIM_ON H B0 B1 B2 B3 B4 TRIMA TRIMB isabo_trim_dac
xcomp VDD 0 VIN OUT SWAP COMP_EN PH2 VBN COMPOUT isabo_comparator
xclkdown VDDD 0 PH1 CLK isabo_level_down
xcompdown VDDD 0 COMPOUT COMP isabo_level_down
xloadcomp COMP 0 cparasitic c=3f
xloadclk CLK 0 cparasitic c=3f
.include $ROOT/benches/line.inc

* after calibration: trim on at code 16, comparator off, not held
vhold HOLD 0 0
vcompen compens 0 0
vswap swaps 0 0
vtrimon trimons 0 {vddd}
vh hs 0 0
vb4 b4s 0 {vddd}
vb3 b3s 0 0
vb2 b2s 0 0
vb1 b1s 0 0
vb0 b0s 0 0
vstby stbys 0 pwl(0 0 1 0)
rcompen compens compenl 1k
rswap swaps swapl 1k
rtrimon trimons trimonl 1k
rh hs hl 1k
rb4 b4s b4l 1k
rb3 b3s b3l 1k
rb2 b2s b2l 1k
rb1 b1s b1l 1k
rb0 b0s b0l 1k
rstby stbys stbyl 1k
xupcompen VDDD VDD 0 compenl COMP_EN HOLD isabo_level_up
xupswap VDDD VDD 0 swapl SWAP HOLD isabo_level_up
xuptrimon VDDD VDD 0 trimonl TRIM_ON HOLD isabo_level_up
xuph VDDD VDD 0 hl H HOLD isabo_level_up
xupb4 VDDD VDD 0 b4l B4 HOLD isabo_level_up
xupb3 VDDD VDD 0 b3l B3 HOLD isabo_level_up
xupb2 VDDD VDD 0 b2l B2 HOLD isabo_level_up
xupb1 VDDD VDD 0 b1l B1 HOLD isabo_level_up
xupb0 VDDD VDD 0 b0l B0 HOLD isabo_level_up
xupstby VDDD VDD 0 stbyl STBYH HOLD isabo_level_up
xwirecompen COMP_EN 0 cparasitic c=5f
xwireswap SWAP 0 cparasitic c=5f
xwiretrimon TRIM_ON 0 cparasitic c=5f
xwireh H 0 cparasitic c=5f
xwireb4 B4 0 cparasitic c=5f
xwireb3 B3 0 cparasitic c=5f
xwireb2 B2 0 cparasitic c=5f
xwireb1 B1 0 cparasitic c=5f
xwireb0 B0 0 cparasitic c=5f
xwirecompout COMPOUT 0 cparasitic c=3f
xwirestbyh STBYH 0 cparasitic c=5f

* in phase two INN floats on CH; rhold gives it a DC level for the phase-two
* operating point alone and is 1e15 Ohm everywhere else
rhold OUT xcore.inn 1e15

* gamma string between the reference buffers' 100 Ohm, and a probe current on tap 32
vreflow reflow 0 dc 1.3
vrefhigh refhigh 0 dc 2.4
xrreflow reflow TAP0 0 rppd w=5u l=1.65u
xrrefhigh refhigh TAP63 0 rppd w=5u l=1.65u
xgamma 0 TAP0 TAP32 TAP63 isabo_gamma
itap TAP32 0 dc 0 ac 1

* a decoder path selecting tap 32, 1 uA drawn through it
vpath pathin 0 1.85
xpath VDD 0 pathin pathin pathin VDD 0 0 VDD 0 VDD pathout isabo_decoder_path
ipath pathout 0 1u

* R2 alone, 1 uA drawn through it
vr2 r2in 0 1.85
xr2 r2in r2out 0 isabo_r2
ir2 r2out 0 1u

* phase buffers and their lines; 256 columns' phase inputs as 32 columns at the
* end of each section, at the phase bench's charge a column (extracted core, typical)
.param ph1_column=68f ph2_column=63f
vdrive1 drive1s 0 pwl(0 {vdd} 1 {vdd})
vdrive2 drive2s 0 pwl(0 0 1 0)
rdrive1 drive1s in1 1k
rdrive2 drive2s in2 1k
xdrive1 dsup 0 in1 near1 isabo_phase_driver
xdrive2 dsup 0 in2 near2 isabo_phase_driver
xline1 near1 one1 one2 one3 one4 one5 one6 one7 one8 0 isabo_driver_line width=2
xline2 near2 two1 two2 two3 two4 two5 two6 two7 two8 0 isabo_driver_line width=2
xload1a one1 0 cparasitic c={32*ph1_column}
xload1b one2 0 cparasitic c={32*ph1_column}
xload1c one3 0 cparasitic c={32*ph1_column}
xload1d one4 0 cparasitic c={32*ph1_column}
xload1e one5 0 cparasitic c={32*ph1_column}
xload1f one6 0 cparasitic c={32*ph1_column}
xload1g one7 0 cparasitic c={32*ph1_column}
xload1h one8 0 cparasitic c={32*ph1_column}
xload2a two1 0 cparasitic c={32*ph2_column}
xload2b two2 0 cparasitic c={32*ph2_column}
xload2c two3 0 cparasitic c={32*ph2_column}
xload2d two4 0 cparasitic c={32*ph2_column}
xload2e two5 0 cparasitic c={32*ph2_column}
xload2f two6 0 cparasitic c={32*ph2_column}
xload2g two7 0 cparasitic c={32*ph2_column}
xload2h two8 0 cparasitic c={32*ph2_column}
.include $ROOT/benches/driver_lines.inc

* bias master, whose line feeds the column's own source; the other 255 sources
* carry the same current, and the line none at DC
vref rsup 0 {vdd}
iref rsup IREF 1u
xmaster msup 0 IREF STBYH BIAS isabo_bias_master

.csparam supply={vdd}
.csparam logic={vddd}

.control
option reltol=1e-4 vntol=1e-6

* reference levels trimmed so that the string's ends sit at 1.3 and 2.4 V
let pass = 0
while pass < 2
  op
  let scale = 1.1/(v(TAP63) - v(TAP0))
  let next_low = 1.3 - (v(TAP0) - v(reflow))*scale
  let next_high = 2.4 - (v(TAP63) - v(refhigh))*scale
  alter vreflow dc = $&next_low
  alter vrefhigh dc = $&next_high
  destroy
  let pass = pass + 1
end

* active: phase one at 1.85 V, with the string, R2 and the bias
op
let column = -i(vcolumn)
let string = -i(vrefhigh)
let r2 = (v(r2in) - v(r2out))/1u
let master = -i(vmaster)
let source = -i(vtap)
echo "char phase_one $&column"
echo "char string $&string"
echo "char r2 $&r2"
echo "char bias $&master $&source"
destroy

* the decoder path at each level
foreach level 1.3 1.85 2.4
  alter vpath dc = $level
  op
  let path = (v(pathin) - v(pathout))/1u
  echo "char path $level $&path"
  destroy
end

* tap 32's Thevenin impedance, 1 A of probe current at 1 kHz
ac lin 1 1k 1k
let tap = mag(v(TAP32))
echo "char tap $&tap"
destroy

* standby held at DC: phases stopped low, STBY high, which turns the master's
* sources off too. the first stage's output floats in standby, and at DC rshunt
* (1 pA/V at every node) outweighs the devices' own leakage and sets its level,
* so this shows where a long standby can drift, not what the column draws
alter @vph1[pwl] = [ 0 0 1 0 ]
alter @vdrive1[pwl] = [ 0 0 1 0 ]
alter @vstby[pwl] = [ 0 $&logic 1 $&logic ]
op
let column = -i(vcolumn)
echo "char standby_dc $&column"
destroy

* four lines: 1.85 V, 1.3 V, then a full step up at 40 us and down at 60 us as
* PH1 rises, then STBY from late in the last phase two and the phases stopped
* after it, as the standby bench enters standby. VIN's current late in the first
* phase two is what a column draws from the tap in that phase
alter @vlvl[pwl] = [ 0 1.85 20u 1.85 20.05u 1.3 40u 1.3 40.05u 2.4 60u 2.4 60.05u 1.3 ]
alter @vph1[pwl] = [ 0 $&supply 9.9u $&supply 9.91u 0 20u 0 20.01u $&supply 29.9u $&supply 29.91u 0 40u 0 40.01u $&supply 49.9u $&supply 49.91u 0 60u 0 60.01u $&supply 69.9u $&supply 69.91u 0 ]
alter @vph2[pwl] = [ 0 0 10u 0 10.01u $&supply 19.9u $&supply 19.91u 0 30u 0 30.01u $&supply 39.9u $&supply 39.91u 0 50u 0 50.01u $&supply 59.9u $&supply 59.91u 0 70u 0 70.01u $&supply 79.9u $&supply 79.91u 0 ]
alter @vdrive1[pwl] = [ 0 $&supply 9.9u $&supply 9.91u 0 20u 0 20.01u $&supply 29.9u $&supply 29.91u 0 40u 0 40.01u $&supply 49.9u $&supply 49.91u 0 60u 0 60.01u $&supply 69.9u $&supply 69.91u 0 ]
alter @vdrive2[pwl] = [ 0 0 10u 0 10.01u $&supply 19.9u $&supply 19.91u 0 30u 0 30.01u $&supply 39.9u $&supply 39.91u 0 50u 0 50.01u $&supply 59.9u $&supply 59.91u 0 70u 0 70.01u $&supply 79.9u $&supply 79.91u 0 ]
alter @vstby[pwl] = [ 0 0 79.5u 0 79.51u $&logic ]
option reltol=1e-4 vntol=1e-6
save v(OUT) i(vcolumn) i(vdriver) i(vmaster) i(vtap) i(vsense)
tran 50n 180u 0 0.5u

* the first line and its four phase edges, from just after its phase-one start
meas tran column avg i(vcolumn) from=0.1u to=20.1u
meas tran input avg i(vsense) from=15u to=19.8u
meas tran buffers avg i(vdriver) from=0.1u to=20.1u

* standby currents 60 to 100 us after STBY, as the standby bench reads them
meas tran column_off avg i(vcolumn) from=140u to=180u
meas tran buffers_off avg i(vdriver) from=140u to=180u
meas tran master_off avg i(vmaster) from=140u to=180u
meas tran source_off avg i(vtap) from=140u to=180u
let column = -column
let buffers = -buffers
let column_off = -column_off
let buffers_off = -buffers_off
let master_off = -master_off
let source_off = -source_off
echo "char active $&column $&buffers"
echo "char input $&input"
echo "char standby $&column_off $&master_off $&source_off $&buffers_off"
let out = v(OUT)
set wr_singlescale
set wr_vecnames
wrdata driver_steps.txt out
.endc
.end
