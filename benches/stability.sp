ISABO column untrimmed: 20 mV steps up and down in both phases at 1.3, 1.85 and 2.4 V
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

* per level, three lines: up in phase two, down in phase one, up in phase one and down in phase two
.param s=20m
vlvl lvl 0 pwl(0 1.3 32u 1.3 32.05u {1.3+s} 40u {1.3+s} 40.05u 1.3 60u 1.3 60.05u {1.3+s} 72u {1.3+s} 72.05u 1.3
+ 80u 1.3 80.05u 1.85 112u 1.85 112.05u {1.85+s} 120u {1.85+s} 120.05u 1.85 140u 1.85 140.05u {1.85+s} 152u {1.85+s} 152.05u 1.85
+ 160u 1.85 160.05u 2.4 192u 2.4 192.05u {2.4+s} 200u {2.4+s} 200.05u 2.4 220u 2.4 220.05u {2.4+s} 232u {2.4+s} 232.05u 2.4 240u 2.4)

* the shunt lets the operating point converge past the latches and the parked DAC buses
.option method=gear reltol=1e-4 rshunt=1e12
.control
tran 50n 240.1u
let ph1 = v(PH1)
let ph2 = v(PH2)
let out = v(OUT)
let level = v(lvl)
set wr_singlescale
set wr_vecnames
wrdata steps.txt ph1 ph2 out level
.endc
.end
