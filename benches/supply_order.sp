ISABO column: logic supply held off for 100 us, then reset and calibration at 1.85 V
.include $ROOT/ip/isabo_core.sp
.include $ROOT/ip/isabo_trim_dac.sp
.include $ROOT/ip/isabo_comparator.sp
.include $ROOT/ip/isabo_level_up.sp
.include $ROOT/ip/isabo_level_down.sp
.include $ROOT/ip/isabo_supply_monitor.sp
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
save v(VDDD) v(RST_N) v(DONE) v(HOLD) vdd#branch vmonitor#branch
+ v(xdut.comp_en) v(xdut.swap) v(xdut.trim_on) v(xdut.h)
+ v(xdut.b4) v(xdut.b3) v(xdut.b2) v(xdut.b1) v(xdut.b0)
tran 50n 361u

* level-up outputs while the logic supply is absent
let errors = 0
let limit = 0.1 * supply
foreach node comp_en swap trim_on h b4 b3 b2 b1 b0
  let top = 99
  meas tran top max v(xdut.$node) from=0 to=100u > /dev/null
  let errors = errors + (top gt limit)
  echo $node highest at $&top V while the logic supply is absent
end

* calibration from reset release to DONE
let half = logic / 2
* no vector may take a node's name, such as done, or it hides the node
let release_time = 0
let done_time = 1
meas tran release_time when v(RST_N)=$&half rise=1 > /dev/null
meas tran done_time when v(DONE)=$&half rise=1 td=$&release_time > /dev/null
let done_us = (done_time - release_time) * 1e6
let errors = errors + ((done_us gt 240) or (done_us lt 0) or (release_time lt 100u))

* HOLD released once the logic supply is up, and the trim applied at the end
let hold_present = 99
let trim_applied = 0
meas tran hold_present max v(HOLD) from=110u to=360u > /dev/null
meas tran trim_applied find v(xdut.trim_on) at=360u > /dev/null
let errors = errors + (hold_present gt limit) + (trim_applied lt 0.9 * supply)

* VDD current without the logic supply over four whole lines, bias source excluded
let icolumn = -vdd#branch
let imonitor = -vmonitor#branch
let column = 1
let monitor = 1
let monitor_on = 1
meas tran column avg icolumn from=20u to=100u > /dev/null
meas tran monitor avg imonitor from=20u to=100u > /dev/null
meas tran monitor_on avg imonitor from=300u to=360u > /dev/null
let hold_absent = 0
meas tran hold_absent min v(HOLD) from=0 to=100u > /dev/null
let column_ua = column * 1e6
let monitor_ua = monitor * 1e6
let monitor_share_na = monitor * 1e9 / 256
let monitor_on_ua = monitor_on * 1e6
let monitor_on_share_na = monitor_on * 1e9 / 256
let supply_order_current_ua = column_ua + monitor_ua
let supply_order_driver_ua = 256 * column_ua + monitor_ua
let supply_order_errors = errors

* figures only if the logic supply really started at zero and came up
if (abs(v(VDDD)[0]) lt 1m) and (abs(v(VDDD)[length(v(VDDD)) - 1] - logic) lt 1m)
  print supply_order_errors supply_order_current_ua supply_order_driver_ua column_ua monitor_ua monitor_share_na monitor_on_ua monitor_on_share_na hold_absent hold_present done_us
else
  echo error: the logic supply was not held off at the start
end
.endc
.end
