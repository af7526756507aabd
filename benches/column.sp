ISABO column: reset, calibration at 1.85 V, then seven gray levels
.include $ROOT/ip/isabo_core.sp
.include $ROOT/ip/isabo_trim_dac.sp
.include $ROOT/ip/isabo_comparator.sp
.include $ROOT/ip/isabo_level_up.sp
.include $ROOT/ip/isabo_level_down.sp
.include $ROOT/ip/isabo_supply_monitor.sp
.include $ROOT/ip/isabo_column.sp
.include $ROOT/benches/stimulus.inc

* reset released 0.3 us after a PH1 falling edge, the worst alignment
vrst rsts 0 pwl(0 0 10.2u 0 10.21u {vddd})
rrst rsts RST_N 1k
vcal cals 0 {vddd}
rcal cals CAL_EN 1k

* calibration at 1.85 V, then one line each from 240 us
* the 1.3 to 2.4 V step at 260 us is the settling row's; the line at 320 us steps
* as PH2 rises instead, outside the driver's timing, and is only printed
vlvl lvl 0 pwl(0 1.85 240u 1.85 240.05u 1.3 260u 1.3 260.05u 2.4 280u 2.4 280.05u 1.3
+ 300u 1.3 300.05u 1.85 320u 1.85 320.05u 1.3 330u 1.3 330.05u 2.4 340u 2.4 340.05u 1.85 380u 1.85)

* the shunt lets the operating point converge past the latches and the parked DAC buses
.option method=gear reltol=1e-4 rshunt=1e12
.control
tran 50n 380.1u
let ph1 = v(PH1)
let ph2 = v(PH2)
let out = v(OUT)
let far = v(FAR)
let level = v(lvl)
let done = v(DONE)
let rst = v(RST_N)
let isupply = -i(vdd) - i(vddd)
* gates of T1 and T2, named alike in the extracted core
let p1f = v(xdut.xcore.p1f)
let p1fb = v(xdut.xcore.p1fb)
let p1s = v(xdut.xcore.p1s)
let p1sb = v(xdut.xcore.p1sb)
set wr_singlescale
set wr_vecnames
wrdata column.txt ph1 ph2 out far level done rst isupply p1f p1fb p1s p1sb
.endc
.end
