isabo_core with the trim DAC at its end codes: output-stage rest current
.include ip/isabo_core.sp
.include ip/isabo_trim_dac.sp
.param code=0 trim=1
vdd VDD 0 {vdd}
vbias bsup 0 {vdd}
ibias bsup IBIAS 1u
vph1 ph1s 0 pulse({vdd} 0 9.9u 10n 10n 10.09u 20u)
rph1 ph1s PH1 1k
vph2 ph2s 0 pulse(0 {vdd} 10u 10n 10n 9.89u 20u)
rph2 ph2s PH2 1k
xrsrc lvl VIN 0 rppd w=0.5u l=38u
vlvl lvl 0 1.85
xdut VDD 0 VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN isabo_core
xdac VDD 0 VBN PH2 TON H B0 B1 B2 B3 B4 TRIMA TRIMB isabo_trim_dac
* code bits from ideal levels through 1 kOhm
vton tons 0 {trim*vdd}
rton tons TON 1k
vb bs 0 {code*vdd}
rb0 bs B0 1k
rb1 bs B1 1k
rb2 bs B2 1k
rb3 bs B3 1k
rb4 bs B4 1k
rh bs H 1k
rl1 OUT l1 2k
cl1 l1 0 4p
rl2 l1 l2 2k
cl2 l2 0 4p
rl3 l2 l3 2k
cl3 l3 0 4p
rl4 l3 l4 2k
cl4 l4 0 4p
rl5 l4 FAR 2k
cl5 FAR 0 4p
.option method=gear reltol=1e-4 rshunt=1e12
.control
let worst = 0
* DAC off, then on at code 0 (every unit to TRIMA) and at code 31 (every unit to TRIMB)
let setting = 0
while setting < 3
  if setting = 0
    alterparam trim=0
  else
    alterparam trim=1
  end
  if setting = 2
    alterparam code=1
  else
    alterparam code=0
  end
  reset
  save @n.xdut.xm11.nsg13_hv_pmos[ids] @n.xdut.xm12.nsg13_hv_nmos[ids] out
  tran 50n 60u
  meas tran up avg @n.xdut.xm11.nsg13_hv_pmos[ids] from=58u to=59.9u
  meas tran down avg @n.xdut.xm12.nsg13_hv_nmos[ids] from=58u to=59.9u
  let up_ua = abs(up)*1e6
  let down_ua = abs(down)*1e6
  echo "setting $&setting: m11 $&up_ua uA, m12 $&down_ua uA at the end of phase two"
  if up_ua > worst
    let worst = up_ua
  end
  if down_ua > worst
    let worst = down_ua
  end
  let setting = setting + 1
end
echo "output_rest_ua = $&worst"
.endc
.end
