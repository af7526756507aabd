Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it. Each finding below gives the failing case, its severity, what was done and the test or run that covers it. Findings R1 to R10 come from the first review of the plan. S1 to S4 come from a second reading of the plan and the specification, in which no simulation was run. T1 to T5 come from the review of the first whole column, which read the as-built netlists and ran the column at further corners and seeds. U1 to U11 come from the review of the first release, which read the whole project and ran the extracted column at further gray levels, corners and seeds. V1 to V6 come from the review of the rebuilt model and the settling step, which read the project, ran the extracted column at other gray levels, corners and seeds, and ran small decks of the input device and of one level-up shifter without its logic supply.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - In phase one, CH joins OUT to VIN behind the 20 kOhm source, a path from the output back to the non-inverting input. A loop tuned without it overshoots by 7 to 28%.
     - serious
     - The phase-one loop is compensated with the path in place. The Miller capacitor sets the unity-gain frequency near 0.45 MHz, the input pair is degenerated, and a 100 kOhm resistor in series with T2 keeps the output's pull on VIN small above 0.4 MHz.
     - Row phase_margin_one (block bench core_loop with the 20 kOhm source, CH, T2 and the line in place, every corner, extracted core); overshoot and stability benches, which keep the 20 kOhm source and CH.
   * - R2
     - A 2.4 V line after 1.3 V at slow_cold. An approach time constant of 3 us leaves about 1 mV when T1 opens, and the hold returns it in phase two.
     - moderate
     - The near end must be within 0.3 mV of its final value when T1 opens after a full step.
     - Figure phase1_error_mv of the column bench, the worse of the rising and the falling full step.
   * - R3
     - Each search stops at the code below the crossing, so the rounded mean keeps an error of 1 to 1.5 steps.
     - serious
     - Superseded by S1.
     - As S1.
   * - R4
     - Steering all 31 units puts about 0.5 uA of common-mode current on each load node of the first stage, enough to move the output stage's rest point in every phase two.
     - serious
     - Fixed cancellation sources of 15.75 units into each node, from the same bias and switched with the same enable. Outside phase two the sinks and the sources are parked together on the cancellation bias.
     - Row trim_dac_common_mode (block bench trim_dac, every corner); rest-current bench, whose rest currents are the lesser of codes 0 and 31; column bench iq_ua.
   * - R5
     - M7 and M9 gated from the mirror diode give a dead zone of 2 dI/gm, several millivolts, and a held value that depends on the direction of approach.
     - serious
     - M7 and M9 take their gates from the first-stage output (drain of M6), so the dead zone is divided by the first stage's gain.
     - Column and untrimmed benches, whose sequences reach 1.85 V from below and from above; residual rows with mismatch seeds.
   * - R6
     - Calibrated at -20 C and used at 85 C, the trim grows with 1/(gm/ID) and leaves new error.
     - serious
     - Closed with S3 and T5.
     - Rows crossing_cold_to_hot and crossing_hot_to_cold.
   * - R7
     - CAL_EN raised 2 us after a PH2 falling edge. The first decision reads a latch strobed while the comparator was off.
     - serious
     - After CAL_EN is sampled high, the first trial is held with the comparator on for one line before the first decision. CAL_EN counts only as sampled.
     - Block bench logic_cosim (CAL_EN low, then raised). The logic's self-checking bench is not built yet and is listed.
   * - R8
     - Without trim, the hold's correction at the start of phase two reads as overshoot, and a response that stops short reads negative.
     - moderate
     - Each step is measured within its own phase against the mean of that phase's last 50 ns. A response that never passes its final value reads 0.
     - tests/test_measure.py: a shifted plateau reads 0, a 4% overshoot reads 4 in both directions, a response that stops short reads 0.
   * - R9
     - A configuration of kind models runs no DRC, LVS or extraction, so a drawn core would never be checked against its schematic.
     - serious
     - The core is drawn. It has its layout key in the column's configuration, so every row simulates the extracted core, and a configuration of kind analog runs DRC, LVS and extraction with one row on the core alone.
     - signoff run of the core's configuration in CI (DRC, LVS, extraction, phase_margin at three corners); the planted layout fault sink_width.
   * - R10
     - The CPU budget was too small for the plan's own ceilings.
     - moderate
     - The column run was timed at slow_cold and the ceilings recounted. Circuit faults aim at the short benches.
     - CI wall time, written in the README.
   * - S1
     - Ideal trim at code 18.4 and no comparator offset. With half a step added to every trial the search keeps 16, drops 24, 20 and 18, keeps 17, and ends at 17. Each search ends 0.5 to 1.5 steps low whatever the polarity, and so does the mean.
     - serious
     - Trials run without the half step. The sum of the two codes plus one is applied in half steps, so the applied trim is the mean of the two codes plus half a step, within half a step of the ideal value.
     - Block bench logic_cosim (ideal trim 18.4 with a comparator offset of 1.3 steps ends at 18.5); column bench at every corner.
   * - S2
     - A reset shorter than a line, released just before PH1 falls. No PH2 has passed with the comparator on, yet the first sampling edge takes the stale latch value as the first decision.
     - serious
     - The first sampling edge after reset release takes no decision; it only leaves the armed state. The ten decisions fall on the second to eleventh edges, so DONE rises within 11 lines (220 us) of release.
     - Block bench logic_cosim (a 6 us reset released just after an edge); column bench done_us with reset released 0.3 us after a PH1 falling edge.
   * - S3
     - Calibrated at -20 C with a 3 mV untrimmed residual, then warmed to 85 C. The trim is worth 1.4 times as much and overcorrects by 1.2 mV, which the 4 mV budget does not hold.
     - serious
     - The untrimmed residual of this core stays below 1 mV, so the searches end within 1.5 half steps of zero trim and the crossing moves the residual by about 0.3 mV per half step. The temperature-crossing benches run the case.
     - Rows crossing_cold_to_hot and crossing_hot_to_cold (5 seeds at slow_cold and fast_hot, extracted core).
   * - S4
     - No bench drives the full falling step from 2.4 V to 1.3 V, whose recovery differs from the rising one, and phase1_error_mv was read on the rising line only.
     - moderate
     - Both sequences now hold a 1.3 V line right after a 2.4 V line. It counts in residual_mv, and phase1_error_mv reports the worse of the two full steps.
     - Column and untrimmed benches.
   * - T1
     - The 5% skew set a rest current whose mean was only 4.0 to 4.3 sigma above zero over 40 seeds at ss, sf and fs at -20 C and at typical. About 1 driver in 120 of 256 columns would hold a column that falls back into the dead band, where the output hunts by 1 to 3 mV.
     - moderate, yield
     - The excess mirrors M13 to M18 and the devices M7 and M9 were enlarged for matching, and the skew was later widened to 7.5% for the extracted core's overshoot, which adds margin. The margin per branch counted in the design notes was corrected.
     - Rows rest_pmos and rest_nmos (sigma/mean at most 0.2, 20 seeds at typical, slow_cold, fast_hot, sf_cold and fs_cold, schematic, in CI); the 100-seed record of `make rest-record` in the crossings record; the planted fault skew_reversed.
   * - T2
     - Untrimmed, the hold leaves nearly the same residual in every column, and the trim's half-step resolution adds a spread larger than the residual it removes.
     - moderate
     - None in the circuit, because the trim range and step are the specification's. The model reports the quantization as its own column-to-column term, and the datasheet states it beside the other terms of the error budget.
     - Figures quantisation_sigma_mv, column_sigma_unquantised_mv and column_sigma_mv of the model bench (typical, ten draws characterised on the extracted core, 256 columns), judged by row column_sigma_stretch; the datasheet's error budget.
   * - T3
     - A standalone corner script rebuilt the kit's corner set-up, had no sf, fs or low-supply fast corner, and the block benches were judged nowhere.
     - moderate
     - The script was removed. The block benches are benches of the column's configuration with rows of the project's own, and the crossings are a configuration of their own that `make crossings` runs outside CI.
     - Rows phase_margin_one, phase_margin_two, core_residual, comparator_errors, trim_dac_common_mode, level_shifter_errors and logic_cosim_errors at every corner in CI; doc/crossings.rst.
   * - T4
     - Level-up at sf, -20 C, VDD 3.6 V and VDDD 1.08 V, where the pull-down barely exceeds the cross-coupled load. No run had tried it.
     - moderate
     - Run at that crossing.
     - Corner sf_cold of the crossings configuration, bench level_shifters (crossings record).
   * - T5
     - No run calibrated at one end of the temperature range and drove the levels at the other (carried from S3).
     - serious, no row
     - Two benches find the trim with the transistor comparator at one temperature and drive 1.3, 2.4, 1.3 and 1.85 V at the other, in one ngspice session, so the mismatch draw is kept. Their search follows the calibration logic step by step.
     - Rows crossing_cold_to_hot and crossing_hot_to_cold, at most 4 mV with 5 seeds at slow_cold and fast_hot, extracted core, in CI.
   * - U1
     - The settling row could not fail: every level changed at PH1 rising and settled in phase one, so settle_us read 0, and the phase-one settling was judged by nothing.
     - serious
     - Superseded by V1. The phase-one settling, from the level change to within 4 mV of the far end's own phase-one value, has its own row.
     - As V1; row settle_phase1 (every corner, extracted core).
   * - U2
     - 256 columns on one gamma tap move 0.56 nC at each level change and raise the share of the positive path through CH, which costs phase-one margin at sf and 85 C.
     - serious
     - R2 is raised from 100 to 250 kOhm, which moves the lag of the path through CH below the unity-gain frequency: with 100 kOhm more source the phase-one margin at sf, 85 C and 3.0 V is 48.5 degrees against 39.7 before (design notes). The gamma string (1.04 kOhm, about 310 Ohm at its middle tap) keeps 256 times the tap's impedance near 80 kOhm, and the tap's charge settles within phase one.
     - Row phase_margin_shared (bench core_loop_shared: the column and the other 255 on tap 32 through their decoder paths, every corner, extracted core); row slice_residual (bench slice: eight columns and an aggregate of 248 on one tap with the driver's bias and phase lines, typical and slow_cold, 2 seeds); row gamma_errors (bench gamma, which also prints the tap's deviation at each phase's end); the crossings record (both benches at sf_hot and the other crossings, and the calibrated slice).
   * - U3
     - The drawn core is a 141 um column pitch and about 40% empty; a 256-column driver would be 36 mm wide.
     - serious, budget
     - Every analog block of the column is drawn to one strip 40 um wide, stacked in signal order (level shifters, trim DAC, core, comparator), with the shared lines at fixed x (layout/strip.tcl). The core is 40 by 213 um with its MIM units over the transistor rows. The drawn blocks of one column add up to 26,529 um2 against the goal of 12,000 um2, which stands in the pending list.
     - Configurations core, trim_dac, comparator and strip (DRC, LVS, extraction, width and height rows with a goal on the width, one row each from its block bench; strip also sums the blocks' areas against the goal column_area_um2). The column's configuration simulates the redrawn core extracted; the column on every extracted block is an open item (pending list).
   * - U4
     - The model restated the hold transient that it was compared with, so halving CH did not move it, model_agreement could not fail, and the spread came from ten draws.
     - serious
     - The hold term is built from block figures: each switch's charge and overlap from a run of the switches alone into a known capacitance, CH from the kit's cap_cmim at its drawn size, INN's gate and wiring capacitance, the offset from a DC sweep and the loop gains from .ac. The spread comes from 30 draws of those figures, with its sampling interval printed beside it.
     - Row model_agreement (10 seeds at typical, extracted core); row model_untrimmed with the planted fault wide_t1_model; model tests in which halving CH doubles the injection term and doubling T1's charge doubles it; figures column_sigma_low_mv and column_sigma_high_mv.
   * - U5
     - With VDD up and VDDD at 0, the level-up shifters' outputs float, so the trim and the comparator may turn on.
     - moderate
     - Superseded by V2.
     - As V2.
   * - U6
     - The Miller capacitor's bottom plate faces the substrate on TRIMB.
     - moderate
     - CC's bottom plate (metal5) is on OUT and its top plate on TRIMB, in the schematic (xcc TRIMB OUT) and in the drawn core.
     - LVS of the drawn core (configuration core), which takes a MIM's top plate first; rows overshoot and stability on the extracted core; the planted fault miller_on_diode.
   * - U7
     - The phase inverters share rows, ties and the n-well with the output pair, and the input pair and hold switches have no ring.
     - moderate
     - The six phase inverters and the standby inverter have a band and ties of their own. The input pair sits in a VSS ring, and the hold switches in two rings, VSS round the NMOS halves and VDD round the PMOS halves.
     - DRC and LVS of the drawn core (configuration core); the column's rows on the extracted core.
   * - U8
     - M8 and M10 are single unequal fingers, and the output ratios mix channel lengths.
     - moderate
     - M8 and M10 are six and seven unit fingers of 0.62 by 4 um, interdigitated over two rows. Each eight-fold output ratio is built from units of one length (0.5 um): each diode is two units in series amid the units of its output device, which keeps the diodes' 1 um length (design notes).
     - Rows rest_pmos and rest_nmos (configuration rest, on the core's schematic, 20 seeds at five corners); LVS of the drawn core with the planted fault sink_width; the planted fault skew_reversed.
   * - U9
     - Every hold bench used 10 ns phase edges.
     - moderate
     - The phases' edge time is a parameter of the benches' stimulus. With 50 ns edges T1 still opens first, about 11 ns before T2, and the residual of the lines held in phase one is unchanged or lower.
     - make slow-edges, typical and slow_cold, nominal devices, extracted core (crossings record, slow phase edges).
   * - U10
     - Trimming widens the spread: the trim's quantisation is most of the trimmed column-to-column sigma.
     - moderate
     - None within the specification's 5-bit range. The model reports the quantisation as its own term and the datasheet states it.
     - Figures quantisation_sigma_mv and column_sigma_mv of the model bench; the datasheet's error budget.
   * - U11
     - The column bench gave no figure for a draw whose phase-one offset exceeded 4 mV, because its phase-one settling demanded the far end within 4 mV of VIN.
     - serious
     - The phase-one settling is timed to within 4 mV of the far end's own value at the end of phase one, so every draw gives every figure.
     - Measurement test with a 5 mV phase-one offset (tests/test_measure.py); row settle_phase1.
   * - V1
     - U1 asked for a case that the product does not operate in. A 1.3 to 2.4 V step made as PH2 rises is followed only in the ratio of CH to all of INN's capacitance, so the far end ended that phase two 30 to 37 mV above VIN. The input device alone leaves about 26 fF on INN that does not follow the level, about 14 mV for 1.1 V against 2.0 pF of CH.
     - serious
     - The level changes at PH1 rising, as a source driver loads it. settle_us is timed on the 1.3 to 2.4 V step at the start of a line, from PH2 rising to the far end's last exit from 4 mV of the level, and reads 0 when the far end is already inside and stays. It still fails for a phase-one offset over 4 mV that phase two removes, a trim or phase-line kick at PH2, a slow phase-two loop or a line still slewing. The step made in phase two stays in the column bench as a printed characterisation (settle_residual_mv) and in the datasheet's operating conditions. The design note on the level step in phase two gives the analysis and the three earlier attempts.
     - Row settling (column bench, every corner, extracted core); measurement tests in which a far end inside the band at PH2 reads 0, one entering it 9 us after PH2 reads 9 us, and a 5 mV phase-one offset corrected in phase two reads its own settling time. The redrawn core routes INN short, under CH's CHB plate and beside the CHB spine, which lowers INN's wiring to quiet nets from 26.9 to 20.5 fF in the extracted netlist of configuration core; the column bench's settle_residual_mv, printed in the CI run at commit 505d628, covers the step made in phase two.
   * - V2
     - With VDD up and VDDD at 0, each level-up latch sits at its symmetric point or floats high, so the trim and the comparator turn on (16.4 uA a column at slow_cold). The per-column detector built for it had a nanoampere sense node and stopped the column's operating point in some seeds.
     - serious
     - One supply monitor for the driver (isabo_supply_monitor): a kit rhigh resistor from VDD against a long device gated by VDDD, with 1.2 to 3 uA in its sense node and no feedback. Its output HOLD is high below about 0.85 V of VDDD and gates a pull-down on each level-up output, after which a latch whose logic-side pull-downs are off rests with no current. It draws 4.6 to 11.6 nA a column in a 256-column driver.
     - Rows supply_order_errors and supply_order_current (bench supply_order, every corner, extracted core); row supply_monitor_errors (monitor alone, every corner); row level_shifter_errors with its 1 nA bar unchanged; the untrimmed bench's operating point in all its seeds.
   * - V3
     - model_agreement could not catch a model that misses its main term, because the transistors' untrimmed residual is under 1 mV. Halving CH was tried only on the formula.
     - moderate
     - Project row model_error on the same figure at 0.25 mV. CH was halved once in a copy of the core and in the model: both residuals doubled at the three levels (crossings record, hold capacitor halved).
     - Row model_error (bench model, 10 seeds at typical, extracted core); model tests in which a model that predicts 0 or drops T1's charge fails that bound; make model-hold.
   * - V4
     - The switch run tied VINS to the ideal level, while in the core plate B sits behind R2 and the source, so it read T1's charge about 20% low at 1.3 V.
     - moderate
     - The switch run copies CH, R2 and the wiring of plate B from the core's netlist and feeds VIN through the 20 kOhm source. T1's charge at 1.3 V moved from -0.93 to -1.12 fC, and the predicted untrimmed residual from 0.46 to 0.57 mV against 0.57 mV from the transistors (typical, nominal devices, extracted core).
     - Bench model_prediction and rows model_agreement and model_error; design note on the hold network in the switch run.
   * - V5
     - CI took 1840 s, past the 30-minute aim, and the fault on the model's row reran the 30-draw spread.
     - moderate
     - The model's prediction has a bench of its own (model_prediction, about 20 s at typical), which carries model_untrimmed and the fault wide_t1_model. The 30-draw spread stays in the nominal run of the model bench, which no fault reruns. Every corner, seed and row is kept.
     - The clean-clone CI time in the README.
   * - V6
     - The comparator's fix for the crossing stall was not in the product.
     - moderate
     - The strobe and enable inverters have long devices, so STROBE and ENN switch in 3.4 to 4.5 ns, and SETN and RSTN carry 20 fF of wiring each. The block bench runs with no stall and no error at the eight crossings and the three corners, and in 70 mismatch draws.
     - Row comparator_errors (every corner); crossings record, comparator at the crossings.
