ISABO hold switches alone: charge, leakage and overlap of T1 to T3
* run by benches/model_bench.py, which adds the models and the parameters inn_edge and
* plate_edge (the capacitances that INN and plate B present while the switches open)
* after the title, and the switches with their phase inverters and wiring, copied
* from the core's netlist

SWITCHES

* each switch between a source at the level (OUT, and VINS behind R2) and a known
* capacitance on its held side
vdd VDD 0 {vdd}
vph1 ph1s 0 pulse({vdd} 0 0.3u 10n 10n 2u 4u)
rph1 ph1s PH1 1k
vph2 ph2s 0 pulse(0 {vdd} 0.4u 10n 10n 0.89u 4u)
rph2 ph2s PH2 1k
vlevel LEVEL 0 1.85
cinn INN 0 {inn_edge}
cplate CHB 0 {plate_edge}
xswitches VDD 0 PH1 PH2 LEVEL INN CHB LEVEL isabo_switches

.csparam supply={vdd}
.csparam inn_edge={inn_edge}
.csparam plate_edge={plate_edge}

.control
* overlap onto the held nodes at the operating point of each phase
option reltol=1e-6 vntol=1e-9
alter @vph1[pulse] = [ $&supply $&supply 1 1n 1n 1 2 ]
alter @vph2[pulse] = [ 0 0 1 1n 1n 1 2 ]
OVERLAPS

* one line from the end of phase one: T1 and T2 open at 0.3 us, T3 closes at 0.4 us
* and opens at 1.3 us
alter @vph1[pulse] = [ $&supply 0 0.3u 10n 10n 2u 4u ]
alter @vph2[pulse] = [ 0 $&supply 0.4u 10n 10n 0.89u 4u ]
let half = supply/2
option reltol=1e-5
foreach level 1.3 1.85 2.4
  alter vlevel dc = $level
  tran 1n 1.38u
  meas tran inn_before find v(inn) at=0.28u
  meas tran inn_open find v(inn) at=0.38u
  meas tran inn_closed find v(inn) at=0.48u
  meas tran inn_late find v(inn) at=1.28u
  meas tran plate_before find v(chb) at=0.28u
  meas tran plate_open find v(chb) at=0.38u
  meas tran plate_closed find v(chb) at=1.28u
  meas tran plate_reopened find v(chb) at=1.37u
  meas tran t1_opens when v(xswitches.p1f)=$&half fall=1
  meas tran t2_opens when v(xswitches.p1s)=$&half fall=1
  let t1 = inn_edge*(inn_open - inn_before)
  let lines = inn_edge*(inn_closed - inn_open)
  let leak = inn_edge*(inn_late - inn_closed)/0.8u
  let t2 = plate_edge*(plate_open - plate_before)
  let t3 = plate_edge*(plate_reopened - plate_closed)
  let lead = t2_opens - t1_opens
  echo "char switch $level $&t1 $&lines $&leak $&t2 $&t3 $&lead"
  destroy
end
.endc
.end
