calibration logic through d_cosim with a behavioural comparator
.include $ROOT/ip/isabo_level_up.sp
.include $ROOT/ip/isabo_level_down.sp
.include $ROOT/ip/isabo_supply_monitor.sp

* ideal trim and comparator offset, in trim steps
.param ideal=18.4 offset=1.3
.csparam ideal={ideal}

vsupply VDD 0 {vdd}
vlogic VDDD 0 {vddd}

* phases, 20 us line, PH1 falls at 10 us
vph1 ph1_source 0 pulse(0 {vdd} 0.1u 10n 10n 9.89u 20u)
rph1 ph1_source PH1 1k
vph2 ph2_source 0 pulse(0 {vdd} 10.1u 10n 10n 9.89u 20u)
rph2 ph2_source PH2 1k

* long reset released at 45 us, short resets from 304.5 to 310.5 us and from
* 940.5 to 946.5 us, CAL_EN low from 560 to 615 us
vreset reset_source 0 pwl(0 0 45u 0 45.01u {vddd} 304.5u {vddd} 304.51u 0 310.5u 0 310.51u {vddd}
+ 940.5u {vddd} 940.51u 0 946.5u 0 946.51u {vddd})
rreset reset_source RST_N 1k
venable enable_source 0 pwl(0 {vddd} 560u {vddd} 560.01u 0 615u 0 615.01u {vddd})
renable enable_source CAL_EN 1k

* STBY high from 872 to 915 us with DONE high, a 1 us pulse between two CLK
* falls in the search at 992 us, and high from 1053 to 1087 us in the next search
vstby stby_source 0 pwl(0 0 872u 0 872.01u {vddd} 915u {vddd} 915.01u 0
+ 992u 0 992.01u {vddd} 993u {vddd} 993.01u 0 1053u 0 1053.01u {vddd} 1087u {vddd} 1087.01u 0)
rstby stby_source STBY 1k

* comparator: COMP is high while the applied trim is below the ideal one, as
* when OUT is below VIN, decided at the fall of PH2 and held for a line; a
* comparator that is off at the strobe gives 0
btrim trim 0 v = 16*(v(B4) > {vdd/2}) + 8*(v(B3) > {vdd/2}) + 4*(v(B2) > {vdd/2})
+ + 2*(v(B1) > {vdd/2}) + (v(B0) > {vdd/2}) + 0.5*(v(H) > {vdd/2})
bdecide decide 0 v = (v(COMP_EN) > {vdd/2}) * ((v(SWAP) > {vdd/2})
+ ? ({offset} - ({ideal} - v(trim)) > 0) : ({ideal} - v(trim) + {offset} > 0))
asense [decide PH2] [decide_d ph2_d] sense
.model sense adc_bridge in_low=0.4 in_high=0.6
astrobe ph2_d strobe invert
.model invert d_inverter
alatch decide_d strobe NULL NULL held NULL latch
.model latch d_dff ic=0
adriver [held] [compare] driver
.model driver dac_bridge out_low=0 out_high={vdd}
rcompare compare COMPOUT 1k

* digital part of the column
xclkdown VDDD 0 PH1 CLK isabo_level_down
xcompdown VDDD 0 COMPOUT COMP isabo_level_down

xloadcomp COMP 0 cparasitic c=3f
xloadcal CAL_EN 0 cparasitic c=3f
xloadreset RST_N 0 cparasitic c=3f
xloadstby STBY 0 cparasitic c=3f
xloadclk CLK 0 cparasitic c=3f

aread [STBY COMP CAL_EN RST_N CLK] [stby_d comp_d cal_en_d rst_n_d clk_d] logic_in
alogic [stby_d comp_d cal_en_d rst_n_d clk_d]
+ [done_d comp_en_d swap_d trim_on_d h_d b4_d b3_d b2_d b1_d b0_d] isabo_cal
adrive [done_d comp_en_d swap_d trim_on_d h_d b4_d b3_d b2_d b1_d b0_d]
+ [done_q comp_en_q swap_q trim_on_q h_q b4_q b3_q b2_q b1_q b0_q] logic_out

.model logic_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
.model isabo_cal d_cosim simulation="$ROOT/build/isabo_cal.so"
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=2f

xbufdone DONE done_q VDDD 0 sg13g2_buf_1
xbufcompen comp_en_l comp_en_q VDDD 0 sg13g2_buf_1
xbufswap swap_l swap_q VDDD 0 sg13g2_buf_1
xbuftrimon trim_on_l trim_on_q VDDD 0 sg13g2_buf_1
xbufh h_l h_q VDDD 0 sg13g2_buf_1
xbufb4 b4_l b4_q VDDD 0 sg13g2_buf_1
xbufb3 b3_l b3_q VDDD 0 sg13g2_buf_1
xbufb2 b2_l b2_q VDDD 0 sg13g2_buf_1
xbufb1 b1_l b1_q VDDD 0 sg13g2_buf_1
xbufb0 b0_l b0_q VDDD 0 sg13g2_buf_1

* the logic supply is present throughout, so HOLD rests low
vmonitor msup 0 {vdd}
xmonitor msup VDDD 0 HOLD isabo_supply_monitor
xwirehold HOLD 0 cparasitic c=10f

xupcompen VDDD VDD 0 comp_en_l COMP_EN HOLD isabo_level_up
xupswap VDDD VDD 0 swap_l SWAP HOLD isabo_level_up
xuptrimon VDDD VDD 0 trim_on_l TRIM_ON HOLD isabo_level_up
xuph VDDD VDD 0 h_l H HOLD isabo_level_up
xupb4 VDDD VDD 0 b4_l B4 HOLD isabo_level_up
xupb3 VDDD VDD 0 b3_l B3 HOLD isabo_level_up
xupb2 VDDD VDD 0 b2_l B2 HOLD isabo_level_up
xupb1 VDDD VDD 0 b1_l B1 HOLD isabo_level_up
xupb0 VDDD VDD 0 b0_l B0 HOLD isabo_level_up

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

.option method=gear reltol=1e-4
.control
save v(CLK) v(COMP) v(RST_N) v(CAL_EN) v(STBY) v(DONE) v(COMP_EN) v(SWAP) v(TRIM_ON) v(H) v(B4) v(B3) v(B2) v(B1) v(B0) v(VDD) v(VDDD) vsupply#branch vlogic#branch
tran 200n 1350u

let high = v(VDD)[0] / 2
let logic_high = v(VDDD)[0] / 2
let applied = 32 * (v(B4) gt high) + 16 * (v(B3) gt high) + 8 * (v(B2) gt high) + 4 * (v(B1) gt high) + 2 * (v(B0) gt high) + (v(H) gt high)
let flags = 8 * (v(DONE) gt logic_high) + 4 * (v(COMP_EN) gt high) + 2 * (v(TRIM_ON) gt high) + (v(SWAP) gt high)

* applied trim in half steps, and DONE COMP_EN TRIM_ON SWAP as a 4-bit word,
* in reset before and after the first CLK fall, in both searches, done, in the
* short reset, done, idle, armed and done again; then done through standby and
* after it, in the search before the pulse, armed after it, idle in standby, armed
* after it and done
compose times values 5u 20u 60u 170u 290u 308u 555u 600u 640u 875u 900u 925u 1000u 1020u 1080u 1100u 1345u
compose codes values 32 32 32 32 37 32 37 32 32 37 37 37 40 32 32 32 37
compose words values 6 6 6 7 10 6 10 0 6 10 10 10 6 6 0 6 10
let errors = 0

* trial codes of the first calibration, one a line
let line = 49u
repeat 11
  let line = line + 20u
  meas tran code find applied at=$&line > /dev/null
  echo line ending $&line s: trim $&code half steps
end

let index = 0
repeat 17
  let at = times[index]
  let code = -1
  let word = -1
  meas tran code find applied at=$&at > /dev/null
  meas tran word find flags at=$&at > /dev/null
  echo at $&at s: trim $&code half steps, flags $&word
  let errors = errors + (code ne codes[index]) + (word ne words[index])
  let index = index + 1
end

* DONE after each release, and SWAP within the first calibration
let done_a = -1
let done_b = -1
let done_c = -1
let done_standby_time = -1
let done_kept = -1
let done_last = -1
let swap_rise = -1
let swap_fall = -1
meas tran done_a when v(DONE)=$&logic_high rise=1 > /dev/null
meas tran done_b when v(DONE)=$&logic_high rise=2 > /dev/null
meas tran done_c when v(DONE)=$&logic_high rise=3 > /dev/null
meas tran done_standby_time when v(DONE)=$&logic_high rise=4 > /dev/null
meas tran done_kept min v(DONE) from=855u to=940u > /dev/null
meas tran done_last min v(DONE) from=1315u to=1350u > /dev/null
meas tran swap_rise when v(SWAP)=$&high rise=1 > /dev/null
meas tran swap_fall when v(SWAP)=$&high fall=1 > /dev/null
let done_us = (done_a - 45u) * 1e6
let done_short_us = (done_b - 310.5u) * 1e6
let done_enable_us = (done_c - 615u) * 1e6
let done_standby_us = (done_standby_time - 1087u) * 1e6
let swap_us = (swap_rise - 45u) * 1e6
let swap_end_us = (swap_fall - 45u) * 1e6
let errors = errors + (done_us gt 220) + (done_short_us gt 220) + (done_enable_us gt 240)
let errors = errors + (abs(done_us - 205) gt 0.1) + (abs(done_short_us - 219.5) gt 0.1) + (abs(done_enable_us - 235) gt 0.1)
let errors = errors + (abs(swap_us - 105) gt 0.1) + (abs(swap_end_us - 205) gt 0.1)
* DONE stays high through the first standby, so its fourth rise follows the last
let errors = errors + (done_standby_us gt 240) + (abs(done_standby_us - 223) gt 0.1)
let errors = errors + (done_kept lt logic_high) + (done_last lt logic_high)

meas tran final find applied at=1345u > /dev/null
let final_trim = floor(final / 2)
let final_h = final - 2 * final_trim
let residual_steps = ideal - final / 2

* supply current of the interface over the last line, after calibration
meas tran supply_current avg vsupply#branch from=1325u to=1345u > /dev/null
meas tran logic_current avg vlogic#branch from=1325u to=1345u > /dev/null
let vdd_na = -supply_current * 1e9
let vddd_na = -logic_current * 1e9
print done_us done_short_us done_enable_us done_standby_us swap_us final_trim final_h residual_steps vdd_na vddd_na errors
.endc
.end
