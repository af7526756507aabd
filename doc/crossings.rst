Crossings record
================

The corners of the locked configuration run each process at its own end of the supply and temperature ranges. The crossings below combine them otherwise. Every block bench and the whole column bench ran once at each crossing with nominal devices, on the extracted core with every other block as a schematic. The run was made outside CI with::

    make crossings JOBS=8

which runs ``signoff run -j 8 benches/crossings.toml``. The overshoot and stability benches, and mismatch seeds, were not run at the crossings.

.. list-table:: Crossings
   :header-rows: 1

   * - name
     - process
     - VDD (V)
     - VDDD (V)
     - temperature (C)
     - resistors and capacitors
   * - sf_cold
     - sf
     - 3.6
     - 1.08
     - -20
     - typical
   * - sf_hot
     - sf
     - 3.0
     - 1.32
     - 85
     - typical
   * - fs_cold
     - fs
     - 3.0
     - 1.32
     - -20
     - typical
   * - fs_hot
     - fs
     - 3.6
     - 1.08
     - 85
     - typical
   * - fast_hot_low
     - ff
     - 3.0
     - 1.08
     - 85
     - fast (bcs)
   * - slow_cold_high
     - ss
     - 3.6
     - 1.32
     - -20
     - slow (wcs)
   * - slow_fast_passives
     - ss
     - 3.0
     - 1.08
     - -20
     - fast (bcs)
   * - fast_slow_passives
     - ff
     - 3.6
     - 1.32
     - 85
     - slow (wcs)

Results
-------

Every row of the crossings configuration was met wherever its bench gave a value: the whole column's residual (at most 4 mV), settling (at most 8 us) and calibration time (at most 240 us), both phase margins (at least 45 degrees), the core's untrimmed residual (at most 3 mV), the trim DAC's common-mode current (at most 5 nA), and the level shifters' and the logic's error counts (0). The least phase-one margin, 49.0 degrees, is at sf_hot.

In that run the comparator then in the product stopped on 'timestep too small' at sf_cold and fs_cold, so the row comparator_errors had no value there and its table is not repeated here. The comparator's strobe and enable edges have since been slowed, and its bench now runs at every crossing (see the comparator at the crossings, below). The whole column calibrated and met its rows at both crossings in that run.

The level-up shifter at sf, -20 C, VDD 3.6 V and VDDD 1.08 V, where the pull-down barely exceeds the cross-coupled load, switched correctly with 1.43 ns rising and 1.52 ns falling delay (bench level_shifters, set d of corner sf_cold). Its static current was under 0.1 nA.

The tables below were printed by ``python3 scripts/crossings_table.py`` from that run.

.. list-table:: column
   :header-rows: 1

   * - corner
     - residual_mv
     - settle_us
     - done_us
     - iq_ua
   * - sf_cold
     - 0.3405
     - 0
     - 219.7
     - 14.78
   * - sf_hot
     - 0.6308
     - 0
     - 219.7
     - 12.3
   * - fs_cold
     - 0.447
     - 0
     - 219.7
     - 13.69
   * - fs_hot
     - 0.4211
     - 0
     - 219.7
     - 13.79
   * - fast_hot_low
     - 0.614
     - 0
     - 219.7
     - 13.59
   * - slow_cold_high
     - 0.3543
     - 0
     - 219.7
     - 13.44
   * - slow_fast_passives
     - 0.4489
     - 0
     - 219.7
     - 12.5
   * - fast_slow_passives
     - 0.4537
     - 0
     - 219.7
     - 14.91

.. list-table:: core_loop
   :header-rows: 1

   * - corner
     - pm_deg
     - pm_phase2_deg
     - ugf_mhz
   * - sf_cold
     - 59.87
     - 64.34
     - 0.4309
   * - sf_hot
     - 49
     - 53.91
     - 0.3498
   * - fs_cold
     - 63.57
     - 69.09
     - 0.4447
   * - fs_hot
     - 55.55
     - 59.91
     - 0.3778
   * - fast_hot_low
     - 55.41
     - 60.7
     - 0.4373
   * - slow_cold_high
     - 58.28
     - 62.43
     - 0.3675
   * - slow_fast_passives
     - 52.11
     - 57.86
     - 0.4596
   * - fast_slow_passives
     - 60.7
     - 65.06
     - 0.3453

.. list-table:: core_hold
   :header-rows: 1

   * - corner
     - residual_mv
   * - sf_cold
     - 0.647
   * - sf_hot
     - 0.451
   * - fs_cold
     - 0.483
   * - fs_hot
     - 0.657
   * - fast_hot_low
     - 0.544
   * - slow_cold_high
     - 0.584
   * - slow_fast_passives
     - 0.496
   * - fast_slow_passives
     - 0.623

.. list-table:: trim_dac
   :header-rows: 1

   * - corner
     - unit_na
     - common_mode_na
     - avg_ua
   * - sf_cold
     - 14.56
     - 1.47
     - 0.5801
   * - sf_hot
     - 17.89
     - 1.173
     - 0.6663
   * - fs_cold
     - 14.41
     - 1.046
     - 0.5441
   * - fs_hot
     - 17.92
     - 1.466
     - 0.6897
   * - fast_hot_low
     - 17.83
     - 1.239
     - 0.6714
   * - slow_cold_high
     - 14.6
     - 1.096
     - 0.5683
   * - slow_fast_passives
     - 14.54
     - 0.9822
     - 0.5417
   * - fast_slow_passives
     - 17.9
     - 1.934
     - 0.7026

.. list-table:: level_shifters
   :header-rows: 1

   * - corner
     - errors
     - up_rise_ns
     - up_fall_ns
     - static_na
   * - sf_cold
     - 0
     - 1.525
     - 1.52
     - 0.06354
   * - sf_hot
     - 0
     - 2.071
     - 1.692
     - 0.08829
   * - fs_cold
     - 0
     - 1.563
     - 1.333
     - 0.0634
   * - fs_hot
     - 0
     - 2.134
     - 1.405
     - 0.1006
   * - fast_hot_low
     - 0
     - 1.694
     - 1.043
     - 0.1733
   * - slow_cold_high
     - 0
     - 1.954
     - 2.141
     - 0.06338
   * - slow_fast_passives
     - 0
     - 1.693
     - 1.951
     - 0.06338
   * - fast_slow_passives
     - 0
     - 1.97
     - 1.155
     - 0.1733

.. list-table:: logic_cosim
   :header-rows: 1

   * - corner
     - errors
     - done_us
     - done_short_us
   * - sf_cold
     - 0
     - 205
     - 219.5
   * - sf_hot
     - 0
     - 205
     - 219.5
   * - fs_cold
     - 0
     - 205
     - 219.5
   * - fs_hot
     - 0
     - 205
     - 219.5
   * - fast_hot_low
     - 0
     - 205
     - 219.5
   * - slow_cold_high
     - 0
     - 205
     - 219.5
   * - slow_fast_passives
     - 0
     - 205
     - 219.5
   * - fast_slow_passives
     - 0
     - 205
     - 219.5

Rest current over 100 seeds
---------------------------

The output pair's rest current must stay clear of zero in every column of a 256-column driver. The rest-current bench (core and trim DAC at codes 0 and 31, the lesser of both phases) ran with 100 mismatch seeds at five corners on the core's schematic, whose device probes an extracted netlist renumbers. The run was made outside CI with::

    make rest-record JOBS=8

and its table was printed by ``scripts/rest_record.py``. All 500 runs completed. The mean is at least 6.8 sigma above zero at every corner, with the least margin at slow_cold. M11 and M12 carry the same current at rest, so their figures agree.

.. list-table:: Rest current, 100 seeds, schematic
   :header-rows: 1

   * - corner
     - device
     - samples
     - mean (uA)
     - sigma (uA)
     - mean/sigma
     - least (uA)
   * - typical
     - M11
     - 100
     - 2.710
     - 0.338
     - 8.0
     - 1.823
   * - typical
     - M12
     - 100
     - 2.710
     - 0.338
     - 8.0
     - 1.823
   * - slow_cold
     - M11
     - 100
     - 2.178
     - 0.322
     - 6.8
     - 1.370
   * - slow_cold
     - M12
     - 100
     - 2.178
     - 0.322
     - 6.8
     - 1.370
   * - fast_hot
     - M11
     - 100
     - 3.113
     - 0.328
     - 9.5
     - 2.232
   * - fast_hot
     - M12
     - 100
     - 3.112
     - 0.328
     - 9.5
     - 2.232
   * - sf_cold
     - M11
     - 100
     - 2.826
     - 0.404
     - 7.0
     - 1.811
   * - sf_cold
     - M12
     - 100
     - 2.825
     - 0.404
     - 7.0
     - 1.810
   * - fs_cold
     - M11
     - 100
     - 3.379
     - 0.432
     - 7.8
     - 2.224
   * - fs_cold
     - M12
     - 100
     - 3.378
     - 0.432
     - 7.8
     - 2.224

Slow phase edges
----------------

The edge time of PH1 and PH2 is the parameter phase_edge of the benches' shared stimulus, 10 ns by default. Each edge is centred on its half-supply crossing, so the 100 ns gap between the phases stays the same for any edge time. The column bench ran with 10 ns and 50 ns edges at typical and slow_cold, with nominal devices, on the extracted core with every other block as a schematic. The run was made outside CI with::

    make slow-edges JOBS=2

which runs ``signoff sim -j 2 signoff/isabo.toml column --corner typical,slow_cold --samples 0 --at phase_edge=10n,50n`` and then prints, with ``python3 benches/post_column.py switches``, the time at which each gate of T1 (P1F, P1FB) and T2 (P1S, P1SB) crosses half supply after PH1 falls through half supply. A switch opens at the later of its two gates. The four runs took 4.5 minutes on two cores.

.. list-table:: Column bench with 10 ns and 50 ns phase edges
   :header-rows: 1

   * - corner
     - edge (ns)
     - residual_mv
     - settle_residual_mv
     - settle_phase1_us
     - T1 opens (ns)
     - T2 opens (ns)
   * - typical
     - 10
     - 0.505
     - 33.04
     - 3.179
     - 2.87
     - 9.25 to 9.29
   * - typical
     - 50
     - 0.323
     - 33.04
     - 3.180
     - 6.55 to 6.56
     - 17.66 to 17.72
   * - slow_cold
     - 10
     - 0.466
     - 29.90
     - 3.545
     - 3.17 to 3.18
     - 9.85 to 9.90
   * - slow_cold
     - 50
     - 0.313
     - 29.91
     - 3.546
     - 7.15 to 7.17
     - 18.75 to 18.83

T1 opens before T2 at the end of every phase one in all four runs. With 50 ns edges both switches open later, and the gap between them grows from 6.4 to 6.7 ns to 11.1 to 11.7 ns. The residual of the six lines whose level changes at PH1 rising (residual_mv) falls from about 0.5 mV to about 0.3 mV, and the phase-one settling does not change, so no row on the residual is missed with the slower edges.

These runs were made while the settling row timed the line whose level rises as PH2 rises; it now times the step at PH1 rising (design notes, level step in phase two). The settling row was then missed with both edge times, because of the line whose level rises from 1.3 V to 2.4 V as PH2 rises (settle_residual_mv, its far end against VIN at the end of that phase two). Its far end comes within 4 mV of its own final value 2.6 us (typical) and 2.8 us (slow_cold) after PH2 rises, but that value lies 30 to 33 mV above VIN, so the bench prints settle_us without a number. The edge time plays no part in it: in phase two plate B of the hold capacitor follows OUT up by 1.1 V, and the capacitance on INN that does not follow takes part of the charge (see the design notes on the level step in phase two). A copy of the column bench that also recorded INN and plate B at slow_cold showed the held voltage falling by 30.3 mV on the extracted core and by 20.4 mV on the schematic, while the amplifier's own offset stayed at -0.41 mV. These runs were made before residual_mv left that line out; the figures above are read from their tables with the present post.

Hold capacitor halved
---------------------

The model's prediction and the transistors' untrimmed residual were compared once with CH at its size in the schematic (xch 36.5 by 36.5 um, 2.00 pF) and once with CH halved in both (25.8 by 25.8 um, 1.00 pF), at typical with nominal devices, on the core's schematic, at commit d9d4a77, and repeated with the same figures after the comparator and the supply monitor had changed. The run was made outside CI with::

    make model-hold

which copies ip/ into build/model_hold, applies benches/hold_1pf.patch to the copy of the core, and runs the model bench of benches/model_hold.toml (``benches/model_bench.py --comparison``, the block figures, the switch run and the untrimmed transient in one nominal run) with ``--schematic`` on each core. The model reads CH from the netlist it is given, so the halved core halves CH in the model too. The two runs took about 32 s each on one core.

.. list-table:: Untrimmed residual with CH at 2 pF and 1 pF (typical, nominal devices, schematic)
   :header-rows: 1

   * - level (V)
     - transistors, 2 pF (mV)
     - transistors, 1 pF (mV)
     - change (mV)
     - model, 2 pF (mV)
     - model, 1 pF (mV)
     - change (mV)
   * - 1.3
     - 0.501
     - 1.002
     - +0.501
     - 0.509
     - 1.019
     - +0.509
   * - 1.85
     - 0.269
     - 0.539
     - +0.271
     - 0.250
     - 0.502
     - +0.252
   * - 2.4
     - -0.115
     - -0.228
     - -0.113
     - -0.150
     - -0.298
     - -0.148

Halving CH doubles the residual in the transistors (2.00, 2.01 and 1.98 times) and in the model (2.00, 2.00 and 1.99 times), because T1's charge, the main term, is nearly the same with either capacitor (-0.463 and -0.464 fC at 1.85 V). The model's worst difference from the transistors is 0.035 mV at 2 pF and 0.070 mV at 1 pF, both at 2.4 V.

Comparator at the crossings
---------------------------

The comparator's strobe and enable inverters have long devices, so STROBE and ENN switch in 3 to 5 ns, and SETN and RSTN each carry 20 fF (see the design notes on the comparator bench stalls at sf and -20 C). The edges below were measured from 10 to 90% in a deck of the comparator alone, which is not kept in the project. It drives PH2 and EN with the block bench's 10 ns edges through 1 kOhm, with nominal devices and typical resistors and capacitors.

.. list-table:: Strobe and enable edges, 10 to 90%
   :header-rows: 1

   * - process
     - VDD (V)
     - temperature (C)
     - STROBE falling (ns)
     - STROBE rising (ns)
     - ENN falling (ns)
     - ENN rising (ns)
   * - tt
     - 3.3
     - 27
     - 3.88
     - 4.53
     - 4.36
     - 3.98
   * - sf
     - 3.6
     - -20
     - 3.44
     - 4.07
     - 3.87
     - 3.59
   * - ss
     - 3.0
     - -20
     - 3.64
     - 4.37
     - 4.06
     - 3.80
   * - ff
     - 3.6
     - 85
     - 4.20
     - 4.84
     - 4.75
     - 4.25

The comparator's block bench ran once at each crossing and at the three corners of the locked configuration, on the schematic with nominal devices, at commit 4717269. The runs were made outside CI with::

    signoff sim benches/crossings.toml comparator --corner sf_cold,sf_hot,fs_cold,fs_hot,fast_hot_low,slow_cold_high,slow_fast_passives,fast_slow_passives --out build/comp_cross -j 2
    signoff sim signoff/isabo.toml comparator --corner typical,slow_cold,fast_hot --samples 0 --out build/comp_main -j 2

All eleven runs completed without a rerun at the tighter tolerance, and every one of the 16 steps was decided correctly and within 5 us. With nominal devices the switching points of both swap states agree to within the search's 16 uV step, so offset_mv reads 0. decision_ns is the longest time from PH2 falling through half supply to OUT reaching 10 or 90% of the supply. At typical it is 4.1 ns, against 1.6 ns with the earlier fast strobe. noise_uv is the input noise estimated from .noise above 1 kHz.

.. list-table:: Comparator, nominal devices, schematic
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - temperature (C)
     - VDDD (V)
     - errors
     - offset_mv
     - decision_ns
     - on_ua
     - off_na
     - vbn_kick_mv
     - noise_uv
   * - sf_cold
     - sf
     - 3.6
     - -20
     - 1.08
     - 0
     - 0
     - 3.4
     - 5.088
     - 0.6188
     - 0.8074
     - 61.54
   * - sf_hot
     - sf
     - 3.0
     - 85
     - 1.32
     - 0
     - 0
     - 5.01
     - 4.958
     - 0.6397
     - 0.7453
     - 88.18
   * - fs_cold
     - fs
     - 3.0
     - -20
     - 1.32
     - 0
     - 0
     - 4.22
     - 5.01
     - 0.5176
     - 0.7289
     - 64.35
   * - fs_hot
     - fs
     - 3.6
     - 85
     - 1.08
     - 0
     - 0
     - 4.4
     - 5.067
     - 0.7401
     - 0.8484
     - 81.55
   * - fast_hot_low
     - ff
     - 3.0
     - 85
     - 1.08
     - 0
     - 0
     - 4.7
     - 5.012
     - 0.8209
     - 0.8559
     - 88.96
   * - slow_cold_high
     - ss
     - 3.6
     - -20
     - 1.32
     - 0
     - 0
     - 3.8
     - 5.051
     - 0.6111
     - 0.7328
     - 59.45
   * - slow_fast_passives
     - ss
     - 3.0
     - -20
     - 1.08
     - 0
     - 0
     - 4.4
     - 4.95
     - 0.5345
     - 0.8019
     - 72.53
   * - fast_slow_passives
     - ff
     - 3.6
     - 85
     - 1.32
     - 0
     - 0
     - 4.1
     - 5.109
     - 1.016
     - 0.7866
     - 76.42
   * - typical
     - tt
     - 3.3
     - 27
     - 1.2
     - 0
     - 0
     - 4.12
     - 5.032
     - 0.5853
     - 0.7721
     - 71.73
   * - slow_cold
     - ss
     - 3.0
     - -20
     - 1.08
     - 0
     - 0
     - 4.6
     - 4.951
     - 0.5275
     - 0.6637
     - 65.61
   * - fast_hot
     - ff
     - 3.6
     - 85
     - 1.32
     - 0
     - 0
     - 4
     - 5.107
     - 1.011
     - 0.9469
     - 85.05

The same benches ran with mismatch seeds, 1 to 30 at typical and 1 to 20 at sf_cold and fs_cold (the commands above with ``--corner typical --samples 30`` and ``--corner sf_cold,fs_cold --samples 20``). All 70 mismatch runs completed without a rerun and with no error. The offset's sigma of 1.58 to 1.65 mV puts its 3 sigma at about 5 mV, within the comparator's budget of 6 mV at 3 sigma (ISABO architecture, Budgets).

.. list-table:: Comparator with mismatch seeds, schematic
   :header-rows: 1

   * - corner
     - seeds
     - errors
     - offset mean (mV)
     - offset sigma (mV)
     - offset range (mV)
     - decision_ns, greatest
     - off_na, greatest
     - vbn_kick_mv, greatest
     - noise_uv, greatest
   * - typical
     - 30
     - 0
     - 0.12
     - 1.65
     - -3.95 to 4.00
     - 4.2
     - 0.600
     - 0.794
     - 75.4
   * - sf_cold
     - 20
     - 0
     - 0.58
     - 1.65
     - -3.02 to 3.93
     - 3.42
     - 0.634
     - 0.819
     - 64.9
   * - fs_cold
     - 20
     - 0
     - 0.56
     - 1.58
     - -2.98 to 3.85
     - 4.3
     - 0.541
     - 0.740
     - 67.5

The whole column ran with this comparator, at the same commit, once at each crossing and at the three corners of the locked configuration, with nominal devices, on the extracted core with every other block as a schematic, with::

    signoff sim signoff/isabo.toml column --corner typical,slow_cold,fast_hot --samples 0 -j 2
    signoff sim benches/crossings.toml column -j 2 --corner sf_cold,sf_hot,fs_cold,fs_hot,fast_hot_low,slow_cold_high,slow_fast_passives,fast_slow_passives

The crossings were run in three parts (sf_cold, fs_cold and the other six). Every run calibrated, and its residual, calibration time and phase-one settling met their rows (at most 4 mV, 240 us and 8 us). The quiescent current at typical is 13.7 uA (at most 20 uA). The residuals at the crossings agree with those of the crossings run above to within 0.2 uV, so the calibration took the same decisions. These runs were made before settle_us was timed on the step at PH1 rising, so it has no value in them. The temperature-crossing bench crossing_up at slow_cold with nominal devices (``signoff sim signoff/isabo.toml crossing_up --corner slow_cold --samples 0``) gave a residual of 0.626 mV (at most 4 mV) with no retried trial.

.. list-table:: Column with this comparator, nominal devices, extracted core
   :header-rows: 1

   * - corner
     - residual_mv
     - done_us
     - iq_ua
     - settle_phase1_us
   * - sf_cold
     - 0.3405
     - 219.7
     - 14.81
     - 3.099
   * - sf_hot
     - 0.6308
     - 219.7
     - 12.3
     - 3.46
   * - fs_cold
     - 0.447
     - 219.7
     - 13.7
     - 3.013
   * - fs_hot
     - 0.4211
     - 219.7
     - 13.82
     - 3.28
   * - fast_hot_low
     - 0.614
     - 219.7
     - 13.58
     - 2.914
   * - slow_cold_high
     - 0.3542
     - 219.7
     - 13.49
     - 3.517
   * - slow_fast_passives
     - 0.449
     - 219.7
     - 12.49
     - 2.926
   * - fast_slow_passives
     - 0.4537
     - 219.7
     - 14.91
     - 3.537
   * - typical
     - 0.5047
     - 219.7
     - 13.72
     - 3.179
   * - slow_cold
     - 0.4656
     - 219.7
     - 12.48
     - 3.545
   * - fast_hot
     - 0.3998
     - 219.7
     - 14.89
     - 2.895

Supply order at the crossings
-----------------------------

The supply monitor's block bench (a 2 ms ramp of the logic supply with one level-up shifter on HOLD) and the supply-order bench (the whole column with the logic supply held at 0 for 100 us, then reset and calibration) ran once at each crossing, with nominal devices, the monitor and shifters as schematics and the core extracted, at commit cc394ec. The runs were made outside CI with::

    signoff sim benches/crossings.toml supply_monitor supply_order --corner sf_cold,sf_hot,fs_cold,fs_hot,fast_hot_low,slow_cold_high,slow_fast_passives,fast_slow_passives -j 5

Both benches gave no error at any crossing. HOLD falls at 0.79 to 0.91 V of VDDD, clear of the 1.08 V at which every shifter must switch, and its rising and falling thresholds differ by under 0.3 mV, because the monitor has no feedback. The column draws 10.7 to 12.3 uA from VDD while the logic supply is absent (at most 20 uA), and DONE rises 219.7 us after reset release once it returns (at most 240 us).

.. list-table:: Supply monitor and supply order, nominal devices
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - temperature (C)
     - VDDD (V)
     - threshold (V)
     - monitor current (uA)
     - supply_order_errors
     - supply_order_current_ua
     - done_us
   * - sf_cold
     - sf
     - 3.6
     - -20
     - 1.08
     - 0.873
     - 1.79
     - 0
     - 11.99
     - 219.7
   * - sf_hot
     - sf
     - 3
     - 85
     - 1.32
     - 0.874
     - 1.86
     - 0
     - 10.74
     - 219.7
   * - fs_cold
     - fs
     - 3
     - -20
     - 1.32
     - 0.804
     - 1.49
     - 0
     - 12.25
     - 219.7
   * - fs_hot
     - fs
     - 3.6
     - 85
     - 1.08
     - 0.864
     - 2.24
     - 0
     - 11.48
     - 219.7
   * - fast_hot_low
     - ff
     - 3
     - 85
     - 1.08
     - 0.854
     - 2.47
     - 0
     - 11.69
     - 219.7
   * - slow_cold_high
     - ss
     - 3.6
     - -20
     - 1.32
     - 0.872
     - 1.43
     - 0
     - 11.25
     - 219.7
   * - slow_fast_passives
     - ss
     - 3
     - -20
     - 1.08
     - 0.913
     - 1.97
     - 0
     - 10.93
     - 219.7
   * - fast_slow_passives
     - ff
     - 3.6
     - 85
     - 1.32
     - 0.794
     - 1.81
     - 0
     - 12.09
     - 219.7

The driver's blocks at the crossings
------------------------------------

The shared-tap loop bench, the standby bench and the block benches of the gamma string, the phase buffers and the bias master ran once at each crossing with nominal devices, on the extracted core with every other block as a schematic, at commit 0d10ead. The run was made outside CI with::

    signoff sim -j 1 benches/crossings.toml core_loop_shared standby gamma phase_driver bias_master \
        --corner sf_cold,sf_hot,fs_cold,fs_hot,fast_hot_low,slow_cold_high,slow_fast_passives,fast_slow_passives \
        --samples 0 --out build/cross_new

Every row of those benches was met at every crossing. The least shared-tap margin is 48.7 degrees at sf_hot, where the phase-one margin with the 20 kOhm source alone was 49.0 degrees before R2 was lengthened. The standby current stays at or below 6.8 nA and the first line after standby within 0.65 mV. The bias master's line needs 7.9 to 9.3 us to return within 1% after its standby, so the driver must end the master's standby about one line before the columns' STBY falls. The tables below were printed by ``python3 scripts/crossings_table.py build/cross_new/spec core_loop_shared standby gamma phase_driver bias_master``.

.. list-table:: core_loop_shared
   :header-rows: 1

   * - corner
     - pm_shared_deg
     - ugf_shared_mhz
   * - sf_cold
     - 58.85
     - 0.3681
   * - sf_hot
     - 48.67
     - 0.3046
   * - fs_cold
     - 62.42
     - 0.3736
   * - fs_hot
     - 54.35
     - 0.3267
   * - fast_hot_low
     - 54.31
     - 0.3754
   * - slow_cold_high
     - 57.35
     - 0.3151
   * - slow_fast_passives
     - 51.32
     - 0.3921
   * - fast_slow_passives
     - 59.85
     - 0.2969

.. list-table:: standby
   :header-rows: 1

   * - corner
     - standby_na
     - vddd_na
     - droop_mv
     - wake_residual_mv
     - errors
   * - sf_cold
     - 2.132
     - 0.4332
     - -0.538
     - 0.351
     - 0
   * - sf_hot
     - 4.347
     - 18.9
     - 0.257
     - 0.643
     - 0
   * - fs_cold
     - 1.781
     - 0.4847
     - -0.49
     - 0.459
     - 0
   * - fs_hot
     - 3.928
     - 7.304
     - -0.357
     - 0.435
     - 0
   * - fast_hot_low
     - 6.001
     - 49.23
     - 0.6
     - 0.627
     - 0
   * - slow_cold_high
     - 2.123
     - 0.2316
     - -0.536
     - 0.343
     - 0
   * - slow_fast_passives
     - 1.791
     - 0.1545
     - -0.484
     - 0.461
     - 0
   * - fast_slow_passives
     - 6.81
     - 59.24
     - 0.667
     - 0.454
     - 0

.. list-table:: gamma
   :header-rows: 1

   * - corner
     - string_ma
     - tap32_ohm
     - path_kohm_worst
     - shared_error_mv
     - errors
   * - sf_cold
     - 1.055
     - 310.5
     - 8.954
     - 0.003382
     - 0
   * - sf_hot
     - 1.062
     - 308.8
     - 16.03
     - 0.001689
     - 0
   * - fs_cold
     - 1.055
     - 310.5
     - 14.73
     - 0.002202
     - 0
   * - fs_hot
     - 1.062
     - 308.8
     - 11.41
     - 0.001726
     - 0
   * - fast_hot_low
     - 1.154
     - 283.8
     - 13.56
     - 0.001988
     - 0
   * - slow_cold_high
     - 0.9784
     - 335.1
     - 11.63
     - 0.002948
     - 0
   * - slow_fast_passives
     - 1.144
     - 286
     - 17.86
     - 0.002547
     - 0
   * - fast_slow_passives
     - 0.9832
     - 333.9
     - 9.3
     - 0.001406
     - 0

.. list-table:: phase_driver
   :header-rows: 1

   * - corner
     - rise_ns
     - fall_ns
     - gap_ns
     - errors
   * - sf_cold
     - 11.64
     - 11.06
     - 88.94
     - 0
   * - sf_hot
     - 15.97
     - 16.12
     - 84.15
     - 0
   * - fs_cold
     - 12.31
     - 11.22
     - 88.14
     - 0
   * - fs_hot
     - 17.37
     - 15.59
     - 84.2
     - 0
   * - fast_hot_low
     - 15.86
     - 15.56
     - 84.17
     - 0
   * - slow_cold_high
     - 13.18
     - 11.73
     - 87.95
     - 0
   * - slow_fast_passives
     - 12.5
     - 11.06
     - 88.64
     - 0
   * - fast_slow_passives
     - 16.67
     - 16.07
     - 83.94
     - 0

.. list-table:: bias_master
   :header-rows: 1

   * - corner
     - column_ua
     - headroom_v
     - standby_columns_na
     - wake_us
     - errors
   * - sf_cold
     - 1.007
     - 2.238
     - 3.777
     - 7.899
     - 0
   * - sf_hot
     - 1.004
     - 1.595
     - 3.396
     - 9.242
     - 0
   * - fs_cold
     - 1.004
     - 1.687
     - 3.131
     - 7.956
     - 0
   * - fs_hot
     - 1.007
     - 2.23
     - 3.899
     - 9.248
     - 0
   * - fast_hot_low
     - 1.005
     - 1.674
     - 3.853
     - 9.037
     - 0
   * - slow_cold_high
     - 1.006
     - 2.203
     - 3.747
     - 8.141
     - 0
   * - slow_fast_passives
     - 1.004
     - 1.608
     - 3.134
     - 7.86
     - 0
   * - fast_slow_passives
     - 1.007
     - 2.268
     - 5.637
     - 9.337
     - 0


Calibrated slice
----------------

The slice with every real column calibrating (eight whole columns with their logic, the other 248 as one aggregate, on one gamma tap with the driver's bias and phase lines) ran at commit e00f40b, outside CI, with::

    make slice-calibrated JOBS=6

It ran two mismatch draws at each of typical, slow_cold and fast_hot, on the extracted core with every other block as a schematic, and took about 73 minutes of CPU a run, six runs side by side. The eight logic instances take one clock, reset, enable and standby, from the first column's shifters, and each its own comparator. In every run all eight columns raised DONE, the last at 229.9 us, within the twelve calibration lines. The table gives each column's worst residual against the tap's unloaded level over the lines after calibration (taps 0, 63, 0 and 32), the tap's largest deviation from its unloaded level at the end of a phase, and the aggregate's supply current in columns' worth of the first column's (which also feeds its trim DAC).

.. list-table:: Calibrated slice at commit e00f40b, worst residual of each column (mV)
   :header-rows: 1

   * - run
     - tap error (mV)
     - aggregate
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - typical, draw 1
     - 0.017
     - 215
     - 0.37
     - 0.55
     - 0.42
     - 0.50
     - 0.71
     - 0.40
     - 0.36
     - 0.41
   * - typical, draw 2
     - 0.014
     - 226
     - 0.33
     - 0.60
     - 0.34
     - 0.46
     - 0.64
     - 0.37
     - 0.64
     - 0.74
   * - slow_cold, draw 1
     - 0.015
     - 212
     - 0.26
     - 0.80
     - 0.40
     - 0.53
     - 0.47
     - 0.28
     - 0.65
     - 0.28
   * - slow_cold, draw 2
     - 0.016
     - 225
     - 0.29
     - 0.42
     - 0.24
     - 0.43
     - 0.58
     - 0.25
     - 0.44
     - 0.57
   * - fast_hot, draw 1
     - 0.019
     - 215
     - 0.49
     - 0.57
     - 0.34
     - 0.39
     - 0.58
     - 0.54
     - 0.40
     - 0.52
   * - fast_hot, draw 2
     - 0.014
     - 225
     - 0.41
     - 0.45
     - 0.46
     - 1.27
     - 1.40
     - 1.04
     - 0.56
     - 0.58

The worst residual is 1.40 mV (fast_hot, draw 2, column 5), against 0.594 mV for the untrimmed slice in CI and 1.12 mV for residual_trimmed, the column alone, at fast_hot in that CI run. The standard deviation of the eight columns' mean residual at tap 32 is 0.18 to 0.48 mV, against 0.028 and 0.035 mV for the untrimmed columns in CI.

First run
~~~~~~~~~

The first calibrated slice ran at commit b92416e, before the one clock, and its residuals are not the column's: the logic of the columns lost clock edges in d_cosim, so their searches took wrong or too few decisions (design notes). Only slow_cold draw 2, in which every column raised DONE, calibrated as the column does alone, with 0.26 to 0.78 mV. Four of the other five runs stopped first at the check of the aggregate's supply current, which then allowed 0.7 to 1.3 times 248 columns' worth and read 156 to 173 for a calibrated first column. The check now allows 0.5 to 1.3 times 248.

.. list-table:: First calibrated slice, worst residual of each column (mV)
   :header-rows: 1

   * - run
     - DONE
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - typical, draw 1
     - D----DD-
     - 15.38
     - 17.13
     - 4.43
     - 1.12
     - 4.25
     - 1.15
     - 0.45
     - 1.34
   * - typical, draw 2
     - --DDDDDD
     - 0.53
     - 0.76
     - 1.00
     - 0.59
     - 0.35
     - 0.79
     - 0.39
     - 0.65
   * - slow_cold, draw 1
     - ----D-D-
     - 0.93
     - 6.88
     - 0.80
     - 0.93
     - 11.57
     - 0.96
     - 0.26
     - 1.17
   * - slow_cold, draw 2
     - DDDDDDDD
     - 0.31
     - 0.68
     - 0.32
     - 0.67
     - 0.31
     - 0.78
     - 0.35
     - 0.62
   * - fast_hot, draw 1
     - ----DD--
     - 5.28
     - 5.14
     - 1.22
     - 1.34
     - 0.90
     - 14.04
     - 0.69
     - 1.57
   * - fast_hot, draw 2
     - --DDDDDD
     - 12.90
     - 4.82
     - 0.98
     - 14.34
     - 7.39
     - 7.05
     - 28.96
     - 23.85
