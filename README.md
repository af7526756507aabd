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
   isabo_level_up x9                         isabo_level_down x2 (COMP, and CLK from PH1)
         ^                                      |
   sg13g2_buf_1 x10 <-- isabo_cal (SystemVerilog in d_cosim) <-- RST_N CAL_EN ; --> DONE
```

In phase one, T1 closes the buffer in unity feedback and T2 holds plate B of CH at VIN, so CH stores the buffer's offset. In phase two, T3 joins plate B to OUT and CH sits in series with the inverting input, which cancels the stored offset. T1 opens a few nanoseconds before T2, so only T1's charge lands on the held node. The trim DAC unbalances the first stage's loads only while PH2 is high, so the hold never sees the trim.

After reset with CAL_EN high, VIN is held at 1.85 V. The comparator decides at each falling edge of PH2 whether OUT is above VIN, and the logic takes the decision at the next falling edge of PH1. Two five-bit searches run, the second with the comparator inputs swapped, and the sum of the two codes plus one is applied in half steps, so the comparator's offset cancels and the trim error is at most half a step. DONE then rises, the comparator powers down and the trim stays on.

Every bias is mirrored from IBIAS through the core's diode M1, so no block needs a start-up circuit.

## Results

Each figure below is from a whole `signoff run` of signoff/isabo.toml on the schematic (no block is drawn yet, so every block carries estimated wire loads). Rows with seeds give the worst sample. The settling figure reads 0 because the far end is already within 4 mV of VIN when phase two starts: the 1.3 to 2.4 V line settles in phase one, 3.4 us after the level changes at slow_cold.

One column run, 380 us of simulated time, took 200 s at slow_cold in the signoff run of a clean-clone CI run, with eight runs sharing eight cores. That CI run (`bash .ci/run`) took 15 minutes in all.

| row | figure | limit | result | run | status |
|---|---|---|---|---|---|
| residual_trimmed | column.residual_mv, 3 corners x 5 seeds | at most 4 mV | 0.98 mV (typical, seed 1) | signoff run, schematic | met |
| residual_untrimmed | untrimmed.residual_mv, 3 corners x 10 seeds | at most 20 mV | 0.72 mV (fast_hot, seed 3) | signoff run, schematic | met |
| settling | column.settle_us | at most 8 us | 0 us at every corner | signoff run, schematic | met |
| overshoot | overshoot.overshoot_pct | at most 5% | 2.9% (fast_hot) | signoff run, schematic | met |
| quiescent_current | column.iq_ua, typical | at most 20 uA | 13.8 uA | signoff run, schematic | met |
| calibration_time | column.done_us | at most 240 us | 219.7 us (slow_cold) | signoff run, schematic | met |
| model_agreement | model.residual_error_mv | at most 1 mV | not measured | model not built | pending |
| residual_trimmed_stretch | column.residual_mv | at most 2 mV (stretch) | 0.98 mV | signoff run, schematic | met |
| column_sigma_stretch | model.column_sigma_mv | at most 0.7 mV (stretch) | not measured | model not built | pending |
| function_typical | column.residual_mv, typical, nominal | at most 4 mV | 0.55 mV | signoff run, schematic | met |
| function_corners | column.residual_mv, nominal | at most 4 mV | 0.55 mV (typical) | signoff run, schematic | met |
| stability | stability.overshoot_pct | at most 10% | 4.1% (fast_hot) | signoff run, schematic | met |
| logic_bench | logic.failures | 0 | not measured | bench not built | pending |
| logic_reset | logic_reset.unknown_outputs | 0 | not measured | bench not built | pending |
| logic_routing | logic_flow.route_violations | 0 | not measured | flow not built | pending |
| logic_slack_slow | logic_flow.slack_slow_ns | at least 0 ns | not measured | flow not built | pending |
| logic_slack_fast | logic_flow.slack_fast_ns | at least 0 ns | not measured | flow not built | pending |

Further block figures, from block benches run with `scripts/blocksim` on the schematic with nominal devices. The phase-one loop gain is taken from the closed-loop response to the source as L = H/(1 - H), which holds while the VIN pin carries little capacitance besides CH's path (its gate load is about 2% of the source conductance at 1 MHz).

| figure | typical | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| phase-one loop with the 20 kOhm source and CH in place: phase margin at rest | 73 deg | 74 deg | 72 deg | core_loop |
| the same, least phase margin over output currents of -10 to +10 uA | 56 deg | 56 deg | 54 deg | core_loop |
| the same, unity-gain frequency at rest | 0.45 MHz | 0.40 MHz | 0.50 MHz | core_loop |
| output pair rest current, DAC off and at codes 0 and 31 | 1.9 uA | 1.8 uA | 2.0 uA | core_dac_rest |
| core alone, residual without trim (nominal devices) | 0.51 mV | 0.34 mV | 0.72 mV | core_hold |
| far end within 4 mV after the 1.3 to 2.4 V step, from PH1 rising (column bench figure settle_phase1_us) | | 3.4 us | | column, signoff run |
| trim DAC unit current | 16.1 nA | 14.5 nA | 17.9 nA | trim_dac |
| trim DAC common-mode current, worst code | 1.2 nA | 1.0 nA | 1.9 nA | trim_dac |
| trim DAC supply current, averaged over a line | 0.61 uA | 0.54 uA | 0.70 uA | trim_dac |
| comparator supply current, on / off | 5.0 uA / 0.12 nA | 4.9 uA / 0.10 nA | 5.1 uA / 0.55 nA | comparator |
| comparator input noise, estimate from .noise | 72 uV rms | 66 uV rms | 85 uV rms | comparator |
| comparator decisions wrong out of 16 (0.2 to 10 mV, both swaps) | 0 | 0 | 0 | comparator |
| level shifters, wrong levels at the supply extremes | 0 | 0 | 0 | level_shifters |
| logic in d_cosim: DONE after a short reset released just after an edge | 219.5 us | 219.5 us | 219.5 us | logic_cosim |

## Tools and set-up

The project needs `signoff`, the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

It also needs ngspice 45 with XSPICE d_cosim and its vlnggen script, Verilator, Magic, a C++ compiler and make, the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), and Python 3 with numpy. The tests install scipy, matplotlib, pytest and klayout from PyPI.

Two commands do all the set-up on a fresh machine:

```
make column     # builds the logic model and runs the column bench at typical
make test       # installs the Python packages, builds, and runs the tests
```

`bash .ci/run` is what CI runs: it installs the system packages, runs `make test`, draws the core (`make layout`) and checks two of the kit's rules on it (`python3 layout/rules.py build/layout/isabo_core.gds`), then runs `signoff run` whole on each configuration in signoff/ and prints the open items.

| command | what it runs |
|---|---|
| `make blocks CORNER=slow_cold` | every block bench at one corner with nominal devices (`signoff sim`), and the rest-current bench with its seeds |
| `make layout` | the drawn core, build/layout/isabo_core.mag and .gds |
| `make layout-plot` | layout/isabo_core.png from the drawn core |
| `make crossings JOBS=8` | every bench once at the crossings of the ranges, outside CI (crossings record) |
| `make rest-record JOBS=8` | 100 seeds of the rest-current bench at five corners, outside CI (crossings record) |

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

## Files

| path | contents |
|---|---|
| ip/ | one subcircuit a file: isabo_core, isabo_trim_dac, isabo_comparator, isabo_level_up, isabo_level_down, and the top isabo_column |
| rtl/isabo_cal.sv | calibration logic; rtl/isabo_cal_cosim.sv wraps it with one input and one output vector for d_cosim |
| layout/ | isabo_core.tcl (the Magic script that draws the core), extblock.py (adds EXTBlock to the resistor bars), rules.py (LU.b and the wide-metal spacing rules), plot.py and the picture isabo_core.png |
| benches/ | column, untrimmed, overshoot, stability and temperature-crossing benches, the shared stimulus and data line, the measurement scripts, and crossings.toml |
| benches/blocks/ | block benches, benches of the column's configuration |
| signoff/ | isabo.toml (the column, on the extracted core), core.toml (the drawn core: DRC, LVS, extraction), rest.toml (rest current on the core's schematic), the limits and the pending list |
| scripts/ | summaries of the rest-current record and tables of the crossings run |
| tests/ | measurement and rule tests, their input cases, and the planted faults |
| doc/ | design review, design notes and the crossings record |
