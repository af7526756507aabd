ISABO core, trim DAC and comparator: trim search at one temperature, gray levels at another
* run by benches/crossing.py, which adds the models, the cells and the parameters tcal,
* tuse and lines (lines per trial) after the title

* supplies, bias and phases as in the column benches
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vbias bsup 0 {vdd}
ibias bsup IBIAS 1u
* the bias line from the driver; an ideal source alone left the diode node so
* bare that ngspice stalled at a phase edge in one seed of a hundred
xwbias IBIAS 0 cparasitic c=100f
vph1 ph1s 0 pulse({vdd} 0 9.9u 10n 10n 10.09u 20u)
rph1 ph1s PH1 1k
vph2 ph2s 0 pulse(0 {vdd} 10u 10n 10n 9.89u 20u)
rph2 ph2s PH2 1k

* warm-up line at 1.85 V, then 1.3, 2.4, 1.3 and 1.85 V
xrsrc lvl VIN 0 rppd w=0.5u l=38u
vlvl lvl 0 pwl(0 1.85 20u 1.85 20.05u 1.3 40u 1.3 40.05u 2.4 60u 2.4 60.05u 1.3
+ 80u 1.3 80.05u 1.85 100u 1.85)

* analog blocks wired as in isabo_column
xcore VDD 0 VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN 0 isabo_core
xdac VDD 0 VBN PH2 TRIM_ON H B0 B1 B2 B3 B4 TRIMA TRIMB isabo_trim_dac
xcomp VDD 0 VIN OUT SWAP COMP_EN PH2 VBN COMPOUT isabo_comparator
xclkdown VDDD 0 PH1 CLK isabo_level_down
xcompdown VDDD 0 COMPOUT COMP isabo_level_down
xloadcomp COMP 0 cparasitic c=3f
xloadclk CLK 0 cparasitic c=3f

* logic outputs from ideal levels through 1 kOhm, set by the search below
vcompen compens 0 pwl(0 0 1 0)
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

* wiring to the analog blocks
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
.csparam tcal={tcal}
.csparam tuse={tuse}
.csparam lines={lines}

.control
set wr_singlescale
set wr_vecnames
save v(ph1) v(ph2) v(far) v(lvl) v(compout)

* option temp alone moves every device to the new temperature and keeps the draw.
* A reset would read the deck's .temp again and undo it.
option temp=$&tcal

* search conditions: level held at 1.85 V, H low, TRIM_ON high
* COMP_EN rises 1 us into each trial, because a latch strobed at the operating point
* can settle there half way between the rails and stall the run at the next strobe.
alter @vlvl[pwl] = [ 0 1.85 1 1.85 ]
alter vtrimon dc = $&supply
alter @vcompen[pwl] = [ 0 0 1u 0 1.01u $&supply ]
alter vh dc = 0

* two five-bit searches from 10000, the second with SWAP high and the decision inverted
* each trial starts from the operating point with PH1 high. The comparator strobes as
* PH2 falls, and its output is read 0.5 us later in every line of the trial.
* the state lives in shell variables, because every tran opens a new plot
let stop = 20u*lines + 0.5u
set stoptime = $&stop
set search = 0
while $search < 2
  let swapvolts = $search*supply
  alter vswap dc = $&swapvolts
  set code = 16
  set weight = 16
  while $weight gt 0.5
    set bit = 0
    while $bit < 5
      let place = 2^$bit
      let volts = supply*(floor($code/place) - 2*floor($code/(2*place)))
      alter vb$bit dc = $&volts
      let next = $bit + 1
      set bit = $&next
    end
    tran 50n $stoptime
    * a run that stalls at the strobe edge (seen at ff and -20 C with reltol=1e-4) is run
    * again at a tighter tolerance, which the rest of the run keeps
    let finish = time[length(time) - 1]
    if finish lt stop - 1n
      destroy
      option reltol=1e-5
      echo "retry $search $code"
      tran 50n $stoptime
    end
    set line = 0
    while $line < lines
      let instant = 20u*$line + 20.4u
      let sample = -1
      meas tran sample find v(compout) at=$&instant
      let decided = ((sample ge 0) and (sample lt 0.1*supply)) or (sample gt 0.9*supply)
      let comp = sample gt supply/2
      echo "trial $search $code $line $&comp $&decided"
      if $line = 0
        set first = $&comp
      end
      let next = $line + 1
      set line = $&next
    end
    destroy
    * a low decision drops the bit under test, then the next bit is tried
    let keep = $first ne $search
    let next = $code - $weight*(1 - keep)
    let half = $weight/2
    if $weight gt 1
      let next = next + half
    end
    set code = $&next
    set weight = $&half
  end
  if $search = 0
    set low = $code
  else
    set high = $code
  end
  let next = $search + 1
  set search = $&next
end

* the sum of both codes plus one, in half steps
let total = $low + $high + 1
let final = floor(total/2)
echo "codes $low $high $&total"
set bit = 0
while $bit < 5
  let place = 2^$bit
  let volts = supply*(floor(final/place) - 2*floor(final/(2*place)))
  alter vb$bit dc = $&volts
  let next = $bit + 1
  set bit = $&next
end
let volts = supply*(total - 2*final)
alter vh dc = $&volts
alter vswap dc = 0
alter @vcompen[pwl] = [ 0 0 1 0 ]
alter @vlvl[pwl] = [ 0 1.85 20u 1.85 20.05u 1.3 40u 1.3 40.05u 2.4 60u 2.4 60.05u 1.3
+ 80u 1.3 80.05u 1.85 100u 1.85 ]

* gray levels, trimmed at both temperatures, then untrimmed at the temperature of use
tran 50n 100.1u
let ph1 = v(ph1)
let ph2 = v(ph2)
let far = v(far)
let level = v(lvl)
wrdata trimmed_cal.txt ph1 ph2 far level
destroy

option temp=$&tuse
tran 50n 100.1u
let ph1 = v(ph1)
let ph2 = v(ph2)
let far = v(far)
let level = v(lvl)
wrdata trimmed_use.txt ph1 ph2 far level
destroy

alter vtrimon dc = 0
tran 50n 100.1u
let ph1 = v(ph1)
let ph2 = v(ph2)
let far = v(far)
let level = v(lvl)
wrdata untrimmed_use.txt ph1 ph2 far level
.endc
.end
