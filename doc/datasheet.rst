ISABO column output buffer
==========================

ISABO is one column of the source driver of an always-on memory-in-pixel LCD. A class-B unity-gain buffer drives the data line to the DAC level, a switched offset hold removes the buffer's offset in every line, and a start-up calibration trims what the hold leaves. It is built on IHP SG13G2 with sg13_hv devices and draws 13.7 uA at typical after calibration (extracted core, in the CI run named under Characteristics).

.. code-block:: text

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
      sg13g2_buf_1 x10 <-- isabo_cal (calibration logic) <-- RST_N CAL_EN ; --> DONE

Operation
---------

A line lasts 20 us. In phase one (PH1 high, 9.9 us), T1 closes the buffer in unity feedback and T2 holds plate B of the hold capacitor CH at VIN, so CH stores the buffer's offset. After a 100 ns gap, phase two (PH2 high, 9.9 us) joins plate B to OUT through T3, and CH in series with the inverting input cancels the stored offset. The DAC level changes at the rising edge of PH1, and the line settles within phase one, so the far end is normally within 4 mV of VIN when phase two starts. A level step made after the hold, in phase two, is followed only in the ratio of CH to all of INN's capacitance, about 97%, so a 1.1 V step there leaves about 30 mV at the far end. The offset hold assumes that the input is the same in both phases, and that is an operating condition of the column (see the design notes).

After reset with CAL_EN high, VIN is held at 1.85 V. The comparator decides at each falling edge of PH2 whether OUT is above VIN, and the logic takes the decision at the next falling edge of PH1. Two five-bit searches run, the second with the comparator inputs swapped and its decision inverted, and the sum of the two codes plus one is applied in half steps. The trim DAC unbalances the first stage's loads only while PH2 is high, so the hold never sees the trim. DONE rises at most 11 lines after reset release, the comparator then powers down, and the trim stays on. With CAL_EN low the column runs untrimmed. Raising CAL_EN again starts a new calibration, which ends at most 12 lines later.

The driver has one supply monitor (isabo_supply_monitor) for all its columns, so VDD may come up before the logic supply. While VDDD is below about 0.85 V, its output HOLD is high and pulls every level-up output low, so the trim, the swap and the comparator stay off. With VDDD at 0 V the shifters draw no current. While VDDD rises through the range just below HOLD's release, a shifter whose input is already high (TRIM[4], COMP_EN and TRIM_ON while reset is held with CAL_EN high) draws current from VDD through its latch, because its input-side pull-down and HOLD's pull-down conduct together, and the column then draws far more than its VDD current with VDDD at 0 V (Characteristics). The shifters' outputs still stay low. The logic supply should therefore pass through that range quickly. The monitor's sense node carries 1.2 to 3 uA from a kit rhigh resistor once VDDD is up and has no feedback, which is 4.6 to 11.6 nA a column in a 256-column driver. Reset must be held until VDDD is up, and the calibration then runs as after any reset.

STBY (logic supply's domain) puts the column in standby between image updates. A level-up shifter takes it to the core, where a header opens the slew stage (M7 and M9), the output pair's gates are clamped off and VBN is pulled to ground, so the core, the trim DAC and the comparator draw no current from VDD and OUT floats with the line's charge. As STBY rises, the clamping of the output pair's gates moves the line through their gate-drain capacitance by more than the column's 4 mV band, so STBY may rise only after the pixels have taken the last line. The phases may stop, low, while STBY is high. The logic keeps its trim code and DONE, so the first line after STBY falls is driven trimmed, with no new calibration. A calibration that STBY interrupts ends, and it runs again from its first trial once STBY falls, with DONE at most 12 lines after the fall. The logic notices STBY through a flag that STBY sets at once, so a pulse is seen even while CLK is stopped.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - function
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - VSS
     - ground
     - 0
     - common ground
   * - VIN
     - input
     - 1.3 to 2.4 V
     - DAC level, through the DAC's source impedance
   * - OUT
     - output
     - 1.3 to 2.4 V
     - data line
   * - PH1, PH2
     - input
     - 0 to VDD
     - non-overlapping phases, 50 kHz, 9.9 us high with 100 ns gaps
   * - IBIAS
     - input
     - 1 uA into the column
     - bias reference
   * - RST_N
     - input
     - 0 to VDDD
     - reset, active low, asynchronous
   * - CAL_EN
     - input
     - 0 to VDDD
     - calibration enable, sampled at PH1 falling edges
   * - DONE
     - output
     - 0 to VDDD
     - calibration done
   * - HOLD
     - input
     - 0 to VDD
     - from the driver's supply monitor, high while VDDD is absent, holds the ten level-up outputs low
   * - STBY
     - input
     - 0 to VDDD
     - standby, active high; its rise must keep clear of the falling edges of PH1, as CAL_EN's do

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - analog supply VDD
     - 3.0 to 3.6 V
   * - logic supply VDDD
     - 1.08 to 1.32 V
   * - temperature
     - -20 to 85 C
   * - input level
     - 1.3 to 2.4 V, from a 20 kOhm source
   * - load
     - five RC sections of 2 kOhm and 4 pF
   * - bias
     - 1 uA into IBIAS
   * - phases
     - 50 kHz, each high for 9.9 us, 100 ns gaps, 10 ns edges
   * - level changes
     - at PH1 rising; a 1.1 V step made as PH2 rises leaves about 30 mV (settle_residual_mv)
   * - supply order
     - VDD, IBIAS and VDDD in any order, RST_N low until VDDD is up
   * - standby
     - STBY high between updates, the phases stopped low in a gap; STBY falls before the first line's PH1 rising edge (105 ns before it in the standby bench)

The corners judged in CI are typical (tt, 3.3 V and 1.2 V, 27 C), slow_cold (ss, 3.0 V and 1.08 V, -20 C, resistors and capacitors at their worst case) and fast_hot (ff, 3.6 V and 1.32 V, 85 C, at their best case). Mismatch runs use fixed seeds.

Characteristics
---------------

Every figure below comes from one clean-clone CI run (`bash .ci/run` at commit 2f83967, a whole `signoff run` of each configuration, 1534 s on 8 cores after the system packages), in which every configuration ended SIGNOFF PASS with an empty pending list. That run simulated the core as drawn before the column strip; the redrawn core's worst figures, from the CI run at commit 505d628, are in the Layout section. Release 1.0 (commit 3e3f7a6) is described under Release. In the column's configuration every circuit row simulates the drawn core as extracted by signoff (capacitance only), with the trim DAC, comparator, level shifters and buffers as schematics. The rest-current rows simulate the core's schematic in a configuration of their own, because an extracted netlist renumbers the devices whose currents they read. Rows with seeds give the worst sample. The margin is the distance from the worst figure to the limit.

.. list-table:: Specification rows
   :header-rows: 1
   :widths: 30 12 14 12 32

   * - row
     - limit
     - worst figure
     - margin
     - run and netlist
   * - residual after hold and trim, 1.3, 1.85 and 2.4 V, three corners, 5 seeds
     - at most 4 mV
     - 1.12 mV
     - 2.88 mV
     - bench column (fast_hot, seed 1), extracted core
   * - residual after hold, before trim, three corners, 10 seeds
     - at most 20 mV
     - 0.78 mV
     - 19.2 mV
     - bench untrimmed (fast_hot, seed 8), extracted core
   * - settling of a 1.3 to 2.4 V step made at PH1 rising, to 4 mV of VIN at the far end, from the start of phase two
     - at most 8 us
     - 0 us (the far end is inside the band when phase two starts and stays there, every corner)
     - 8 us
     - bench column, every corner, extracted core
   * - overshoot of 100 mV steps at 1.85 V
     - at most 5%
     - 1.24%
     - 3.76%
     - bench overshoot (slow_cold), extracted core
   * - quiescent current after calibration, typical
     - at most 20 uA
     - 13.7 uA
     - 6.3 uA
     - bench column, extracted core
   * - DONE after reset release
     - at most 240 us
     - 219.7 us
     - 20.3 us
     - bench column (every corner), extracted core
   * - model's before-trim residual against the transistors, typical, 10 seeds
     - at most 1 mV
     - 0.028 mV
     - 0.97 mV
     - bench model (seed 2), model from block figures against the extracted core
   * - residual after hold and trim (stretch)
     - at most 2 mV
     - 1.12 mV
     - 0.88 mV
     - bench column (fast_hot, seed 1), extracted core
   * - column-to-column sigma over a 256-column driver (stretch)
     - at most 0.7 mV
     - 0.35 mV
     - 0.35 mV
     - bench model, nominal run at typical, model from 30 draws of the block figures on the extracted core
   * - whole column, typical, nominal devices
     - at most 4 mV
     - 0.52 mV
     - 3.48 mV
     - bench column, extracted core
   * - whole column, every corner, nominal devices
     - at most 4 mV
     - 0.52 mV (typical)
     - 3.48 mV
     - bench column, extracted core
   * - stability, 20 mV steps at three levels in both phases
     - at most 10%
     - 1.56%
     - 8.44%
     - bench stability (fast_hot), extracted core
   * - logic's self-checking bench, failed checks
     - 0
     - 0 of 2024 checks in 248 cases
     - met
     - bench logic, RTL in Icarus Verilog around the model
   * - logic outputs unknown after reset
     - 0
     - 0
     - met
     - bench logic_reset, RTL in Icarus Verilog
   * - violations after detailed routing
     - 0
     - 0
     - met
     - bench logic_flow, stock OpenROAD flow on ihp-sg13g2
   * - worst slack at the slow corner, 5% derate
     - at least 0 ns
     - 0.392 ns (hold)
     - 0.392 ns
     - bench logic_flow, routed netlist with extracted parasitics
   * - worst slack at the fast corner, 5% derate
     - at least 0 ns
     - 0.136 ns (hold)
     - 0.136 ns
     - bench logic_flow, routed netlist with extracted parasitics

.. list-table:: Further rows judged in CI
   :header-rows: 1
   :widths: 30 12 14 12 32

   * - row
     - limit
     - worst figure
     - margin
     - run and netlist
   * - trimmed at -20 C, levels at 85 C, slow_cold and fast_hot, 5 seeds
     - at most 4 mV
     - 1.43 mV
     - 2.57 mV
     - bench crossing_up (fast_hot, seed 5), extracted core
   * - trimmed at 85 C, levels at -20 C
     - at most 4 mV
     - 0.73 mV
     - 3.27 mV
     - bench crossing_down (slow_cold, seed 1), extracted core
   * - phase-one loop, 20 kOhm source and CH in place, -10 to +10 uA
     - at least 45 deg
     - 59.0 deg
     - 14.0 deg
     - bench core_loop (fast_hot), extracted core
   * - phase-two loop, CH in series with INN
     - at least 45 deg
     - 60.7 deg
     - 15.7 deg
     - bench core_loop (fast_hot), extracted core
   * - phase-one settling of the full steps at PH1 rising, to 4 mV of the far end's own phase-one value
     - at most 8 us
     - 4.05 us
     - 3.95 us
     - bench column (slow_cold), extracted core
   * - untrimmed residual predicted by the model, nominal, typical
     - at most 3 mV
     - 0.563 mV
     - 2.44 mV
     - bench model_prediction, model from block figures of the extracted core
   * - the model against the transistors, typical, 10 seeds
     - at most 0.25 mV
     - 0.028 mV
     - 0.22 mV
     - bench model (seed 2), model from block figures against the extracted core
   * - supply order: level-up outputs above 10% of VDD while VDDD is absent, HOLD not released, DONE late or the trim off once VDDD is up
     - 0
     - 0
     - met
     - bench supply_order, every corner, extracted core
   * - VDD current while VDDD is absent, measured with VDDD at 0 V, bias source excluded
     - at most 20 uA
     - 12.1 uA (2.96, 2.80 and 3.09 mA for 256 columns at typical, slow_cold and fast_hot)
     - 7.9 uA
     - bench supply_order (fast_hot), extracted core
   * - supply monitor alone: HOLD against a slow VDDD ramp
     - 0
     - 0
     - met
     - bench supply_monitor, every corner, schematic
   * - core alone through the levels, no trim
     - at most 3 mV
     - 0.76 mV
     - 2.24 mV
     - bench core_hold (fast_hot), extracted core
   * - comparator, wrong or late decisions out of 16
     - 0
     - 0
     - met
     - bench comparator, every corner, schematic
   * - trim DAC common-mode current, worst code
     - at most 5 nA
     - 1.93 nA
     - 3.07 nA
     - bench trim_dac (fast_hot), schematic
   * - level shifters, wrong levels
     - 0
     - 0
     - met
     - bench level_shifters, schematic
   * - logic in d_cosim with the level shifters, errors
     - 0
     - 0
     - met
     - bench logic_cosim, schematic with the Verilated logic
   * - output rest current, sigma/mean, 20 seeds at typical, slow_cold, fast_hot, sf_cold, fs_cold
     - at most 0.2
     - 0.141 (slow_cold, 7.1 sigma)
     - 0.059
     - bench rest (configuration rest), core schematic
   * - drawn core: DRC errors, LVS, phase-one phase margin at three corners
     - 0, match, at least 45 deg
     - 0, match, 59.0 deg
     - met
     - configuration core, drawn and extracted core (31,281 um2)
   * - phase-one loop on gamma tap 32 with the other 255 columns, through the decoder paths
     - at least 45 deg
     - 55.8 deg
     - 10.8 deg
     - bench core_loop_shared (fast_hot), extracted core
   * - slice: eight untrimmed columns and 248 as one aggregate on one tap, far end against the unloaded tap, typical and slow_cold, 2 seeds
     - at most 4 mV
     - 0.59 mV
     - 3.41 mV
     - bench slice (typical, seed 1), extracted core
   * - VDD current in standby, typical, bias source excluded
     - at most 10 nA
     - 1.98 nA
     - 8.0 nA
     - bench standby, extracted core
   * - the same at fast_hot
     - at most 100 nA
     - 3.87 nA
     - 96 nA
     - bench standby, extracted core
   * - first line after STBY falls, a full step, trim kept
     - at most 4 mV
     - 0.52 mV
     - 3.48 mV
     - bench standby (typical), extracted core
   * - DONE or the trim code lost through standby
     - 0
     - 0
     - met
     - bench standby, every corner, extracted core
   * - gamma string and decoder path with 256 columns, errors
     - 0
     - 0
     - met
     - bench gamma, every corner, schematics and extracted core
   * - phase buffers on the lines across the driver, errors
     - 0
     - 0
     - met
     - bench phase_driver, every corner
   * - bias master with 256 column sources, errors
     - 0
     - 0
     - met
     - bench bias_master, every corner, schematic

Outside CI, the crossings of the supply, temperature and process ranges and a 100-seed rest-current record are kept in the crossings record (doc/crossings.rst). The rest current's mean lies at least 6.8 sigma above zero at the five corners of that record.

In the driver
-------------

In a 256-column driver the columns share one gamma reference, one bias line and one pair of phase lines, and the driver rests in standby between image updates. The blocks below are the driver's own, drawn as schematics in ip/ beside the column.

.. list-table:: Shared blocks
   :header-rows: 1

   * - block
     - one per
     - contents
   * - isabo_gamma
     - driver
     - 63 equal rppd segments (w=20 um, l=1 um) between the 1.3 V and 2.4 V ends, 64 taps
   * - isabo_decoder_path
     - column
     - the selected path of a 6-bit tree of transmission gates (NMOS 2 um, PMOS 4 um, l=0.45 um), with the off siblings' junctions on every node
   * - isabo_bias_master
     - driver
     - the 1 uA reference into an NMOS diode, a four-times mirror into the bias line's PMOS diode, and STBYH (VDD level) that turns the line off
   * - isabo_bias_tap
     - column
     - one PMOS source (w=1 um, l=10 um) on the bias line, 1 uA into the column's IBIAS
   * - isabo_phase_driver
     - phase line
     - four tapered inverters on VDD driving one phase line across the driver

.. list-table:: Shared-reference operating conditions
   :header-rows: 1

   * - quantity
     - value
   * - reference buffers
     - at most 100 Ohm each, holding the string's ends at 1.3 and 2.4 V at DC
   * - gamma string
     - 1.04 kOhm at typical (0.95 to 1.12 kOhm over the corners), 0.98 to 1.15 mA while the driver writes
   * - tap impedance, references included
     - at most 400 Ohm (310 Ohm at typical and 335 Ohm at slow_cold at tap 32, the worst tap)
   * - decoder path
     - at most 20 kOhm from 1.3 to 2.4 V (13.2 kOhm at typical and 17.9 kOhm at slow_cold, at the worst level in 50 mV steps)
   * - columns on one tap
     - up to 256 (a uniform image)
   * - decoder selects and tap levels
     - change at PH1 rising, as the DAC level does
   * - bias line
     - 1 uA a column from its own source, master 4.0 uA; a column gets 1.004 to 1.007 uA, with a sigma of 0.41 to 0.49% over the driver
   * - phase lines
     - far-end edges of 11 to 16 ns and a gap of at least 84.6 ns at 10% of VDD, 5.9 to 7.0 uA for both buffers; a column loads PH1 with 68 fF and PH2 with 63 fF

All 256 columns of a uniform image pull their tap at once, so each column's phase-one loop sees its decoder path and 256 times the tap's impedance as its source. R2 (250 kOhm) keeps the phase-one margin at least 45 degrees with up to about 100 kOhm of such source at every corner and crossing (see the design notes), and the string is sized for that. Its current flows only while the driver writes.

The slice bench (benches/slice.sp and slice_bench.py) runs eight columns, each with its own mismatch draw, and the other 248 as one aggregate (isabo_core, its decoder path, bias source and data line scaled by m=248, with the kit capacitors that m leaves unscaled placed beside it), all on one tap of the string, with the bias master, the two phase buffers and the lines across the driver. In CI the columns are untrimmed: each has its core, its trim DAC at the first trial code with TRIM_ON low and its comparator off, which is what CAL_EN low leaves, and after a warm-up line at tap 32 four lines step to taps 0, 63, 0 and 32 (1.3, 2.4, 1.3 and 1.859 V), which holds the full rise and fall and a half step each way. The same slice with whole columns calibrating runs outside CI (`make slice-calibrated`, crossings record).

Standby and the driver's supply current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run the slice's eight untrimmed columns ended within 0.59 mV of the unloaded tap at typical and 0.43 mV at slow_cold (two draws each), the aggregate within 0.52 mV, and the tap itself within 0.019 mV of its unloaded level at the end of every phase (slice_tap_error_mv). The spread of the eight columns' untrimmed residual at 1.85 V, 0.028 and 0.035 mV in the two draws at typical, lies below the model's 0.096 mV for 256 columns with the noise estimates of each line, and near its 0.040 mV from the block figures' mismatch alone (printed by CI, scripts/slice_record.py).

.. list-table:: Standby (bench standby, calibration, 140 us of standby with the phases stopped low, then a full step)
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - VDD current in standby, bias source excluded (nA)
     - 1.98
     - 1.77
     - 3.87
   * - VDDD current in standby (nA), standard cells and level shifters only, the logic's own not simulated
     - 1.02
     - 0.15
     - 59.2
   * - far end's drift from 2.5 us after STBY rises to 0.4 us before it falls, which leaves out the step at entry (mV)
     - -0.54
     - -0.50
     - 0.63
   * - first line after STBY falls, far end at the end of phase two (mV)
     - 0.52
     - 0.46
     - 0.41

The driver's average VDD current is predicted by the model bench (nominal run) from block figures of the same corner: 256 columns, their bias sources, the string, the master and both phase buffers while the driver writes, and the standby figures of the columns, the master and the sources for the rest of the second, with the string off. The reference buffers, the timing generator and the 1 uA reference are not designed here and are left out, as is everything on VDDD. A uniform image moves no line charge; an image that alternates 1.3 and 2.4 V on every line would add about 0.7 uA to the update figure.

.. list-table:: Driver of 256 columns, VDD current (model bench, nominal run; typical from the CI run, slow_cold and fast_hot from runs of the bench outside CI before M14 and M17 moved behind the standby header)
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - one full update of 256 lines a second, standby otherwise (uA)
     - 23.4
     - 22.0
     - 25.9
   * - columns always on (mA)
     - 4.46
     - 4.19
     - 4.71
   * - the driver in standby (nA)
     - 564
     - 511
     - 1768
   * - shared tap's common error in every column, a full 1.1 V rise (mV)
     - 0.004
     - 0.022
     - 0.007


Column model
------------

The model (model/isabo_model.py) predicts the residual at the end of phase two from block figures alone. After T1 opens, INN keeps its charge except for what the switches and their phase lines put on it, and in phase two plate B of CH sits on OUT. With C_H the hold capacitance between INN and plate B, C_O the wiring from INN to OUT, C_G the rest of INN's capacitance (the input devices' gates and the wiring to quiet nets), C_T their sum and A the open-loop gain, charge conservation on INN gives

    e2 = [(C_O + C_T / A) e1 + C_T d_os - C_H e_s - q] / (C_H + C_O + C_T / A)

where e1 is the buffer's phase-one offset at the level, d_os the offset that phase two alone sees, e_s the settling error stored on CH when T1 opens, and q the charge put on INN from T1 opening to the end of phase two: T1's own charge with its phase lines, the coupling of the phase-two lines, T2's charge if T2 opened first, and the leakage onto INN over 10 us. The model keeps each of these as a term of its own. The trim adds the measured shift of the DAC at the applied code, bit by bit and with its half element, and each search is simulated decision by decision with the comparator's measured offset in each swap state and its noise.

In each mismatch draw, the model bench (benches/model_bench.py) measures the block figures and runs the untrimmed transient in one ngspice session, so they share one draw. The prediction bench (model_prediction) measures the nominal column's block figures alone and prints the model's prediction and its terms, and the nominal run of the model bench measures the 30 draws of the driver's spread.

.. list-table:: Block figures
   :header-rows: 1

   * - figure
     - how it is measured
   * - C_H, C_O, C_G
     - CH from the kit's cap_cmim at its drawn size, the wiring of INN from the extracted netlist, the input devices' gate capacitance (cgg) at the operating point
   * - e1 at 1.3, 1.85 and 2.4 V
     - DC sweep of the level in phase one
   * - A
     - .ac through T1 at 1 kHz (the DC gain is higher and hidden under the offset's common-mode slope)
   * - d_os
     - operating points with both phases high against phase one
   * - charge of T1, T2 and T3, leakage onto INN, the order in which T1 and T2 open
     - the switches with their own phase inverters and wiring, CH, R2 and the wiring of plate B, all copied from the core's netlist, with VIN fed from the level through the 20 kOhm source and INN loaded with its gate and quiet wiring, in a run of their own (benches/switches.sp); each charge is the change of the charge held on its side of CH
   * - gate overlap of each switch onto its held node
     - operating point of the same copy in each phase
   * - approach time constant of phase one
     - .ac of the error across CH at 1 kHz
   * - hold's share of INN, (C_H + C_O) / C_T
     - phase-two against phase-one loop gain at 100 kHz, compared with the capacitances only
   * - trim DAC, comparator offsets
     - operating points at code 0, each bit, the half element and code 31; preamplifier operating point and .tf in both swap states
   * - noise
     - .noise of the comparator's preamplifier and of the buffer at the far end, estimates

No figure of the prediction is read across CH or at OUT in a transient of the column. The driver's spread over 256 columns is drawn from the mean and covariance of 30 mismatch draws of the block figures (seeds 1 to 30 of the kit's mismatch models at typical), and the interval printed beside it is the 2.5 to 97.5% range of the same spread over 100 resamples of those draws. kT/C, the buffer noise and the comparator noise are drawn for every line and every decision.

.. list-table:: Error budget at typical, nominal devices (the CI run's prediction bench, and the nominal model run for the spread), extracted core
   :header-rows: 1
   :widths: 40 20 20 20

   * - term
     - before trim
     - after trim
     - source
   * - T1's charge with its phase lines at 1.85 V (-0.61 fC, CH 2.04 pF)
     - +0.30 mV
     - removed, up to the quantisation
     - model, from the switch run
   * - its change with the level (1.41 fC between 1.3 and 2.4 V)
     - +0.57 mV at 1.3 V, -0.10 mV at 2.4 V
     - +0.24 mV at 1.3 V, -0.43 mV at 2.4 V
     - model, from the switch run
   * - leakage onto INN over 10 us (up to 7.2 pA, its source not traced)
     - 27 uV
     - 27 uV
     - model, from the switch run
   * - phase-two lines, T2 (opens 6.4 ns after T1), stored offset, offset change
     - below 6 uV each
     - below 6 uV each
     - model
   * - kT/C of CH, estimate
     - 45 uV rms
     - 45 uV rms
     - model
   * - buffer noise at the far end, estimate from .noise
     - 80 uV rms
     - 80 uV rms
     - extracted core
   * - trim quantisation (half step 0.78 mV, step 1.59 mV, range -25.0 to +25.0 mV)
     - none
     - 0.35 mV sigma
     - model
   * - comparator input noise, estimate from .noise
     - none
     - 125 uV rms in each decision
     - schematic
   * - column-to-column sigma over 256 columns
     - 0.10 mV
     - 0.37 mV (0.30 to 0.37 mV over resampled draws)
     - model

With CH, R2 and the 20 kOhm source in the switch run, plate B is as stiff during the edges as in the core, and the model follows the transistors to within 0.05 mV over ten seeds at typical (row model_error, at most 0.25 mV). A model that predicts zero, or one without T1's charge, misses that bound by more than twice (model tests on the figures of seed 9). Halving CH in a copy of the core and in the model doubled both residuals at the three levels (crossings record, hold capacitor halved). The hold's share of INN from .ac is 0.985 against 0.952 from the capacitances, because the input devices' source follows their gate; the share enters the prediction only through C_T / A and the offset change, both of which stay below a microvolt.

Main curves
-----------

Each figure is drawn by scripts/datasheet_plots.py (`make datasheet-plots`) from the folders of the CI run named above.

.. figure:: figures/transient.png

   Whole column from reset through calibration and the gray levels at typical, slow_cold and fast_hot, nominal devices (bench column, extracted core), and phase two of the line whose level rises from 1.3 to 2.4 V at PH1 rising, against the 4 mV band of the settling row. The line at 330 us steps as PH2 rises, outside the operating conditions, and ends 30 to 37 mV above VIN.

.. figure:: figures/residual_levels.png

   Residual at each level after hold and trim (bench column, seeds 1 to 5) and before trim (bench untrimmed, seeds 1 to 10), three corners, extracted core.

.. figure:: figures/rest_current.png

   Rest current of both output devices, 20 seeds at five corners, with the mean and 5 sigma marks (configuration rest, bench rest, core schematic).

.. figure:: figures/model_histogram.png

   The model's 256-column driver at typical: residual before and after trim at each level (bench model, nominal run, 30 draws of the block figures on the extracted core).

.. figure:: figures/slice.png

   The slice at typical, seed 1: the three taps and the eight far ends through the gray levels, and the full rise from 1.3 to 2.4 V against the tap's unloaded level (bench slice, eight untrimmed columns and 248 as one aggregate, extracted core).

Layout
------

Every analog block of the column is drawn to one strip 40 um wide, so 256 columns take 10.24 mm. The blocks are stacked in the order the signals flow, from the level shifters at the bottom through the trim DAC and the core to the comparator at the top. VSS, VBN, VDDD, PH1, HOLD, PH2 and STBY run on metal4 at x = 1.3 to 8.4 um and VDD at 38.5 um, each at the same x in every block that uses it, so stacked blocks join by abutment. The column's own wires between blocks (the trim bits, TRIMA, TRIMB, VIN, IBIAS, STBYH, COMP_EN, SWAP, COMPOUT and OUT) run on metal4 tracks of their own at x = 10.5 to 33.5 um, and the column's netlist carries their estimated loads (0.2 fF/um, 8 to 80 fF). VBN lies 2 um from PH1, HOLD between the two phase lines, and PH2 2.3 um from the core's MIM column (design notes).

.. list-table:: Drawn blocks (signoff's bounding box of each block, which stops 0.5 um inside the strip at VSS and VDD)
   :header-rows: 1

   * - block
     - width (um)
     - height (um)
     - area (um2)
     - in a column
     - matching
   * - isabo_comparator
     - 39.0
     - 225
     - 8,775
     - 1
     - input pair in eight fingers A B B A A B B A with a dummy at each end; the two 300 kOhm loads as meanders interleaved bar by bar, with a dummy bar at each end
   * - isabo_core
     - 39.5
     - 213
     - 8,414
     - 1
     - input pair, load mirror and slew stage A B B A with dummies; M8 and M10 in six and seven unit fingers, interdigitated; each eight-fold output ratio in units of one length; rings round the input pair and the hold switches; MIM units over the transistor rows; INN short, under and beside CHB
   * - isabo_trim_dac
     - 39.0
     - 162
     - 6,318
     - 1
     - unit sinks in two rows of 21 slots, each slot paired with its point reflection through the array's centre, dummies at the ends; cancel mirrors interleaved round their diode
   * - isabo_level_up
     - 39.0
     - 6.8
     - 265
     - 10
     - one row
   * - isabo_level_down
     - 33.7
     - 5.5
     - 185
     - 2
     - one row

The blocks of one column add up to 26,529 um2, against the goal of 12,000 um2, which stands in the pending list. In the column's configuration every row simulates the drawn core extracted and the other blocks as schematics; the column on all its extracted blocks is an open item (Known limits). The comparator's loads take 141 um of its height, the core's MIM units (CC, CH and CBIAS) most of its 213 um, and the DAC's 40 um unit channels 91 um of its 162 um.

Each block's main figure on its schematic and on its extracted layout, nominal devices, from the block benches of its own configuration (`signoff sim` on the schematics at commit fb252a6 and on the extracted blocks at commit 9c4c1e5, the final strip; the schematics did not change between them):

.. list-table::
   :header-rows: 1

   * - block, figure
     - corner
     - schematic
     - extracted
   * - core: phase-one phase margin (deg)
     - typical / slow_cold / fast_hot
     - 66.1 / 69.0 / 61.6
     - 65.3 / 68.5 / 60.6
   * - trim DAC: common-mode current at the worst code (nA)
     - typical / slow_cold / fast_hot
     - 1.20 / 0.98 / 1.93
     - 1.26 / 1.03 / 2.00
   * - trim DAC: VBN step at PH2 rising (mV)
     - typical / slow_cold / fast_hot
     - 0.30 / 0.29 / 0.50
     - 1.67 / 1.49 / 1.96
   * - comparator: wrong decisions of 16, residue after the two searches (mV)
     - typical / slow_cold / fast_hot
     - 0, 0.070 / 0, 0.039 / 0, 0.086
     - 0, 0.023 / 0, 0.031 / 0, -0.031
   * - comparator: decision time (ns), VBN kick (mV)
     - typical / slow_cold / fast_hot
     - 3.8, 0.77 / 4.1, 0.66 / 3.8, 0.95
     - 8.5, 9.2 / 9.3, 7.6 / 8.2, 11.0
   * - level-up: rise and fall (ns), worst over the supply extremes
     - typical / slow_cold / fast_hot
     - 1.72, 1.37 / 1.86, 1.99 / 1.66, 0.99
     - 2.98, 3.27 / 3.27, 5.07 / 2.88, 2.30
   * - level-down: fall (ns)
     - typical / slow_cold / fast_hot
     - 5.02 / 5.41 / 4.63
     - 5.83 / 6.59 / 5.32

The drawn comparator has an offset of 0.8 to 1.3 mV from its layout, which the swap of its inputs cancels, and it decides in about twice the time, because OUT carries its own track to the block's bottom edge. The VBN kicks in the trim DAC and the comparator come from the phase and bit lines that cross them (design notes).

The column's rows on the redrawn core, from the clean-clone CI run at commit 505d628 (1604 s on 8 cores after the system packages), with the trim DAC, comparator and level shifters as schematics. Every locked row was met; model_error stands in the pending list.

.. list-table:: Worst figures on the redrawn core
   :header-rows: 1

   * - row
     - limit
     - worst figure
     - where
   * - residual_trimmed
     - at most 4 mV
     - 0.963 mV
     - fast_hot, seed 1
   * - residual_untrimmed
     - at most 20 mV
     - 0.497 mV
     - fast_hot, seed 5
   * - settling
     - at most 8 us
     - 0 us
     - every corner
   * - overshoot
     - at most 5%
     - 1.89%
     - fast_hot
   * - quiescent_current
     - at most 20 uA
     - 13.8 uA
     - typical
   * - calibration_time
     - at most 240 us
     - 219.7 us
     - slow_cold
   * - model_agreement
     - at most 1 mV
     - 0.435 mV
     - typical, seed 1
   * - column_sigma_stretch
     - at most 0.7 mV
     - 0.376 mV
     - typical
   * - stability
     - at most 10%
     - 6.89%
     - fast_hot
   * - phase_margin_one, phase_margin_two
     - at least 45 deg
     - 60.6, 62.3 deg
     - fast_hot
   * - phase_margin_shared
     - at least 45 deg
     - 57.3 deg
     - fast_hot
   * - settle_phase1
     - at most 8 us
     - 4.04 us
     - slow_cold
   * - crossing_cold_to_hot, crossing_hot_to_cold
     - at most 4 mV
     - 0.863, 0.906 mV
     - slow_cold seed 4, fast_hot seed 5
   * - slice_residual
     - at most 4 mV
     - 0.516 mV
     - typical, seed 1
   * - core_residual
     - at most 3 mV
     - 0.491 mV
     - fast_hot
   * - model_untrimmed
     - at most 3 mV
     - 0.373 mV
     - typical
   * - model_error
     - at most 0.25 mV
     - 0.435 mV (unmet, pending)
     - typical, seed 1
   * - standby_current, standby_current_hot
     - at most 10 nA, 100 nA
     - 2.00 nA, 3.87 nA
     - typical, fast_hot
   * - wake_residual
     - at most 4 mV
     - 0.966 mV
     - fast_hot
   * - supply_order_current
     - at most 20 uA
     - 11.9 uA
     - fast_hot
   * - rest_pmos, rest_nmos (configuration rest, core schematic, 20 seeds at five corners)
     - at most 0.2
     - 0.102
     - slow_cold
   * - phase_margin (configuration core, extracted core alone)
     - at least 45 deg
     - 60.6 deg
     - fast_hot

.. figure:: ../layout/isabo_core.png

   The drawn core (`make layout-plot`), 40 by 213 um.

.. figure:: ../layout/isabo_trim_dac.png

   The drawn trim DAC, 40 by 162 um.

.. figure:: ../layout/isabo_comparator.png

   The drawn comparator, 40 by 225 um.

Calibration logic
-----------------

The logic (rtl/isabo_cal.sv) runs on CLK, the level-shifted PH1, and acts on its falling edge, with an asynchronous reset. In the column it runs in ngspice through d_cosim and Verilator. Its self-checking bench runs it in Icarus Verilog around the model. Each comparator decision comes from the model's residual at the trial code with the comparator's offset and noise, over residuals across the whole trim range and beyond, both offset signs, every reset alignment within a line, short resets, and CAL_EN dropped, raised and glitched mid-search. A decision counts when COMP_EN was high through the whole of PH2, and it is lost if COMP_EN falls before the logic samples it. The final code is checked against the model's two searches and against the ideal trim (half a step plus three sigma of the comparator noise). In 19 cases only one of the two searches ends at an end of the code range, so the ideal trim is out of reach of their mean, and there the final code is checked against the model's searches alone; the bench prints that count. The stock OpenROAD flow places and routes the logic on the kit's standard cells (182 cells, 30% of an 89 um core) with a 20 us clock.

Release
-------

Release 1.0 is commit 3e3f7a6. Its clean-clone CI run took 1042 s on 8 cores after the system packages were installed (13 s for the core's configuration, 895 s for the column's and 110 s for the rest current's), every configuration ended SIGNOFF PASS, and the pending list was empty. `signoff run --release`, which applies the release bars and fails on any open item, was then run once on each configuration in the same clone, outside CI, and ended SIGNOFF PASS on all three (11 s for the core, 860 s for the column, 116 s for the rest current). Its figures agreed with those of the CI run.

Known limits
------------

A level step made as PH2 rises is followed only in the ratio of CH to all of INN's capacitance. The column bench prints it as settle_residual_mv (33.0, 29.9 and 36.9 mV at typical, slow_cold and fast_hot for 1.1 V), and the level must change at PH1 rising.

The benches load the supply monitor's HOLD line with 5 pF for the other 255 columns and the line across the driver, and simulate one column on it.

The slice loads only taps 0, 32 and 63 and a uniform image, and leaves out the tap lines' own resistance across the driver, which adds to the tap's impedance for the columns far from the string. The bias master's line needs 7.9 to 9.3 us to return within 1% after its own standby (bench bias_master at the corners and crossings), and the standby bench feeds the column from an ideal 1 uA source, so the driver must end the master's standby about one line before the columns' STBY falls.

The column's rows have not yet been met on the extracted trim DAC, comparator and level shifters: with all four blocks extracted, one CI run (commit fb252a6) took 2,389 s for the column's configuration, the two crossing rows gave no figure at slow_cold, model_error read 0.43 mV against 0.25 mV (as it does on the redrawn core with the other blocks as schematics, pending list) and the phase-driver bench ran past its time limit. Until then the column simulates those three blocks as schematics that have lost their estimated wire loads to the extraction, so their wiring is left out of the column's rows. The slice with every column calibrating runs outside CI. At commit e00f40b, two draws at each of typical, slow_cold and fast_hot, every column raised DONE and the worst residual was 1.40 mV, at fast_hot (crossings record).

A rise of STBY inside the setup window of a PH1 falling edge can leave a search step half taken; the flow times STBY as changing within 4 us after a PH1 falling edge, as it does CAL_EN.
