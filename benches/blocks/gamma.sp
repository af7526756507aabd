gamma reference and decoder path loaded by 256 columns, offset hold on, no trim
.include $ROOT/ip/isabo_core.sp
.include $ROOT/ip/isabo_gamma.sp
.include $ROOT/ip/isabo_decoder_path.sp

.subckt data_line OUT FAR
.include $ROOT/benches/line.inc
.ends data_line

* supplies, one for the column, one for the other 255 and one for the decoders
vdd VDD 0 {vdd}
vone VDDONE 0 {vdd}
vrest VDDREST 0 {vdd}
vbias bsup 0 {vdd}
ibias bsup IBIAS 1u
ibiasrest bsup IBIASREST 255u
xwbias IBIAS 0 cparasitic c=100f
xwbiasrest IBIASREST 0 cparasitic c=25.5p

* references, 100 Ohm each for the reference buffers
* the control block trims their levels at the operating point so that the string's
* ends sit at 1.3 and 2.4 V, as buffers that sense the ends would hold them
vreflow reflow 0 dc 1.3
vrefhigh refhigh 0 dc 2.4
xrreflow reflow TAP0 0 rppd w=5u l=1.65u
xrrefhigh refhigh TAP63 0 rppd w=5u l=1.65u
xgamma 0 TAP0 TAP32 TAP63 isabo_gamma

* tap lines across the driver, about 15 mm each
xwtap0 TAP0 0 cparasitic c=2p
xwtap32 TAP32 0 cparasitic c=2p
xwtap63 TAP63 0 cparasitic c=2p

* probe current for the Thevenin impedance of tap 32
itap TAP32 0 dc 0

* phases, as in the column benches; the 255 columns take them through 1k/255
vph1 ph1s 0 pulse({vdd} 0 9.9u 10n 10n 10.09u 20u)
vph2 ph2s 0 pulse(0 {vdd} 10u 10n 10n 9.89u 20u)
rph1 ph1s PH1 1k
rph2 ph2s PH2 1k
rph1rest ph1s PH1REST {1k/255}
rph2rest ph2s PH2REST {1k/255}

* line by line: 1.3, 1.3, 1.85, 2.4, 1.85, 1.3 V, selects changing as PH1 rises
vs0 s0s 0 pwl(0 {vdd} 40u {vdd} 40.01u 0 100u 0 100.01u {vdd})
vs0b s0bs 0 pwl(0 0 40u 0 40.01u {vdd} 100u {vdd} 100.01u 0)
vs32 s32s 0 pwl(0 0 40u 0 40.01u {vdd} 60u {vdd} 60.01u 0 80u 0 80.01u {vdd} 100u {vdd} 100.01u 0)
vs32b s32bs 0 pwl(0 {vdd} 40u {vdd} 40.01u 0 60u 0 60.01u {vdd} 80u {vdd} 80.01u 0 100u 0 100.01u {vdd})
vs63 s63s 0 pwl(0 0 60u 0 60.01u {vdd} 80u {vdd} 80.01u 0)
vs63b s63bs 0 pwl(0 {vdd} 60u {vdd} 60.01u 0 80u 0 80.01u {vdd})
rs0 s0s S0 1k
rs0b s0bs S0B 1k
rs32 s32s S32 1k
rs32b s32bs S32B 1k
rs63 s63s S63 1k
rs63b s63bs S63B 1k
rs0rest s0s S0REST {1k/255}
rs0brest s0bs S0BREST {1k/255}
rs32rest s32s S32REST {1k/255}
rs32brest s32bs S32BREST {1k/255}
rs63rest s63s S63REST {1k/255}
rs63brest s63bs S63BREST {1k/255}

* the column
xpath VDD 0 TAP0 TAP32 TAP63 S0 S0B S32 S32B S63 S63B VIN isabo_decoder_path
xdut VDDONE 0 VIN OUT PH1 PH2 IBIAS TRIMA TRIMB VBN 0 isabo_core
xline OUT FAR data_line

* the same column on its own ideal level through 20 kOhm, as in the column benches
.param middle = {1.3 + 1.1*32/63}
vlevel level 0 pwl(0 1.3 40u 1.3 40.05u {middle} 60u {middle} 60.05u 2.4 80u 2.4 80.05u {middle}
+ 100u {middle} 100.05u 1.3)
ibiasalone bsup IBIASALONE 1u
xwbiasalone IBIASALONE 0 cparasitic c=100f
xrsource level VINALONE 0 rppd w=0.5u l=38u
rph1alone ph1s PH1ALONE 1k
rph2alone ph2s PH2ALONE 1k
xalone VDD 0 VINALONE OUTALONE PH1ALONE PH2ALONE IBIASALONE TRIMAALONE TRIMBALONE VBNALONE 0 isabo_core
xlinealone OUTALONE FARALONE data_line

* the other 255 columns as one aggregate, for their load on the taps
xpathrest VDD 0 TAP0 TAP32 TAP63 S0REST S0BREST S32REST S32BREST S63REST S63BREST VINREST
+ isabo_decoder_path m=255
xrest VDDREST 0 VINREST OUTREST PH1REST PH2REST IBIASREST TRIMAREST TRIMBREST VBNREST 0
+ isabo_core m=255
xlinerest OUTREST FARREST data_line m=255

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

* a decoder path alone for its on-resistance, 1 uA drawn through it
vprobe probe 0 1.85
xprobe VDD 0 probe probe probe VDD 0 0 VDD 0 VDD probevin isabo_decoder_path
iprobe probevin 0 1u

.option method=gear reltol=1e-4 rshunt=1e12
.save v(level) v(FARALONE) v(reflow) v(refhigh) v(TAP0) v(TAP32) v(TAP63) v(FAR) v(OUT) v(VIN) v(PH1) v(PH2)
+ v(S0) v(S32) v(S63) vone#branch vrest#branch vreflow#branch vrefhigh#branch
+ v(probe) v(probevin)

.control
* reference levels trimmed for the drop in their 100 Ohm
let pass = 0
while pass < 2
  op
  let scale = 1.1/(v(TAP63) - v(TAP0))
  let next_low = 1.3 - (v(TAP0) - v(reflow))*scale
  let next_high = 2.4 - (v(TAP63) - v(refhigh))*scale
  alter vreflow dc = $&next_low
  alter vrefhigh dc = $&next_high
  let pass = pass + 1
end

* string current
op
let string_ma = -i(vrefhigh)*1e3
let tap32_unloaded = v(TAP32)
set unloaded = "$&tap32_unloaded"
echo "string_ma = $&string_ma" > gamma_op.txt
echo "string_ma = $&string_ma"

* path resistance over the levels, 50 mV apart
dc vprobe 1.3 2.4 0.05
let path = (v(probe) - v(probevin))*1e-3/1e-6
if length(path) ne 23
  echo "error: the level sweep has not 23 points"
  quit 1
end
let path_kohm_1v30 = path[0]
let path_kohm_1v85 = path[11]
let path_kohm_2v40 = path[22]
let path_kohm_worst = vecmax(path)
echo "path_kohm_1v30 = $&path_kohm_1v30" >> gamma_op.txt
echo "path_kohm_1v85 = $&path_kohm_1v85" >> gamma_op.txt
echo "path_kohm_2v40 = $&path_kohm_2v40" >> gamma_op.txt
echo "path_kohm_worst = $&path_kohm_worst" >> gamma_op.txt
echo "path_kohm_1v30 = $&path_kohm_1v30"
echo "path_kohm_1v85 = $&path_kohm_1v85"
echo "path_kohm_2v40 = $&path_kohm_2v40"
echo "path_kohm_worst = $&path_kohm_worst"

* Thevenin impedance of tap 32 from a 100 uA step
alter itap dc = 100u
op
let tap32_ohm = ($unloaded - v(TAP32))/100e-6
echo "tap32_ohm = $&tap32_ohm" >> gamma_op.txt
echo "tap32_ohm = $&tap32_ohm"
alter itap dc = 0

tran 50n 120.1u
let ph1 = v(PH1)
let ph2 = v(PH2)
let far = v(FAR)
let far_alone = v(FARALONE)
let level = v(level)
let tap0 = v(TAP0)
let tap32 = v(TAP32)
let tap63 = v(TAP63)
let s0 = v(S0)
let s32 = v(S32)
let s63 = v(S63)
let ione = i(vone)
let irest = i(vrest)
set wr_singlescale
set wr_vecnames
wrdata gamma.txt ph1 ph2 far far_alone level tap0 tap32 tap63 s0 s32 s63 ione irest
.endc
.end
