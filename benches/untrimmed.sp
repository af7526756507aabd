ISABO column with calibration disabled: one warm-up line, then seven gray levels
.include $ROOT/ip/isabo_core.sp
.include $ROOT/ip/isabo_trim_dac.sp
.include $ROOT/ip/isabo_comparator.sp
.include $ROOT/ip/isabo_level_up.sp
.include $ROOT/ip/isabo_level_down.sp
.include $ROOT/ip/isabo_supply_monitor.sp
.include $ROOT/ip/isabo_column.sp
.include $ROOT/benches/stimulus.inc

vrst rsts 0 pwl(0 0 10.2u 0 10.21u {vddd})
rrst rsts RST_N 1k
vcal cals 0 0
rcal cals CAL_EN 1k

vlvl lvl 0 pwl(0 1.85 40u 1.85 40.05u 1.3 60u 1.3 60.05u 2.4 80u 2.4 80.05u 1.3
+ 100u 1.3 100.05u 1.85 120u 1.85 120.05u 2.4 140u 2.4 140.05u 1.85 180u 1.85)

* the shunt lets the operating point converge past the latches and the parked DAC buses
.option method=gear reltol=1e-4 rshunt=1e12
.control
tran 50n 180.1u
let ph1 = v(PH1)
let ph2 = v(PH2)
let out = v(OUT)
let far = v(FAR)
let level = v(lvl)
set wr_singlescale
set wr_vecnames
wrdata untrimmed.txt ph1 ph2 out far level
.endc
.end
