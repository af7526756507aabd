* supplies, bias and the supply monitor shared by the column benches
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
* the bias comes from its own supply, so the supply current leaves it out
vbias bsup 0 {vdd}
ibias bsup IBIAS 1u
* the bias line from the driver; an ideal source alone left the diode node so
* bare that ngspice stalled at a phase edge in one seed of a hundred
xwbias IBIAS 0 cparasitic c=100f

* the driver's supply monitor, one for all columns, on its own source so that
* the column's supply current leaves it out
vmonitor msup 0 {vdd}
xmonitor msup VDDD 0 HOLD isabo_supply_monitor
* the other 255 columns' HOLD inputs and the line across the driver
xwhold HOLD 0 cparasitic c=5p
