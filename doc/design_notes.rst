Design notes
============

Failures met while the column was designed, each with its cause and fix. Figures are from block benches on the schematic at the corner named, run with nominal devices unless seeds are given. Block benches ran with a standalone corner script until they became benches of the sign-off configuration.

Output stage oscillated with its gates on the skewed nodes
----------------------------------------------------------

With M11 and M12 driven straight from the nodes between M7/M8 and M9/M10, the buffer has three high-impedance nodes (the first-stage output, the skewed nodes and OUT). A Miller capacitor from OUT to the mirror diode, with further Miller capacitors across the output devices, gave a rail-to-rail relaxation oscillation near 2 MHz at typical. Above about 1.3 MHz the capacitor's impedance falls below the 20 kOhm of the mirror diode, so the path stops being a current feedback and becomes a second voltage loop through M6.

The fix puts a diode on each skewed node (M13, M14), so that only the excess current of a branch flows, and mirrors it once more (M15 to M18) before the output pair copies it eight times. The second stage is then inverting, so the compensation is a plain Miller capacitor from OUT to the first-stage output (TRIMB), and every node after the first stage is low-impedance. Since INN now drives the diode side of the input pair, a higher trim code raises the output, and the comparator's inputs are wired as INA = VIN and INB = OUT.

Limit cycle at the edge of the dead band
----------------------------------------

With the skew of the plan (M8 above and M10 below the branch current), both excess mirrors rest at zero current. Their poles move to zero at the edge of the dead band, the phase margin there is negative, and the loop settled into a 400 kHz limit cycle with 20 to 30 mV at OUT (typical, phase one, 1.95 V). The skew was reversed and set to 5%: M8 sinks 1.9 uA and M10 2.1 uA against 2 uA in M7 and M9. Each excess mirror then idles near 0.2 uA, the output pair rests at about 1.9 uA (block bench core_dac_rest, typical), and the buffer is class AB with a small rest current. The first-stage gain still divides the dead band, which is what finding R5 asked for. An earlier version of this note counted the margin against one branch's mismatch alone, about three sigma. That count is wrong in both directions. The rest current depends on all four skewed devices and on the ratios of the excess mirrors, and a column falls back only when the whole output stage runs out of rest current. The rest-current bench with seeds measures exactly that (see the next note). The skew is now 7.5%, for the reason given in the note on overshoot of the extracted core.

A factor of four in the output mirrors instead of eight halved the rest current, but the output pole moved down and the 100 mV step overshot by 13 to 17%, so eight was kept.

Phase-one overshoot from the hold capacitor's path
--------------------------------------------------

With an undegenerated pair and a 4.5 pF Miller capacitor, a 100 mV step at 1.85 V overshot by 27% in phase one at typical. The pair leaves its linear range, and CH pulls VIN along with OUT through T2. The fix degenerates each side of the pair with 20 kOhm (rppd), which halves gm and doubles the linear range, raises the Miller capacitor to 6.3 pF (unity-gain frequency near 0.45 MHz) and adds a 100 kOhm rppd in series with T2. The overshoot of the same step fell to 2 to 2.5% at typical and slow_cold. The series resistor only slows the charging of CH, whose time constant stays near 0.25 us against the 9.9 us phase.

The output pair can sink at most eight times the current of M10 as a steady load, about 17 uA. A display line draws no steady current, so this only limits the falling slew to about 0.8 V/us into 20 pF.

Operating point did not converge
--------------------------------

With both phases low at time zero, the hold capacitor's plates had no DC path, and ngspice stopped with 'timestep too small' at the operating point. PH1 now starts high in every bench. The whole column still failed to converge, with the comparator's latch and the parked DAC buses among its floating nodes, so every column bench sets rshunt=1e12. That adds 1 pA per volt at each node, a droop below 10 uV on CH over a phase.

Column run took over ten minutes
--------------------------------

ngspice limits its internal step to the print step, so 'tran 5n' held every step at 5 ns through the quiet parts of the line, and the first DAC had 146 devices, mostly gates and series stacks. The print step is now 50 ns, and the DAC was redrawn with one long device per bit (a unit is 0.4 um by 40 um, and bit k has 2^k such fingers), shared enable switches on two buses, and 46 devices. The level-up shifter takes its output from the latch and lost its output inverter. A column run at typical then took 2 min 55 s.

Trim DAC disturbed VBN
----------------------

Turning the long sink stacks on and off at each PH2 edge pulled their channel charge through VBN, a 45 mV dip on the core's bias that took a microsecond to recover. The sinks now run whenever TRIM_ON is high. Outside phase two both buses are parked on the cancellation bias vbp, where the sinks and the cancellation sources carry equal and opposite currents, so vbp holds and the sink drains move only between vbp and their load node.

Comparator decisions followed the previous one
----------------------------------------------

The set-reset latch was driven straight from the regenerative latch, whose load then changed with the stored state, and 10 of 12 small steps were decided wrongly. Equal inverters now buffer both latch outputs into a NOR set-reset latch. A tail device on VBN with a power-down switch in its drain also put about 9 fC on VBN at each EN edge (8.7 mV). Only a 0.25 uA reference device sits on VBN now, and a local diode biases the tail, which brings the kick to 0.8 mV.

Logic came out of reset without an edge
---------------------------------------

In Verilator's two-state model, a reset held low from time zero gives no falling edge, so the flip-flops stayed at zero until the first clock edge. The library is built with --x-initial-edge, which gives the X-to-0 edge that an event-driven simulator would.

Loop gain read from the first unity crossing
--------------------------------------------

An early loop-gain run of the phase-one loop reported 120 degrees of margin for a core whose transient oscillated. Its loop gain hovered near 0 dB from 2 to 6 MHz and peaked again at 10 MHz, and the measurement took the first crossing only. The core_loop bench now prints the loop through T1 alone, taken exactly from OUT/(VIN - OUT), beside the whole loop with the 20 kOhm source. On the present core both have a single crossing and agree within 4 degrees. The overshoot and stability benches remain the judge of the closed loop.

Rest-current margin short of five sigma
---------------------------------------

Over 40 seeds, the output pair's rest current had a mean only 4.3 sigma above zero at sf and -20 C (sigma/mean 0.233, rest-current bench). A 256-column driver needs at least 5 sigma in every column. Most of the spread scaled with the mean, because the excess mirrors M13 to M18 were small (0.5 to 2 um2) and their ratio errors multiply the rest current. A wider skew therefore bought little: at 7.5% sigma/mean was 0.207, and at 10% 0.193 at fs and -20 C, for up to 0.7 uA more supply current. Lengthening the output pair to 1 um as well moved the output pole down, and the 100 mV step overshot by 5.8 to 9.8% at fast_hot.

The fix costs no current by itself. M13, M15, M14 and M17 have four times their former area, M16 and M18 are four times larger at l=1u, and M7 and M9 have four times the area of M5 at its w/l. M11 and M12 keep l=0.5u. Over 40 seeds, sigma/mean fell to 0.131 at typical, 0.150 at sf and -20 C and 0.137 at fs and -20 C. The 100 mV step at fast_hot overshoots by 1.8%, and the least phase-one margin at fast_hot rose from 54 to 57 degrees (block bench core_loop). The skew was later widened for another reason (see the note on overshoot of the extracted core), which raised the margin further.

Clock tracks coupled into the hold path
---------------------------------------

The first extracted core left 1.53 mV at the far end of the 1.3 V line at slow_cold with nominal devices, against 0.50 mV for the schematic. The operating points of the two netlists agreed to 1 uV, so the error was dynamic. The held level in phase two sat 1.5 mV higher after a 16 mV kick at the start of the phase (5 mV on the schematic). Adding the extracted couplings to the schematic one group at a time showed the cause. Those onto VINS, the node between R2 and T2, raised the residual most, because the metal4 spine and both switch channels ran VINS beside P1F and P1FB (7.0 and 4.2 fF). The unequal coupling put a few femtocoulombs on CH at the edge that opens T1, and T2 opened before R2 could return it.

The spine and the channels now keep every phase line at one end, then VSS and the quiet nets, with OUT, INN, CHB, VINS and VIN together at the other end. The couplings of the phase lines onto VINS, INN and CHB fell below 0.15 fF each, and the residual of the same run fell to 0.45 mV.

rppd not recognised in the drawn core
-------------------------------------

Magic writes the kit's rppd without the EXTBlock layer, so the kit's decks found no resistor in the layout and LVS failed. Each resistor bar is now written to GDS, given EXTBlock over its poly and read back read-only, which keeps the layer in every later GDS (layout/extblock.py).

Metal2 end cap at the tie strips
--------------------------------

The metal2 stub from each tie strip's via started at the via's centre, so metal2 had no end cap over the via (rule M2.c1, five errors). The stub now starts at the top edge of the via pad.

Comparator latch undefined at the operating point
-------------------------------------------------

In the temperature-crossing bench, each trial starts at an operating point with the comparator enabled. The latch was then strobed at time zero and could settle half way between the rails, drawing 0.23 to 0.66 mA, and one run stalled at the next strobe. COMP_EN now rises 1 us into each trial, which gives the latch a defined start as in the column, where COMP_EN follows the logic.

Stall at the PH2 falling edge at ff and -20 C
---------------------------------------------

The cold trim search at fast_hot (ff at -20 C) stopped once in 40 runs on 'timestep too small' at a PH2 falling edge with reltol=1e-4. The bench reruns such a trial at reltol=1e-5 and keeps that tolerance for the rest of the run, and the figures of a rerun run moved by at most 4 uV.

Comparator bench stalls at sf and -20 C
---------------------------------------

In the crossings run, the comparator's block bench stopped on 'timestep too small' at a PH2 rising edge, 4 ns into the latch's precharge, at sf, -20 C, 3.6 V (every time, for a trial 4 mV above the switching point) and once at fs, -20 C. ngspice had rejected a 1.7 ns time step in which STROBE fell 2.7 V and retried from the rejected point, where the PSP devices went to NaN. With ``set ngdebug`` ngspice reports VBN as NaN, but that is only the first node without a source. Tighter tolerances, gear of order 2, the trapezoidal method, a 10 ns step limit and a filtered bias did not help. The strobe and enable inverters now have long devices, which give STROBE and ENN edges of 3.4 to 4.5 ns (10 to 90%) at typical and at sf, -20 C, and SETN and RSTN carry 20 fF each. The earlier circuit had also stalled at the EN edge in two of five mismatch draws at typical. The bench now runs with no stall and no error at the three corners and the eight crossings, and in 70 mismatch draws at typical, sf_cold and fs_cold (crossings record). The slow edges alone also got through sf and fs at -20 C, while the 20 fF loads alone still stalled at both.

Phase lines coupled into the output-stage gates
-----------------------------------------------

The first clean-clone CI run of the drawn core missed the stability row (16.8% at typical, 15.3% at fast_hot), while the schematic gave 2.2%. The worst step was a 20 mV fall at 2.4 V at the start of phase one, where OUT dipped by 24 mV within 10 ns of PH1 rising. The gate channels of both output-stage rows ran GD beside P1F (2.2 fF) and GB beside P1FB (1.9 fF), and the mirror row's gate channel ran TRIMA beside P1FB (1.5 fF). Each phase edge then kicked the diode nodes of the excess mirrors by tens of millivolts, and M12 pulsed. A supply track now shields the gate channels of the switch, output and mirror rows from the phase lines, and the spine keeps both supplies between the phase lines and GA to GD. No phase line couples more than 0.15 fF to any other signal net, and the stability bench reads 2.1 to 2.2% at the three corners on the extracted core.

Overshoot of the extracted core at slow_cold
--------------------------------------------

With the 5% skew, the falling 100 mV step at slow_cold overshot by 6.5% on the extracted core against 2.6% on the schematic. The wiring adds 30 to 45 fF to each of GA to GD, and at slow_cold the excess mirrors carry only about 0.2 uA, so those nodes recover slowly after the slew. Adding 30 fF to each node of the schematic reproduced it (5.8%). The skew is now 7.5% (M8 at 3.7 um, M10 at 4.3 um), which raises the excess currents by half and brings the same step to 2.5% on the extracted core, for about 1 uA more supply current at typical.

Stall at a bias diode in one seed
---------------------------------

In the 100-seed record of the rest-current bench, one run (typical, seed 23) stopped on 'timestep too small' at a PH2 falling edge, with ngspice naming the core's IBIAS node. The bench fed that node from an ideal current source, so it carried only the capacitance of M1 and the bias resistor once the schematic lost its estimated wire loads. Every bench that feeds IBIAS now adds 100 fF for the bias line from the driver, and the same seed runs through. The comparator's block bench stalled at its own bias node too, where a decoupling capacitor already sits, but that stall came from its fast strobe edge (see the note on the comparator bench).

Step benches split one edge in two
----------------------------------

A clean-clone CI run found 13 steps in the stability bench at typical, where 12 were expected, and the run gave no value. ngspice had placed two time points 0.1 fs apart inside one 50 ns edge of the level, and the step finder, which looked for a change of more than 1 uV between samples, read the edge as two. It now looks for a slope above 1 mV/us and joins the parts of one edge within 100 ns. A measurement test holds that case.

Model bench read the offset against the level
---------------------------------------------

The first model bench read the trim DAC and the offset change between the phases as Vout less the ideal level, with PH1 and PH2 both held high. With T1 to T3 closed, the output also drives the VIN pin through T2, T3, the 100 kOhm resistor and the 20 kOhm source, so the pin follows the output and the buffer amplifies its own offset by about 1.2. The offset change between the phases then read 0.5 mV and the trim range 1.2 times too wide. Every static figure is now read against the VIN pin, which is what the buffer's input sees, and the offset change reads below 1 uV at typical.

DC loop gain hidden by the common-mode slope
--------------------------------------------

The closed-loop gain from .tf read 1 + 1e-6 at 1.3 V, because the offset's slope with the common-mode level (about 10 uV/V) is larger than 1/(1 + A). The loop gain is read at 1 kHz instead (about 490, 54 dB at typical), which is a lower bound of the DC gain. The stored offset returns divided by that gain, so the term stays below a microvolt either way.

Model bench operating point in one draw
---------------------------------------

With reltol=1e-7 and abstol=1e-15, the operating point with both phases high at 2.4 V failed in one of ten draws, after gmin and source stepping. The static solutions now use reltol=1e-6 and vntol=1e-9 with the default abstol, which keeps a resolution of a few microvolts on the figures. ngspice's notes on stderr had also split echoed figures on a shared stream, so the bench now reads stdout alone and searches both streams for errors.

Comparator enable in the logic bench
------------------------------------

The first self-checking bench took a decision as valid only when COMP_EN had been high from the rise of PH1 to the fall of PH2, and counted nine misses: a CAL_EN glitch in ARM, CAL_EN raised after reset and before the first sampling edge, and two short resets from the finished state. In each, COMP_EN was high through the whole of PH2 before the decision, and the comparator decides from that phase alone (its latch is precharged while PH2 is high and cleared while EN is low). The bench now follows the comparator: a decision counts when COMP_EN was high through the PH2 pulse, and it is lost if COMP_EN drops before the logic samples it. The RTL was not changed, and all 184 cases pass.

Model agreement taken for a figure without its prefix
-----------------------------------------------------

The first clean-clone CI run with the model bench failed the model_agreement row, because signoff read residual_error_mv = 0.0118 against a limit of 1 mV as a figure that had lost its unit's prefix. The figure is in millivolts as printed, since the model follows the transistors to about 10 uV, so the bench lists it under as_printed. The next clean-clone run passed every row.

Model restated the hold run
---------------------------

The first column model took the change across CH from a hold transient of the same column, seed and corner that it was compared with, so halving CH in the model left its prediction where it was, and its agreement with the transistors could not fail. The model now builds the hold term from block figures alone: the charge that each switch releases in a run of the switches with their own phase inverters and wiring, copied from the core's netlist, CH from the kit's cap_cmim at its drawn size, the wiring of INN and plate B from the extracted netlist, the input devices' gate capacitance at the operating point, the offset from a DC sweep and the loop gain from .ac. No figure of the prediction is read across CH or at OUT in a transient of the column.

Switch charge depends on what INN presents
------------------------------------------

The charge that T1 leaves on INN as it opens depends on the impedance of each side during the edge. With T1 between OUT and an ideal 2 pF capacitor, the switch run gave -0.23 fC at 1.85 V, and with 0.12 pF -0.52 fC, against -0.67 fC that the whole core leaves (typical, nominal devices, extracted core). Within the edge, R2 holds VINS no better than its own wiring, so INN sees its gate and wiring with CH in series with plate B's wiring, about 180 fF. The switch run then put that capacitance on INN's side, with VINS tied to the level. The model followed the transistors to about 0.1 mV and read T1's charge about 20% low at 1.3 V (-0.93 fC, 0.46 mV predicted against 0.57 mV simulated), where the NMOS half dominates. With OUT forced by a source in the whole core, the charge was -1.13 fC at 1.3 V, so the rest came from the hold network rather than from the buffer's response. The switch run now carries CH, R2 and the 20 kOhm source themselves (see the note on the hold network in the switch run), and reads -1.12 fC at 1.3 V.

Phase-two operating point in a mismatch draw
--------------------------------------------

The phase-two loop gain needs a DC path for INN, which a 100 MOhm resistor to OUT gives. In the first draw at reltol=1e-6 that operating point failed gmin and source stepping, and ngspice fell back on a transient operating point. The hold's share of INN is now read as the ratio of the phase-two and phase-one loop gains at 100 kHz, where the resistor is a hundredth of CH's impedance, at reltol=1e-4, in the nominal run only. Mismatch barely moves it, and the model uses it only as a check of its capacitances.

Level step in phase two
-----------------------

With the level rising from 1.3 V to 2.4 V as PH2 rises, the far end ends phase two 30 to 33 mV above VIN (column bench, typical and slow_cold, extracted core), while every line whose level changes at PH1 rising leaves under 0.6 mV. In phase two plate B follows OUT, and INN follows plate B only in the ratio of CH to all the capacitance on INN. The share that does not follow the level (the input devices' gate to their drain and to the substrate, and the wiring to quiet nets) takes part of the held charge, so the output tracks a step made after the hold by about 97% of its size. Three attempts were made, on a copy of the core outside the project:

1. As built: 30.3 mV at slow_cold on the extracted core, 20.4 mV on the schematic, with 20 x 2 um input devices (about 90 fF of gate) and 22 fF of INN wiring to nets that do not follow the level, 19.6 fF of it to VSS.
2. Input devices of 4 x 0.5 by 0.5 um, the same W/L: the step leaves 1.7 mV on the schematic at typical, but INN then has so little capacitance of its own that every phase edge kicks OUT by 30 to 40 mV, and the stability bench reads 54 to 120% (schematic, three corners), where the limit is 10%.
3. The same devices, with T2 closing before T1 at the start of phase one (long pull-downs in T1's inverters, a short one in T2's): 1.66 mV for the step, and 54 to 116% on the stability bench.

The error is inherent to the offset hold and not a fault of the drawn core. The input device alone leaves about 26 fF on INN that does not follow the level (20 fF of gate to substrate and 6 fF of overlap to TRIMA), about 14 mV for a 1.1 V step against 2.0 pF of CH. Meeting 4 mV would need under 7 fF on INN or about 15 pF of CH, so rerouting INN removes only the wiring's share. The offset hold assumes that the input is the same in both phases, and a source driver loads each level once a line, at PH1 rising. The step at PH1 rising is therefore the settling row's case, and settle_us is timed from PH2 rising to the far end's last exit from 4 mV of the level. The step made as PH2 rises stays in the column bench as a characterisation (settle_residual_mv, judged by no row) and as an operating condition of the datasheet.

A settling failure voided every figure
--------------------------------------

The first column post with the step in phase two raised an error when the far end never came within the band, so the run gave no figure and every column row failed. It now prints settle_us without a number and its reason, and only the settling row fails.

Level-up outputs floated without the logic supply
-------------------------------------------------

With VDD up and VDDD at 0, both pull-downs of every level-up shifter are off, and in a copy of the column at slow_cold all nine outputs sat at 2.57 V, with the trim on and the comparator drawing, 16.4 uA from VDD. A detector of the logic supply (isabo_vddd_detect) was built for it. It pulled a sense node up with twice a 1/100 mirror of VBN against a long device gated by VDDD, and its output HOLD cut the shifters' loads and pulled their outputs low while VDDD was below the level at which a shifter can switch. The same column then drew 10.9 uA. The detector is not in the column now (next note). The first sense device (w=0.5 um, l=100 um) coupled a 1 us VDDD edge through its gate and kicked the sense node to -0.5 V, which delayed HOLD by about 2 us; at w=0.3 um, l=50 um the kick is -0.08 V. A detector threshold read from a 7 mV/us ramp lagged the ramp on the nanoampere sense node, so thresholds are read from a 2 ms ramp.

Detector hysteresis stopped the operating point
-----------------------------------------------

The first detector switched about 1.5 nA more onto its sense node while HOLD was high, for about 30 mV of hysteresis. In the first clean-clone CI run with it, the column's operating point failed gmin and source stepping and then the transient operating point at slow_cold, in one seed at fast_hot and in six of the 30 untrimmed runs, with ngspice naming PH2. The same deck converged with the hysteresis device opened and failed with it in place. The positive feedback on nanoampere nodes is a latch that Newton's method could not settle, so the hysteresis was removed. Without it, the untrimmed bench's operating point still failed in one of ten seeds at typical (seed 4), and a deck with the detector replaced by a tie converged. The detector and the shifters' HOLD input were therefore taken out of the column. The supply monitor of a later note replaces it, with a microampere sense node outside the column and no feedback.

Supply monitor
--------------

The level-up shifters now rest low while VDD is up and VDDD is absent. One supply monitor (isabo_supply_monitor) serves the whole driver, and its output HOLD reaches a new port of every column, where it gates an NMOS pull-down (w=0.5 um, l=0.45 um) on the output of each of the nine level-up shifters. The pull-down pulls the output low against the shifter's load, the other load then lifts the inner node to VDD and turns that load off, so the latch rests with no current while both logic-side pull-downs are off. No bias keeper was added to the shifters, and a shifter draws no static current from HOLD in normal operation.

In the monitor, an rhigh resistor (w=0.5 um, l=550 um, about 1.6 MOhm) from VDD loads a sense device gated by VDDD (sg13_hv_nmos, w=0.5 um, l=2 um), and two inverters on VDD drive HOLD. The sense node carries 1.2 to 3 uA once VDDD is up, no device feeds back onto it, and the monitor takes nothing from the column's bias, so it works from the moment VDD is up. With VDDD present the sense node sits below 0.25 V at 1.08 V and HOLD is at VSS. The threshold follows the threshold voltage of the sense device, the same device type as the shifters' pull-downs, and lies between 0.85 and 0.89 V at the three corners and between 0.79 and 0.91 V at the eight crossings (crossings record, supply order at the crossings).

The figures below are from the block bench supply_monitor (schematic, nominal devices, VDDD ramped from 0 to 1.32 V and back over 2 ms each, VDD at the corner's value). The threshold is VDDD where HOLD crosses VDD/2, and the current is the monitor's VDD current with VDDD at 1.32 V and at 0.

.. list-table::
   :header-rows: 1

   * - corner
     - threshold, VDDD rising
     - threshold, VDDD falling
     - HOLD at VDDD = 1.08 V
     - current, VDDD at 1.32 V
     - current, VDDD at 0
   * - typical
     - 0.853 V
     - 0.853 V
     - below 1 nV
     - 1.81 uA
     - 0.05 nA
   * - slow_cold
     - 0.851 V
     - 0.851 V
     - below 1 nV
     - 1.19 uA
     - 0.05 nA
   * - fast_hot
     - 0.893 V
     - 0.892 V
     - 80 nV
     - 2.96 uA
     - 0.09 nA

A DC sweep of the monitor alone gave 0.83 V at fs and 85 C (3.0 V) and 0.87 V at sf and -20 C (3.6 V). A shifter latched high before VDDD fell rests below 5% of VDD in the same bench, drawing at most 0.1 nA. A first monitor with a 2.3 MOhm resistor (l=800 um) carried only 0.82 uA at slow_cold, so the resistor was shortened.

In the supply-order bench (supply_order), VDD and IBIAS are up and VDDD is held at 0 for 100 us, then VDDD rises in 3 us with CAL_EN and reset is released at 110.2 us. Every level-up output stayed below 0.4 mV while VDDD was absent, the column drew 11.6 uA (typical), 10.9 uA (slow_cold) and 12.1 uA (fast_hot) from VDD against the 16.4 uA of the floating outputs, and DONE rose 219.7 us after reset release at the three corners (extracted core, nominal devices). The monitor draws about 0.1 nA while VDDD is absent and 1.2 to 3.0 uA once it is present, 4.6 to 11.6 nA for each of 256 columns. The column's operating point converged in the column bench at the three corners with nominal devices and in its 5 seeds at slow_cold and fast_hot, and in each of the 10 seeds of the untrimmed bench at the three corners, whose residual stayed at 0.40 to 0.82 mV (extracted core). The benches load HOLD with one column and with 5 pF for the other 255 columns and the line across the driver. With that load the supply-order figures above are the same to the digits given (supply-order bench in the clean-clone CI run at commit 3e3f7a6).

A vector named after a node hid it
----------------------------------

The first run of the supply-order bench found no DONE edge, though DONE rose 219.7 us after reset release. A vector named done, set before its measurement, took the place of the node DONE in ngspice's plot, so the measurement read a constant. The bench now names its vectors done_time and release_time.

Hold network in the switch run
------------------------------

The switch run tied VINS to the level and stood in for CH with two computed capacitors: on INN its gate and wiring plus CH in series with plate B's wiring, and on plate B its wiring plus CH in series with INN's capacitance. During the edges plate B therefore reached an ideal source through T2, where in the core it sits behind R2 and the 20 kOhm source. The run now copies CH, R2 (one rppd in the schematic, five pieces with their wiring in the extracted core) and the wiring of plate B and VINS from the core's netlist, and feeds VIN from the level through the benches' 20 kOhm source. INN keeps one capacitor for the input devices' gate and its wiring to quiet nets, and its wiring to OUT. No edge capacitance is needed on either side, because each side now sees the other through CH. The charges are read as changes of the charge held on each side of CH: on INN's side, (C_H + C_O + C_G) times the change of INN less C_H times the change of plate B.

On the extracted core at typical with nominal devices, the model bench before the change and the prediction bench after it gave:

.. list-table:: Switch run with VINS on the level and with CH, R2 and the source
   :header-rows: 1

   * - level (V)
     - T1 charge before (fC)
     - T1 charge after (fC)
     - predicted before (mV)
     - predicted after (mV)
     - transistors (mV)
   * - 1.3
     - -0.926
     - -1.120
     - 0.457
     - 0.570
     - 0.567
   * - 1.85
     - -0.471
     - -0.609
     - 0.240
     - 0.327
     - 0.327
   * - 2.4
     - 0.274
     - 0.290
     - -0.119
     - -0.105
     - -0.092

The transistors' figures are from the untrimmed transient of the nominal model run before the change; a nominal run no longer simulates it. Over the ten seeds of the model bench at typical on the extracted core, the worst difference between the model and the transistors was 0.127 mV (seed 9) in the CI run at 5d9361c and is 0.041 mV (seed 2) after the change, which leaves the model_error row (at most 0.25 mV) a margin of 0.21 mV. In a copy of the new switch deck with R2 and the source replaced by 1 mOhm resistors, so that plate B reached the level through T2 alone while CH stayed in place, T1's charge read -0.94 fC at 1.3 V and -0.44 fC at 1.85 V, close to the earlier run. Most of the shortfall therefore came from plate B's stiffness during the edge, not from standing in for CH.

Switch run read its nodes to a microvolt
----------------------------------------

With CH in the switch run, INN moves by about 0.3 mV for 0.6 fC and droops by about a microvolt in 0.8 us. meas rounds a reading near 1.85 V to about a microvolt, so the first run with CH read the droop as -2.7, -5.4 and -8.1 pA at the three levels, whole multiples of the rounding step. The deck now measures INN and plate B in microvolts from the level; the droop then reads -3.9, -5.5 and -7.2 pA, the same with reltol from 1e-5 to 1e-7 and with rshunt raised from 1e12 to 1e16 Ohm. Its source was not traced. The earlier switch run had the same rounding on 180 fF (-1.1 to -2.3 pA).

MIM loads on the comparator latch stopped the model bench
---------------------------------------------------------

The comparator's 20 fF loads on SETN and RSTN were first drawn as the kit's cap_cmim (3.6 by 3.6 um). The comparator's own bench gave the same decisions and edges at every corner, but in a whole signoff run of the column's configuration the model bench lost 4 of its 10 seeds at typical (seeds 1, 5, 8 and 10): one of its operating points failed gmin and source stepping and fell back on a transient operating point, which the bench refuses. The same deck of seed 1 converged with the two capacitors replaced by 20 fF of wiring and with the earlier comparator, and failed with the MIM capacitors. Each cap_cmim adds an inner node behind its 55 mOhm series resistor, and at the bench's tolerances (reltol 1e-6, vntol 1e-9) that node, joined to a latch node that sits near the supply, was more than the operating point could settle in those draws. The loads are now wiring capacitance (cparasitic), to be drawn as metal beside the latch nodes.

Standby flag mapped to latches
------------------------------

The standby flag must be set by STBY at any time, also with the phases stopped, and cleared by reset, so it needs both an asynchronous set and an asynchronous reset. Yosys has no such flip-flop in its mapping for the kit and built one from two flip-flops, a latch and a multiplexer (trial synthesis of the flag alone). The flow now places the kit's set-reset cell (sg13g2_sdfbbp_1, scan input tied off) where the source defines ISABO_CELLS, and simulation keeps a behavioural flag. The cell's set is gated by RST_N, so set and reset are never asserted together. The first behavioural flag was set only by a rising edge of STBY, while the cell sets as soon as reset is released with STBY high. With STBY falling between that release and the first falling CLK edge, the model would have started the search one line earlier than the cell. The model is now set by the rising edge of the same gated signal, and the logic bench holds that case (standby_through_release).

A vector named after a logic node
---------------------------------

The first logic_cosim run with STBY gave no figures, because print wrote a table instead of name = value lines. The measurement of DONE's fourth rise was named done_d, which is also the name of the logic's DONE node ahead of its output bridge. The measurement is now named done_standby_time.

Shared gamma reference and decoder path
---------------------------------------

In the driver, 256 columns take VIN from one resistor string (isabo_gamma) through a 6-bit binary tree of transmission gates in each column (isabo_decoder_path). In phase one, T2 joins CH to VIN through R2, so when all 256 columns change level together, as in a uniform gray image, each column's phase-one loop sees its decoder path plus 256 times the tap's Thevenin impedance as its source. With R2 at about 250 kOhm (rppd, w=0.5 um, l=494 um), the phase-one margin stays at least 45 degrees with about 100 kOhm beyond the column's own 20 kOhm, so the middle tap must stay below about 400 Ohm, the reference buffers' own impedance included.

The string has 63 equal rppd segments (w=20 um, l=1 um, 16.5 Ohm at typical), 1.04 kOhm in all, between the 1.3 V end (tap 0) and the 2.4 V end (tap 63). A longer string would save current, but a 1.4 kOhm string already puts tap 32 at 400 Ohm, and the wcs sheet resistance adds 10%. Each gate of the decoder is an sg13_hv pair at l=0.45 um (NMOS 2 um, PMOS 4 um wide). The first sizing, 1.5 um and 3 um, gave 20.0 kOhm at 1.85 V and 24.3 kOhm near 2.0 V at slow_cold for six gates in series, more than the 20 kOhm source that the column's rows assume. The path subcircuit has a choice of three first-level gates (taps 0, 32 and 63) selected by the bench, five gates tied on, and on each internal node and on VIN the off sibling of the tree.

The gamma block bench feeds the string's ends from ideal levels through 100 Ohm of rppd each, which stands for the reference buffers, and puts 2 pF of tap line on each tap that it uses. One column (isabo_core, its decoder path and the line) and the other 255 as one instance of each scaled by m=255 follow the levels 1.3, 1.3, 1.85, 2.4, 1.85 and 1.3 V, one line each, with the selects changing as PH1 rises. A third column takes the same levels from an ideal source through 20 kOhm, as in the column benches, so the shared reference's own share of the residual is read as the difference between the two columns. Tap deviations are taken over 50 ns that end 10 ns before the phase edge, and the residual is the far end's over the last 50 ns of phase two, against the tap's level at the operating point. The figures below are from the gamma bench on the core's schematic with R2 at 494 um, nominal devices.

.. list-table:: Gamma bench, schematic core, nominal devices
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - string current (mA)
     - 1.059
     - 0.978
     - 1.154
   * - tap 32 Thevenin impedance (Ohm)
     - 309.5
     - 335.1
     - 283.9
   * - decoder path at 1.3 / 1.85 / 2.4 V (kOhm)
     - 7.26 / 8.98 / 12.74
     - 8.26 / 15.07 / 12.74
     - 7.01 / 7.58 / 9.30
   * - decoder path, worst level of 1.3 to 2.4 V in 50 mV steps (kOhm)
     - 13.18
     - 17.86
     - 9.30
   * - largest tap deviation at the end of phase one / two (uV)
     - 0.013 / 0.011
     - 0.034 / 0.011
     - 1.24 / 1.24
   * - selected tap's dip as the select changes (mV)
     - 470.6
     - 469.8
     - 467.0
   * - selected tap within 0.1 mV after PH1 rising (us)
     - 4.29
     - 4.91
     - 3.82
   * - column's residual on the shared reference (mV)
     - 0.498
     - 0.341
     - 0.694
   * - same column on its own 20 kOhm source (mV)
     - 0.498
     - 0.341
     - 0.694
   * - difference of the two (uV)
     - 0.41
     - 0.09
     - 0.40
   * - supply current of the aggregate over one column
     - 255.00
     - 255.00
     - 255.00

The dip is charge sharing between the tap line and the VIN nodes of 256 columns (the input device's gate, R2 and the decoder's junctions), and it recovers through the string within tens of nanoseconds. The slower part is CH charging through R2 and the path, which leaves the tap within 0.1 mV by 5 us at the latest. The unloaded taps sit within 5 uV of the ideal string at every corner. The bench does not model the tap lines' resistance across the driver, which adds to the tap's impedance for the columns far from the string, and it loads only taps 0, 32 and 63.

Scaled columns kept one copy of each kit capacitor
--------------------------------------------------

The first gamma run drew 269 times one column's supply current in the 255-column aggregate. A subcircuit of one cap_cmim instanced with m=10 gave 2.0 pF, the same as m=1, and so did cparasitic, while rppd, the MOS devices and plain R and C elements followed m. The aggregate therefore had one column's CH, Miller capacitor and bias capacitor for 255 columns, so each of its columns had 1/255 of its compensation. The bench now places the other 254 copies of each of those capacitors, and of the decoder's wiring, on the aggregate's nodes as one capacitor of the same total area, and the ratio is 255.00 at the three corners. The same holds for any bench that scales a column with m.

Reference ends pulled off by their source resistance
----------------------------------------------------

With 100 Ohm at each reference and ideal levels of 1.3 and 2.4 V, each end of the string sits about 90 mV inside its level. The bench trims the two ideal levels at the operating point so that the ends sit at 1.3 and 2.4 V, as reference buffers that sense the string's ends would hold them. A first update, which moved each level by its end's own error, converged by a factor of about six each pass and left tap 0 0.37 mV high after three. The update now scales the drop across each source resistor by the ratio of 1.1 V to the string's span, which is exact for linear resistors, and two passes leave the ends within 10 uV.

Tap settling read the phase edge
--------------------------------

On the extracted core (drawn before R2 was lengthened), the settling time of the selected tap read 9.9 us at typical, the whole phase, although the tap was 0.03 uV from its level over 50 ns ending 10 ns before PH1 fell. Within the last 5 ns before PH1's half-supply crossing, the edge itself had already moved the tap by 0.2 mV, and 2.3 mV followed as the switches opened. The tap's windows now close 10 ns before the crossing, ahead of the 10 ns edge, and the same run read 4.59 us.

Phase-line buffers
------------------

Each phase line of the driver (PH1 and PH2) is driven by one isabo_phase_driver, a chain of four sg13_hv inverters on VDD, each about three times the width of the one before, ending in a 24 um NMOS and a 60 um PMOS at minimum length. Its input is the timing generator's edge at VDD level. The line is metal2, 2 um wide and 10.24 mm long across the 256 columns.

A column's phase inputs were measured by the charge drawn from a 1 kOhm source over a full rising swing (block bench phase_driver, extracted core, with the level-down shifter for CLK, the trim DAC with TRIM_ON high and the comparator enabled, nominal devices). The charge includes the Miller share of each gate.

.. list-table::
   :header-rows: 1

   * - input
     - typical
     - slow_cold
     - fast_hot
     - made up of (typical)
   * - PH1
     - 68.0 fF
     - 66.0 fF
     - 70.1 fF
     - core 63.7 fF, level-down shifter 4.3 fF
   * - PH2
     - 62.8 fF
     - 60.9 fF
     - 64.7 fF
     - core 35.7 fF, trim DAC and comparator 27.0 fF

The 256 columns therefore put 17.4 pF on PH1 and 16.1 pF on PH2 at typical, against 2.1 pF of the line itself. On the core's schematic the same inputs read 32.6 fF on PH1 and 30.8 fF on PH2 (typical, --schematic), so about half of the extracted core's phase charge is its own wiring, and the far-end rise on the schematic was 7.3 ns.

The bench drives both phases as the column benches do (PH1 high 9.9 us, 100 ns gap, PH2 high 9.9 us, 100 ns gap, edges centred on the half-supply crossings, 10 ns edges through 1 kOhm). The load is the core and the level-down shifter scaled by m=32 at the end of each of the eight sections of each line, with the trim DAC's and comparator's PH2 gates lumped at 27 fF a column. The gap is timed from one phase's far end falling through 10% of VDD to the other's rising through 10%, and the supply current is that of both buffers over one line (figures of the extracted core, nominal devices).

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - far-end rise, 10 to 90%
     - 13.7 ns
     - 13.0 ns
     - 16.1 ns
   * - far-end fall, 90 to 10%
     - 12.6 ns
     - 11.5 ns
     - 15.2 ns
   * - near-end rise
     - 5.7 ns
     - 7.5 ns
     - 4.2 ns
   * - delay, input to far end at half supply
     - 6.8 ns
     - 6.6 ns
     - 7.6 ns
   * - gap at 10% of VDD
     - 87.0 ns
     - 88.1 ns
     - 84.6 ns
   * - gap at half supply
     - 99.7 ns
     - 100.1 ns
     - 99.3 ns
   * - supply current, both buffers
     - 6.44 uA
     - 5.90 uA
     - 7.00 uA
   * - of which beyond charging the lines
     - 0.21 uA
     - 0.39 uA
     - 0.02 uA

The far-end edge is set by the line (527 Ohm against about 19 pF) more than by the buffer, which is why fast_hot is the slowest corner: the kit's Rparasitic rises by 3.5e-3 per kelvin. The edges are well inside 50 ns, which leaves room for a smaller buffer if area matters. The bench's error count (gap below 50 ns, an edge over 50 ns, a far end not at its rail at the end of a phase, the check of m and of the lumped load) is 0 at the three corners.

Lines across the driver
-----------------------

benches/driver_lines.inc models a line as eight pi sections of the kit's Rparasitic and cparasitic, with taps T1 to T8 at the section ends (T8 is the far end). The figures are the high-resistance, high-capacitance variant of the kit's Magic extraction rules: metal2 at 103 mOhm per square, 19.561 aF/um2 to the substrate, 38.041 aF/um of fringe on each side, and 45.307 aF/um over (spacing - 0.032 um) to a neighbour on each side, all counted to ground. The parameters are length (10240 um), width and spacing (1 um).

.. list-table::
   :header-rows: 1

   * - line
     - width
     - resistance
     - capacitance
   * - PH1, PH2
     - 2 um
     - 527 Ohm
     - 2.14 pF
   * - bias line
     - 1 um
     - 1055 Ohm
     - 1.94 pF

Where the 248 other columns are one instance scaled by m, it should sit at the line's middle tap (T4) with the eight real columns at T8. With the same phase load, that placement gave a far-end rise of 14.4 ns and a gap of 86.4 ns against 13.7 ns and 87.0 ns for the load spread over the eight taps (typical, extracted core, a copy of the phase_driver bench outside the project). All 256 columns lumped at the far end gave 25.1 ns and 75.8 ns, which is pessimistic by nearly a factor of two.

Shared bias
-----------

isabo_bias_master takes the driver's 1 uA reference into an NMOS diode (w=4 um, l=16 um), mirrors it four times (w=16 um, l=16 um) into a PMOS diode of four column sources in parallel, and that diode's gate is the bias line. Each column gets its 1 uA from its own isabo_bias_tap, one sg13_hv_pmos of w=1 um, l=10 um from VDD into the column's IBIAS, placed next to the column. 4 uA in the master pulls the line down from VDD four times faster than 1 uA would after standby. The mirror's mismatch moves every column alike, so its devices are large.

STBYH (VDD level, active high) shunts the reference to VSS and pulls the bias line to VDD, so every column source is off and the master draws leakage only. The reference keeps flowing, through the shunt. The column's IBIAS pin presents about 1.3 pF below 3 MHz, mostly the bias filter behind its rppd (typical, extracted core, an AC run of the core alone outside the project), and a diode at 0.70 to 0.86 V.

The block bench bias_master loads the bias line with 256 column sources, each into a copy of the core's M1 with its rbias and cbias. Near and far are the mean currents of the 32 columns of the first and of the last section. Standby runs from 10 us to 50 us, and the wake time runs from STBYH falling at its source until the current of the last column at the far end is back within 1% of its value before standby. The headroom is the highest IBIAS voltage at which a column source still gives 99% of its current at the column's own input voltage, read from a DC sweep of one more source (figures from the schematic, nominal devices).

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - column current, near and far
     - 1.006 uA
     - 1.004 uA
     - 1.007 uA
   * - master supply current
     - 4.02 uA
     - 4.01 uA
     - 4.02 uA
   * - column IBIAS voltage
     - 0.79 V
     - 0.86 V
     - 0.70 V
   * - highest IBIAS voltage within 1%
     - 2.73 V
     - 2.47 V
     - 2.97 V
   * - standby current, master
     - 0.97 nA
     - 0.88 nA
     - 1.11 nA
   * - standby current, 256 column sources
     - 3.5 nA
     - 3.1 nA
     - 5.7 nA
   * - wake time
     - 8.5 us
     - 8.2 us
     - 9.0 us

With 5 seeds at typical, the spread of the 256 columns' currents within a draw was 0.41 to 0.48% (sigma over mean), and the mean of all columns lay between 0.997 and 1.017 uA over the draws. At slow_cold the same seeds gave 0.43 to 0.49% and 0.994 to 1.015 uA. The bench's error count was 0 in every run.

Scaling by m on a wrapper subcircuit
------------------------------------

The first phase load was a subcircuit of the column's blocks, instanced with m=32. ngspice passed m down as a parameter and stopped with "0 formal but 1 actual params" on each instance of a subcircuit that declares no parameters. m on isabo_core itself works, because its devices are the kit's parameterised subcircuits, but m=2 on isabo_column stopped with the same message in a deck outside the project. The load subcircuit now takes a count and puts m on each block. The bench checks that 32 columns by m draw 32 times the phase charge of one (31.99 to 32.02 at the three corners).

Whole-column loads made the phase bench too slow
------------------------------------------------

With the trim DAC and comparator in each of the ten column loads, the phase bench took 3 min 27 s at typical, mostly in the quiet parts of the line, where the unbiased DAC and comparator took many iterations a step. Their PH2 gates are now lumped at 27 fF a column in the line's loads. The bench keeps one whole column on its own sources and fails if the lumped column's charge differs from it by more than 10% on either phase (at most 7% at slow_cold). A run at typical takes about 50 s.

The master's mirror set every column's current
----------------------------------------------

With a reference diode of w=2 um, l=8 um and a mirror of four such devices, 5 seeds at typical gave a mean column current of 0.995 to 1.032 uA, a shift common to all columns. The mirror was made four times larger in area, and the same seeds gave 0.997 to 1.017 uA. The spread between columns, set by the column sources, was 0.41 to 0.48% in both cases.

Mismatch in the headroom figure
-------------------------------

The headroom was first read as the difference between a far-end column and one more source into two diodes in series. With seeds that difference was the two sources' mismatch (-0.9 to +0.1%), not headroom. The headroom is now read from a DC sweep of a single source's drain.

A missing figure left the error count at zero
---------------------------------------------

The benches first built their error count over several lines, each adding to the one before. In a test with the headroom probe left out of a synthetic netlist, the line that read the headroom failed, errors kept the sum of the lines before it, and the bench printed errors = 0. Each group of checks is now a vector of its own, and errors is their sum in one line, so a missing figure leaves errors unset and the run fails. tests/test_driver_benches.py runs each bench's measurement section on synthetic signals with known answers, including a missing input.

Phase-one margin on a shared gamma tap
--------------------------------------

On a tap shared by 256 columns in a uniform image every column's output pulls the tap through its CH and R2 at once, so each column's phase-one loop sees its decoder path and 256 times the tap's impedance as its source. That path lags the loop by a pole at 1/(2 pi (R2 + Rsource) CH) and a zero at 1/(2 pi R2 CH), and with R2 at 100 kOhm the two straddled the unity-gain frequency once the source passed about 100 kOhm. The core_loop deck on the extracted core, with more kit rppd in series with its 20 kOhm source and R2's segments lengthened in a copied netlist, gave:

.. list-table:: Phase-one margin against extra source resistance, extracted core, nominal devices (degrees)
   :header-rows: 1

   * - R2, corner
     - 0
     - 50 kOhm
     - 100 kOhm
     - 150 kOhm
     - 200 kOhm
   * - 100 kOhm, typical
     - 57.9
     - 51.6
     - 47.1
     - 43.8
     - 41.3
   * - 100 kOhm, fast_hot
     - 56.3
     - 50.0
     - 45.6
     - 42.3
     - 39.8
   * - 100 kOhm, sf_hot
     - 49.0
     -
     - 39.7
     - 36.8
     - 34.6
   * - 250 kOhm, typical
     - 61.0
     - 58.6
     - 56.6
     - 54.9
     - 53.5
   * - 250 kOhm, fast_hot
     - 59.1
     - 56.5
     - 54.4
     - 52.6
     - 51.2
   * - 250 kOhm, sf_hot
     - 52.4
     -
     - 48.5
     - 47.1
     - 45.9

R2 is now 250 kOhm (rppd, l=494 um, thirteen segments of 38 um in the drawn core), and the gamma string keeps tap 32 near 310 Ohm, so the other 255 columns add about 80 kOhm. A longer R2 slows CH's charging in phase one, to about 0.57 us with the 20 kOhm source and 0.75 us on the shared tap, which is still settled to microvolts when T1 opens (phase1_error_mv 0.00014 mV at slow_cold, column bench, nominal devices). On the redrawn core the shared-tap loop (bench core_loop_shared, the column and 255 others on tap 32 through their decoder paths) keeps 56.9, 56.6 and 54.9 degrees at typical, slow_cold and fast_hot with nominal devices.

Standby left the slew stage conducting
--------------------------------------

The first standby pulled VBN to ground and nothing else. With the bias gone, the excess-current sinks M8 and M10 stopped before M7 and M9, and the output pair pulled the line up by 350 mV within the phase two in which STBY rose, then 73 mV more in 56 us, with 23 nA from VDD. Clamping the output pair's gates (GC to VDD, GD to VSS) held the line, but the first stage's output TRIMB settled 0.82 V below VDD, and M7 and M9 then carried 3.9 uA into M13, M14 and the clamped gates. Raising TRIMB would have kicked the floating line through the Miller capacitor, so M7 and M9 now share a 4 um header that opens in standby. These figures are from a copy of the untrimmed deck with the standby devices added by hand (extracted core, typical, nominal devices). With the header, the clamps and the VBN pull-down in the core, the standby bench reads 2.0 nA at typical and 6.7 nA at fast_hot (extracted core and schematic core respectively, nominal devices), and the line moves by less than 1.1 mV over 140 us of standby.

A second logic model crashed ngspice
------------------------------------

The first slice gave each of its eight columns its own copy of the logic model, because ngspice's Verilator shim keeps the last output values in one static table per library. With two columns ngspice stopped with a segmentation fault as the transient began, also with each column on a renamed copy of the library, while one column ran. The shim creates its Verilator context inside its setup call and releases it on return, and two such models in one process did not survive that. The slice now runs one model, isabo_cal_slice_cosim, which holds eight instances of the logic. The shim takes ports of at most 32 bits and orders them as it likes, so the model has one 5-bit input and one 10-bit output port a column, and the bench reads their order from the shim's generated headers.

The first calibrated slice with that model (`make slice-calibrated JOBS=6` at commit b92416e, two draws at three corners) ran to its end in every run, but in five of the six runs some columns never raised DONE, and the trim of others was wrong: at typical, draw 1, only columns 1, 6 and 7 raised DONE, and columns 1 and 2 ended 15 to 17 mV low. A rerun of that draw's deck to 70 us with the logic's nets written out showed every column's clock at the model's inputs, but only the column whose first decision changed one output bit (column 7) moved its trim. Each column's clock comes from its own level-down shifter, so the eight clock edges reach the model a few picoseconds apart in one timestep. When one of them changes an output, d_cosim cuts the timestep back to that edge and drops the input events queued behind it, and the edges of the other columns evidently did not reach the model again. The eight logic instances now take the clock, reset, enable and standby of the first column's shifters, so all eight edges are one event, and each keeps its own comparator. The other columns' shifters stay in place as loads. The same deck with that change, run again to 70 us, moved the trim of all eight columns at their first decision. The whole calibrated slice then ran again at commit e00f40b, and all eight columns raised DONE in each of its six runs (crossings record). That rerun also needed the slice bench's check of the aggregate's supply current to allow 0.5 to 1.3 times 248 columns' worth, because a calibrated first column also feeds its trim DAC, and the check read 156 to 173 columns' worth in the first run.

Whole columns made the slice too slow for CI
--------------------------------------------

With eight whole columns (logic, level shifters and buffers) and the aggregate, the slice took 228 s of CPU for 20 us (1691 time points), which is about 35 minutes for a run and four runs in CI. With CAL_EN low the logic and the level shifters only hold their outputs at the rails, so the slice in CI has the analog blocks of each column (core, trim DAC at the first trial code with TRIM_ON low, comparator off, both level-down shifters) with those outputs tied to the rails, and runs four lines after a warm-up line (the full rise and fall and a half step each way). Its first version, with six lines, took 12 minutes a run in the first clean-clone CI run with it, where the slice's four runs started last and set the run's length (1559 s for the column's configuration). The calibrated slice, outside CI, keeps the whole columns.

Shared tap in the driver's prediction
-------------------------------------

In a uniform image all 256 columns change level together. In phase one plate B then relaxes towards VIN through R2, the column's decoder path and 256 times the Thevenin impedance of its tap, while INN follows OUT and pushes plate B through CH. With a level step made at PH1 rising and T1 opening T = 9.9 us later, the charge left on CH is::

    e = step x (exp(-T / tau) - CH / (CH + C_plate) x exp(-(T - t_b) / tau)),   tau = (R2 + R_path + 256 R_tap) x (CH + C_plate)

where t_b is the buffer's delay, the time of the single step of OUT that leaves as much on CH as its real response: t_b = tau ln(sum of exp(t / tau) dOUT / step), taken over the response from the step until OUT stays within 1% of its final value, the worse of a full rise and a full fall. The buffer follows VIN, which still carries the source's drop when T1 opens, so the output error in phase two is -e x R2 / (R2 + R_path + 256 R_tap). A late buffer leaves plate B past the new level, so a rise leaves the output high. A column's current into VIN at the end of phase two, drawn by all 256 columns through the tap, moves VIN by -(R_path + 256 R_tap) times that current, which adds directly. Both parts are common to all columns, so they move the driver's mean and leave its spread alone. The calibration is made on a steady level and does not see them.

The first version of this term took t_b as the whole time to the 1% band (3.05 us at typical), which gave 0.070 mV at typical and 0.47 mV at slow_cold for a full rise (model bench, nominal run). The gamma bench, whose column on the shared tap differs from the same column on its own 20 kOhm by 0.41 uV at typical (steps of 0.55 V, schematic core), showed that this overstates the term by far, because most of OUT's motion is over well before the band is reached. The delay weighed by exp(t / tau) is 1.2 us at typical.

Every figure comes from the nominal run of the model bench at the same corner. A deck of the driver's blocks (benches/driver.sp) measures the string's current at the operating point and the Thevenin impedance of tap 32 from an .ac probe, with the reference buffers' 100 Ohm and the references trimmed as in the gamma bench, the decoder path's resistance at each level from 1 uA drawn through it, R2 copied from the core's netlist with 1 uA through it, and the buffer's settling from full steps at PH1 rising on a column with the 20 kOhm source. CH and the plate wiring are the model's own. Tap 32 is the string's worst tap and is used at every level. Each level is taken after the largest step into it (1.3 V after a fall from 2.4 V, 2.4 V after a rise from 1.3 V, 1.85 V after a rise from 1.3 V). The printed tap_term_mv is the worst level with a full 1.1 V rise.

.. list-table:: Model bench, nominal runs, extracted core with the other blocks as schematics
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - tap 32 Thevenin impedance (Ohm)
     - 309.5
     - 335.1
     - 283.8
   * - string current (mA)
     - 1.059
     - 0.978
     - 1.154
   * - decoder path at 1.3 / 1.85 / 2.4 V (kOhm)
     - 7.26 / 9.00 / 12.62
     - 8.26 / 15.16 / 12.77
     - 7.01 / 7.59 / 9.31
   * - R2 (kOhm)
     - 252.7
     - 275.9
     - 230.0
   * - buffer within 1% of a full step (us)
     - 3.05
     - 3.44
     - 2.76
   * - buffer delay, worst level (us)
     - 1.23
     - 1.33
     - 1.11
   * - time constant, worst level (us)
     - 0.723
     - 0.866
     - 0.593
   * - a column's current into VIN at the end of phase two (pA)
     - 85.0
     - 85.0
     - 83.8
   * - tap deviation, worst level (uV)
     - 7.8
     - 8.6
     - 6.9
   * - tap term, worst level, full 1.1 V rise, tap_term_mv (mV)
     - 0.0040
     - 0.0223
     - 0.0066
   * - driver's mean trimmed residual, worst level, column_mean_trimmed_mv (mV)
     - 0.462
     - 0.264
     - 0.527

The runs were `signoff sim signoff/isabo.toml model --corner CORNER --samples 0`. At typical the mean trimmed residual was 0.458 mV without the tap term, and the spread is unchanged (column_sigma_mv 0.377 mV). The current into VIN includes rshunt's 1 pA/V on each node of R2's extracted chain, so the deviation is an upper estimate. The driver deck takes about 40 s, and the nominal run took 6 min 2 s at typical with one other simulation beside it.

Supply current of the driver
----------------------------

The driver's VDD current is counted from block figures of the same nominal run. A full update writes 256 lines of 20 us once a second, and the driver rests in standby for the rest of the second. The driver that is always on stays in the writing state all second, string included, because its columns keep driving their lines from the taps.

.. list-table:: Model bench, nominal run, typical, extracted core with the other blocks as schematics
   :header-rows: 1

   * - part
     - writing
     - standby
   * - 256 columns
     - 3133 uA (12.24 uA each)
     - 576 nA (2.25 nA each)
   * - 256 bias sources
     - 257 uA (1.006 uA each)
     - 4.3 nA
   * - gamma string
     - 1059 uA
     - off
   * - bias master
     - 4.02 uA
     - 0.05 nA
   * - both phase buffers
     - 6.40 uA
     - 0.19 nA
   * - driver
     - 4460 uA (driver_always_on_ua)
     - 580 nA (driver_standby_na)

With one update a second the driver draws 23.4 uA on average (driver_update_ua), of which 22.8 uA is the 5.12 ms of writing, against 4.46 mA always on. The column bench's iq_ua, 13.7 uA in the release run, is measured on the whole column in the last line of its own run. The 1.5 uA between the two was not traced, and at 13.7 uA a column the update figure would be 25.3 uA.

.. list-table:: Model bench, nominal runs, extracted core with the other blocks as schematics
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - one update a second, driver_update_ua (uA)
     - 23.4
     - 22.0
     - 25.9
   * - always on, driver_always_on_ua (mA)
     - 4.46
     - 4.19
     - 4.71
   * - standby, driver_standby_na (nA)
     - 580
     - 511
     - 1768
   * - a column writing, column_active_ua (uA)
     - 12.24
     - 11.51
     - 12.85
   * - a column in standby, column_standby_na (nA)
     - 2.25
     - 1.98
     - 6.86
   * - a column in standby at DC, column_standby_dc_ua (uA)
     - 8.96
     - 2.72
     - 15.4
   * - one update a second with the DC standby, driver_update_dc_ua (uA)
     - 2304
     - 713
     - 3959

The parts are taken as follows.

* Column: the core, trim DAC (code 16, TRIM_ON high), comparator (off) and the ten level-up shifters on the column's own VDD source, averaged over one line at 1.85 V with no level step, four phase edges included. The logic, its standard-cell buffers and the two level-down shifters run from VDDD and are left out, as is every VDDD current. The logic's own current at a 50 kHz clock is below 10 nA.
* Bias: each column's 1 uA comes from VDD through its own isabo_bias_tap on the master's line. One source is simulated and counted 256 times, because the line carries no DC current.
* String: the current of the 1.04 kOhm string between the references at the operating point. The reference buffers, the 1 uA reference into the master and the timing generator are not designed here and are left out. If the reference keeps flowing from VDD through standby, it adds 1 uA to both figures.
* Phase buffers: both isabo_phase_driver with their 10.24 mm lines and a lumped load of 68 fF a column on PH1 and 63 fF on PH2 (the phase bench's charges at typical on the extracted core), averaged over the same line.
* Standby: 60 to 100 us after STBY, as the standby bench reads it, with the phases stopped low, the master and all sources in standby and the string off, because the driver switches its references off.

A uniform image draws no current to move the data lines. Every full rising step of a line takes 22 pC from VDD (20 pF of line), so an image that alternates 1.3 and 2.4 V on every line adds about 0.55 uA a column while writing, 141 uA for the driver, or 0.7 uA to the update figure.

First-stage output floats in standby
------------------------------------

An operating point of the column in standby (STBYH high, phases low, bias off) draws 8.96 uA at typical, 2.72 uA at slow_cold and 15.4 uA at fast_hot (column_standby_dc_ua), against 2.25, 1.98 and 6.86 nA measured 60 to 100 us after entering standby in a transient (model bench, nominal runs). On the core's schematic alone at typical, the first-stage output (TRIMB) sits near 1.0 V. M7 and M9 then conduct, and current flows from VDD through the diode M14, through M9 backwards into the header's node VDDS, through M7 into the diode M13, and through the mirrors M15 and M17 into the clamps on GC and GD (2.4 to 2.6 uA in each path, core schematic alone, typical, nominal devices). None of these paths passes the header, which carries 0.14 pA.

TRIMB is high-impedance in standby, so at DC its level is set by leakage alone, and rshunt (1 pA/V at every node) is part of that leakage. With rshunt at 1e11, 1e12 and 1e13 Ohm the operating point put TRIMB at 1.08, 1.04 and 0.99 V and drew 6.6, 7.4 and 8.4 uA, and at 1e15 Ohm only the transient operating point converged, with TRIMB at 3.07 V and 0.6 nA (core schematic alone, typical, outside the project). The standby bench reads its current within 135 us of entering standby, which at sub-picoampere currents on several picofarads is far too short for TRIMB to leave its active level (an estimate, not simulated). A standby of most of a second, as in a display updated once a second, gives it time to drift, and the direction is set by leakage that the kit models only roughly. A defined level on TRIMB, or on GA and GB, in standby is needed to make the standby current a property of the design. The model bench prints the DC figure as column_standby_dc_ua and the update figure with it as driver_update_dc_ua. The driver's figures above use the transient figure.

Every one of those paths starts at VDD in the excess mirror M14 and M17, outside the header, so M14 and M17 now take their sources from the header's node VDDS as well, and the header has two fingers (8 um) for their current while writing. The slew stage then has no path to VDD in standby, whatever level TRIMB leaks to. The same standby operating point (core, trim DAC at the first trial code and comparator off, core schematic, rshunt 1e12 Ohm, a deck outside the project) drew 9.67 uA before the change and 1.29 nA after it at typical, and 1.17 nA at slow_cold and 2.16 nA at fast_hot, with TRIMB still near 0.93 V.

Trim bits and the phase-line taps shared names
----------------------------------------------

In the first driver deck the taps of the PH2 line were named b1 to b8, and ngspice's node names ignore case, so B1 to B4 of the trim DAC were tied to the PH2 line. The column drew 75 uA, because the level-up shifter for B4 fought the line. The line taps are now named one1 to one8 and two1 to two8.

Phase-two operating point fell back on a transient one
------------------------------------------------------

An operating point with PH2 held high, which read VIN's current in phase two, failed gmin and source stepping and finished as a transient operating point, which voids the run. The current is now read in the transient, through a zero-volt source in VIN's lead, as its mean over the last 4.8 us of the first line's phase two. Read at the level's source instead, it also held the source resistor's own leakage, which never reaches VIN (90.5 pA there against 85.0 pA in VIN's lead, typical).

The model's spread beside the slice
-----------------------------------

scripts/slice_record.py prints the model's untrimmed sigma at 1.85 V over 256 columns (column_sigma_static_mid_mv, the mismatch of the block figures alone, and column_sigma_untrimmed_mid_mv, with the noise estimates of each line) beside the slice's column_spread_mv over its eight columns, with the number of columns behind each. A sign-off run's spec/values.csv holds only the rows, and no row reads these figures, so the script checks that values.csv is well formed and reads the figures from the lines each bench printed in the same run (spec/model/typical/command.log and spec/slice/typical/command.log). A missing or garbled file, figure or column list stops it with a message and a non-zero exit. Without mismatch the slice's eight columns are alike, so the comparison with the model's mismatch needs a slice run with seeds (spec/slice/typical_sample_N, chosen with --slice-where).

Model deck's phase-two operating point in one draw
--------------------------------------------------

In the first clean-clone CI run with the standby devices and the longer R2 (commit ecfe356), seed 3 of the model bench lost its run: the operating point of the phase-two .ac that measures the hold's share of INN, with INN held only by rhold (100 MOhm to OUT), failed dynamic and true gmin stepping and source stepping, and fell back on a transient operating point, which the bench refuses. More gmin and source steps or more iterations did not help. With rhold at 30 MOhm, still 40 times CH's impedance at 100 kHz, every stepping converged, and the three shares moved by at most 6e-6 (that seed's deck, typical, outside the project). The model bench then ran all ten seeds in the CI run at commit 46bd9e9.

Trim DAC drawn to the column pitch
----------------------------------

The trim DAC is drawn by layout/isabo_trim_dac.tcl to the column's 40 um, 162 um tall (6,480 um2). The 35 unit sinks and the half unit are placed in two rows of 21 slots at the bottom of the block, with their 40 um channels along the column, and the five logic rows are placed above them, so TRIMA and TRIMB leave the top edge next to the core and B0 to B4, H and TRIM_ON enter at the bottom edge from the level shifters. Every slot pairs with its point reflection through the array's centre and both slots of a pair hold the same bit, so bits 1 to 4 and the four feed units share one centroid. The half unit fills the centre slot of both rows, bit 0 sits beside it with a dummy as its reflection, and each row ends in a dummy at both sides. The cancellation sources are interleaved around their diode, A B D B A in one row and B A A B in the next.

The six estimated wire loads of the schematic (15 fF on each bus, 10 fF on vbp and on foot, 5 fF on enable and on enable_bar) were removed, because the extraction now gives the wiring. None of them was a timing load. The foot switch is drawn as four fingers of 1 um, and each cancellation source as two fingers of 0.98 um and two of 0.99 um, because the PCell draws widths on a 10 nm grid. The totals equal the schematic's, and the schematic is otherwise unchanged.

Stubs of two rows met in a shared channel
-----------------------------------------

Flipping alternate logic rows, so that neighbouring rows share one routing channel, took the trim DAC from 162 to 152 um, but LVS then found TRIMA and TRIMB shorted to VSS. Rows of equal finger pitch put their source and drain stubs at the same x, and in the shared channel one row's stubs rise past the tracks that the other row's stubs fall to. DRC cannot see such a short, because the two stubs merge into one shape. The logic rows keep a channel each. The array's middle channel is still shared by the drains of both array rows, whose stubs lie 0.19 um apart, so its tracks are ordered such that wherever the two slots of a column hold different bits, row 1's track lies below row 2's.

Lines across the array coupled into VBN
---------------------------------------

The first extracted trim DAC read a VBN step of 9.5 mV at PH2 rising in the trim_dac bench at typical, against 0.21 mV for the schematic with its estimated wire loads, and in the column bench at typical (nominal devices, extracted core and DAC) the far end dipped by 4.3 to 6.4 mV after each PH2 rising edge, so settle_us read 0.36 us where the schematic DAC gives 0 us. Two paths were found by tying nets of the extracted netlist in copies of the bench deck.

The bit inputs, TRIM_ON and the phase lines cross the unit array on metal4, right over the unit gates, at about 1 fF each to VBN, and the bits change 100 ns before PH2 rises. Metal3 plates on VSS now lie between the unit gates and those lines, which takes each bit's coupling to VBN to 0.2 to 0.3 fF and PH2's from 0.98 to 0.35 fF. The step fell to 8.3 mV and settle_us to 0.31 us.

The larger path is the strip itself. The PH1 line runs 0.4 um from VBN over the block's whole height, with 20.2 fF to VBN and 20.2 fF to PH2 in this block alone. PH1 is not a port of the trim DAC, so in the extracted netlist that line floats and carries PH2's edges on to VBN. With PH1 and the other unlabelled lines (HOLD, STBY, VDDD) tied to VSS in a copy of the deck, the step is 1.6 mV, and in a copy of the column deck so tied the far end's excursions after PH2 rising are those of the schematic DAC again (+0.6 to +2.3 mV and -1.5 mV) and settle_us reads 0 us. In the stacked column the line is PH1 itself, so VBN takes PH1's edges through those 20 fF instead. The lines' places are fixed by the strip, so this path cannot be mended inside the block. The strip was then changed (note on the strip's shared lines below), and the trim_dac bench reads a VBN step of 1.5 to 2.0 mV on the extracted DAC at the three corners (signoff sim at commit 9c4c1e5).

Level shifters drawn to the column strip
----------------------------------------

Both shifters are full-width slices of the 40 um strip, drawn by layout/isabo_level_up.tcl and layout/isabo_level_down.tcl with the drawing procedures of layout/shifter.tcl. Each cell holds one row of thick-oxide fingers on metal1 to metal3, with the source and drain tracks on metal3 under the row and the gate tracks over it. The 2 um devices of the schematic (the level-up's pull-downs, the level-down's PMOS) are drawn as two 1 um fingers each, which keeps the row 1 um high, and LVS merges the parallel fingers. Every PMOS group has its own n-well (VDDD for the inverters, VDD for the latch loads), and each group has a tie strip under it.

Core drawn to the column strip
------------------------------

The core is drawn 40 um wide to the column strip (layout/strip.tcl), 213 um tall, 8,520 um2 of strip. Its transistors stand in bands of one or two groups, each band between a source and drain channel below and a gate channel on metal3 above, and the MIM capacitors lie over the bands. From the bottom, the bands are:

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - height (um)
     - area (um2)
     - wiring (fF)
   * - isabo_level_up
     - 40
     - 6.8
     - 272
     - 33.5
   * - isabo_level_down
     - 40
     - 5.5
     - 220
     - 21.1

The wiring figure is the sum of the extracted wire capacitances (wiring_fF of the level-shifter sign-off run), and the area is the strip's pitch times the height. VDDD, VDD, VSS and HOLD reach the shared metal4 lines through a via3 at each line's x, and IN and OUT are metal3 bars from x = 10 to 34 um, so that the column can drop a via onto any metal4 track above them. No metal4 is drawn apart from the shared lines. Each n-well stays 0.9 um inside the cell's lower and upper edges, because a VDDD well and a VDD well of two stacked cells must be 1.8 um apart. The height is rounded up to 0.1 um.

The schematics lost their estimated wire loads (1 fF on the level-up's inverted input, 2 fF on its latch node, 1 fF on the level-down's middle node), because extraction now gives them. Nothing else in either schematic changed.

Two rule failures were met. In the first drawing the source and drain pads of the 0.3 um latch loads came within 0.1 um of the metal1 on the gate contact, which the kit's generator draws just over the diffusion (M1.b). A finger narrower than 0.43 um now has its pads lowered below the diffusion. When the gate tracks were moved down to the gate contacts, the metal2 between via1 and via2 on a 1 um finger shrank to 0.3 by 0.3 um, under the 0.144 um2 minimum area (M2.d). Every metal2 stub is now at least 0.5 um long.

A stack of two level-downs, two level-ups and another level-down, with a second such column beside it, had no violation in the kit's three KLayout decks (a check outside the project). The level-shifter configuration (signoff/level_shifters.toml) ends SIGNOFF PASS with both cells extracted.

.. list-table:: Level-shifter bench on the extracted cells, nominal devices, worst of the corner and the four supply extremes
   :header-rows: 1

   * - corner
     - up rise (ns)
     - up fall (ns)
     - down fall (ns)
     - static (nA)
   * - typical
     - 2.98
     - 3.27
     - 5.83
     - 0.077
   * - slow_cold
     - 3.27
     - 5.07
     - 6.60
     - 0.077
   * - fast_hot
     - 2.88
     - 2.31
     - 5.32
     - 0.198

On the schematic with its wire estimates the same bench gave 1.79 ns and 1.45 ns at typical for the level-up. The edges of the extracted cells are slower because the latch node and the output carry more wire, and the slowest edge (6.6 ns) is well inside the bench's 50 ns limit. The level-down's rising delay is not shown, because its first inverter switches near VDDD/2, before its input crosses VDD/2, and the bench reads a negative delay. The same bench on the extracted cells at the eight corners of the crossings configuration (sf and fs, cold and hot, fast and hot at 3.0 V, slow and cold at 3.6 V, passives against transistors), in a copy of that configuration with the shifters' layout entries added, had no error. At sf, -20 C, 3.6 V and VDDD at 1.08 V, the near tie between the level-up's pull-down and its load, the level-up's slowest edge was 3.31 ns.

The column's benches were run once each at typical with nominal devices on the extracted core (signoff sim on the column's configuration), with the level shifters extracted and, for comparison, from their schematics with the wire estimates. The column bench gave the same residual (0.516 mV), calibration time (219.7 us), phase-one settling (3.59 us) and quiescent current (13.71 uA) to within 0.001 uA. The supply-order bench gave 11.573 uA and no error in both cases. The logic co-simulation had no error in both, and its VDDD current rose from 1.67 to 2.67 nA with the extracted shifters.

   * - band
     - devices
   * - bias
     - M1 amid M2a to M2d, two dummies
   * - sinks (two bands)
     - M8 in six units and M10 in seven (0.62 by 4 um), interdigitated, one dummy
   * - output NMOS
     - M13, M15, M18a/b amid the four units of M12, two dummies, the standby clamps on VBN and GD
   * - output PMOS
     - M16a/b amid the four units of M11, two dummies, the header and the clamp on GC
   * - load
     - M5 and M6 in A B B A with dummies, M14 and M17
   * - slew
     - M7 and M9 in A B B A with dummies
   * - resistors
     - R2 in 26 bars of 19 um, RA and RB in two bars each, RBIAS in one, at a 1.2 um pitch
   * - input pair
     - M3 and M4 in A B B A with dummies, in a VSS ring
   * - hold switches
     - T1 to T3, the NMOS halves in a VSS ring and the PMOS halves in a VDD ring
   * - phase inverters
     - the six phase inverters and the standby inverter, with ties of their own

CC and CH are units 28.8 um wide (CC in six, CH in two of 23.13 um) in one column right of the shared lines that are no port of the core (HOLD, STBY and VDDD), with CH over the input pair and the hold switches. CC's bottom plate is OUT. CH's bottom plate is plate B (CHB), so INN lies only on its top plate and on short wiring under the plate. CBIAS is four units 7.2 um wide over the shared lines, its VSS plate towards them, and a VSS plate on metal5 continues over the lines above it. Nets that span bands run on metal4 between x = 17 and 27 or on the core's own column tracks, with the phase nets at the left end of that window and INN, CHB and VINS at the right end. The faults sink_width, miller_on_diode, wide_t1 and skew_reversed were rewritten against the new script and schematic, with the same slips.

The units forced a few schematic changes, each with the same W/L. M8 and M10 are 3.72 and 4.34 um (six and seven units), within 1% of 3.7 and 4.3 um. M16 and M18 are each two devices in series, and M11 and M12 four fingers (see the next note). M3 and M4 are two fingers of 10 um each and M7 and M9 two of 8 um each, and every junction area is that of separate fingers. CC's top plate is TRIMB.

The sign-off run of the core's configuration (`signoff run signoff/core.toml`, extracted core) passed, DRC clean and LVS matched, and three cores placed side by side at the 40 um pitch gave no error in the kit's decks. INN carries 20.5 fF of wiring to nets other than OUT, CHB and the phase nets (the model bench's count), against 26.9 fF in the previous drawing (extracted netlists compared outside the project).

The column rows at typical were run once on each drawing, extracted, with nominal devices (`signoff sim signoff/isabo.toml BENCH --corner typical --samples 0`; core_loop from the core's configuration at its three corners, the rest current on the schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - strip core
     - previous core
   * - core_loop.pm_deg, typical, slow_cold, fast_hot
     - 65.3, 68.5, 60.6 deg
     - 60.9, 60.6, 59.0 deg
   * - core_loop.pm_phase2_deg, typical, slow_cold, fast_hot
     - 66.9, 70.2, 62.3 deg
     - 62.4, 61.9, 60.7 deg
   * - core_loop_shared.pm_shared_deg, typical, fast_hot
     - 61.9, 57.3 deg
     - 57.9, 55.8 deg
   * - column.residual_mv
     - 0.843 mV
     - 0.516 mV
   * - column.settle_us
     - 1.11 us
     - 0 us
   * - column.settle_phase1_us
     - 3.51 us
     - 3.59 us
   * - column.iq_ua
     - 14.16 uA
     - 13.71 uA
   * - column.done_us
     - 219.7 us
     - 219.7 us
   * - untrimmed.residual_mv
     - 0.408 mV
     - 0.564 mV
   * - core_hold.residual_mv
     - 0.396 mV
     - 0.563 mV
   * - overshoot.overshoot_pct
     - 3.05%
     - 0.98%
   * - stability.overshoot_pct
     - 63.7% (missed)
     - 1.17%
   * - standby.standby_na, wake_residual_mv
     - 2.01 nA, 0.842 mV
     - 1.98 nA, 0.515 mV
   * - rest.m11_ua sigma/mean, typical, fast_hot (20 seeds, schematic)
     - 0.090, 0.077
     - 0.119, 0.101

The stability row is missed, and the overshoot and settling figures move, because of VBN's coupling to PH1 (see the note on VBN beside PH1). With that one capacitor taken out of a copy of the extracted netlist, the same decks gave 1.09% overshoot, a settling time of 0 us and 3.8% in the stability bench, while the residuals stayed (column.residual_mv 0.881 mV, wake_residual_mv 0.879 mV).

Rest current with a single short diode unit
-------------------------------------------

The first cut drew each eight-fold output ratio as one unit of l=0.5u for the diode (M16 at 3/0.5, M18 at 1/0.5) amid eight units of the output device. Over 20 seeds of the rest-current bench (schematic), sigma/mean rose from 0.119 to 0.163 at typical and from 0.101 to 0.142 at fast_hot, because the diode's gate area fell to a quarter of the former M16 and M18 at l=1u. At the worst corners of the previous record (0.141 at slow_cold, 0.150 at sf and -20 C), that would have put the row near its limit of 0.2.

Each diode is now two units in series (M16a/b at 6/0.5, M18a/b at 2/0.5), which keeps the former 6/1 and 2/1 and their gate area, and its output device is four such units in parallel, so both sides of every ratio are equal units of one length. The same bench on the committed schematic (`signoff sim signoff/rest.toml rest --samples 20`) gave 0.090 at typical and 0.077 at fast_hot, against 0.119 and 0.101 for the previous schematic in the same runs. At slow_cold, sf_cold and fs_cold it gave 0.102, 0.101 and 0.101 (the previous record's worst was 0.141 at slow_cold).

First strip drawing: ring corners and tie ends
----------------------------------------------

The first DRC run of the strip core found 12 M1.b errors at the corners of the guard rings, where each side's metal1 stopped 0.07 um short of the next side, 14 M1.c1 errors where the tie metal1 ended flush with the contact region, and one M3.d error on a VSS track only as long as its via. LVS then found CC's plates reversed against the schematic, which still named OUT first. The ring sides' metal1 now overlaps at the corners, every tie's metal1 ends 0.05 um past its contacts, a track is at least 0.9 um long, and the schematic names TRIMB first.

Unported shared lines coupled the phase edges into OUT
------------------------------------------------------

On the first extracted strip core, the stability bench at typical missed its row. Besides the steps at PH1 rising (see the next note), the 20 mV falls in phase two read 14 to 15%, against 1.2% for the whole bench before the redrawing. At the PH2 falling edge, OUT dipped by about 4 mV in the last 5 ns of phase two. HOLD, STBY and VDDD run through the core as lines that are no port of it, so they float in its netlist, and the PH2 line drove them in a chain of about 26 fF from line to line, down to VDDD, which CC's plate overlapped (18 fF to OUT, 5.8 fF to CHB). With those couplings taken out of a copy of the extracted netlist (and PH1 to VBN as well), the falls in phase two read 2.7 to 2.8%.

CC and CH now start right of the VDDD line, and CBIAS and a VSS plate on metal5 cover the lines, which leaves 6.3 fF from VDDD to OUT and 2.0 fF to CHB. The same falls then read 3.4 to 3.8% (extracted core, PH1 to VBN taken out of a copy of its netlist). In a column whose lines are driven, this chain does not exist.

VBN beside PH1 in the strip
---------------------------

The strip places the VBN line 0.4 um from the PH1 line over the whole height of every block, which couples them by 27 fF in the core alone. VBN carries CBIAS (1 pF), so each PH1 edge kicks it by about 80 mV, the tail and sink currents jump several times over for tens of nanoseconds, and the excess mirrors take about a microsecond to recover. On the extracted strip core at typical, the stability bench read 63.7% (the 20 mV steps at PH1 rising; 1.2% before the redrawing), and with only that capacitor taken out of a copy of the netlist, the same steps read 2.4 to 2.6%. The overshoot bench read 5.21% at fast_hot, past its row (1.62% with the capacitor taken out, 1.11% before the redrawing), and 2.16% at slow_cold. The core could not move the line. The strip was then changed: VBN lies 2 um from PH1 and a block draws only its own lines (note on the strip's shared lines below), and the CI run at commit 505d628 read stability 6.89% and overshoot 1.89% at worst.

Drawn comparator
----------------

The comparator is drawn to the column strip by layout/isabo_comparator.tcl, 40 um wide and 225 um tall (9,000 um2 of the strip, and the drawn shapes span 39 by 225 um, 8,775 um2). INA, INB, EN, SWAP and OUT are pins on the bottom edge, on the strip's tracks VIN, OUT, COMP_EN, SWAP and COMPOUT, and INB carries the column's OUT on to the top edge. From the bottom, the rows hold the strobe and control inverters with the input switches, the local bias with the tail, and the input pair. The load bank follows, and the regenerative latch, its buffers, the holding latch and the output inverter are at the top. A channel of metal3 tracks between two rows serves the gates of the lower row and the sources and drains of the upper one, and nets that reach several channels rise on metal4 spines between x = 17 and 27 um.

=================  ==========================================================================
device             drawn as
=================  ==========================================================================
XMINP, XMINN       four fingers of 8 by 2 um each, A B B A A B B A, with a dummy finger at each end
XRLP, XRLN         nine rppd segments of 1 by 127.78 um each (1150.02 um), alternating across one bank of twenty bars 1.9 um apart, with a dummy bar on VSS at each end
XMTAIL             two fingers of 4 by 4 um
XMCSET, XMCRST     one gate of 2 by 2 um each
=================  ==========================================================================

The bars of XRLN sit 1 um higher than those of XRLP, so the metal2 jumpers of each meander pass over the other's bars clear of its heads. LVS merges the fingers and the segments, so the schematic keeps one device each. The bank takes 141 um of the height, and its twenty bars already fill the width at the SalBlock spacing, so a shorter bank needs narrower loads.

The schematic lost its estimated wire loads. XCSET and XCRST, 20 fF of cparasitic on SETN and RSTN, were timing loads rather than wiring. They are now XMCSET and XMCRST, an sg13_hv_nmos gate of 2 by 2 um on each node with source, drain and body on VSS, about 19 fF with the node high. A MOS gate has no inner node, unlike the MIM capacitor that stopped the model bench (see the note on MIM loads on the comparator latch). The extraction adds about 28 fF of wiring to each of the two nodes.

Block bench, nominal devices. The schematic figures are from ``signoff sim signoff/comparator.toml comparator --schematic`` with the gates in place of the 20 fF loads, and the extracted ones from ``signoff run signoff/comparator.toml`` at commit 88e19e3, which ended SIGNOFF PASS.

==========  =========  ======  ==========  ==========  ===========  ===========  ========  ===========
corner      netlist    errors  offset_mv   residue_mv  decision_ns  preamp_gain  noise_uv  vbn_kick_mv
==========  =========  ======  ==========  ==========  ===========  ===========  ========  ===========
typical     schematic  0       0           0.070       3.8          13.58        72.7      0.77
typical     extracted  0       -0.711      -0.016      8.6          13.42        62.4      40.7
slow_cold   schematic  0       0           0.039       4.1          15.80        66.6      0.66
slow_cold   extracted  0       -0.594      0.008       9.4          15.63        57.1      33.8
fast_hot    schematic  0       0           0.086       3.8          11.26        86.1      0.95
fast_hot    extracted  0       -0.977      -0.078      8.3          11.11        74.2      48.9
==========  =========  ======  ==========  ==========  ===========  ===========  ========  ===========

The swap cancels the layout's offset of up to 1 mV. The decision is slower, and OUT alone now carries about 40 fF of its own track down to the bottom edge. The noise estimate falls with the preamplifier's bandwidth, which the wiring on PREP and PREN narrows. The column bench at typical on the extracted core and comparator gave 0.515 mV (0.516 mV with the comparator's schematic, in the sign-off run of the column at commit 2f83967), 219.7 us to DONE and 13.69 uA. With five seeds it gave 0.37 to 1.03 mV, against 0.37 to 1.08 mV in that run. The seeds draw other samples on the drawn comparator, which has more devices than its schematic. At slow_cold and fast_hot with nominal devices, the column bench gave 0.80 and 1.31 mV, against 0.48 and 0.41 mV with the comparator's schematic in that run (0.41 mV at fast_hot also in a run of the column with the gates in place of the 20 fF loads). With the floating strip lines tied to VSS, fast_hot still gave 1.31 mV. With the bench's two source resistors exchanged, as INA and INB see them in the column, the extracted comparator's residue at fast_hot was 0.047 mV (-0.086 mV on the schematic), so the residue does not explain the difference. The likelier cause is the layout's offset of about 1 mV, which sends the two searches to different codes where the schematic's sends them to one, but that was not shown. Every figure is inside the 4 mV limit. At typical with nominal devices, the standby bench gave 2.14 nA from VDD in standby (1.98 nA in that run) and 0.514 mV on waking, and the supply-order bench gave no error and 11.57 uA, as before.

Strobe kicked the preamplifier through a neighbouring spine
-----------------------------------------------------------

The first extracted comparator made 5 to 7 wrong decisions out of 16 at the three corners. Its spines were handed out in order of height, which put PREN beside STROBE and PREP beside ENN over the whole load bank, 27 fF each. At typical, the strobe edge raised PREN by 95 mV and the latch decided against a 16 mV input, whose preamplified difference was 213 mV. PREP and PREN now run on spines of their own at x = 19.2 and 19.8 um, between the empty TRIMA and TRIMB tracks, and the slots beside them stay empty. Their largest couplings to a net that moves at the decision are now 0.6 fF (to XP and XN) and 0.3 fF (to STROBE), and no decision is wrong at the three corners.

A low output read as a failed measure
-------------------------------------

The same run printed 'search failed'. With the extracted block, a low OUT read -89 nV at the end of a trial, and the bench took every reading below zero for the -1 that a failed meas leaves. It now counts a reading below -0.5 V as a failed measure.

Input tracks under the floating strip lines
-------------------------------------------

Once its decisions were right, the extracted comparator left a residue of -0.68 mV after the two searches at typical, against 0.07 mV on the schematic and 0.2 mV in the budget. The column bench at typical then gave 1.31 mV. The input switches and the first fingers of the input pair sat under the strip's PH1, HOLD, STBY and VDDD lines. Those lines are not ports of the comparator, so they float in its extraction and carried the PH2 edge at the decision onto the inputs. With the four lines tied to VSS in a copy of the extracted netlist, the residue was -0.23 mV. The input switches now sit at the right-hand end of their rows and the pair's row starts at x = 5.2 um, so no input track passes under a shared line, and the inputs' couplings to PH2 (0.08 to 0.30 fF each) are gone. The residue is now -0.016 mV, and the column bench at typical gives 0.515 mV.

Floating strip lines couple PH2 onto VBN
----------------------------------------

In the extracted comparator, PH1 lies 0.4 um from both VBN and PH2 over the block's 225 um, with 28 fF to each. Because PH1 floats in the block, each PH2 edge moves VBN. This is 40 mV in the block bench against 0.8 mV on the schematic. In the column bench at typical, the far end leaves the 4 mV band for 0.37 us after PH2 rises (settle_us), against 0 with the comparator's schematic. With the four lines tied to VSS in a copy of the extracted netlist, the kick was 0.9 mV and settle_us 0. In the drawn column PH1 is driven, and PH1's own edges reach VBN through about 0.12 fF per um of the strip's height. The strip was then changed so that a block draws only its own lines and VBN lies 2 um from PH1 (note on the strip's shared lines below); the comparator bench then read a VBN kick of 7.6 to 11 mV on the extracted block at the three corners (signoff sim at commit 9c4c1e5).

Shared lines of the strip
-------------------------

The first strip ran VBN, PH1, PH2, HOLD, STBY and VDDD at a 1 um pitch beside VSS on the left of every block, and every block drew all of them, labelled only where they were its ports. Two faults came out of the first extracted blocks. VBN lay 0.4 um from PH1 over the whole height of each block (20 fF in the trim DAC, 27 fF in the core, 28 fF in the comparator), and VBN holds little more than CBIAS, so each phase edge kicked the bias by tens of millivolts; in the column on the extracted core, the stability bench read 63.7% at typical. The lines that were not a block's ports floated in its extraction, and a phase edge passed from one to the next into whatever lay under them.

A block now draws only the lines that are its ports. VDDD, HOLD and STBY serve only the level shifters at the bottom of the strip, so above them their tracks stay empty and the column draws past a block only what it needs. The order of the lines took four tries, each judged by the core's extracted couplings and the stability and phase-driver benches at typical (signoff sim, nominal devices). PH2 at 0.6 um from the core's MIM column gave OUT 8.9 fF from PH2, and the line's first 4 pF jumped 7 mV at the end of phase two (stability 39% on the down steps made in phase two). PH1 and PH2 side by side at 0.4 um coupled 9 fF a column more than with HOLD between them, and over 256 columns PH2's rise lifted the resting PH1 line past 10% of VDD at the far end, which the phase-driver bench counted as two errors. VBN at 1.4 um from PH1 took 8.1 fF, and the kick at PH1's fall lifted the stability bench to 9.5% at fast_hot on the steps made in phase one. The strip now runs VSS, VBN, VDDD, PH1, HOLD, PH2 and STBY at x = 1.3 to 8.4 um: VBN takes 5.8 fF from PH1, PH1 9.4 fF from PH2, and OUT 2.0 fF from PH2. The core's own wiring of OUT beside the phase inverters' outputs (about 2 fF each to p1fb, p1sb and p2fb, against 0.1 fF in the previous core) adds to the kicks.

The column on every extracted block
-----------------------------------

With the trim DAC, the comparator and both level shifters extracted in the column's configuration as well as the core, the clean-clone CI run at commit fb252a6 took 2,591 s, against 1,534 s before. The column's runs took 15,700 s of CPU against 9,300 s, and each of the slice's four runs 17 minutes against 9.5, because every one of the eight real columns now carries the extracted DAC and comparator, about 1,000 more capacitors a column. The slice's runs also started last, 1,150 s into the run, because signoff starts benches in the order of the rows, and the slice's row was the first of the project's own only after the area rows. Three rows failed in that run: the two crossing rows gave no figure (at slow_cold the comparator's output was between the rails when the bench read a decision), model_error read 0.43 mV against 0.25 mV at typical, and two of the phase-driver bench's runs passed its 3 minutes. The column's configuration now simulates the core extracted and the other blocks as schematics, as before, the slice's row comes first among the project's rows, and the column on every extracted block stands in the pending list. model_error still reads 0.41 to 0.44 mV with the redrawn core alone (model bench, seeds 1 and 2, typical), so that miss belongs to the redrawn core, not to the other blocks, and it stands in the pending list with its figure.
