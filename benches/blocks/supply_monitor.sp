supply monitor with one level-up shifter, logic supply ramped up and down over 2 ms
.include $ROOT/ip/isabo_supply_monitor.sp
.include $ROOT/ip/isabo_level_up.sp

* supplies, the monitor apart from the shifter
vmonitor msup 0 {vdd}
vsupply VDD 0 {vdd}

* logic supply from 0 to the top of its range and back, slow enough that the
* thresholds need no correction for lag
vlogic VDDD 0 pwl(0 0 0.1m 0 2.1m 1.32 2.3m 1.32 4.3m 0)

* logic input high from 2.15 ms, falling with the logic supply
vinput source 0 pwl(0 0 2.15m 0 2.15001m 1.32 2.3m 1.32 4.3m 0)
rinput source bufin 1k
xdriver upin bufin VDDD 0 sg13g2_buf_1

xmonitor msup VDDD 0 HOLD isabo_supply_monitor
* the HOLD line reaches nine shifters of a column
xholdline HOLD 0 cparasitic c=20f
xup VDDD VDD 0 upin upout HOLD isabo_level_up
xupload upout 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
save v(VDD) v(VDDD) v(HOLD) v(upout) vmonitor#branch vsupply#branch
tran 1u 4.5m 0 1u

let supply = v(VDD)[0]
let half = supply / 2
let imonitor = -vmonitor#branch
let ishifter = -vsupply#branch

* thresholds, logic supply at the HOLD mid-swing crossing
let t_fall = 0
let t_rise = 0
meas tran t_fall when v(HOLD)=$&half fall=1 > /dev/null
meas tran t_rise when v(HOLD)=$&half rise=1 td=2.2m > /dev/null
meas tran falls find v(VDDD) at=$&t_fall > /dev/null
meas tran rises find v(VDDD) at=$&t_rise > /dev/null
let threshold_up_v = falls
let threshold_down_v = rises

* HOLD at 1.08 V, the bottom of the logic supply's range, and at 0.6 V
meas tran t108 when v(VDDD)=1.08 rise=1 > /dev/null
meas tran t060 when v(VDDD)=0.6 rise=1 > /dev/null
meas tran hold_108 find v(HOLD) at=$&t108 > /dev/null
meas tran hold_060 find v(HOLD) at=$&t060 > /dev/null
let hold_108_v = hold_108
let hold_060_v = hold_060

* monitor current with the logic supply at 1.32 V and at 0
meas tran on avg imonitor from=2.2m to=2.3m > /dev/null
meas tran off avg imonitor from=4.35m to=4.5m > /dev/null
let monitor_ua = on * 1e6
let monitor_off_na = off * 1e9

* shifter output high once HOLD is released, then at rest without the logic
* supply, with its supply current
let out_on = 0
let out_start = 99
let out_rest = 99
meas tran out_on find v(upout) at=2.29m > /dev/null
meas tran out_start find v(upout) at=0.09m > /dev/null
meas tran out_rest find v(upout) at=4.49m > /dev/null
meas tran rest avg ishifter from=4.35m to=4.5m > /dev/null
let rest_na = rest * 1e9

let errors = (hold_108 gt 0.1 * supply) + (hold_060 lt 0.9 * supply)
let errors = errors + (threshold_up_v lt 0.6) + (threshold_up_v gt 1.08)
let errors = errors + (threshold_down_v lt 0.6) + (threshold_down_v gt 1.08)
let errors = errors + (out_on lt 0.95 * supply) + (out_start gt 0.05 * supply) + (out_rest gt 0.05 * supply)
let errors = errors + (rest_na gt 1)
print threshold_up_v threshold_down_v hold_108_v hold_060_v monitor_ua monitor_off_na rest_na errors
.endc
.end
