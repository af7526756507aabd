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

The comparator's block bench failed to run at two crossings. At sf_cold it stopped on 'timestep too small' at a PH2 rising edge, 4 ns into the latch's precharge, in every trial that lay 4 mV above the switching point, and at fs_cold once in its decision sequence. ngspice stopped there with every tolerance and integration method tried (see the design notes), and the sign-off voids a run that shows an ngspice error, so the row comparator_errors has no value at these two crossings. The whole column, whose comparator makes every decision of the calibration, calibrated and met its rows at both. The case is listed in signoff/pending.

The level-up shifter at sf, -20 C, VDD 3.6 V and VDDD 1.08 V, where the pull-down barely exceeds the cross-coupled load, switched correctly with 1.43 ns rising and 1.52 ns falling delay (bench level_shifters, set d of corner sf_cold). Its static current was under 0.1 nA.

The tables below were printed by ``python3 scripts/crossings_table.py`` from that run. A run that ngspice stopped reads 'stalled', and its other figures 'voided'.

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

.. list-table:: comparator
   :header-rows: 1

   * - corner
     - errors
     - offset_mv
     - on_ua
     - noise_uv
   * - sf_cold
     - stalled at 10.004 us
     - voided
     - voided
     - voided
   * - sf_hot
     - 0
     - 0
     - 4.947
     - 88.18
   * - fs_cold
     - stalled at 309.952 us
     - voided
     - voided
     - voided
   * - fs_hot
     - 0
     - 0
     - 5.06
     - 81.55
   * - fast_hot_low
     - 0
     - 0
     - 5.006
     - 88.96
   * - slow_cold_high
     - 0
     - 0
     - 5.052
     - 59.45
   * - slow_fast_passives
     - 0
     - 0
     - 4.947
     - 72.53
   * - fast_slow_passives
     - 0
     - 0
     - 5.097
     - 76.42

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

The settling row is missed with both edge times, because of the line whose level rises from 1.3 V to 2.4 V as PH2 rises (settle_residual_mv, its far end against VIN at the end of that phase two). Its far end comes within 4 mV of its own final value 2.6 us (typical) and 2.8 us (slow_cold) after PH2 rises, but that value lies 30 to 33 mV above VIN, so the bench prints settle_us without a number. The edge time plays no part in it: in phase two plate B of the hold capacitor follows OUT up by 1.1 V, and the capacitance on INN that does not follow takes part of the charge (see the design notes on the level step in phase two). A copy of the column bench that also recorded INN and plate B at slow_cold showed the held voltage falling by 30.3 mV on the extracted core and by 20.4 mV on the schematic, while the amplifier's own offset stayed at -0.41 mV. These runs were made before residual_mv left that line out; the figures above are read from their tables with the present post.

Hold capacitor halved
---------------------

The model's prediction and the transistors' untrimmed residual were compared once with CH at its size in the schematic (xch 36.5 by 36.5 um, 2.00 pF) and once with CH halved in both (25.8 by 25.8 um, 1.00 pF), at typical with nominal devices, on the core's schematic, at commit d9d4a77. The run was made outside CI with::

    make model-hold

which copies ip/ into build/model_hold, applies tests/cases/hold_1pf.patch to the copy of the core, and runs the model bench of tests/cases/model_hold.toml (``benches/model_bench.py --comparison``, the block figures, the switch run and the untrimmed transient in one nominal run) with ``--schematic`` on each core. The model reads CH from the netlist it is given, so the halved core halves CH in the model too. The two runs took about 32 s each on one core.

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

