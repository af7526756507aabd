isabo_core alone through the gray-level sequence, offset hold on, no trim
.include $ROOT/ip/isabo_core.sp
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
vlvl lvl 0 pwl(0 1.85 40u 1.85 40.05u 1.3 60u 1.3 60.05u 2.4 80u 2.4 80.05u 1.3
+ 100u 1.3 100.05u 1.85 120u 1.85 120.05u 2.4 140u 2.4 140.05u 1.85 180u 1.85)
xrsrc lvl VIN 0 rppd w=0.5u l=38u
xdut VDD 0 VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN 0 isabo_core
.include $ROOT/benches/line.inc
* the shunt lets the operating point converge past the latches and the parked DAC buses
.option method=gear reltol=1e-4 rshunt=1e12
.control
tran 50n 180.1u
let ph1 = v(PH1)
let ph2 = v(PH2)
let out = v(OUT)
let far = v(FAR)
let level = v(lvl)
let inn = v(xdut.inn)
set wr_singlescale
set wr_vecnames
wrdata untrimmed.txt ph1 ph2 out far level inn
* far end against the level over the last 50 ns of each phase two
let worst = 0
let line = 2
while line < 9
  let stop = line*20e-6 + 19.9e-6
  let start = stop - 50e-9
  meas tran far_end avg v(FAR) from=$&start to=$&stop
  meas tran ideal avg v(lvl) from=$&start to=$&stop
  let error = abs(far_end - ideal)*1e3
  if error > worst
    let worst = error
  end
  let line = line + 1
end
echo "residual_mv = $&worst"
.endc
.end
