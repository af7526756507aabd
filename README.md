# ISABO column output buffer

ISABO is one column of the source driver of an always-on memory-in-pixel LCD. A class-B unity-gain buffer with a switched offset hold drives the data line to the DAC level at 20 uA per column, and a start-up calibration trims what the hold leaves. It is built on IHP SG13G2 with sg13_hv devices, for a 3.0 to 3.6 V supply, a 1.08 to 1.32 V logic supply and -20 to 85 C.

```
            VIN (DAC level, 1.3 to 2.4 V, 20 kOhm source)
             |
   +---------+-------------------------------+
   |  isabo_core                             |        line: 5 x (2 kOhm, 4 pF)
   |  buffer  +  T1 T2 T3  +  CH (2 pF)      |--OUT--R--+--R--+-- ... --R--+ far end
   |     ^ TRIMA/TRIMB        VBN            |          C     C            C
   +-----|-----------------------|-----------+
         |                       |              OUT, VIN
   isabo_trim_dac (phase two)    +---------> isabo_comparator (swap, preamplifier, latch)
         ^ B[4:0] H TRIM_ON                     | COMPOUT   ^ SWAP COMP_EN
   isabo_level_up x9 <-- HOLD                isabo_level_down x2 (COMP, and CLK from PH1)
         ^                ^                     |
         |         isabo_supply_monitor (one for the driver) <-- VDD, VDDD
         |                                      |
   sg13g2_buf_1 x10 <-- isabo_cal (SystemVerilog in d_cosim) <-- RST_N CAL_EN ; --> DONE
```

In phase one, T1 closes the buffer in unity feedback and T2 holds plate B of CH at VIN, so CH stores the buffer's offset. In phase two, T3 joins plate B to OUT and CH sits in series with the inverting input, which cancels the stored offset. T1 opens a few nanoseconds before T2, so only T1's charge lands on the held node. The trim DAC unbalances the first stage's loads only while PH2 is high, so the hold never sees the trim.

After reset with CAL_EN high, VIN is held at 1.85 V. The comparator decides at each falling edge of PH2 whether OUT is above VIN, and the logic takes the decision at the next falling edge of PH1. Two five-bit searches run, the second with the comparator inputs swapped, and the sum of the two codes plus one is applied in half steps, so the comparator's offset cancels and the trim error is at most half a step. DONE then rises, the comparator powers down and the trim stays on.

Every bias is mirrored from IBIAS through the core's diode M1, so no block needs a start-up circuit. One supply monitor serves the whole driver: while the logic supply is absent, its output HOLD holds the ten level-up outputs of every column low, so VDD may come up first.

STBY puts the column in standby: a header opens the slew stage, the output pair's gates are clamped off and VBN is pulled to ground, so the core, the trim DAC and the comparator draw no current and OUT floats. The clamping moves the line as STBY rises, so STBY may rise only after the pixels have taken the last line (datasheet, Operation). The logic keeps its trim code and DONE, so the first line after standby needs no new calibration, and a calibration that STBY interrupts runs again once STBY falls. The phases may stop while STBY is high.

In the driver, 256 columns take VIN from one gamma string (isabo_gamma) through a 6-bit decoder each (isabo_decoder_path), their bias from one master mirror (isabo_bias_master) through a source each (isabo_bias_tap), and their phases from two buffers (isabo_phase_driver) on lines across the driver. All 256 columns of a uniform image pull one tap at once, so each column's phase-one loop sees 256 times the tap's impedance, and R2 is long enough to keep the loop's margin with it (see the design notes). The slice bench runs eight columns and the other 248 as one aggregate on one tap.

The DAC level must change at the rising edge of PH1. The hold follows a level step made in phase two only in the ratio of CH to all of INN's capacitance, and a 1.1 V step there leaves about 30 mV (see the design notes).

## Floor plan

Every analog block of the column is drawn to one strip 40 um wide (10.24 mm for 256 columns), stacked in signal order, with the supplies and shared lines on metal4 at the same x in every block that uses them and the column's wires between blocks on metal4 tracks of their own (layout/strip.tcl).

```
  x (um)   0.5 ... 8.7          shared lines: VSS, VBN, VDDD, PH1, HOLD, PH2, STBY
          10.5 ... 33.5         column wires: bits, TRIMA, TRIMB, VIN, IBIAS, STBYH,
          37.5 ... 39.5         VDD            COMP_EN, SWAP, COMPOUT, OUT
 +----------------------------------------+  top: OUT to the data line
 | isabo_comparator        40 x 225 um    |  input pair A B B A A B B A with dummies,
 |                                        |  load meanders interleaved
 +----------------------------------------+  VIN, OUT, COMP_EN, SWAP, COMPOUT
 | isabo_core              40 x 213 um    |  MIM units over the transistor rows
 +----------------------------------------+  TRIMA, TRIMB, IBIAS, STBYH, VIN
 | isabo_trim_dac          40 x 162 um    |  unit sinks in a common-centroid array
 +----------------------------------------+  TRIM_ON, H, B4 to B0
 | isabo_level_up x10      40 x 6.8 um    |
 | isabo_level_down x2     40 x 5.5 um    |
 +----------------------------------------+  bottom: VIN, IBIAS and the logic
```

The drawn blocks add up to 26,529 um2 against a goal of 12,000 um2, which stands in the pending list. The column's rows simulate the drawn core extracted, and the trim DAC, comparator and level shifters as schematics; the column on all four extracted blocks is an open item of the pending list, because it took longer than CI allows and missed three rows.

## Results

Release 1.0 of the column is commit 3e3f7a6, the first with an empty pending list. Its clean-clone CI run (`bash .ci/run` with an empty HOME, 1042 s on 8 cores after the system packages, of which signoff took 13 s for the core, 895 s for the column and 110 s for the rest current) ended SIGNOFF PASS on all three configurations, and `signoff run --release` was then run once on each configuration of the same clone, outside CI, and ended SIGNOFF PASS on all three. The [datasheet](doc/datasheet.rst) gives every row with its margin, the model's error budget and the main curves. Each figure below is from that CI run. In the column's configuration every row simulates the extracted core (`make layout`, extracted by signoff with capacitance only), with the trim DAC, comparator, level shifters, supply monitor and logic buffers as schematics; signoff labels such rows "on the schematic" because part of their netlist is schematic. Rows with seeds give the worst sample.

| row | figure | limit | result | netlist | status |
|---|---|---|---|---|---|
| residual_trimmed | column.residual_mv, 3 corners x 5 seeds | at most 4 mV | 0.69 mV (typical, seed 1) | extracted core | met |
| residual_untrimmed | untrimmed.residual_mv, 3 corners x 10 seeds | at most 20 mV | 0.82 mV (fast_hot, seed 8) | extracted core | met |
| settling | column.settle_us, 1.3 to 2.4 V step at PH1 rising, from PH2 rising | at most 8 us | 0 us at every corner: the far end is inside the 4 mV band when phase two starts and stays there | extracted core | met |
| overshoot | overshoot.overshoot_pct | at most 5% | 2.47% (slow_cold) | extracted core | met |
| quiescent_current | column.iq_ua, typical | at most 20 uA | 13.7 uA | extracted core | met |
| calibration_time | column.done_us | at most 240 us | 219.7 us | extracted core | met |
| model_agreement | model.residual_error_mv, typical, 10 seeds | at most 1 mV | 0.041 mV (seed 2) | model from block figures against the extracted core | met |
| residual_trimmed_stretch | column.residual_mv | at most 2 mV (stretch) | 0.69 mV | extracted core | met |
| column_sigma_stretch | model.column_sigma_mv, typical, 256 columns | at most 0.7 mV (stretch) | 0.37 mV (0.30 to 0.37 mV over resampled draws; 0.35 mV of it the trim's quantisation) | model, from 30 draws of block figures on the extracted core | met |
| function_typical | column.residual_mv, typical, nominal | at most 4 mV | 0.50 mV | extracted core | met |
| function_corners | column.residual_mv, nominal | at most 4 mV | 0.50 mV (typical) | extracted core | met |
| stability | stability.overshoot_pct | at most 10% | 2.25% (slow_cold) | extracted core | met |
| logic_bench | logic.failures | 0 | 0 of 1097 checks in 184 cases (in 19 the ideal-trim check does not apply, see the datasheet) | RTL in Icarus Verilog around the model | met |
| logic_reset | logic_reset.unknown_outputs | 0 | 0 | RTL in Icarus Verilog | met |
| logic_routing | logic_flow.route_violations | 0 | 0 | stock OpenROAD flow on ihp-sg13g2 | met |
| logic_slack_slow | logic_flow.slack_slow_ns, 5% derate | at least 0 ns | 0.411 ns (hold) | routed logic, extracted parasitics | met |
| logic_slack_fast | logic_flow.slack_fast_ns, 5% derate | at least 0 ns | 0.146 ns (hold) | routed logic, extracted parasitics | met |

Rows of the project's own, from the same run:

| row | configuration | limit | result | netlist |
|---|---|---|---|---|
| crossing_cold_to_hot (trim at -20 C, levels at 85 C, 5 seeds at slow_cold and fast_hot) | column | at most 4 mV | 1.50 mV (fast_hot, seed 3) | extracted core |
| crossing_hot_to_cold (trim at 85 C, levels at -20 C) | column | at most 4 mV | 0.80 mV (slow_cold, seed 1) | extracted core |
| settle_phase1, full steps at PH1 rising to 4 mV of the far end's own phase-one value | column | at most 8 us | 3.54 us (slow_cold) | extracted core |
| model_untrimmed, untrimmed residual predicted by the model, nominal (bench model_prediction) | column | at most 3 mV | 0.570 mV (typical) | model from block figures of the extracted core |
| model_error, the model against the transistors, typical, 10 seeds | column | at most 0.25 mV | 0.041 mV (seed 2) | model from block figures against the extracted core |
| supply_order_errors, VDDD absent for 100 us, then reset and calibration | column | 0 | 0 at every corner | extracted core |
| supply_order_current, VDD current while VDDD is absent, measured with VDDD at 0 V | column | at most 20 uA | 12.1 uA (fast_hot); 3.1 mA for 256 columns | extracted core |
| supply_monitor_errors, the monitor alone on a slow VDDD ramp | column | 0 | 0 at every corner | schematic |
| phase_margin_one, phase-one loop with the 20 kOhm source and CH, -10 to +10 uA | column | at least 45 deg | 56.3 deg (fast_hot) | extracted core |
| phase_margin_two, phase-two loop with CH in series | column | at least 45 deg | 60.9 deg (fast_hot) | extracted core |
| core_residual, core alone through the levels, no trim | column | at most 3 mV | 0.76 mV (fast_hot) | extracted core |
| comparator_errors | column | 0 | 0 | schematic |
| trim_dac_common_mode | column | at most 5 nA | 1.93 nA (fast_hot) | schematic |
| level_shifter_errors | column | 0 | 0 | schematic |
| logic_cosim_errors | column | 0 | 0 | schematic |
| rest_pmos, rest_nmos: output rest current sigma/mean, 20 seeds at typical, slow_cold, fast_hot, sf_cold and fs_cold | rest | at most 0.2 | 0.141 (slow_cold), 7.1 sigma | schematic |
| phase_margin on the core alone, DRC errors, LVS | core | at least 45 deg, 0, match | 56.3 deg (fast_hot), 0 DRC errors, LVS match, area 29,856 um2 | extracted core |

After release 1.0 the column gained a standby mode and was simulated among its neighbours (R2 raised to 250 kOhm, a standby header and clamps in the drawn core, STBY in the logic). Its clean-clone CI run at commit 2f83967 (`bash .ci/run`, 1534 s on 8 cores after the system packages: 17 s for the core, 1388 s for the column, 103 s for the rest current) ended SIGNOFF PASS on all three configurations, with an empty pending list. The calibrated slice, outside CI, is in the crossings record. Every locked row was met again (datasheet, Characteristics); the worst residual after trim is now 1.12 mV (fast_hot, seed 1). The rows added with the driver, from that run:

| row | limit | result | netlist |
|---|---|---|---|
| phase_margin_shared, phase-one loop on gamma tap 32 with the other 255 columns | at least 45 deg | 55.8 deg (fast_hot); 48.7 deg at sf_hot in the crossings record | extracted core |
| slice_residual, eight untrimmed columns and 248 as an aggregate on one tap, typical and slow_cold, 2 seeds | at most 4 mV | 0.59 mV (typical, seed 1); the tap within 0.019 mV of its unloaded level at every phase's end | extracted core |
| standby_current, VDD, typical | at most 10 nA | 1.98 nA (VDDD 1.02 nA) | extracted core |
| standby_current_hot, fast_hot | at most 100 nA | 3.87 nA (VDDD 59 nA) | extracted core |
| wake_residual, first line after STBY falls, a full step | at most 4 mV | 0.52 mV (typical) | extracted core |
| standby_errors, gamma_errors, phase_driver_errors, bias_master_errors | 0 | 0 at every corner | extracted core and schematics |

The model puts a 256-column driver that writes one full update a second and rests in standby otherwise at 23.4 uA on average at typical, against 4.46 mA with its columns always on (model bench, nominal run).

The six planted faults were caught in that run: miller_on_diode (overshoot, schematic and layout alike), wide_t1_core (core residual), wide_t1_model (the same wide T1, which moves the model's own prediction past model_untrimmed in the short prediction bench), second_not_inverted (logic bench), sink_width (LVS of the drawn core) and skew_reversed (rest current). A 1.3 to 2.4 V step made as PH2 rises, outside the column's operating conditions, is printed by the column bench as settle_residual_mv: 33.0, 29.9 and 36.9 mV at typical, slow_cold and fast_hot. The crossings of the ranges (the comparator and the supply order at every crossing among them), CH halved in the circuit and the model, and the 100-seed rest-current record are in the crossings record. The layout picture, layout/isabo_core.png, is remade by `make layout-plot` from the drawn core.

Every analog block of the column was then drawn to the 40 um strip (Floor plan), the core redrawn with the review's layout repairs. The clean-clone CI run at commit 505d628 (`bash .ci/run`, 1604 s on 8 cores after the system packages: 29 s for the comparator, 17 s for the core, 1398 s for the column, 105 s for the rest current, 7 s for the strip and 19 s for the trim DAC) ended SIGNOFF PASS on the comparator, core, rest-current and trim-DAC configurations and SIGNOFF OPEN on the column's and the strip's, with three items on the pending list: the column's area goal (26,529 um2 against 12,000 um2), the column on the extracted trim DAC, comparator and level shifters, and model_error on the redrawn core (0.435 mV against 0.25 mV). Every locked row was met on the redrawn core, among them residual_trimmed at 0.96 mV (fast_hot, seed 1), overshoot at 1.89% and stability at 6.89% (fast_hot). Each drawn block ended with zero DRC errors and an LVS match, and the seven planted faults were caught, among them dac_unit_bit (one bit-4 unit of the trim DAC drawn as bit 3, caught by its LVS). The rows of the driver above and the datasheet's Characteristics are from the run at 2f83967, on the core as drawn before the strip; the datasheet's Layout section gives the redrawn core's.

## Tools and set-up

The project needs `signoff`, the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

It also needs ngspice 45 with XSPICE d_cosim and its vlnggen script, Verilator, Icarus Verilog, Magic, OpenROAD-flow-scripts under `$FLOW_HOME` with its platform ihp-sg13g2, a C++ compiler, make and patch, the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), and Python 3 with numpy. The tests install scipy, matplotlib, pytest and klayout from PyPI.

Two commands do all the set-up on a fresh machine:

```
make column     # builds the logic model and runs the column bench at typical
make test       # installs the Python packages, builds, and runs the tests
```

`bash .ci/run` is what CI runs: it installs the system packages, runs `make test`, draws every block (`make layout`) and checks two of the kit's rules on each (`python3 layout/rules.py build/layout/CELL/CELL.gds`), then runs `signoff run` whole on each configuration in signoff/ and prints the open items.

| command | what it runs |
|---|---|
| `make model` | the model bench at typical, nominal (the 30-draw spread) and with its ten seeds, and the model's prediction bench |
| `make model-hold` | the model and the transistors with CH at 2 pF and halved, on the core's schematic, outside CI (crossings record) |
| `make datasheet-plots` | the datasheet's figures (doc/figures) from the whole signoff run in build/signoff |
| `make blocks CORNER=slow_cold` | every block bench at one corner with nominal devices (`signoff sim`), and the rest-current bench with its seeds |
| `make layout` | every drawn block, build/layout/CELL/CELL.mag and .gds |
| `make layout-plot` | the pictures layout/CELL.png of the drawn blocks |
| `make crossings JOBS=8` | every bench once at the crossings of the ranges, outside CI (crossings record) |
| `make slow-edges JOBS=2` | the column bench with 10 ns and 50 ns phase edges at typical and slow_cold, and the times at which T1 and T2 open, outside CI (crossings record) |
| `make rest-record JOBS=8` | 100 seeds of the rest-current bench at five corners, outside CI (crossings record) |
| `make slice-calibrated JOBS=6` | the slice with every real column calibrating, two draws at typical, slow_cold and fast_hot, outside CI (crossings record) |

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| VSS | ground | 0 | common ground |
| VIN | input | 1.3 to 2.4 V | DAC level, through the DAC's source impedance |
| OUT | output | 1.3 to 2.4 V | data line |
| PH1, PH2 | input | 0 to VDD | non-overlapping phases, 50 kHz, 9.9 us high with 100 ns gaps |
| IBIAS | input | 1 uA into the column | bias reference |
| RST_N | input | 0 to VDDD | reset, active low, asynchronous |
| CAL_EN | input | 0 to VDDD | calibration enable, sampled at PH1 falling edges |
| DONE | output | 0 to VDDD | calibration done |
| HOLD | input | 0 to VDD | from the driver's supply monitor, high while VDDD is absent; holds the ten level-up outputs low |
| STBY | input | 0 to VDDD | standby, active high: the core, trim DAC and comparator draw no current, OUT floats, the logic keeps its trim code and DONE; ends a running calibration, which runs again once STBY falls |

## Files

| path | contents |
|---|---|
| ip/ | one subcircuit a file: isabo_core, isabo_trim_dac, isabo_comparator, isabo_level_up, isabo_level_down, a column's isabo_decoder_path and isabo_bias_tap, the top isabo_column, and the driver's isabo_supply_monitor, isabo_gamma (the gamma string), isabo_phase_driver and isabo_bias_master |
| rtl/isabo_cal.sv | calibration logic; rtl/isabo_cal_cosim.sv wraps it with one input and one output vector for d_cosim, and rtl/isabo_cal_slice_cosim.sv holds eight of them in one model for the slice |
| layout/ | one Magic script a drawn block (isabo_core.tcl, isabo_trim_dac.tcl, isabo_comparator.tcl, isabo_level_up.tcl, isabo_level_down.tcl) with its picture, strip.tcl (the column strip's width, lines and tracks), draw.tcl (drawing procedures of every block), rows.tcl (rows of fingers between channels, for the core, trim DAC and comparator), shifter.tcl (procedures of the two shifters), extblock.py (adds EXTBlock to the resistor bars), rules.py (LU.b and the wide-metal spacing rules) and plot.py |
| benches/ | column, untrimmed, overshoot, stability, supply-order, standby and temperature-crossing benches, the slice (slice.sp and slice_bench.py), the shared stimulus, data line and lines across the driver, the measurement scripts, crossings.toml and slice_calibrated.toml |
| benches/blocks/ | block benches, benches of the column's configuration |
| benches/model.sp, benches/switches.sp, benches/driver.sp, benches/model_bench.py | model benches: the block figures and, in a mismatch draw, the untrimmed levels in one ngspice session; the hold switches with CH, R2 and the source in a run of their own; the model's prediction; and in the nominal run the 256-column spread from 30 draws, with the driver's shared blocks (string, decoder path, bias, phase buffers, a column writing and in standby) for the shared tap's term and the driver's supply current |
| benches/logic/ | the logic's self-checking bench around the model and its reset test, both in Icarus Verilog |
| model/isabo_model.py | the column model |
| flow/ | the logic through the stock OpenROAD flow: configuration, constraints and the script that reads route violations and slack |
| signoff/ | isabo.toml (the column, on the extracted core), core.toml, trim_dac.toml and comparator.toml (each drawn block: DRC, LVS, extraction, its size and one row from its block bench), strip.toml (the level shifters' configuration, with every drawn block again for the column's area goal), rest.toml (rest current on the core's schematic), the limits and the pending list |
| scripts/ | summaries of the rest-current record, tables of the crossings run, the datasheet's figures, and the model's spread beside the slice's columns (slice_record.py, which CI prints) |
| tests/ | tests of the measurements, rules, model, logic benches, flow script and plots, their input cases, and the planted faults |
| doc/ | datasheet with its figures, design review, design notes and the crossings record |
