ISABO column: calibration, standby with the phases stopped, and the first line after it
.include $ROOT/ip/isabo_core.sp
.include $ROOT/ip/isabo_trim_dac.sp
.include $ROOT/ip/isabo_comparator.sp
.include $ROOT/ip/isabo_level_up.sp
.include $ROOT/ip/isabo_level_down.sp
.include $ROOT/ip/isabo_supply_monitor.sp
.include $ROOT/ip/isabo_column.sp
.include $ROOT/benches/supplies.inc

* phases as in the other column benches, stopped low by the driver's timing
* generator in the gap after the last line before standby, and started again in
* the gap before the first line after it
vph1 ph1run 0 pulse({vdd} 0 9.9u 10n 10n 10.09u 20u)
vph2 ph2run 0 pulse(0 {vdd} 10u 10n 10n 9.89u 20u)
vrun run 0 pwl(0 1 259.95u 1 259.96u 0 399.95u 0 399.96u 1)
bph1 ph1s 0 v=v(ph1run)*v(run)
bph2 ph2s 0 v=v(ph2run)*v(run)
rph1 ph1s PH1 1k
rph2 ph2s PH2 1k

* reset released 0.3 us after a PH1 falling edge
vrst rsts 0 pwl(0 0 10.2u 0 10.21u {vddd})
rrst rsts RST_N 1k
vcal cals 0 {vddd}
rcal cals CAL_EN 1k

* standby from late in the last line's phase two; it ends 105 ns before the next
* PH1 rising edge, the least time for the bias to return
vstby stbys 0 pwl(0 0 259.5u 0 259.51u {vddd} 399.9u {vddd} 399.91u 0)
rstby stbys STBY 1k

* calibration at 1.85 V, one line at 1.3 V, standby, then a full step to 2.4 V
vlvl lvl 0 pwl(0 1.85 240u 1.85 240.05u 1.3 400u 1.3 400.05u 2.4 420u 2.4 420.05u 1.85 440u 1.85)
xrsrc lvl VIN 0 rppd w=0.5u l=38u

xdut VDD VDDD 0 VIN OUT PH1 PH2 IBIAS RST_N CAL_EN DONE HOLD STBY isabo_column
cdone DONE 0 10f
.include $ROOT/benches/line.inc

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(VDD) v(VDDD) v(FAR) v(lvl) v(DONE) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.h) v(xdut.trim_on) i(vdd) i(vddd)
tran 50n 440.1u

* supply currents with the phases stopped, after the entry transient
meas tran vdd_current avg i(vdd) from=300u to=395u
meas tran vddd_current avg i(vddd) from=300u to=395u
let standby_na = -1e9*vdd_current
let vddd_na = -1e9*vddd_current

* the far end's drift from 2.5 us after STBY rises to 0.4 us before it falls;
* the step as STBY rises is left out
meas tran held_start find v(FAR) at=262u
meas tran held_end find v(FAR) at=399.5u
let droop_mv = 1e3*(held_end - held_start)

* the first line after standby, at the end of its phase two
meas tran far_wake avg v(FAR) from=419.855u to=419.905u
meas tran level_wake avg v(lvl) from=419.855u to=419.905u
let wake_residual_mv = 1e3*abs(far_wake - level_wake)

* DONE, the trim code and TRIM_ON kept through standby and the line after it
let errors = 0
meas tran supply find v(VDD) at=250u
meas tran logic_supply find v(VDDD) at=250u
meas tran done_min min v(DONE) from=230u to=440u
if done_min < 0.5*logic_supply
  let errors = errors + 1
end
foreach node b0 b1 b2 b3 b4 h trim_on
  meas tran before find v(xdut.$node) at=250u
  meas tran low min v(xdut.$node) from=250u to=440u
  meas tran high max v(xdut.$node) from=250u to=440u
  if before > 0.5*supply
    if low < 0.5*supply
      let errors = errors + 1
    end
  else
    if high > 0.5*supply
      let errors = errors + 1
    end
  end
end

echo "standby_na = $&standby_na"
echo "vddd_na = $&vddd_na"
echo "droop_mv = $&droop_mv"
echo "wake_residual_mv = $&wake_residual_mv"
echo "errors = $&errors"
.endc
.end
