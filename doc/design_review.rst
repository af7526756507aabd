Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it. Each finding below gives the failing case, its severity, what was done and the test or run that covers it. Findings R1 to R10 come from the first review of the plan. S1 to S4 come from a second reading of the plan and the specification, in which no simulation was run.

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
     - Block bench core_loop (phase margin with the 20 kOhm source, CH, T2 and the line in place); overshoot and stability benches, which keep the 20 kOhm source and CH.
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
     - Block bench trim_dac (common_mode_na); block bench core_dac_rest (output-stage rest current at codes 0 and 31 against the DAC off); column bench iq_ua.
   * - R5
     - M7 and M9 gated from the mirror diode give a dead zone of 2 dI/gm, several millivolts, and a held value that depends on the direction of approach.
     - serious
     - M7 and M9 take their gates from the first-stage output (drain of M6), so the dead zone is divided by the first stage's gain.
     - Column and untrimmed benches, whose sequences reach 1.85 V from below and from above; residual rows with mismatch seeds.
   * - R6
     - Calibrated at -20 C and used at 85 C, the trim grows with 1/(gm/ID) and leaves new error.
     - serious, no row
     - Not closed. See S3.
     - Listed in signoff/pending under the key temperature-crossing.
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
     - When the core is drawn it gets its layout key and a configuration of kind analog.
     - Not built yet; the drawn core is listed in signoff/pending.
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
     - Still open. The untrimmed residual of this core is below 1 mV at each corner on the schematic, which bounds the drift to about 0.4 mV, but no run crosses temperatures yet.
     - Listed in signoff/pending under the key temperature-crossing.
   * - S4
     - No bench drives the full falling step from 2.4 V to 1.3 V, whose recovery differs from the rising one, and phase1_error_mv was read on the rising line only.
     - moderate
     - Both sequences now hold a 1.3 V line right after a 2.4 V line. It counts in residual_mv, and phase1_error_mv reports the worse of the two full steps.
     - Column and untrimmed benches.
