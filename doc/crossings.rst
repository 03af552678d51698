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

The run recorded below is on the reworked design, and every row is met at every crossing. The
least gain is 5.76 dB at ss, 1.71 V, 85 C with low passives. The trim's largest residue is 0.65 of
a code step (ss, 85 C, low passives, and ff, 1.89 V, 85 C, high passives), against the 0.75 at
which the trim refuses.

Two margins are thin. The LO buffer's overlap shrinks at sf, where the phases cross at 0.52 of VDD
(1.71 V, −40 C), 0.60 (1.89 V, −40 C) and 0.69 (1.71 V, 85 C), below the 0.7 of VDD that the
buffer is designed for, and X then dips to 0.47 V through the crossings against 0.64 V at tt. The
swing ratio still holds at 1.15, and no row bounds the crossing level. The main tail also keeps
little headroom through the LO crossings in normal mode: 0.012 V at ff, 1.71 V, 85 C with low
passives, and 0.03 V at sf and fs at 1.71 V, 85 C, where the test sweeps keep 0.27 V or more on the
pair. Both are listed as findings and bound by no row.

The model bench was run at every crossing on its own (``signoff sim crossings/crossings.toml
model --corner C --samples 0``, doc/records/trim_rule.md), and these runs are not yet in the
generated tables below. It gave no figure at four crossings, because its back-end block two-tone
stood 14.5 to 18.7 dB above the one-tone floor, short of the 20 dB it requires (design notes,
item 42):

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

At the other nine crossings the model's trimmed IIP3 reads +4.09 dBm or more (the least at ff,
1.89 V, 85 C with high passives) against the −3 dBm row, and its optimal code lies within one
step of the trim's. The back end's own IIP3 misses +13 dBm at eight of them, from +8.57 dBm at
ff, 1.89 V, 85 C with high passives to +12.83 dBm at ff, 1.71 V, 85 C with low passives, as it
does at ss_cold and ss_hot. It is met only at ss, 1.71 V, −40 C with low passives (+13.54 dBm).
These figures come from the model, with the core from its extraction.

.. The rest of this page is generated by scripts/crossings_table.py.

These figures come from ``make crossings``, which ran ``signoff run crossings/crossings.toml --only
spec -j 2`` on 2026-12-25 03:01 UTC with signoff 1.6c, whose verdict was PARTIAL. They are from the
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
     - 175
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
     - 5.241
     - 0.6447
     - 0.535
     - 0
     - 170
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
     - 257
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
     - 164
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
     - 168
     - met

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
     - 2.22
     - 99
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
     - 0.5228
     - 0.505
     - 0.505
     - 2.576
     - 108
     - met
   * - sf_1v71_hot
     - sf
     - 1.71
     - 85
     - typical
     - 1.126
     - 1.017
     - 7.099
     - 0.03022
     - 0.5475
     - 40
     - 41.84
     - 0.6876
     - 0.54
     - 0.54
     - 2.372
     - 111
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
     - 2.016
     - 133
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
     - 37.74
     - 0.727
     - 0.54
     - 0.54
     - 2.001
     - 129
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
     - 0.7717
     - 0.55
     - 0.55
     - 2.903
     - 140
     - met
   * - fs_1v71_hot
     - fs
     - 1.71
     - 85
     - typical
     - 1.09
     - 1.094
     - 5.027
     - 0.02902
     - 0.5887
     - 35.39
     - 43.41
     - 0.8665
     - 0.585
     - 0.585
     - 2.94
     - 147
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
     - 2.325
     - 124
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
     - 2.457
     - 128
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
     - 36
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
     - 34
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
     - 80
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
     - 28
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
     - 28
     - met

Misses
------

Every row was met at every crossing.
