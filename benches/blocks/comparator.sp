isabo_comparator block bench
.include $ROOT/ip/isabo_comparator.sp

.param level=1.85

* supplies
Vsupply vddc 0 {vdd}
Vstimulus vdds 0 {vdd}
Vlogic vdddl 0 {vddd}

* bias diode as in the core
Ibias vdds vbn 1u
XMbias vbn vbn 0 0 sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xdecouple vbn 0 cap_cmim w=25.8u l=25.8u

* INA steps at PH2 rising
* SWAP is high from 150 to 270 us and EN is low from 270 to 310 us
Vina ina_s ina_t PWL(0 {level}
+ 30u {level} 30.05u {level+0.2m}
+ 50u {level+0.2m} 50.05u {level-0.2m}
+ 70u {level-0.2m} 70.05u {level+1m}
+ 90u {level+1m} 90.05u {level-1m}
+ 110u {level-1m} 110.05u {level+10m}
+ 130u {level+10m} 130.05u {level-10m}
+ 150u {level-10m} 150.05u {level-0.2m}
+ 170u {level-0.2m} 170.05u {level+0.2m}
+ 190u {level+0.2m} 190.05u {level-1m}
+ 210u {level-1m} 210.05u {level+1m}
+ 230u {level+1m} 230.05u {level-10m}
+ 250u {level-10m} 250.05u {level+10m}
+ 310u {level+10m} 310.05u {level+0.2m}
+ 330u {level+0.2m} 330.05u {level-0.2m})
* steps are taken about the switching point that the search finds for each SWAP state,
* so that they test resolution and not the offset of a mismatch seed
Bshift ina_t ina_u V = v(shift0) + (v(shift1) - v(shift0))*v(swap_s)/{vdd}
Vshift0 shift0 0 DC 0
Vshift1 shift1 0 DC 0
* trial offset for the search and the noise input
Vtrial ina_u 0 DC 0 AC 1
Rina ina_s ina 1k noisy=0

Vinb inb_s 0 {level}
Rinb inb_s inb 20k noisy=0

* phase, swap and enable
* the DC sources in series let the search and the noise run hold a level
Vph2 ph2_s ph2_t PULSE(0 {vdd} 10u 10n 10n 9.89u 20u)
Vph2hold ph2_t 0 DC 0
Rph2 ph2_s ph2 1k
Vswap swap_s swap_t PWL(0 0 149.95u 0 149.96u {vdd} 269.95u {vdd} 269.96u 0)
Vswaphold swap_t 0 DC 0
Rswap swap_s swap 1k
Ven en_s en_t PWL(0 0 2u 0 2.01u {vdd} 269.95u {vdd} 269.96u 0 309.95u 0 309.96u {vdd})
Venhold en_t 0 DC 0
Ren en_s en 1k

Xcomparator vddc 0 ina inb swap en ph2 vbn out isabo_comparator

* level-down input as load
XMLOADN outl out 0 0 sg13_hv_nmos w=0.6u l=0.45u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMLOADP outl out vdddl vdddl sg13_hv_pmos w=1.2u l=0.4u as=0.36p ad=0.36p ps=3u pd=3u
XCLOAD out 0 cparasitic c=3f

.control
set noaskquit
option method=gear reltol=1e-4
save v(out) v(ph2) v(vbn) v(vddc) i(vsupply) v(xcomparator.prep) v(xcomparator.pren) onoise_spectrum onoise_total

* supply level
op
let vddv = v(vddc)
set supply = $&vddv
destroy

* switching point search, one strobe a trial, SWAP low then high
* state is kept in shell variables because every run opens a new plot
set searchfail = 0
set side = 0
while $side < 2
  let swaplevel = $side*$supply
  alter vswaphold dc = $&swaplevel
  set lo = -16e-3
  set hi = 16e-3
  set step = 0
  while $step < 11
    let mid = ($lo + $hi)/2
    set trial = $&mid
    alter vtrial dc = $trial
    tran 50n 20.5u
    * a failed meas leaves -1, while a low OUT can read a few tens of nanovolts below zero
    let outs = -1
    meas tran outs find v(out) at=20.4u > /dev/null
    * a run that stops on 'timestep too small' at the EN edge is repeated at a tighter tolerance
    if outs lt -0.5
      destroy
      option reltol=1e-5
      tran 50n 20.5u
      option reltol=1e-4
      let outs = -1
      meas tran outs find v(out) at=20.4u > /dev/null
    end
    if outs lt -0.5
      set searchfail = 1
    end
    let above = outs gt ($supply/2)
    if $side eq 1
      let above = 1 - above
    end
    if above gt 0.5
      set hi = $trial
    else
      set lo = $trial
    end
    destroy
    let next = $step + 1
    set step = $&next
  end
  let trip = ($lo + $hi)/2
  if $side eq 0
    set trip0 = $&trip
  else
    set trip1 = $&trip
  end
  let next = $side + 1
  set side = $&next
end
alter vtrial dc = 0
alter vswaphold dc = 0
alter vshift0 dc = $trip0
alter vshift1 dc = $trip1
let offset_mv = 1e3*($trip0 - $trip1)/2
let residue_mv = 1e3*($trip0 + $trip1)/2
if $searchfail eq 0
  echo "offset_mv = $&offset_mv"
  echo "residue_mv = $&residue_mv"
else
  echo "search failed"
end

* decision sequence
tran 50n 351u
let finish = time[length(time) - 1]
if finish lt 350e-6
  destroy
  option reltol=1e-5
  tran 50n 351u
  option reltol=1e-4
end
let half = $supply/2
let high = 0.9*$supply
let low = 0.1*$supply
compose expect values 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 1 0
let errors = 0
let decision = 0
let k = 1
while k < 17
  let strobe = 19.9e-6 + 20e-6*k
  let sample = strobe + 10e-6
  let before = strobe - 0.2e-6
  let outk = -1
  let wrong = 1
  meas tran outk find v(out) at=$&sample > /dev/null
  if outk gt -0.5
    let wrong = abs((outk gt half) - expect[k])
  end
  let errors = errors + wrong
  let outbefore = -1
  meas tran outbefore find v(out) at=$&before > /dev/null
  if ((outbefore gt half) ne expect[k]) and (wrong eq 0)
    let tstrobe = 1
    let tout = 0
    meas tran tstrobe when v(ph2)=$&half fall=1 td=$&before > /dev/null
    if expect[k] gt 0.5
      meas tran tout when v(out)=$&high rise=1 td=$&before > /dev/null
    else
      meas tran tout when v(out)=$&low fall=1 td=$&before > /dev/null
    end
    let delay = tout - tstrobe
    if (delay lt 0) or (delay gt 5e-6)
      let errors = errors + 1
    end
    if delay gt decision
      let decision = delay
    end
  end
  let k = k + 1
end
meas tran isupply_on avg i(vsupply) from=30u to=50u > /dev/null
meas tran isupply_off avg i(vsupply) from=275u to=295u > /dev/null
meas tran vbn_rest find v(vbn) at=1.9u > /dev/null
meas tran vbn_max max v(vbn) from=1.9u to=351u > /dev/null
meas tran vbn_min min v(vbn) from=1.9u to=351u > /dev/null
let kick = vbn_max - vbn_rest
if vbn_rest - vbn_min gt kick
  let kick = vbn_rest - vbn_min
end
let on_ua = -1e6*isupply_on
let off_na = -1e9*isupply_off
let decision_ns = 1e9*decision
let vbn_kick_mv = 1e3*kick
echo "errors = $&errors"
echo "on_ua = $&on_ua"
echo "off_na = $&off_na"
echo "decision_ns = $&decision_ns"
echo "vbn_kick_mv = $&vbn_kick_mv"

* input noise estimate, preamplifier tracking with the latch precharged
* noise below 1 kHz holds still over a calibration and counts as offset
alter vshift0 dc = 0
alter vshift1 dc = 0
alter venhold dc = $supply
alter vph2hold dc = $supply
ac lin 1 1k 1k
let gain = mag(v(xcomparator.prep) - v(xcomparator.pren))
set gainv = $&gain
noise v(xcomparator.prep, xcomparator.pren) vtrial dec 20 1k 10g
let preamp_gain = $gainv
let noise_uv = 1e6*onoise_total/$gainv
echo "preamp_gain = $&preamp_gain"
echo "noise_uv = $&noise_uv"
quit
.endc

.end
