isabo_core output-stage rest current with the trim DAC at its end codes
.include $ROOT/ip/isabo_core.sp
.include $ROOT/ip/isabo_trim_dac.sp
.param code=0

vdd VDD 0 {vdd}
vbias bsup 0 {vdd}
ibias bsup IBIAS 1u
* the bias line from the driver; an ideal source alone left the diode node so
* bare that ngspice stalled at a phase edge in one seed of a hundred
xwbias IBIAS 0 cparasitic c=100f
vph1 ph1s 0 pulse({vdd} 0 9.9u 10n 10n 10.09u 20u)
rph1 ph1s PH1 1k
vph2 ph2s 0 pulse(0 {vdd} 10u 10n 10n 9.89u 20u)
rph2 ph2s PH2 1k
vlvl lvl 0 1.85
xrsrc lvl VIN 0 rppd w=0.5u l=38u
xdut VDD 0 VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN 0 isabo_core
.include $ROOT/benches/line.inc

* trim on, every bit and H at code (0 or 1), through 1 kOhm
xdac VDD 0 VBN PH2 TON H B0 B1 B2 B3 B4 TRIMA TRIMB isabo_trim_dac
vton tons 0 {vdd}
rton tons TON 1k
vb bs 0 {code*vdd}
rb0 bs B0 1k
rb1 bs B1 1k
rb2 bs B2 1k
rb3 bs B3 1k
rb4 bs B4 1k
rh bs H 1k

.option method=gear reltol=1e-4 rshunt=1e12
.control
let up = 1
let down = 1
foreach setting 0 1
  alterparam code=$setting
  reset
  save @n.xdut.xm11.nsg13_hv_pmos[ids] @n.xdut.xm12.nsg13_hv_nmos[ids]
  tran 50n 40u

  * end of each phase of the second line
  meas tran up1 avg @n.xdut.xm11.nsg13_hv_pmos[ids] from=27.8u to=29.8u > /dev/null
  meas tran down1 avg @n.xdut.xm12.nsg13_hv_nmos[ids] from=27.8u to=29.8u > /dev/null
  meas tran up2 avg @n.xdut.xm11.nsg13_hv_pmos[ids] from=37.8u to=39.8u > /dev/null
  meas tran down2 avg @n.xdut.xm12.nsg13_hv_nmos[ids] from=37.8u to=39.8u > /dev/null
  let up = min(up, min(abs(up1), abs(up2)))
  let down = min(down, min(abs(down1), abs(down2)))
end
let m11_ua = 1e6*up
let m12_ua = 1e6*down
echo "m11_ua = $&m11_ua"
echo "m12_ua = $&m12_ua"
.endc
.end
