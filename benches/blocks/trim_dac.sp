trim DAC block bench

.include $ROOT/ip/isabo_trim_dac.sp

* supplies, the bias reference apart so that it stays out of the supply current
vsupply vdd 0 {vdd}
vreference reference 0 {vdd}

* core bias, modelled
ibias reference vbn 1u
xbias_diode vbn vbn 0 0 sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbias_cap vbn 0 cap_cmim w=26u l=26u

* load nodes held at balance
vtrima trima 0 {vdd-0.9}
vtrimb trimb 0 {vdd-0.9}

* phase two and trim enable
* Each line is 20 us with PH2 high from 10 to 19.9 us. TRIM_ON and the bits change
* 100 ns before PH2 rises, where the logic changes them at the fall of PH1.
vph2 ph2_drive 0 pulse(0 {vdd} 10u 10n 10n 9.88u 20u)
vtrim_on trim_on_drive 0 pwl(0 0 49.9u 0 49.91u {vdd})
rph2 ph2_drive ph2 1k
rtrim_on trim_on_drive trim_on 1k

* codes by line: 0 0 16 with TRIM_ON low in the first two, then
* 0 0 1 1 15 15 16 16 30 30 31 31 with H low and high in turn
vb0 b0_drive 0 pwl(0 0 109.9u 0 109.91u {vdd} 189.9u {vdd} 189.91u 0 269.9u 0 269.91u {vdd})
vb1 b1_drive 0 pwl(0 0 149.9u 0 149.91u {vdd} 189.9u {vdd} 189.91u 0 229.9u 0 229.91u {vdd})
vb2 b2_drive 0 pwl(0 0 149.9u 0 149.91u {vdd} 189.9u {vdd} 189.91u 0 229.9u 0 229.91u {vdd})
vb3 b3_drive 0 pwl(0 0 149.9u 0 149.91u {vdd} 189.9u {vdd} 189.91u 0 229.9u 0 229.91u {vdd})
vb4 b4_drive 0 pwl(0 0 49.9u 0 49.91u {vdd} 69.9u {vdd} 69.91u 0 189.9u 0 189.91u {vdd})
vh h_drive 0 pwl(0 0 89.9u 0 89.91u {vdd} 109.9u {vdd} 109.91u 0 129.9u 0 129.91u {vdd}
+ 149.9u {vdd} 149.91u 0 169.9u 0 169.91u {vdd} 189.9u {vdd} 189.91u 0 209.9u 0 209.91u {vdd}
+ 229.9u {vdd} 229.91u 0 249.9u 0 249.91u {vdd} 269.9u {vdd} 269.91u 0 289.9u 0 289.91u {vdd})
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k
rb4 b4_drive b4 1k
rh h_drive h 1k

xdac vdd 0 vbn ph2 trim_on h b0 b1 b2 b3 b4 trima trimb isabo_trim_dac

* The default gmin across the many nodes at VDD reads as 1 nA of idle current.
.option method=gear reltol=1e-4 gmin=1e-15
.csparam ph2_half={vdd/2}
.save vsupply#branch vtrima#branch vtrimb#branch v(ph2) v(vbn)

.control
tran 2n 300u 0 20n

* final currents in the last microsecond of each phase two
meas tran ia_0_0 avg i(vtrima) from=78.9u to=79.85u > /dev/null
meas tran ib_0_0 avg i(vtrimb) from=78.9u to=79.85u > /dev/null
meas tran ia_0_1 avg i(vtrima) from=98.9u to=99.85u > /dev/null
meas tran ib_0_1 avg i(vtrimb) from=98.9u to=99.85u > /dev/null
meas tran ia_1_0 avg i(vtrima) from=118.9u to=119.85u > /dev/null
meas tran ib_1_0 avg i(vtrimb) from=118.9u to=119.85u > /dev/null
meas tran ia_1_1 avg i(vtrima) from=138.9u to=139.85u > /dev/null
meas tran ib_1_1 avg i(vtrimb) from=138.9u to=139.85u > /dev/null
meas tran ia_15_0 avg i(vtrima) from=158.9u to=159.85u > /dev/null
meas tran ib_15_0 avg i(vtrimb) from=158.9u to=159.85u > /dev/null
meas tran ia_15_1 avg i(vtrima) from=178.9u to=179.85u > /dev/null
meas tran ib_15_1 avg i(vtrimb) from=178.9u to=179.85u > /dev/null
meas tran ia_16_0 avg i(vtrima) from=198.9u to=199.85u > /dev/null
meas tran ib_16_0 avg i(vtrimb) from=198.9u to=199.85u > /dev/null
meas tran ia_16_1 avg i(vtrima) from=218.9u to=219.85u > /dev/null
meas tran ib_16_1 avg i(vtrimb) from=218.9u to=219.85u > /dev/null
meas tran ia_30_0 avg i(vtrima) from=238.9u to=239.85u > /dev/null
meas tran ib_30_0 avg i(vtrimb) from=238.9u to=239.85u > /dev/null
meas tran ia_30_1 avg i(vtrima) from=258.9u to=259.85u > /dev/null
meas tran ib_30_1 avg i(vtrimb) from=258.9u to=259.85u > /dev/null
meas tran ia_31_0 avg i(vtrima) from=278.9u to=279.85u > /dev/null
meas tran ib_31_0 avg i(vtrimb) from=278.9u to=279.85u > /dev/null
meas tran ia_31_1 avg i(vtrima) from=298.9u to=299.85u > /dev/null
meas tran ib_31_1 avg i(vtrimb) from=298.9u to=299.85u > /dev/null

* step and common mode
let unit = ((ia_31_0 - ib_31_0) - (ia_0_0 - ib_0_0)) / 62
let unit_na = unit * 1e9
let imbalance_0_na = (ia_0_0 - ib_0_0) * 1e9
let imbalance_31_na = (ia_31_1 - ib_31_1) * 1e9
let mid_step_lsb = ((ia_16_0 - ib_16_0) - (ia_15_0 - ib_15_0)) / (2 * unit)
let half_step_lsb = ((ia_16_1 - ib_16_1) - (ia_16_0 - ib_16_0)) / (2 * unit)
let common = vector(12)
let common[0] = abs(ia_0_0 + ib_0_0) / 2
let common[1] = abs(ia_0_1 + ib_0_1) / 2
let common[2] = abs(ia_1_0 + ib_1_0) / 2
let common[3] = abs(ia_1_1 + ib_1_1) / 2
let common[4] = abs(ia_15_0 + ib_15_0) / 2
let common[5] = abs(ia_15_1 + ib_15_1) / 2
let common[6] = abs(ia_16_0 + ib_16_0) / 2
let common[7] = abs(ia_16_1 + ib_16_1) / 2
let common[8] = abs(ia_30_0 + ib_30_0) / 2
let common[9] = abs(ia_30_1 + ib_30_1) / 2
let common[10] = abs(ia_31_0 + ib_31_0) / 2
let common[11] = abs(ia_31_1 + ib_31_1) / 2
let common_mode_na = vecmax(common) * 1e9

* settling after PH2 rises, code 0 and code 31 with H
let settle = vector(4)
meas tran rise_0 when v(ph2)=$&ph2_half rise=1 from=69u to=71u > /dev/null
meas tran rise_31 when v(ph2)=$&ph2_half rise=1 from=289u to=291u > /dev/null
let error_a = abs(i(vtrima) / ia_0_0 - 1)
let error_b = abs(i(vtrimb) / ib_0_0 - 1)
meas tran settle_a0 when error_a=0.01 cross=last from=70u to=75u > /dev/null
meas tran settle_b0 when error_b=0.01 cross=last from=70u to=75u > /dev/null
let settle[0] = settle_a0 - rise_0
let settle[1] = settle_b0 - rise_0
let error_a = abs(i(vtrima) / ia_31_1 - 1)
let error_b = abs(i(vtrimb) / ib_31_1 - 1)
meas tran settle_a31 when error_a=0.01 cross=last from=290u to=295u > /dev/null
meas tran settle_b31 when error_b=0.01 cross=last from=290u to=295u > /dev/null
let settle[2] = settle_a31 - rise_31
let settle[3] = settle_b31 - rise_31
let settle_ns = vecmax(settle) * 1e9

* charge at the PH2 edges near balance (code 16), against an ideal step at the PH2 crossing
meas tran rise_16 when v(ph2)=$&ph2_half rise=1 from=189u to=191u > /dev/null
meas tran fall_16 when v(ph2)=$&ph2_half fall=1 from=199u to=201u > /dev/null
let start = rise_16 - 50n
let stop = rise_16 + 2u
meas tran qa_rise integ i(vtrima) from=$&start to=$&stop > /dev/null
meas tran qb_rise integ i(vtrimb) from=$&start to=$&stop > /dev/null
let start = fall_16 - 50n
let stop = fall_16 + 2u
meas tran qa_fall integ i(vtrima) from=$&start to=$&stop > /dev/null
meas tran qb_fall integ i(vtrimb) from=$&start to=$&stop > /dev/null
let charge = vector(4)
let charge[0] = abs(qa_rise - ia_16_0 * 2u)
let charge[1] = abs(qb_rise - ib_16_0 * 2u)
let charge[2] = abs(qa_fall - ia_16_0 * 50n)
let charge[3] = abs(qb_fall - ib_16_0 * 50n)
let charge_fc = vecmax(charge) * 1e15

* VBN disturbance at the PH2 rise
meas tran vbn_before avg v(vbn) from=189u to=189.9u > /dev/null
meas tran vbn_high max v(vbn) from=189.9u to=192u > /dev/null
meas tran vbn_low min v(vbn) from=189.9u to=192u > /dev/null
let vbn_step_mv = max(vbn_high - vbn_before, vbn_before - vbn_low) * 1e3

* leakage with PH2 low, after codes 0, 16 and 31
meas tran leak_a0 avg i(vtrima) from=81u to=89.8u > /dev/null
meas tran leak_b0 avg i(vtrimb) from=81u to=89.8u > /dev/null
meas tran leak_a16 avg i(vtrima) from=201u to=209.8u > /dev/null
meas tran leak_b16 avg i(vtrimb) from=201u to=209.8u > /dev/null
meas tran leak_a31 avg i(vtrima) from=281u to=289.8u > /dev/null
meas tran leak_b31 avg i(vtrimb) from=281u to=289.8u > /dev/null
let leak = vector(6)
let leak[0] = abs(leak_a0)
let leak[1] = abs(leak_b0)
let leak[2] = abs(leak_a16)
let leak[3] = abs(leak_b16)
let leak[4] = abs(leak_a31)
let leak[5] = abs(leak_b31)
let off_leak_na = vecmax(leak) * 1e9

* start after TRIM_ON rises with PH2 following 100 ns later
meas tran vbn_idle avg v(vbn) from=49u to=49.8u > /dev/null
meas tran vbn_start min v(vbn) from=49.8u to=52u > /dev/null
let start_vbn_step_mv = (vbn_idle - vbn_start) * 1e3
let common_start = abs(i(vtrima) + i(vtrimb)) / 2
meas tran start_end when common_start=10n cross=last from=50u to=59.8u > /dev/null
let start_us = (start_end - 49.9u) * 1e6

* supply current, off in line 1 and at code 16 in line 9
meas tran supply_off avg i(vsupply) from=20u to=40u > /dev/null
meas tran supply_on avg i(vsupply) from=180u to=200u > /dev/null
let idle_na = -supply_off * 1e9
let avg_ua = -supply_on * 1e6

print unit_na imbalance_0_na imbalance_31_na mid_step_lsb half_step_lsb common_mode_na
print settle_ns charge_fc vbn_step_mv start_vbn_step_mv start_us
print off_leak_na idle_na avg_ua
.endc

.end
