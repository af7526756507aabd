ISABO column blocks: block figures for the column model, then the untrimmed gray levels
* run by benches/model_bench.py, which adds the models, the cells and the parameters
* full (1: the nominal figures and the .noise estimates) and transient (1: the
* untrimmed gray levels) after the title, and fills in the lines that depend on the
* core's netlist

vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vbias bsup 0 {vdd}
ibias bsup IBIAS 1u
xwbias IBIAS 0 cparasitic c=100f
vph1 ph1s 0 pulse({vdd} 0 9.9u 10n 10n 10.09u 20u)
rph1 ph1s PH1 1k
vph2 ph2s 0 pulse(0 {vdd} 10u 10n 10n 9.89u 20u)
rph2 ph2s PH2 1k

xrsrc lvl VIN 0 rppd w=0.5u l=38u
vlvl lvl 0 pwl(0 1.85 1 1.85) ac 1

* analog blocks wired as in isabo_column
* vprobe is a zero-volt ammeter in the comparator's OUT lead, the input that .tf and
* .noise of the comparator refer to
xcore VDD 0 VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN 0 isabo_core
xdac VDD 0 VBN PH2 TRIM_ON H B0 B1 B2 B3 B4 TRIMA TRIMB isabo_trim_dac
vprobe OUT CMPB dc 0 ac 1
xcomp VDD 0 VIN CMPB SWAP COMP_EN PH2 VBN COMPOUT isabo_comparator
xclkdown VDDD 0 PH1 CLK isabo_level_down
xcompdown VDDD 0 COMPOUT COMP isabo_level_down
xloadcomp COMP 0 cparasitic c=3f
xloadclk CLK 0 cparasitic c=3f

* logic outputs from levels through 1 kOhm, as the kit buffers drive them
vcompen compens 0 0
rcompen compens COMP_EN 1k
vswap swaps 0 0
rswap swaps SWAP 1k
vtrimon trimons 0 0
rtrimon trimons TRIM_ON 1k
vh hs 0 0
rh hs H 1k
vb4 b4s 0 0
rb4 b4s B4 1k
vb3 b3s 0 0
rb3 b3s B3 1k
vb2 b2s 0 0
rb2 b2s B2 1k
vb1 b1s 0 0
rb1 b1s B1 1k
vb0 b0s 0 0
rb0 b0s B0 1k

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

.include $ROOT/benches/line.inc

* in phase two INN floats on CH; rhold gives it a DC level for the phase-two .ac
* alone and is 1e15 Ohm everywhere else
rhold OUT xcore.inn 1e15

.csparam supply={vdd}
.csparam full={full}
.csparam transient={transient}

.control
set wr_singlescale
set wr_vecnames

* static solutions are solved far tighter than the transients, because the
* figures below are differences of a few microvolts on volts
option reltol=1e-6 vntol=1e-9

* phase one held: PH1 high, PH2 low, trim off
alter @vph1[pulse] = [ $&supply $&supply 1 1n 1n 1 2 ]
alter @vph2[pulse] = [ 0 0 1 1n 1n 1 2 ]
op
CAPACITANCES
destroy

* offset against the level, phase one
dc vlvl 1.3 2.4 0.55
let error = v(out) - v(vin)
foreach level 1.3 1.85 2.4
  meas dc offset find error at=$level
  echo "char phase_one $level $&offset"
end
destroy

* loop gain at 1 kHz through T1, because at DC the offset's common-mode slope hides it
foreach level 1.3 1.85 2.4
  alter @vlvl[pwl] = [ 0 $level 1 $level ]
  ac lin 1 1k 1k
  let loop = mag(v(out)/(1 - v(out)))
  echo "char gain_one $level $&loop"
  destroy
end

* the hold's share of INN: phase two's loop gain through CH against phase one's, at
* 100 kHz, where rhold is 40 times CH's impedance; mismatch barely moves it and
* the approach below, so the draws take both from the nominal run
if full = 1
  option reltol=1e-4 vntol=1e-6
  foreach level 1.3 1.85 2.4
    alter @vlvl[pwl] = [ 0 $level 1 $level ]
    alter @vph1[pulse] = [ $&supply $&supply 1 1n 1n 1 2 ]
    alter @vph2[pulse] = [ 0 0 1 1n 1n 1 2 ]
    ac lin 1 100k 100k
    let one = mag(v(out)/(1 - v(out)))
    set one = $&one
    destroy
    alter @vph1[pulse] = [ 0 0 1 1n 1n 1 2 ]
    alter @vph2[pulse] = [ $&supply $&supply 1 1n 1n 1 2 ]
    * at 100 MOhm one draw's operating point with INN floating failed every stepping
    alter rhold = 30meg
    ac lin 1 100k 100k
    let two = mag(v(xcore.inn)/(v(vin) - v(xcore.inn)))
    let share = two/$one
    echo "char share $level $&share"
    destroy
    alter rhold = 1e15
  end
  option reltol=1e-6 vntol=1e-9

  * phase-one approach: at low frequencies the error across CH rises as 2 pi f tau,
  * and tau is the time constant that settling leaves on CH
  alter @vlvl[pwl] = [ 0 1.85 1 1.85 ]
  alter @vph1[pulse] = [ $&supply $&supply 1 1n 1n 1 2 ]
  alter @vph2[pulse] = [ 0 0 1 1n 1n 1 2 ]
  ac lin 1 1k 1k
  let approach = mag(v(xcore.inn) - v(xcore.chb))/(2*pi*1k)
  echo "char approach $&approach"
  destroy
end

* both phases held high: T1 to T3 closed, the trim DAC switched in
alter @vph2[pulse] = [ $&supply $&supply 1 1n 1n 1 2 ]
foreach level 1.3 1.85 2.4
  alter @vlvl[pwl] = [ 0 $level 1 $level ]
  op
  let error = v(out) - v(vin)
  echo "char both_on $level $&error"
  destroy
end

* trim DAC: code 0, each bit alone, the half step alone, code 31
alter @vlvl[pwl] = [ 0 1.85 1 1.85 ]
alter vtrimon dc = $&supply
op
let error = v(out) - v(vin)
echo "char trim 0 $&error"
destroy
foreach bit 0 1 2 3 4
  alter vb$bit dc = $&supply
  op
  let error = v(out) - v(vin)
  echo "char trim b$bit $&error"
  destroy
  alter vb$bit dc = 0
end
alter vh dc = $&supply
op
let error = v(out) - v(vin)
echo "char trim h $&error"
destroy
alter vh dc = 0
foreach bit 0 1 2 3 4
  alter vb$bit dc = $&supply
end
op
let error = v(out) - v(vin)
echo "char trim 31 $&error"
destroy
foreach bit 0 1 2 3 4
  alter vb$bit dc = 0
end
alter vtrimon dc = 0

* comparator preamplifier with the latch precharged (PH2 high), both swap states;
* the latch's own offset is left out
alter vcompen dc = $&supply
foreach swap 0 1
  let swapvolts = $swap*supply
  alter vswap dc = $&swapvolts
  op
  let preamp = v(xcomp.prep) - v(xcomp.pren)
  let inputs = v(vin) - v(cmpb)
  echo "char preamp $swap $&preamp $&inputs"
  destroy
  tf v(xcomp.prep, xcomp.pren) vprobe
  echo "char preamp_gain $swap $&transfer_function"
  destroy
end
alter vswap dc = 0

* noise estimates; noise below 1 kHz holds still over a calibration and counts as offset
if full = 1
  option reltol=1e-4 vntol=1e-6 abstol=1e-12
  noise v(xcomp.prep, xcomp.pren) vprobe dec 10 1k 10g
  echo "char comparator_noise $&onoise_total"
  destroy all
  alter vcompen dc = 0
  alter @vph2[pulse] = [ 0 0 1 1n 1n 1 2 ]
  noise v(far) vlvl dec 10 1k 1g
  echo "char buffer_noise $&onoise_total"
  destroy all
  option reltol=1e-6 vntol=1e-9
end
alter vcompen dc = 0
alter @vph2[pulse] = [ 0 0 1 1n 1n 1 2 ]

* untrimmed gray levels: a warm-up line at 1.85 V, then 1.3, 2.4 and 1.85 V
if transient = 0
  quit
end
alter @vph1[pulse] = [ $&supply 0 9.9u 10n 10n 10.09u 20u ]
alter @vph2[pulse] = [ 0 $&supply 10u 10n 10n 9.89u 20u ]
alter @vlvl[pwl] = [ 0 1.85 20u 1.85 20.05u 1.3 40u 1.3 40.05u 2.4 60u 2.4 60.05u 1.85 80u 1.85 ]
save v(far) v(lvl) v(ph1) v(ph2)
tran 50n 80.1u
let ph1 = v(ph1)
let ph2 = v(ph2)
let far = v(far)
let level = v(lvl)
wrdata untrimmed.txt ph1 ph2 far level
.endc
.end
