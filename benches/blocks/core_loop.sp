isabo_core phase-one loop gain with CH, the source resistor and the line in place
.include ip/isabo_core.sp
.param iload=0
vdd VDD 0 {vdd}
vbias bsup 0 {vdd}
ibias bsup IBIAS 1u

* the DAC level through its 20 kOhm source, so CH's path from OUT back to VIN counts
vsrc src 0 dc 1.85 ac 1
xrsrc src VIN 0 rppd w=0.5u l=38u
vph1 PH1 0 {vdd}
vph2 PH2 0 0
xdut VDD 0 VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN isabo_core
iload OUT 0 {iload}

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

.control
let worst = 180
let worst_inner = 180
let slowest = 1e12
* the pull-down path holds at most about 17 uA of steady load, so the range stops at 10 uA
foreach load -10u -1u 0 1u 10u
  alterparam iload=$load
  reset
  op
  ac dec 40 1k 100Meg
  * whole loop, T1 and CH's path together: with nothing else on the VIN pin
  * the source network divides as a and 1 - a, and OUT/src is L/(1+L)
  let closed = v(OUT)/v(src)
  let loop = closed/(1-closed)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac ugf when mag=0 fall=1
  meas ac phase_ugf find phase when mag=0 fall=1
  let pm = 180 + phase_ugf
  * loop through T1 alone, exact: OUT = A (VIN - OUT)
  let inner = v(OUT)/(v(VIN)-v(OUT))
  let inner_mag = db(inner)
  let inner_phase = 180/pi*cph(inner)
  meas ac inner_ugf when inner_mag=0 fall=1
  meas ac inner_phase_ugf find inner_phase when inner_mag=0 fall=1
  let inner_pm = 180 + inner_phase_ugf
  echo "load $load: unity gain at $&ugf Hz, phase margin $&pm degrees; through T1 alone $&inner_ugf Hz, $&inner_pm degrees"
  if pm < worst
    let worst = pm
  end
  if inner_pm < worst_inner
    let worst_inner = inner_pm
  end
  if ugf < slowest
    let slowest = ugf
  end
end
let ugf_mhz = slowest/1e6
echo "pm_deg = $&worst"
echo "pm_t1_deg = $&worst_inner"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
