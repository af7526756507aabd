level shifters at the corner supplies and the four supply extremes
.include $ROOT/ip/isabo_level_up.sp
.include $ROOT/ip/isabo_level_down.sp
.include $ROOT/ip/isabo_vddd_detect.sp

* one level_up and one level_down on their own supplies, with their loads
* the logic supply leaves at 5.5 us with the up output low, returns at 10 us,
* and leaves again at 17 us with the up output high
.subckt shifter_set vss supply=3.3 logic=1.2
vup vup vss {supply}
vlogic vlogic vss pwl(0 {logic} 5.5u {logic} 6.5u 0 10u 0 11u {logic} 17u {logic} 18u 0)
vdriver vdriver vss pwl(0 {logic} 5.5u {logic} 6.5u 0 10u 0 11u {logic} 17u {logic} 18u 0)

vlogicin source vss pwl(0 0 1u 0 1.01u {logic} 3.01u {logic} 3.02u 0 15u 0 15.01u {logic})
rlogicin source bufin 1k
xdriver upin bufin vdriver vss sg13g2_buf_1
xup vlogic vup vss upin upout hold isabo_level_up
xupload upout vss cparasitic c=20f

vanalogin analog vss pulse(0 {supply} 1u 10n 10n 2u 10u)
ranalogin analog downin 1k
xdown vlogic vss downin downout isabo_level_down
xdownload downout vss cparasitic c=5f

* detector on its own supply, biased as in the core
vsense vsense vss {supply}
vbias bsup vss {supply}
ibias bsup bias 1u
xbias bias bias vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xbiasline bias vss cparasitic c=100f
xbiasr bias vbn vss rppd w=0.5u l=19u
xbiasc vbn vss cap_cmim w=26u l=26u
xdetect vlogic vsense vss vbn hold isabo_vddd_detect
* the HOLD line carries the gates of eight more shifters in the column
xholdline hold vss cparasitic c=20f
.ends shifter_set

xa 0 shifter_set supply={vdd} logic={vddd}
xb 0 shifter_set supply=3.0 logic=1.08
xc 0 shifter_set supply=3.0 logic=1.32
xd 0 shifter_set supply=3.6 logic=1.08
xe 0 shifter_set supply=3.6 logic=1.32

.option method=gear reltol=1e-4
.control
save all
tran 1n 22u

let up_rise = vector(5)
let up_fall = vector(5)
let down_rise = vector(5)
let down_fall = vector(5)
let static = vector(10)
let detector = vector(5)
let rest = vector(10)
let errors = 0
let index = 0
foreach set a b c d e
  let supply = v(x{$set}.vup)[0]
  let logic = v(x{$set}.vlogic)[0]
  let supply_half = supply / 2
  let logic_half = logic / 2

  * delays from mid-swing to mid-swing, -1 us where a measure fails
  let rise = -1u
  let fall = -1u
  meas tran rise trig v(x{$set}.upin) val=$&logic_half rise=1 targ v(x{$set}.upout) val=$&supply_half rise=1 > /dev/null
  meas tran fall trig v(x{$set}.upin) val=$&logic_half fall=1 targ v(x{$set}.upout) val=$&supply_half fall=1 > /dev/null
  let up_rise[$&index] = rise * 1e9
  let up_fall[$&index] = fall * 1e9
  let report = vector(4)
  let report[0] = rise * 1e9
  let report[1] = fall * 1e9
  let rise = -1u
  let fall = -1u
  meas tran rise trig v(x{$set}.downin) val=$&supply_half rise=1 targ v(x{$set}.downout) val=$&logic_half rise=1 > /dev/null
  meas tran fall trig v(x{$set}.downin) val=$&supply_half fall=1 targ v(x{$set}.downout) val=$&logic_half fall=1 > /dev/null
  let down_rise[$&index] = rise * 1e9
  let down_fall[$&index] = fall * 1e9
  let report[2] = rise * 1e9
  let report[3] = fall * 1e9

  * static current of both shifters in both states
  let total = -(v.x{$set}.vup#branch + v.x{$set}.vlogic#branch)
  let high = 1
  let low = 1
  meas tran high avg total from=2.2u to=2.9u > /dev/null
  meas tran low avg total from=4.2u to=4.9u > /dev/null
  let static[2 * $&index] = high * 1e9
  let static[2 * $&index + 1] = low * 1e9

  * output levels
  let uphigh = 0
  let downhigh = 0
  let uplow = 99
  let downlow = 99
  meas tran uphigh find v(x{$set}.upout) at=2.9u > /dev/null
  meas tran downhigh find v(x{$set}.downout) at=2.9u > /dev/null
  meas tran uplow find v(x{$set}.upout) at=4.9u > /dev/null
  meas tran downlow find v(x{$set}.downout) at=4.9u > /dev/null
  let errors = errors + (uphigh lt 0.95 * supply) + (uplow gt 0.05 * supply)
  let errors = errors + (downhigh lt 0.95 * logic) + (downlow gt 0.05 * logic)

  * detector current with the logic supply present
  let sense = -1
  meas tran sense avg v.x{$set}.vsense#branch from=4.2u to=4.9u > /dev/null
  let detector[$&index] = -sense * 1e9
  let errors = errors + (detector[$&index] gt 100)

  * rest state without the logic supply, after the latch held low and high,
  * and the output following its input between the two
  let hold_on = 99
  let hold_off = 0
  let rest_low = 99
  let rest_high = 99
  let again = 0
  meas tran hold_on find v(x{$set}.hold) at=4.9u > /dev/null
  meas tran rest_low find v(x{$set}.upout) at=9.5u > /dev/null
  meas tran again find v(x{$set}.upout) at=16.9u > /dev/null
  meas tran hold_off find v(x{$set}.hold) at=21.9u > /dev/null
  meas tran rest_high find v(x{$set}.upout) at=21.9u > /dev/null
  let errors = errors + (rest_low gt 0.05 * supply) + (rest_high gt 0.05 * supply) + (again lt 0.95 * supply)
  let errors = errors + (hold_on gt 0.05 * supply) + (hold_off lt 0.95 * supply)
  let rest[2 * $&index] = rest_low
  let rest[2 * $&index + 1] = rest_high

  echo set $set at $&supply V and $&logic V: delays $&report ns, static $&high $&low A, rest $&rest_low $&rest_high V
  let index = index + 1
end

let up_rise_ns = vecmax(up_rise)
let up_fall_ns = vecmax(up_fall)
let down_rise_ns = vecmax(down_rise)
let down_fall_ns = vecmax(down_fall)
let static_na = vecmax(static)
let detector_na = vecmax(detector)
let rest_mv = vecmax(abs(rest)) * 1e3
let late = (up_rise gt 50) + (up_fall gt 50) + (down_rise gt 50) + (down_fall gt 50)
let failed = (up_rise lt -100) + (up_fall lt -100) + (down_rise lt -100) + (down_fall lt -100)
let errors = errors + mean(late + failed) * 5 + mean(static gt 1) * 10
print up_rise_ns up_fall_ns down_rise_ns down_fall_ns static_na detector_na rest_mv errors
.endc
.end
