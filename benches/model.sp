ISABO column blocks: characterisation for the column model, then the untrimmed gray levels
* run by benches/model_bench.py, which adds the models, the cells and the parameter
* full (1: the untrimmed transient follows the characterisation) after the title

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
xcore VDD 0 VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN isabo_core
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

.csparam supply={vdd}
.csparam full={full}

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
HOLDCAPS
destroy
foreach level 1.3 1.85 2.4
  alter @vlvl[pwl] = [ 0 $level 1 $level ]
  op
  let error = v(out) - v(vin)
  let held = v(xcore.inn) - v(xcore.chb)
  echo "char phase_one $level $&error $&held"
  destroy
* the loop gain is read at 1 kHz, because at DC the offset's common-mode slope
* hides it; the DC gain is higher still
  ac lin 1 1k 1k
  let loop = mag(v(out)/(1 - v(out)))
  echo "char gain_one $level $&loop"
  destroy
end

* both phases held high: T1 to T3 closed, the trim DAC switched in
alter @vph2[pulse] = [ $&supply $&supply 1 1n 1n 1 2 ]
foreach level 1.3 1.85 2.4
  alter @vlvl[pwl] = [ 0 $level 1 $level ]
  op
  let error = v(out) - v(vin)
  echo "char both_off $level $&error"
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
option reltol=1e-4 vntol=1e-6 abstol=1e-12
noise v(xcomp.prep, xcomp.pren) vprobe dec 10 1k 10g
echo "char comparator_noise $&onoise_total"
destroy all
alter vcompen dc = 0
alter @vph2[pulse] = [ 0 0 1 1n 1n 1 2 ]
noise v(far) vlvl dec 10 1k 1g
echo "char buffer_noise $&onoise_total"
destroy all

* hold step at a steady level: phase one, T1 and T2 open, T3 closes, end of phase two
alter @vph1[pulse] = [ $&supply 0 0.2u 10n 10n 100u 200u ]
alter @vph2[pulse] = [ 0 $&supply 0.3u 10n 10n 9.89u 200u ]
foreach level 1.3 1.85 2.4
  alter @vlvl[pwl] = [ 0 $level 1 $level ]
  tran 20n 10.25u
  let across = v(xcore.inn) - v(xcore.chb)
  meas tran start avg across from=0 to=0.15u
  meas tran final avg across from=10.14u to=10.19u
  let change = final - start
  echo "char hold $level $&change"
  destroy
end

* phase-one settling after each level change of the gray-level run, read on CH
* where T1 opens, 9.9 us after the level starts to move
alter @vph1[pulse] = [ $&supply $&supply 1 1n 1n 1 2 ]
alter @vph2[pulse] = [ 0 0 1 1n 1n 1 2 ]
alter @vlvl[pwl] = [ 0 1.85 0.1u 1.85 0.15u 1.3 1 1.3 ]
tran 20n 10u
let across = v(xcore.inn) - v(xcore.chb)
meas tran held find across at=10u
echo "char settle 1.85 1.3 $&held"
destroy
alter @vlvl[pwl] = [ 0 1.3 0.1u 1.3 0.15u 2.4 1 2.4 ]
tran 20n 10u
let across = v(xcore.inn) - v(xcore.chb)
meas tran held find across at=10u
echo "char settle 1.3 2.4 $&held"
destroy
alter @vlvl[pwl] = [ 0 2.4 0.1u 2.4 0.15u 1.85 1 1.85 ]
tran 20n 10u
let across = v(xcore.inn) - v(xcore.chb)
meas tran held find across at=10u
echo "char settle 2.4 1.85 $&held"
destroy

* untrimmed gray levels: a warm-up line at 1.85 V, then 1.3, 2.4 and 1.85 V
if full = 0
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
