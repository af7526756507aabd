bias master, the bias line across the driver and 256 column sources into the columns' bias inputs
.include $ROOT/ip/isabo_bias_master.sp
.include $ROOT/ip/isabo_bias_tap.sp
.include $ROOT/benches/driver_lines.inc

* one column's source and its bias input, the core's diode with its filter
.subckt column_slot VDD VSS BIAS
xtap VDD VSS BIAS tap isabo_bias_tap
vsense tap IBIAS 0
xm1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.7u pd=4.7u
xrbias IBIAS VBN VSS rppd w=0.5u l=19u
xcbias VBN VSS cap_cmim w=26u l=26u
.ends column_slot

* the 32 columns of one section of the line
.subckt column_group VDD VSS BIAS
xs1 VDD VSS BIAS column_slot
xs2 VDD VSS BIAS column_slot
xs3 VDD VSS BIAS column_slot
xs4 VDD VSS BIAS column_slot
xs5 VDD VSS BIAS column_slot
xs6 VDD VSS BIAS column_slot
xs7 VDD VSS BIAS column_slot
xs8 VDD VSS BIAS column_slot
xs9 VDD VSS BIAS column_slot
xs10 VDD VSS BIAS column_slot
xs11 VDD VSS BIAS column_slot
xs12 VDD VSS BIAS column_slot
xs13 VDD VSS BIAS column_slot
xs14 VDD VSS BIAS column_slot
xs15 VDD VSS BIAS column_slot
xs16 VDD VSS BIAS column_slot
xs17 VDD VSS BIAS column_slot
xs18 VDD VSS BIAS column_slot
xs19 VDD VSS BIAS column_slot
xs20 VDD VSS BIAS column_slot
xs21 VDD VSS BIAS column_slot
xs22 VDD VSS BIAS column_slot
xs23 VDD VSS BIAS column_slot
xs24 VDD VSS BIAS column_slot
xs25 VDD VSS BIAS column_slot
xs26 VDD VSS BIAS column_slot
xs27 VDD VSS BIAS column_slot
xs28 VDD VSS BIAS column_slot
xs29 VDD VSS BIAS column_slot
xs30 VDD VSS BIAS column_slot
xs31 VDD VSS BIAS column_slot
xs32 VDD VSS BIAS column_slot
.ends column_group

* supplies: the master apart from the column sources, and the reference on its own
vmaster msup 0 {vdd}
vcolumns VDD 0 {vdd}
vref rsup 0 {vdd}
iref rsup IREF 1u

* standby from 10 us to 50 us
vstby stbys 0 pulse(0 {vdd} 10u 10n 10n 40u 1)
rstby stbys STBYH 1k
xwstby STBYH 0 cparasitic c=20f

xmaster msup 0 IREF STBYH BIAS isabo_bias_master
xline BIAS g1 g2 g3 g4 g5 g6 g7 g8 0 isabo_driver_line width=1
xg1 VDD 0 g1 column_group
xg2 VDD 0 g2 column_group
xg3 VDD 0 g3 column_group
xg4 VDD 0 g4 column_group
xg5 VDD 0 g5 column_group
xg6 VDD 0 g6 column_group
xg7 VDD 0 g7 column_group
xg8 VDD 0 g8 column_group

* one more source at the far end into a swept voltage, for the headroom; its
* supply is the probe's, so the columns' current leaves it out
vprobesup psup 0 {vdd}
xtapprobe psup 0 g8 probe isabo_bias_tap
vprobe probe 0 0.8

.option method=gear reltol=1e-4
.control
op

* every column's current at the operating point
let currents = vector(256)
let group = 1
let index = 0
while group le 8
  let slot = 1
  while slot le 32
    set gs = "$&group"
    set ss = "$&slot"
    let currents[index] = v.xg{$gs}.xs{$ss}.vsense#branch
    let index = index + 1
    let slot = slot + 1
  end
  let group = group + 1
end
let mean = mean(currents)
let spread = sqrt(mean((currents - mean) * (currents - mean)))
let column_ua = mean * 1e6
let column_sigma_pct = spread / mean * 100
let column_min_ua = vecmin(currents) * 1e6
let column_max_ua = vecmax(currents) * 1e6
* near and far: the 32 columns of the first and of the last section, so that
* mismatch does not hide a drop along the line
let near_ua = mean(currents[0,31]) * 1e6
let far_ua = mean(currents[224,255]) * 1e6
let far_column_ua = v.xg8.xs32.vsense#branch * 1e6
let master_ua = -vmaster#branch * 1e6
let columns_ma = -vcolumns#branch * 1e3
let supply = v(VDD)
let column_node_v = v(xg8.xs32.IBIAS)
let tap_vsd_v = supply - column_node_v
let bias_vsg_v = supply - v(BIAS)

print column_ua column_sigma_pct column_min_ua column_max_ua near_ua far_ua far_column_ua
print master_ua columns_ma column_node_v tap_vsd_v bias_vsg_v

* headroom: the highest bias-input voltage at which a column source still gives
* 99% of its current at the column's own input voltage
dc vprobe 0 3.6 0.01
let probe_node = op1.column_node_v
meas dc probe_at find vprobe#branch at=$&probe_node > /dev/null
let probe_low = 0.99 * probe_at
meas dc compliance_v when vprobe#branch=$&probe_low fall=1 > /dev/null
let headroom_v = compliance_v - op1.column_node_v
print compliance_v headroom_v

save v(BIAS) vmaster#branch vcolumns#branch v.xg8.xs32.vsense#branch
tran 0.1u 150u

* standby: master and all 256 column sources
meas tran master_off avg vmaster#branch from=40u to=50u > /dev/null
meas tran columns_off avg vcolumns#branch from=40u to=50u > /dev/null
let standby_master_na = -master_off * 1e9
let standby_columns_na = -columns_off * 1e9

* wake: far-end column back within 1% of its current before standby
let far_before = op1.far_column_ua * 1e-6
let far_low = 0.99 * far_before
let wake_end = 150e-6
meas tran t_wake when v.xg8.xs32.vsense#branch=$&far_low rise=1 td=50u > /dev/null
let wake_us = (t_wake - 50.015e-6) * 1e6
meas tran far_end find v.xg8.xs32.vsense#branch at=149u > /dev/null
meas tran far_off find v.xg8.xs32.vsense#branch at=49u > /dev/null
let far_settled_ua = far_end * 1e6
let far_standby_na = far_off * 1e9

* each count on its own, so that a missing figure leaves errors unset
let current_errors = (abs(op1.column_ua - 1) gt 0.1) + (abs(op1.near_ua - op1.far_ua) gt 0.01 * op1.column_ua)
let spread_errors = (op1.column_sigma_pct gt 1) + (dc1.headroom_v lt 0.5)
let standby_errors = (standby_master_na gt 10) + (standby_columns_na gt 25)
let wake_errors = (wake_us gt 50) + (abs(far_settled_ua - op1.far_column_ua) gt 0.01 * op1.far_column_ua)
let errors = current_errors + spread_errors + standby_errors + wake_errors
print standby_master_na standby_columns_na far_standby_na wake_us far_settled_ua errors
.endc
.end
