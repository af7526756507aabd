ISABO column: logic supply held off for 100 us, then reset and calibration at 1.85 V
.include $ROOT/ip/isabo_core.sp
.include $ROOT/ip/isabo_trim_dac.sp
.include $ROOT/ip/isabo_comparator.sp
.include $ROOT/ip/isabo_level_up.sp
.include $ROOT/ip/isabo_level_down.sp
.include $ROOT/ip/isabo_vddd_detect.sp
.include $ROOT/ip/isabo_column.sp
.include $ROOT/benches/stimulus.inc

* logic inputs rise with the logic supply; reset is released 0.3 us after
* the PH1 falling edge at 109.9 us, the worst alignment
vrst rsts 0 pwl(0 0 110.2u 0 110.21u {vddd})
rrst rsts RST_N 1k
vcal cals 0 pwl(0 0 100u 0 103u {vddd})
rcal cals CAL_EN 1k

vlvl lvl 0 1.85

.csparam logic={vddd}
.csparam supply={vdd}
.option method=gear reltol=1e-4 rshunt=1e12
.control
* the logic supply of stimulus.inc is off at the operating point and for
* 100 us, then rises in 3 us
alter @vddd[pwl] = [ 0 0 100u 0 103u $&logic ]
alter vddd dc = 0
save v(VDDD) v(RST_N) v(DONE) v(PH1) v(PH2) v(FAR) v(lvl) vdd#branch
tran 50n 381u

* supply current without the logic supply, over four whole lines and the worst one
let isupply = -vdd#branch
meas tran idle avg isupply from=20u to=100u > /dev/null
meas tran line1 avg isupply from=20u to=40u > /dev/null
meas tran line2 avg isupply from=40u to=60u > /dev/null
meas tran line3 avg isupply from=60u to=80u > /dev/null
meas tran line4 avg isupply from=80u to=100u > /dev/null
let lines = vector(4)
let lines[0] = line1
let lines[1] = line2
let lines[2] = line3
let lines[3] = line4
let idle_ua = idle * 1e6
let idle_line_ua = vecmax(lines) * 1e6

* calibration from reset release to DONE
let half = logic / 2
meas tran release when v(RST_N)=$&half rise=1 > /dev/null
meas tran done when v(DONE)=$&half rise=1 td=$&release > /dev/null
let done_us = (done - release) * 1e6

* residual at the far end, end of phase two of the first line after DONE
let phase_half = supply / 2
meas tran line_start when v(PH1)=$&phase_half rise=1 td=$&done > /dev/null
meas tran phase_end when v(PH2)=$&phase_half fall=1 td=$&line_start > /dev/null
let settled = phase_end - 50n
meas tran far avg v(FAR) from=$&settled to=$&phase_end > /dev/null
meas tran level find v(lvl) at=$&phase_end > /dev/null
let residual_mv = abs(far - level) * 1e3

* figures only if the logic supply really started at zero
if abs(v(VDDD)[0]) lt 1m
  print idle_ua idle_line_ua done_us residual_mv
else
  echo error: the logic supply was not held off at the start
end
.endc
.end
