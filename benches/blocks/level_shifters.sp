level shifters at the corner supplies and the four supply extremes
.include $ROOT/ip/isabo_level_up.sp
.include $ROOT/ip/isabo_level_down.sp

* one level_up and one level_down on their own supplies, with their loads
.subckt shifter_set vss supply=3.3 logic=1.2
vup vup vss {supply}
vlogic vlogic vss {logic}
vdriver vdriver vss {logic}

vlogicin source vss pulse(0 {logic} 1u 10n 10n 2u 10u)
rlogicin source bufin 1k
xdriver upin bufin vdriver vss sg13g2_buf_1
* the supply monitor's output rests low with the logic supply present
vhold hold vss 0
xup vlogic vup vss upin upout hold isabo_level_up
xupload upout vss cparasitic c=20f

vanalogin analog vss pulse(0 {supply} 1u 10n 10n 2u 10u)
ranalogin analog downin 1k
xdown vlogic vss downin downout isabo_level_down
xdownload downout vss cparasitic c=5f
.ends shifter_set

xa 0 shifter_set supply={vdd} logic={vddd}
xb 0 shifter_set supply=3.0 logic=1.08
xc 0 shifter_set supply=3.0 logic=1.32
xd 0 shifter_set supply=3.6 logic=1.08
xe 0 shifter_set supply=3.6 logic=1.32

.option method=gear reltol=1e-4
.control
save all
tran 1n 5u

let up_rise = vector(5)
let up_fall = vector(5)
let down_rise = vector(5)
let down_fall = vector(5)
let static = vector(10)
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

  echo set $set at $&supply V and $&logic V: delays $&report ns, static $&high $&low A
  let index = index + 1
end

let up_rise_ns = vecmax(up_rise)
let up_fall_ns = vecmax(up_fall)
let down_rise_ns = vecmax(down_rise)
let down_fall_ns = vecmax(down_fall)
let static_na = vecmax(static)
let late = (up_rise gt 50) + (up_fall gt 50) + (down_rise gt 50) + (down_fall gt 50)
let failed = (up_rise lt -100) + (up_fall lt -100) + (down_rise lt -100) + (down_fall lt -100)
let errors = errors + mean(late + failed) * 5 + mean(static gt 1) * 10
print up_rise_ns up_fall_ns down_rise_ns down_fall_ns static_na errors
.endc
.end
