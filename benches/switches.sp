ISABO hold switches alone: charge, leakage and overlap of T1 to T3
* run by benches/model_bench.py, which adds the models and the parameters inn_gate,
* island and plate_island after the title, and the hold network copied from the
* core's netlist: the switches with their phase inverters, CH, R2 and the wiring of
* the phase lines, plate B, VINS and R2

SWITCHES

* OUT held at the level; plate B behind R2 and the 20 kOhm source as in the core
vdd VDD 0 {vdd}
vph1 ph1s 0 pulse({vdd} 0 0.3u 10n 10n 2u 4u)
rph1 ph1s PH1 1k
vph2 ph2s 0 pulse(0 {vdd} 0.4u 10n 10n 0.89u 4u)
rph2 ph2s PH2 1k
vlevel LEVEL 0 1.85
xrsrc LEVEL VIN 0 rppd w=0.5u l=38u
cgate INN 0 {inn_gate}
xswitches VDD 0 PH1 PH2 LEVEL INN CHB VIN isabo_switches

.csparam supply={vdd}
.csparam hold={hold}
.csparam island={island}
.csparam plate_island={plate_island}

.control
* overlap onto the held nodes at the operating point of each phase
option reltol=1e-6 vntol=1e-9
alter @vph1[pulse] = [ $&supply $&supply 1 1n 1n 1 2 ]
alter @vph2[pulse] = [ 0 0 1 1n 1n 1 2 ]
OVERLAPS

* one line from the end of phase one: T1 and T2 open at 0.3 us, T3 closes at 0.4 us
* and opens at 1.3 us
* the charges are changes of the charge held on INN's side of CH (island) and on
* plate B's side (plate_island), each less what CH couples across from the other
* side; the held voltages move by well under a millivolt, so the time step is held
* to a tighter tolerance than in the column benches, and the nodes are measured in
* microvolts from the level, because meas rounds a level to about a microvolt
alter @vph1[pulse] = [ $&supply 0 0.3u 10n 10n 2u 4u ]
alter @vph2[pulse] = [ 0 $&supply 0.4u 10n 10n 0.89u 4u ]
let half = supply/2
option reltol=1e-6
foreach level 1.3 1.85 2.4
  alter vlevel dc = $level
  tran 1n 1.38u
  let inn_uv = 1e6*(v(inn) - $level)
  let plate_uv = 1e6*(v(chb) - $level)
  meas tran inn_before find inn_uv at=0.28u
  meas tran inn_open find inn_uv at=0.38u
  meas tran inn_closed find inn_uv at=0.48u
  meas tran inn_late find inn_uv at=1.28u
  meas tran inn_reopened find inn_uv at=1.37u
  meas tran plate_before find plate_uv at=0.28u
  meas tran plate_open find plate_uv at=0.38u
  meas tran plate_closed find plate_uv at=0.48u
  meas tran plate_late find plate_uv at=1.28u
  meas tran plate_reopened find plate_uv at=1.37u
  meas tran t1_opens when v(xswitches.p1f)=$&half fall=1
  meas tran t2_opens when v(xswitches.p1s)=$&half fall=1
  let t1 = 1e-6*(island*(inn_open - inn_before) - hold*(plate_open - plate_before))
  let lines = 1e-6*(island*(inn_closed - inn_open) - hold*(plate_closed - plate_open))
  let leak = 1e-6*(island*(inn_late - inn_closed) - hold*(plate_late - plate_closed))/0.8u
  let t2 = 1e-6*(plate_island*(plate_open - plate_before) - hold*(inn_open - inn_before))
  let t3 = 1e-6*(plate_island*(plate_reopened - plate_late) - hold*(inn_reopened - inn_late))
  let lead = t2_opens - t1_opens
  echo "char switch $level $&t1 $&lines $&leak $&t2 $&t3 $&lead"
  destroy
end
.endc
.end
