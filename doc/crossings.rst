Clovane at the crossings
========================

Clovane's locked corners move process, supply, temperature and passives together: tt, ss_cold,
ss_hot and ff_hot. The specification's ranges allow more than that. A crossing is a corner where
they pull apart, such as slow transistors with low resistors, or one device type fast and the
other slow. Each crossing stresses one part of the mixer that the locked corners leave easy, so
each block's shortest bench runs there once, outside CI.

In sky130 the resistor and capacitor corners move together, so a crossing names both as one
passives corner. The lowest IF pole comes with ss_hot and high passives, which CI already runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDD, temperature, passives
     - What it stresses
     - Bench
   * - Slow with low passives
     - ss, 1.71 V, −40 C and 85 C, low
     - Least gain: gm low and R_L low
     - ``rf_gain``
   * - Fast with high passives
     - ff, 1.89 V, −40 C and 85 C, high
     - Load headroom (R_L high, bleeds strong) and the trim's residue
     - ``rf_gain``
   * - Fast and hot at low supply
     - ff, 1.71 V, 85 C, low
     - Headroom of the test sweeps, and the LO buffer's overlap
     - ``rf_gain`` and ``startup``
   * - sf and fs
     - 1.71 V and 1.89 V, −40 C and 85 C, typical
     - The LO buffer's overlap, set by its P-to-N ratio: high time, crossing level, X's least
       voltage
     - ``startup``

The configuration is ``crossings/crossings.toml``. It holds only these corners, the same cells and
benches as ``signoff/clovane.toml``, and one row for each limited figure at each crossing, so that
signoff judges every crossing apart. That is 5 runs of ``rf_gain``, 5 of ``headroom``, 9 of
``startup`` and 13 of ``model``. The rows on ``rf_gain`` are conversion gain, the follower sinks'
headroom in the test sweeps and the load nodes' margin below VDD with the auxiliary pair swept
alone. The main pair's headroom in the test sweeps comes from the ``headroom`` bench, on the
schematic core. The model bench runs at every crossing with the locked rows on the model's
trimmed IIP3, its optimal code against the trim's and the back end's IIP3, and its table also
shows the composite-null rule's code beside the trim's. The rule's own record, at the locked
corners and every crossing, is doc/records/trim_rule.md (``make trim_rule``).

Run ``make crossings`` to repeat it. It runs signoff's spec check on that configuration, two
simulations at a time, and then ``scripts/crossings_table.py`` rewrites the rest of this page from
signoff's report and each run's printed figures. A missed row or a run that fails stays in the
tables and in the list of misses, and makes the target fail. Figures in bold missed their row.

What the runs found
-------------------

The first run, before the bias block was reworked, missed two rows. No ``startup`` crossing printed
a swing ratio, because VCM_RF still lay 0.52 to 0.90 V below its DC value 60 ns after PD fell, with
the pairs unbiased. The same bench failed the same way at tt, so the bias lines were made to settle
within about 22 ns of release (design notes, item 24). The load nodes also came within 0.0994 V of
VDD with the auxiliary pair swept alone at ss, 1.71 V, −40 C and low passives, 0.6 mV short of
``aux_sweep_load_margin``, so the keepers went from 0.15 to 0.2 mA (item 25).

The run recorded below is on the reworked design. Every row of rf_gain, headroom and startup is
met at every crossing. The least gain is 5.76 dB at ss, 1.71 V, 85 C with low passives. The trim's
largest residue is 0.65 of a code step (ss, 85 C, low passives, and ff, 1.89 V, 85 C, high
passives), against the 0.75 at which the trim refuses.

Two margins are thin. The LO buffer's overlap shrinks at sf, where the phases cross at 0.52 of VDD
(1.71 V, −40 C), 0.60 (1.89 V, −40 C) and 0.69 (1.71 V, 85 C), below the 0.7 of VDD that the
buffer is designed for, and X then dips to 0.47 V through the crossings against 0.64 V at tt. The
swing ratio still holds at 1.15, and no row bounds the crossing level. The main tail also keeps
little headroom through the LO crossings in normal mode: 0.012 V at ff, 1.71 V, 85 C with low
passives, and 0.03 V at sf and fs at 1.71 V, 85 C, where the test sweeps keep 0.27 V or more on the
pair. Both are listed as findings and bound by no row.

The model bench runs at every crossing in the same run. It gives no figure at four crossings,
because its back-end block two-tone stands 14.5 to 18.7 dB above the one-tone floor, short of the
20 dB it requires (design notes, item 42). Their floors do not settle within the run, so these
crossings stay listed here.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Back-end product over the floor (dB)
   * - ss, 1.71 V, 85 C, low passives
     - 14.5
   * - fs, 1.71 V, −40 C
     - 15.8
   * - fs, 1.71 V, 85 C
     - 15.2
   * - fs, 1.89 V, −40 C
     - 18.7

At the other nine crossings the model's trimmed IIP3 reads +4.09 dBm or more against the −3 dBm
row. The least is at ff, 1.89 V, 85 C with high passives, where the trim's code 3 lies two steps
below the model's optimal code 5, so ``model_code_gap`` misses there (2 against 1 step) and the
trim gives up 2.26 dB of the model's best IIP3 (doc/records/trim_rule.md). The back end's own
IIP3 misses +13 dBm at eight crossings, from +8.57 dBm at ff, 1.89 V, 85 C with high passives to
+12.83 dBm at ff, 1.71 V, 85 C with low passives, as it does at ss_cold and ss_hot. It is met
only at ss, 1.71 V, −40 C with low passives (+13.54 dBm). These figures come from the model, with
the core from its extraction, and the misses are listed at the end of this page.

.. The rest of this page is generated by scripts/crossings_table.py.

These figures come from ``make crossings``, which ran ``signoff run crossings/crossings.toml --only
spec -j 6`` on 2026-12-25 13:39 UTC with signoff 1.6c, whose verdict was FAIL. They are from the
extracted layout of core (C parasitics) and the schematic of every other block.

rf_gain
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - Passives
     - cg_db (≥ 3 dB)
     - headroom_sink_v (≥ 0.1 V)
     - aux_load_margin_v (≥ 0.1 V)
     - cg_pred_db
     - cg_minus_test_db
     - code
     - code_ratio
     - trim_residue
     - x_min_v
     - vcm_move_mv
     - s11_db
     - lo_leak_dbm
     - lo_if_2g4_dbv
     - lo_if_4g8_dbv
     - if_offset_mv
     - Run (s)
     - Result
   * - ss_low_cold
     - ss
     - 1.71
     - -40
     - low
     - 6.947
     - 0.487
     - 0.1075
     - 7.854
     - -0.9069
     - 4
     - 3.964
     - 0.473
     - 0.4587
     - 0
     - -16.1
     - -89.31
     - -79.24
     - -90.6
     - -0.07025
     - 87
     - met
   * - ss_low_hot
     - ss
     - 1.71
     - 85
     - low
     - 5.762
     - 0.4532
     - 0.1345
     - 6.383
     - -0.6208
     - 5
     - 5.242
     - 0.6447
     - 0.535
     - 0
     - -16.59
     - -93.81
     - -79.96
     - -111.8
     - -0.02046
     - 90
     - met
   * - ff_high_cold
     - ff
     - 1.89
     - -40
     - high
     - 10.91
     - 0.5106
     - 0.1518
     - 11.54
     - -0.6295
     - 3
     - 3.092
     - 0.2264
     - 0.7459
     - 0
     - -16.52
     - -91.7
     - -77.18
     - -119.3
     - -0.001774
     - 136
     - met
   * - ff_high_hot
     - ff
     - 1.89
     - 85
     - high
     - 9.213
     - 0.4786
     - 0.19
     - 9.99
     - -0.7776
     - 3
     - 3.44
     - 0.6491
     - 0.7695
     - 0
     - -15.97
     - -91.64
     - -78.41
     - -117.5
     - 0.004179
     - 92
     - met
   * - ff_low_1v71_hot
     - ff
     - 1.71
     - 85
     - low
     - 6.023
     - 0.5155
     - 0.1356
     - 6.609
     - -0.5858
     - 4
     - 3.786
     - 0.3127
     - 0.6339
     - 0
     - -16.95
     - -93.74
     - -79.07
     - -119.3
     - -0.0124
     - 85
     - met

model
-----

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - Passives
     - iip3_dbm (≥ -3 dBm)
     - code_gap (≤ 1)
     - back_end_iip3_dbm (≥ 13 dBm)
     - code
     - code_ratio
     - code_model
     - code_rule
     - k_dc
     - rule_refused
     - iip3_rule_dbm
     - rule_loss_db
     - trim_loss_db
     - cg_db
     - Run (s)
     - Result
   * - ss_low_cold
     - ss
     - 1.71
     - -40
     - low
     - 8.1
     - 0
     - 13.54
     - 4
     - 3.964
     - 4
     - 4
     - 3.546
     - 0
     - 8.1
     - 0
     - 0
     - 7.444
     - 196
     - met
   * - ss_low_hot
     - ss
     - 1.71
     - 85
     - low
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - 195
     - failed: iip3_model has no value, model_code_gap has no value, back_end_iip3 has no value (see Misses)
   * - ff_high_cold
     - ff
     - 1.89
     - -40
     - high
     - 4.813
     - 1
     - **11.49**
     - 3
     - 3.092
     - 4
     - 3
     - 3.253
     - 0
     - 4.813
     - 1.135
     - 1.135
     - 11.14
     - 326
     - missed: back_end_iip3 11.49 dBm (≥ 13 dBm)
   * - ff_high_hot
     - ff
     - 1.89
     - 85
     - high
     - 4.09
     - **2**
     - **8.574**
     - 3
     - 3.44
     - 5
     - 4
     - 3.76
     - 0
     - 5.776
     - 0.4749
     - 2.259
     - 9.483
     - 156
     - missed: model_code_gap 2 (≤ 1), back_end_iip3 8.574 dBm (≥ 13 dBm)
   * - ff_low_1v71_hot
     - ff
     - 1.71
     - 85
     - low
     - 8.314
     - 0
     - **12.83**
     - 4
     - 3.786
     - 4
     - 4
     - 3.665
     - 0
     - 8.314
     - 0
     - 0
     - 6.112
     - 197
     - missed: back_end_iip3 12.83 dBm (≥ 13 dBm)
   * - sf_1v71_cold
     - sf
     - 1.71
     - -40
     - typical
     - 5.704
     - 1
     - **12.55**
     - 3
     - 3.472
     - 4
     - 4
     - 3.376
     - 0
     - 7.136
     - 0
     - 1.402
     - 9.32
     - 319
     - missed: back_end_iip3 12.55 dBm (≥ 13 dBm)
   * - sf_1v71_hot
     - sf
     - 1.71
     - 85
     - typical
     - 7.215
     - 0
     - **11.56**
     - 5
     - 4.782
     - 5
     - 5
     - 4.518
     - 0
     - 7.215
     - 0
     - 0
     - 7.448
     - 182
     - missed: back_end_iip3 11.56 dBm (≥ 13 dBm)
   * - sf_1v89_cold
     - sf
     - 1.89
     - -40
     - typical
     - 5.805
     - 1
     - **12.48**
     - 3
     - 3.403
     - 4
     - 4
     - 3.328
     - 0
     - 7.068
     - 0
     - 1.259
     - 9.846
     - 325
     - missed: back_end_iip3 12.48 dBm (≥ 13 dBm)
   * - sf_1v89_hot
     - sf
     - 1.89
     - 85
     - typical
     - 7.413
     - 0
     - **11.64**
     - 5
     - 4.669
     - 5
     - 5
     - 4.491
     - 0
     - 7.413
     - 0
     - 0
     - 7.863
     - 133
     - missed: back_end_iip3 11.64 dBm (≥ 13 dBm)
   * - fs_1v71_cold
     - fs
     - 1.71
     - -40
     - typical
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - 234
     - failed: iip3_model has no value, model_code_gap has no value, back_end_iip3 has no value (see Misses)
   * - fs_1v71_hot
     - fs
     - 1.71
     - 85
     - typical
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - 175
     - failed: iip3_model has no value, model_code_gap has no value, back_end_iip3 has no value (see Misses)
   * - fs_1v89_cold
     - fs
     - 1.89
     - -40
     - typical
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - —
     - 277
     - failed: iip3_model has no value, model_code_gap has no value, back_end_iip3 has no value (see Misses)
   * - fs_1v89_hot
     - fs
     - 1.89
     - 85
     - typical
     - 6.656
     - 1
     - **12.41**
     - 4
     - 4.47
     - 5
     - 4
     - 4.259
     - 0
     - 6.656
     - 0.9512
     - 0.9512
     - 8.308
     - 127
     - missed: back_end_iip3 12.41 dBm (≥ 13 dBm)

startup
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - Passives
     - swing_ratio (≥ 0.9)
     - vcm_rf_v
     - vcm_rf_dev_mv
     - tail_headroom_v
     - x_min_v
     - edge_ps
     - edge_fall_ps
     - cross_frac
     - duty_min
     - duty_max
     - eq_hold_ns
     - Run (s)
     - Result
   * - ff_low_1v71_hot
     - ff
     - 1.71
     - 85
     - low
     - 1.096
     - 0.979
     - 5.315
     - 0.01206
     - 0.6453
     - 34.64
     - 40.57
     - 0.8143
     - 0.565
     - 0.565
     - 2.818
     - 60
     - met
   * - sf_1v71_cold
     - sf
     - 1.71
     - -40
     - typical
     - 1.15
     - 1.025
     - 9.572
     - 0.05598
     - 0.4737
     - 38.36
     - 34.28
     - 0.5227
     - 0.505
     - 0.505
     - 2.738
     - 71
     - met
   * - sf_1v71_hot
     - sf
     - 1.71
     - 85
     - typical
     - 1.126
     - 1.017
     - 7.1
     - 0.03022
     - 0.5475
     - 40
     - 41.84
     - 0.6876
     - 0.54
     - 0.54
     - 3.095
     - 69
     - met
   * - sf_1v89_cold
     - sf
     - 1.89
     - -40
     - typical
     - 1.131
     - 1.039
     - 7.772
     - 0.07304
     - 0.669
     - 31.76
     - 30.86
     - 0.5957
     - 0.515
     - 0.515
     - 2.618
     - 78
     - met
   * - sf_1v89_hot
     - sf
     - 1.89
     - 85
     - typical
     - 1.108
     - 1.029
     - 6.174
     - 0.04383
     - 0.7143
     - 35.09
     - 37.75
     - 0.727
     - 0.54
     - 0.54
     - 2.975
     - 74
     - met
   * - fs_1v71_cold
     - fs
     - 1.71
     - -40
     - typical
     - 1.143
     - 1.102
     - 5.206
     - 0.06058
     - 0.5595
     - 31.45
     - 34.53
     - 0.7716
     - 0.55
     - 0.55
     - 3.996
     - 76
     - met
   * - fs_1v71_hot
     - fs
     - 1.71
     - 85
     - typical
     - 1.09
     - 1.094
     - 5.026
     - 0.02902
     - 0.5887
     - 35.39
     - 43.41
     - 0.8665
     - 0.585
     - 0.585
     - 4.176
     - 71
     - met
   * - fs_1v89_cold
     - fs
     - 1.89
     - -40
     - typical
     - 1.115
     - 1.116
     - 5.028
     - 0.0737
     - 0.7176
     - 27.14
     - 31.12
     - 0.8021
     - 0.545
     - 0.545
     - 3.495
     - 73
     - met
   * - fs_1v89_hot
     - fs
     - 1.89
     - 85
     - typical
     - 1.079
     - 1.107
     - 4.887
     - 0.04167
     - 0.7405
     - 31.55
     - 38.42
     - 0.8754
     - 0.58
     - 0.58
     - 3.814
     - 61
     - met

headroom
--------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temp (C)
     - Passives
     - headroom_pair_v (≥ 0 V)
     - headroom_quad_v
     - headroom_aux_v
     - headroom_sink_v
     - aux_load_margin_v
     - code
     - vcm_move_mv
     - Run (s)
     - Result
   * - ss_low_cold
     - ss
     - 1.71
     - -40
     - low
     - 0.3318
     - 0.4634
     - 0.2996
     - 0.4856
     - 0.1076
     - 4
     - 0
     - 8
     - met
   * - ss_low_hot
     - ss
     - 1.71
     - 85
     - low
     - 0.2721
     - 0.3536
     - 0.2367
     - 0.4512
     - 0.1346
     - 5
     - 0
     - 8
     - met
   * - ff_high_cold
     - ff
     - 1.89
     - -40
     - high
     - 0.5214
     - 0.2117
     - 0.5245
     - 0.5113
     - 0.1518
     - 3
     - 0
     - 43
     - met
   * - ff_high_hot
     - ff
     - 1.89
     - 85
     - high
     - 0.4365
     - 0.113
     - 0.4263
     - 0.4796
     - 0.1899
     - 3
     - 0
     - 7
     - met
   * - ff_low_1v71_hot
     - ff
     - 1.71
     - 85
     - low
     - 0.3779
     - 0.2959
     - 0.3639
     - 0.5173
     - 0.1356
     - 4
     - 0
     - 7
     - met

Misses
------

- ``iip3_model.ss_low_hot`` (model at ss_low_hot), failed: 1 of 1 runs gave no value: at ss_low_hot,
  the command of bench model exited with 1: model failed: back-end product stands 14.5 dB above its
  one-tone floor, less than 20.0 dB; see build/signoff/crossings/spec/model/ss_low_hot/command.log.
  The bench printed: model: trim sweeps; model: code 5; bias curves, source nodes, noise, LO; model:
  back end at both 2.023 mA a side, +-0.529 mA, main 1.735 mA a side, +-0.717 mA, aux 0.407 mA a
  side, +-0.277 mA; model failed: back-end product stands 14.5 dB above its one-tone floor, less
  than 20.0 dB
- ``model_code_gap.ss_low_hot`` (model at ss_low_hot), failed: 1 of 1 runs gave no value: at
  ss_low_hot, the command of bench model exited with 1: model failed: back-end product stands 14.5
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/ss_low_hot/command.log. The bench printed: model: trim sweeps;
  model: code 5; bias curves, source nodes, noise, LO; model: back end at both 2.023 mA a side,
  +-0.529 mA, main 1.735 mA a side, +-0.717 mA, aux 0.407 mA a side, +-0.277 mA; model failed:
  back-end product stands 14.5 dB above its one-tone floor, less than 20.0 dB
- ``back_end_iip3.ss_low_hot`` (model at ss_low_hot), failed: 1 of 1 runs gave no value: at
  ss_low_hot, the command of bench model exited with 1: model failed: back-end product stands 14.5
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/ss_low_hot/command.log. The bench printed: model: trim sweeps;
  model: code 5; bias curves, source nodes, noise, LO; model: back end at both 2.023 mA a side,
  +-0.529 mA, main 1.735 mA a side, +-0.717 mA, aux 0.407 mA a side, +-0.277 mA; model failed:
  back-end product stands 14.5 dB above its one-tone floor, less than 20.0 dB
- ``back_end_iip3.ff_high_cold`` (model at ff_high_cold), missed: 11.4927 dBm (at least 13) at
  ff_high_cold. The bench printed: model: trim sweeps; model: code 3; bias curves, source nodes,
  noise, LO; model: back end at both 1.965 mA a side, +-0.759 mA, main 1.795 mA a side, +-0.896 mA,
  aux 0.399 mA a side, +-0.350 mA; model: composite-null rule; model: rule swept codes 3, 4; model:
  NF is an estimate from .noise with the LO frozen, folded by the LO's switching function
- ``model_code_gap.ff_high_hot`` (model at ff_high_hot), missed: 2 (at most 1) at ff_high_hot. The
  bench printed: model: trim sweeps; model: code 3; bias curves, source nodes, noise, LO; model:
  back end at both 2.102 mA a side, +-0.602 mA, main 1.919 mA a side, +-0.718 mA, aux 0.431 mA a
  side, +-0.297 mA; model: composite-null rule; model: rule swept codes 3, 4; model: NF is an
  estimate from .noise with the LO frozen, folded by the LO's switching function
- ``back_end_iip3.ff_high_hot`` (model at ff_high_hot), missed: 8.57448 dBm (at least 13) at
  ff_high_hot. The bench printed: model: trim sweeps; model: code 3; bias curves, source nodes,
  noise, LO; model: back end at both 2.102 mA a side, +-0.602 mA, main 1.919 mA a side, +-0.718 mA,
  aux 0.431 mA a side, +-0.297 mA; model: composite-null rule; model: rule swept codes 3, 4; model:
  NF is an estimate from .noise with the LO frozen, folded by the LO's switching function
- ``back_end_iip3.ff_low_1v71_hot`` (model at ff_low_1v71_hot), missed: 12.8253 dBm (at least 13) at
  ff_low_1v71_hot. The bench printed: model: trim sweeps; model: code 4; bias curves, source nodes,
  noise, LO; model: back end at both 1.990 mA a side, +-0.542 mA, main 1.761 mA a side, +-0.685 mA,
  aux 0.406 mA a side, +-0.281 mA; model: composite-null rule; model: rule swept codes 3, 4; model:
  NF is an estimate from .noise with the LO frozen, folded by the LO's switching function
- ``back_end_iip3.sf_1v71_cold`` (model at sf_1v71_cold), missed: 12.5499 dBm (at least 13) at
  sf_1v71_cold. The bench printed: model: trim sweeps; model: code 3; bias curves, source nodes,
  noise, LO; model: back end at both 1.830 mA a side, +-0.699 mA, main 1.668 mA a side, +-0.829 mA,
  aux 0.379 mA a side, +-0.330 mA; model: composite-null rule; model: rule swept codes 3, 4; model:
  NF is an estimate from .noise with the LO frozen, folded by the LO's switching function
- ``back_end_iip3.sf_1v71_hot`` (model at sf_1v71_hot), missed: 11.5574 dBm (at least 13) at
  sf_1v71_hot. The bench printed: model: trim sweeps; model: code 5; bias curves, source nodes,
  noise, LO; model: back end at both 2.082 mA a side, +-0.541 mA, main 1.791 mA a side, +-0.730 mA,
  aux 0.410 mA a side, +-0.281 mA; model: composite-null rule; model: rule swept codes 4, 5; model:
  NF is an estimate from .noise with the LO frozen, folded by the LO's switching function
- ``back_end_iip3.sf_1v89_cold`` (model at sf_1v89_cold), missed: 12.4769 dBm (at least 13) at
  sf_1v89_cold. The bench printed: model: trim sweeps; model: code 3; bias curves, source nodes,
  noise, LO; model: back end at both 1.930 mA a side, +-0.736 mA, main 1.760 mA a side, +-0.873 mA,
  aux 0.397 mA a side, +-0.345 mA; model: composite-null rule; model: rule swept codes 3, 4; model:
  NF is an estimate from .noise with the LO frozen, folded by the LO's switching function
- ``back_end_iip3.sf_1v89_hot`` (model at sf_1v89_hot), missed: 11.6375 dBm (at least 13) at
  sf_1v89_hot. The bench printed: model: trim sweeps; model: code 5; bias curves, source nodes,
  noise, LO; model: back end at both 2.174 mA a side, +-0.565 mA, main 1.872 mA a side, +-0.762 mA,
  aux 0.426 mA a side, +-0.292 mA; model: composite-null rule; model: rule swept codes 4, 5; model:
  NF is an estimate from .noise with the LO frozen, folded by the LO's switching function
- ``iip3_model.fs_1v71_cold`` (model at fs_1v71_cold), failed: 1 of 1 runs gave no value: at
  fs_1v71_cold, the command of bench model exited with 1: model failed: back-end product stands 15.8
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v71_cold/command.log. The bench printed: model: trim
  sweeps; model: code 3; bias curves, source nodes, noise, LO; model: back end at both 1.852 mA a
  side, +-0.697 mA, main 1.690 mA a side, +-0.828 mA, aux 0.382 mA a side, +-0.332 mA; model failed:
  back-end product stands 15.8 dB above its one-tone floor, less than 20.0 dB
- ``model_code_gap.fs_1v71_cold`` (model at fs_1v71_cold), failed: 1 of 1 runs gave no value: at
  fs_1v71_cold, the command of bench model exited with 1: model failed: back-end product stands 15.8
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v71_cold/command.log. The bench printed: model: trim
  sweeps; model: code 3; bias curves, source nodes, noise, LO; model: back end at both 1.852 mA a
  side, +-0.697 mA, main 1.690 mA a side, +-0.828 mA, aux 0.382 mA a side, +-0.332 mA; model failed:
  back-end product stands 15.8 dB above its one-tone floor, less than 20.0 dB
- ``back_end_iip3.fs_1v71_cold`` (model at fs_1v71_cold), failed: 1 of 1 runs gave no value: at
  fs_1v71_cold, the command of bench model exited with 1: model failed: back-end product stands 15.8
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v71_cold/command.log. The bench printed: model: trim
  sweeps; model: code 3; bias curves, source nodes, noise, LO; model: back end at both 1.852 mA a
  side, +-0.697 mA, main 1.690 mA a side, +-0.828 mA, aux 0.382 mA a side, +-0.332 mA; model failed:
  back-end product stands 15.8 dB above its one-tone floor, less than 20.0 dB
- ``iip3_model.fs_1v71_hot`` (model at fs_1v71_hot), failed: 1 of 1 runs gave no value: at
  fs_1v71_hot, the command of bench model exited with 1: model failed: back-end product stands 15.2
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v71_hot/command.log. The bench printed: model: trim sweeps;
  model: code 5; bias curves, source nodes, noise, LO; model: back end at both 2.090 mA a side,
  +-0.533 mA, main 1.798 mA a side, +-0.721 mA, aux 0.412 mA a side, +-0.282 mA; model failed:
  back-end product stands 15.2 dB above its one-tone floor, less than 20.0 dB
- ``model_code_gap.fs_1v71_hot`` (model at fs_1v71_hot), failed: 1 of 1 runs gave no value: at
  fs_1v71_hot, the command of bench model exited with 1: model failed: back-end product stands 15.2
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v71_hot/command.log. The bench printed: model: trim sweeps;
  model: code 5; bias curves, source nodes, noise, LO; model: back end at both 2.090 mA a side,
  +-0.533 mA, main 1.798 mA a side, +-0.721 mA, aux 0.412 mA a side, +-0.282 mA; model failed:
  back-end product stands 15.2 dB above its one-tone floor, less than 20.0 dB
- ``back_end_iip3.fs_1v71_hot`` (model at fs_1v71_hot), failed: 1 of 1 runs gave no value: at
  fs_1v71_hot, the command of bench model exited with 1: model failed: back-end product stands 15.2
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v71_hot/command.log. The bench printed: model: trim sweeps;
  model: code 5; bias curves, source nodes, noise, LO; model: back end at both 2.090 mA a side,
  +-0.533 mA, main 1.798 mA a side, +-0.721 mA, aux 0.412 mA a side, +-0.282 mA; model failed:
  back-end product stands 15.2 dB above its one-tone floor, less than 20.0 dB
- ``iip3_model.fs_1v89_cold`` (model at fs_1v89_cold), failed: 1 of 1 runs gave no value: at
  fs_1v89_cold, the command of bench model exited with 1: model failed: back-end product stands 18.7
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v89_cold/command.log. The bench printed: model: trim
  sweeps; model: code 3; bias curves, source nodes, noise, LO; model: back end at both 1.952 mA a
  side, +-0.734 mA, main 1.782 mA a side, +-0.872 mA, aux 0.400 mA a side, +-0.347 mA; model failed:
  back-end product stands 18.7 dB above its one-tone floor, less than 20.0 dB
- ``model_code_gap.fs_1v89_cold`` (model at fs_1v89_cold), failed: 1 of 1 runs gave no value: at
  fs_1v89_cold, the command of bench model exited with 1: model failed: back-end product stands 18.7
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v89_cold/command.log. The bench printed: model: trim
  sweeps; model: code 3; bias curves, source nodes, noise, LO; model: back end at both 1.952 mA a
  side, +-0.734 mA, main 1.782 mA a side, +-0.872 mA, aux 0.400 mA a side, +-0.347 mA; model failed:
  back-end product stands 18.7 dB above its one-tone floor, less than 20.0 dB
- ``back_end_iip3.fs_1v89_cold`` (model at fs_1v89_cold), failed: 1 of 1 runs gave no value: at
  fs_1v89_cold, the command of bench model exited with 1: model failed: back-end product stands 18.7
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v89_cold/command.log. The bench printed: model: trim
  sweeps; model: code 3; bias curves, source nodes, noise, LO; model: back end at both 1.952 mA a
  side, +-0.734 mA, main 1.782 mA a side, +-0.872 mA, aux 0.400 mA a side, +-0.347 mA; model failed:
  back-end product stands 18.7 dB above its one-tone floor, less than 20.0 dB
- ``back_end_iip3.fs_1v89_hot`` (model at fs_1v89_hot), missed: 12.406 dBm (at least 13) at
  fs_1v89_hot. The bench printed: model: trim sweeps; model: code 4; bias curves, source nodes,
  noise, LO; model: back end at both 2.124 mA a side, +-0.599 mA, main 1.881 mA a side, +-0.756 mA,
  aux 0.427 mA a side, +-0.292 mA; model: composite-null rule; model: rule swept codes 4, 5; model:
  NF is an estimate from .noise with the LO frozen, folded by the LO's switching function
