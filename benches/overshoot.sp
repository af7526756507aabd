ISABO column untrimmed: 100 mV steps up and down at 1.85 V at PH1 rising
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

vlvl lvl 0 pwl(0 1.8 20u 1.8 20.05u 1.9 40u 1.9 40.05u 1.8 60u 1.8)

* the shunt lets the operating point converge past the latches and the parked DAC buses
.option method=gear reltol=1e-4 rshunt=1e12
.control
tran 50n 60.1u
let ph1 = v(PH1)
let ph2 = v(PH2)
let out = v(OUT)
let level = v(lvl)
set wr_singlescale
set wr_vecnames
wrdata steps.txt ph1 ph2 out level
.endc
.end
