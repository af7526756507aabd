isabo_core loop gain in both phases with CH, the source resistor and the line in place
.include $ROOT/ip/isabo_core.sp
.param iload=0 phase2=0
vdd VDD 0 {vdd}
vbias bsup 0 {vdd}
ibias bsup IBIAS 1u

* the DAC level through its 20 kOhm source, so CH's path from OUT back to VIN counts
vsrc src 0 dc 1.85 ac 1
xrsrc src VIN 0 rppd w=0.5u l=38u
vph1 PH1 0 {vdd*(1-phase2)}
vph2 PH2 0 {vdd*phase2}
xdut VDD 0 VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN 0 isabo_core
iload OUT 0 {iload}
.include $ROOT/benches/line.inc

* in phase two INN floats on CH; 100 MOhm to OUT gives it its phase-one level at
* the operating point and carries under 0.2% of the signal at the unity-gain frequency
rhold OUT xdut.inn 100meg

.control
let worst = 180
let worst_inner = 180
let worst_two = 180
let slowest = 1e12
* the pull-down path holds at most about 17 uA of steady load, so the range stops at 10 uA
foreach load -10u -1u 0 1u 10u
  alterparam iload=$load
  alterparam phase2=0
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
  set one = "$&ugf Hz, $&pm degrees, through T1 alone $&inner_ugf Hz, $&inner_pm degrees"
  if pm < worst
    let worst = pm
  end
  if inner_pm < worst_inner
    let worst_inner = inner_pm
  end
  if ugf < slowest
    let slowest = ugf
  end

  * phase two, CH in series with the inverting input: INN = A (VIN - INN) times its divider
  alterparam phase2=1
  reset
  op
  ac dec 40 1k 100Meg
  let two = v(xdut.inn)/(v(VIN)-v(xdut.inn))
  let two_mag = db(two)
  let two_phase = 180/pi*cph(two)
  meas ac two_ugf when two_mag=0 fall=1
  meas ac two_phase_ugf find two_phase when two_mag=0 fall=1
  let two_pm = 180 + two_phase_ugf

  echo "load $load: phase one $one; phase two $&two_ugf Hz, $&two_pm degrees"
  if two_pm < worst_two
    let worst_two = two_pm
  end
end
let ugf_mhz = slowest/1e6
echo "pm_deg = $&worst"
echo "pm_t1_deg = $&worst_inner"
echo "pm_phase2_deg = $&worst_two"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
