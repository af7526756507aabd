isabo_core phase-one loop on a gamma tap shared by 256 columns
.include $ROOT/ip/isabo_core.sp
.include $ROOT/ip/isabo_gamma.sp
.include $ROOT/ip/isabo_decoder_path.sp
.include $ROOT/benches/panel_line.inc
.param iload=0
vdd VDD 0 {vdd}
vbias bsup 0 {vdd}
ibias bsup IBIAS 1u
ibiasrest bsup IBIASREST 255u

* both references carry the ac source, so every unloaded tap moves with it
vreflow reflow 0 dc 1.3 ac 1
vrefhigh refhigh 0 dc 2.4 ac 1
xrlow reflow TAP0 0 rppd w=5u l=1.65u
xrhigh refhigh TAP63 0 rppd w=5u l=1.65u
xgamma 0 TAP0 TAP32 TAP63 isabo_gamma
xwtap0 TAP0 0 cparasitic c=2p
xwtap32 TAP32 0 cparasitic c=2p
xwtap63 TAP63 0 cparasitic c=2p

* tap 32, the string's middle and its highest impedance
vs0 S0 0 0
vs0b S0B 0 {vdd}
vs32 S32 0 {vdd}
vs32b S32B 0 0
vs63 S63 0 0
vs63b S63B 0 {vdd}

* the column under test and the other 255, all in phase one
vph1 PH1 0 {vdd}
vph2 PH2 0 0
xpath VDD 0 TAP0 TAP32 TAP63 S0 S0B S32 S32B S63 S63B VIN isabo_decoder_path
xdut VDD 0 VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN 0 isabo_core
iload OUT 0 {iload}
xline OUT FAR panel_line
xpathrest VDD 0 TAP0 TAP32 TAP63 S0 S0B S32 S32B S63 S63B VINREST isabo_decoder_path m=255
xrest VDD 0 VINREST OUTREST PH1 PH2 IBIASREST TRIMAREST TRIMBREST VBNREST 0 isabo_core m=255
iloadrest OUTREST 0 {255*iload}
xlinerest OUTREST FARREST panel_line columns=255

* m keeps one copy of each kit capacitor inside a scaled subcircuit (cap_cmim and
* cparasitic), so the other 254 copies of CH, CC, the bias capacitor and the
* decoder's wiring are placed here, each as one capacitor of the same total area
xchrest xrest.inn xrest.chb cap_cmim w={36.5u*sqrt(254)} l={36.5u*sqrt(254)}
xccrest OUTREST TRIMBREST cap_cmim w={65u*sqrt(254)} l={65u*sqrt(254)}
xcbiasrest VBNREST 0 cap_cmim w={26u*sqrt(254)} l={26u*sqrt(254)}
xwpathrest1 xpathrest.n1 0 cparasitic c={254*5f}
xwpathrest2 xpathrest.n2 0 cparasitic c={254*5f}
xwpathrest3 xpathrest.n3 0 cparasitic c={254*5f}
xwpathrest4 xpathrest.n4 0 cparasitic c={254*5f}
xwpathrest5 xpathrest.n5 0 cparasitic c={254*5f}

.control
let worst = 180
let slowest = 1e12
foreach load -10u -1u 0 1u 10u
  alterparam iload=$load
  reset
  op
  ac dec 40 1k 100Meg

  * every column moves alike, so each sees its decoder path and 256 times the
  * tap's impedance as its source, and OUT over the unloaded tap is L/(1+L)
  let closed = v(OUT)
  let loop = closed/(1-closed)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac ugf when mag=0 fall=1
  meas ac phase_ugf find phase when mag=0 fall=1
  let pm = 180 + phase_ugf
  echo "load $load: phase one $&ugf Hz, $&pm degrees"
  if pm < worst
    let worst = pm
  end
  if ugf < slowest
    let slowest = ugf
  end
end
let ugf_mhz = slowest/1e6
echo "pm_shared_deg = $&worst"
echo "ugf_shared_mhz = $&ugf_mhz"
.endc
.end
