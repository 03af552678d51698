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

The run recorded below is on the design kept from the noise work (doc/records/noise.md): the
main pair at 6.55 mA on 2 × 34 fingers, R_L at 213 Ω and the quad at 13 fingers. The least gain
is 5.85 dB at ss, 1.71 V, 85 C with low passives. The trim's largest residue is 0.42 of a code
step there, against the 0.75 at which the trim refuses, and the bleeds keep 0.057 V or more of
their own margin (row ``bleed_margin``, at least 0.05 V; 0.042 V at ss, 1.71 V, −40 C, low
passives on the 22-finger design).

Two rows miss on this design that the 22-finger design met. With the auxiliary pair swept alone
at ss, 1.71 V, −40 C and low passives, the load nodes come within 0.0964 V of VDD
(``aux_sweep_load_margin``, at least 0.1 V; 0.1076 V before), since R_L at 213 Ω gives the 0.3 mA
keepers less drop. At sf the start-up bench finds VCM_RF 15.5, 11.2 and 12.3 mV from its DC value
at 1.71 V −40 C, 1.71 V 85 C and 1.89 V −40 C, against 10 mV, so it prints no swing ratio; the
swing with the pairs unbiased reads 1.11 to 1.13. The larger pair loads the replica's node more,
and at the locked corners the same figure rose from about 5 to 7 to 8.5 mV. Both stay listed in
signoff/pending until they are mended.

Two margins are thin, as before. The LO buffer's overlap shrinks at sf, where the phases cross at
0.53 of VDD (1.71 V, −40 C), 0.59 (1.89 V, −40 C) and 0.68 (1.71 V, 85 C), below the 0.7 of VDD
that the buffer is designed for, and X then dips to 0.40 V through the crossings against 0.58 V
at tt. The main tail keeps little headroom through the LO crossings in normal mode: 0.011 V at
ff, 1.71 V, 85 C with low passives, and 0.028 to 0.031 V at sf and fs at 1.71 V, 85 C. Both are
listed as findings and bound by no row.

The model bench runs at every crossing in the same run. It gives no figure at fs, 1.71 V, −40 C,
where its back-end block two-tone stands 16.3 dB above the one-tone floor, short of the 20 dB it
requires (design notes, item 42). At the other twelve crossings the model's trimmed IIP3 reads
+5.48 dBm or more against the −3 dBm row (the least at ff, 1.89 V, −40 C with high passives), the
model's optimal code lies within one step of the trim's, and its NF reads 12.20 to 18.16 dB. The
back end's own IIP3 misses +13 dBm at eleven crossings, from +9.53 dBm at ff, 1.89 V, 85 C with
high passives to +12.92 dBm at sf, 1.89 V, −40 C, as it does at ss_cold and ss_hot, and is met
only at ss, 1.71 V, −40 C with low passives (+13.54 dBm). These figures come from the model, with
the core from its extraction, and the misses are listed at the end of this page.

.. The rest of this page is generated by scripts/crossings_table.py.

These figures come from ``make crossings``, which ran ``signoff run crossings/crossings.toml --only
spec -j 2`` on 2026-12-25 20:17 UTC with signoff 1.6c, whose verdict was FAIL. They are from the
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
     - 6.931
     - 0.4812
     - **0.0964**
     - 7.948
     - -1.017
     - 4
     - 4.034
     - 0.3345
     - 0.3827
     - 0
     - -13.91
     - -87.19
     - -78.5
     - -91.6
     - -0.2131
     - 103
     - missed: aux_sweep_load_margin 0.0964 V (≥ 0.1 V)
   * - ss_low_hot
     - ss
     - 1.71
     - 85
     - low
     - 5.851
     - 0.4515
     - 0.1193
     - 6.477
     - -0.6258
     - 5
     - 5.311
     - 0.422
     - 0.4822
     - 0
     - -14.13
     - -92.24
     - -79.71
     - -105.2
     - -0.06117
     - 94
     - met
   * - ff_high_cold
     - ff
     - 1.89
     - -40
     - high
     - 10.88
     - 0.506
     - 0.1354
     - 11.43
     - -0.5488
     - 3
     - 3.038
     - 0.2549
     - 0.6875
     - 0
     - -13.91
     - -90.11
     - -77.09
     - -116.1
     - -0.01051
     - 180
     - met
   * - ff_high_hot
     - ff
     - 1.89
     - 85
     - high
     - 8.665
     - 0.4647
     - 0.1676
     - 9.341
     - -0.6758
     - 4
     - 3.513
     - 0.09448
     - 0.7152
     - 0
     - -13.28
     - -90.27
     - -78.33
     - -114.6
     - -0.002056
     - 88
     - met
   * - ff_low_1v71_hot
     - ff
     - 1.71
     - 85
     - low
     - 6.106
     - 0.5127
     - 0.1202
     - 6.633
     - -0.5276
     - 4
     - 3.81
     - 0.1718
     - 0.5875
     - 0
     - -14.52
     - -92.2
     - -78.87
     - -114.4
     - -0.01549
     - 98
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
     - 8.527
     - 0
     - 13.54
     - 4
     - 4.034
     - 4
     - —
     - —
     - 1
     - —
     - —
     - —
     - 7.536
     - 174
     - met
   * - ss_low_hot
     - ss
     - 1.71
     - 85
     - low
     - 7.887
     - 0
     - **12.11**
     - 5
     - 5.311
     - 5
     - —
     - —
     - 1
     - —
     - —
     - —
     - 5.913
     - 172
     - missed: back_end_iip3 12.11 dBm (≥ 13 dBm)
   * - ff_high_cold
     - ff
     - 1.89
     - -40
     - high
     - 5.481
     - 1
     - **12.24**
     - 3
     - 3.038
     - 4
     - 3
     - 3.286
     - 0
     - 5.481
     - 1.167
     - 1.167
     - 11.04
     - 408
     - missed: back_end_iip3 12.24 dBm (≥ 13 dBm)
   * - ff_high_hot
     - ff
     - 1.89
     - 85
     - high
     - 6.085
     - 1
     - **9.529**
     - 4
     - 3.513
     - 5
     - 4
     - 3.89
     - 0
     - 6.085
     - 0.7015
     - 0.7015
     - 8.838
     - 133
     - missed: back_end_iip3 9.529 dBm (≥ 13 dBm)
   * - ff_low_1v71_hot
     - ff
     - 1.71
     - 85
     - low
     - 8.21
     - 0
     - **12.21**
     - 4
     - 3.81
     - 4
     - 4
     - 3.814
     - 0
     - 8.21
     - 0
     - 0
     - 6.137
     - 193
     - missed: back_end_iip3 12.21 dBm (≥ 13 dBm)
   * - sf_1v71_cold
     - sf
     - 1.71
     - -40
     - typical
     - 9.736
     - 0
     - **10.35**
     - 4
     - 3.579
     - 4
     - 4
     - 3.512
     - 0
     - 9.736
     - 0
     - 0
     - 8.744
     - 323
     - missed: back_end_iip3 10.35 dBm (≥ 13 dBm)
   * - sf_1v71_hot
     - sf
     - 1.71
     - 85
     - typical
     - 7.247
     - 1
     - **11.38**
     - 5
     - 4.963
     - 6
     - 5
     - 4.751
     - 0
     - 7.247
     - 0.09727
     - 0.09727
     - 7.527
     - 186
     - missed: back_end_iip3 11.38 dBm (≥ 13 dBm)
   * - sf_1v89_cold
     - sf
     - 1.89
     - -40
     - typical
     - 6.015
     - 1
     - **12.92**
     - 3
     - 3.492
     - 4
     - 4
     - 3.447
     - 0
     - 7.819
     - 0
     - 1.805
     - 9.829
     - 316
     - missed: back_end_iip3 12.92 dBm (≥ 13 dBm)
   * - sf_1v89_hot
     - sf
     - 1.89
     - 85
     - typical
     - 7.427
     - 0
     - **11.9**
     - 5
     - 4.827
     - 5
     - 5
     - 4.7
     - 0
     - 7.427
     - 0
     - 0
     - 7.969
     - 128
     - missed: back_end_iip3 11.9 dBm (≥ 13 dBm)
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
     - 216
     - failed: iip3_model has no value, model_code_gap has no value, back_end_iip3 has no value (see Misses)
   * - fs_1v71_hot
     - fs
     - 1.71
     - 85
     - typical
     - 6.932
     - 0
     - **11.32**
     - 5
     - 4.824
     - 5
     - 5
     - 4.562
     - 0
     - 6.932
     - 0
     - 0
     - 7.294
     - 132
     - missed: back_end_iip3 11.32 dBm (≥ 13 dBm)
   * - fs_1v89_cold
     - fs
     - 1.89
     - -40
     - typical
     - 6.433
     - 1
     - **12.76**
     - 3
     - 3.302
     - 4
     - 3
     - 3.27
     - 0
     - 6.433
     - 0.7547
     - 0.7547
     - 9.733
     - 224
     - missed: back_end_iip3 12.76 dBm (≥ 13 dBm)
   * - fs_1v89_hot
     - fs
     - 1.89
     - 85
     - typical
     - 7.629
     - 0
     - **12.69**
     - 5
     - 4.602
     - 5
     - 5
     - 4.447
     - 0
     - 7.629
     - 0
     - 0
     - 7.781
     - 108
     - missed: back_end_iip3 12.69 dBm (≥ 13 dBm)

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
     - 1.087
     - 0.991
     - 6.955
     - 0.0113
     - 0.5987
     - 41.23
     - 49.8
     - 0.794
     - 0.575
     - 0.575
     - 2.818
     - 75
     - met
   * - sf_1v71_cold
     - sf
     - 1.71
     - -40
     - typical
     - **—**
     - 1.037
     - 15.45
     - 0.05114
     - 0.398
     - 47.17
     - 41.11
     - 0.5258
     - 0.505
     - 0.505
     - 2.738
     - 78
     - failed: lo_startup has no value (see Misses)
   * - sf_1v71_hot
     - sf
     - 1.71
     - 85
     - typical
     - **—**
     - 1.03
     - 11.23
     - 0.02834
     - 0.4873
     - 47.84
     - 50.96
     - 0.6755
     - 0.545
     - 0.545
     - 3.095
     - 70
     - failed: lo_startup has no value (see Misses)
   * - sf_1v89_cold
     - sf
     - 1.89
     - -40
     - typical
     - **—**
     - 1.051
     - 12.32
     - 0.07003
     - 0.5964
     - 38.65
     - 37.15
     - 0.595
     - 0.52
     - 0.52
     - 2.618
     - 77
     - failed: lo_startup has no value (see Misses)
   * - sf_1v89_hot
     - sf
     - 1.89
     - 85
     - typical
     - 1.1
     - 1.044
     - 9.524
     - 0.04311
     - 0.6522
     - 41.93
     - 45.99
     - 0.7109
     - 0.55
     - 0.55
     - 2.975
     - 73
     - met
   * - fs_1v71_cold
     - fs
     - 1.71
     - -40
     - typical
     - 1.128
     - 1.115
     - 6.677
     - 0.06177
     - 0.5114
     - 38.63
     - 42.47
     - 0.7555
     - 0.555
     - 0.555
     - 3.996
     - 78
     - met
   * - fs_1v71_hot
     - fs
     - 1.71
     - 85
     - typical
     - 1.082
     - 1.108
     - 6.534
     - 0.03093
     - 0.5489
     - 42.23
     - 53.55
     - 0.8453
     - 0.595
     - 0.595
     - 4.176
     - 75
     - met
   * - fs_1v89_cold
     - fs
     - 1.89
     - -40
     - typical
     - 1.104
     - 1.129
     - 6.435
     - 0.07465
     - 0.6689
     - 32.89
     - 38.05
     - 0.7842
     - 0.55
     - 0.55
     - 3.494
     - 76
     - met
   * - fs_1v89_hot
     - fs
     - 1.89
     - 85
     - typical
     - 1.072
     - 1.121
     - 6.225
     - 0.04429
     - 0.6999
     - 37.39
     - 47.79
     - 0.8544
     - 0.59
     - 0.59
     - 3.813
     - 78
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
     - bleed_margin_v (≥ 0.05 V)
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
     - 0.3083
     - 0.05743
     - 0.4672
     - 0.2742
     - 0.4798
     - 0.09642
     - 4
     - 0
     - 6
     - met
   * - ss_low_hot
     - ss
     - 1.71
     - 85
     - low
     - 0.2441
     - 0.0705
     - 0.3629
     - 0.2067
     - 0.4496
     - 0.1193
     - 5
     - 0
     - 6
     - met
   * - ff_high_cold
     - ff
     - 1.89
     - -40
     - high
     - 0.4955
     - 0.1456
     - 0.2172
     - 0.4969
     - 0.5067
     - 0.1353
     - 3
     - 0
     - 34
     - met
   * - ff_high_hot
     - ff
     - 1.89
     - 85
     - high
     - 0.4011
     - 0.2013
     - 0.113
     - 0.389
     - 0.4656
     - 0.1675
     - 4
     - 0
     - 5
     - met
   * - ff_low_1v71_hot
     - ff
     - 1.71
     - 85
     - low
     - 0.3515
     - 0.08547
     - 0.3028
     - 0.3356
     - 0.5144
     - 0.1201
     - 4
     - 0
     - 5
     - met

Misses
------

- ``aux_sweep_load_margin.ss_low_cold`` (rf_gain at ss_low_cold), missed: 0.096397 V (at least 0.1)
  at ss_low_cold.
- ``back_end_iip3.ss_low_hot`` (model at ss_low_hot), missed: 12.1058 dBm (at least 13) at
  ss_low_hot. The bench printed: model: trim sweeps; model: code 5; bias curves, source nodes,
  noise, LO; model: back end at both 3.260 mA a side, +-0.874 mA, main 2.856 mA a side, +-1.140 mA,
  aux 0.572 mA a side, +-0.389 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.85     0.00   4.3%         0.00; model: termination          2.11     0.00
  5.0%         0.00; model: main pair           17.65     0.00  41.5%        38.26; model: auxiliary
  units      4.62     0.00  10.9%         1.75; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.07     0.28   0.8%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  2.57     0.00   6.0%         0.00; model: bleeds               5.35
  0.02  12.6%         0.00; model: followers            3.80     0.00   8.9%         0.00; model:
  sinks                3.06     1.02   9.6%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.00     0.00   0.0%         0.00; model: test bus
  0.04     0.00   0.1%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.07     0.00   0.2%         0.00; model: total
  42.50; model: composite-null rule; model: rule refused (null_outside): k_DC = 4.579 lies more than
  0.25 step outside codes 5..6 (a3/b3 = 5.311); model: NF is an estimate from .noise with the LO
  frozen: the termination, pairs and tails count by their thermal noise, folded by the LO's
  switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.ff_high_cold`` (model at ff_high_cold), missed: 12.2394 dBm (at least 13) at
  ff_high_cold. The bench printed: model: trim sweeps; model: code 3; bias curves, source nodes,
  noise, LO; model: back end at both 3.187 mA a side, +-1.223 mA, main 2.948 mA a side, +-1.415 mA,
  aux 0.560 mA a side, +-0.492 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.25     0.00  12.0%         0.00; model: termination          1.13     0.00
  10.8%         0.00; model: main pair            3.79     0.00  36.3%        37.42; model:
  auxiliary units      0.72     0.00   6.8%         0.62; model: tails                0.00     0.00
  0.0%         0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.03     0.36   3.7%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  0.47     0.00   4.5%         0.00; model: bleeds               1.69
  0.01  16.3%         0.00; model: followers            0.40     0.00   3.8%         0.00; model:
  sinks                0.35     0.25   5.7%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.00     0.00   0.0%         0.00; model: test bus
  0.00     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.01     0.00   0.1%         0.00; model: total
  10.46; model: composite-null rule; model: rule swept codes 3, 4; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.ff_high_hot`` (model at ff_high_hot), missed: 9.52853 dBm (at least 13) at
  ff_high_hot. The bench printed: model: trim sweeps; model: code 4; bias curves, source nodes,
  noise, LO; model: back end at both 3.495 mA a side, +-0.919 mA, main 3.152 mA a side, +-1.135 mA,
  aux 0.605 mA a side, +-0.417 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.88     0.00   8.1%         0.00; model: termination          1.62     0.00
  7.0%         0.00; model: main pair            9.29     0.00  40.1%        35.01; model: auxiliary
  units      2.22     0.00   9.6%         0.94; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.10     0.45   2.4%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  1.17     0.00   5.0%         0.00; model: bleeds               3.44
  0.01  14.9%         0.00; model: followers            1.39     0.00   6.0%         0.00; model:
  sinks                1.14     0.41   6.7%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.00     0.00   0.0%         0.00; model: test bus
  0.01     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.03     0.00   0.1%         0.00; model: total
  23.16; model: composite-null rule; model: rule swept codes 3, 4; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.ff_low_1v71_hot`` (model at ff_low_1v71_hot), missed: 12.2064 dBm (at least 13) at
  ff_low_1v71_hot. The bench printed: model: trim sweeps; model: code 4; bias curves, source nodes,
  noise, LO; model: back end at both 3.215 mA a side, +-0.888 mA, main 2.895 mA a side, +-1.089 mA,
  aux 0.570 mA a side, +-0.395 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.87     0.00   5.2%         0.00; model: termination          2.13     0.00
  5.9%         0.00; model: main pair           13.60     0.00  37.4%        44.67; model: auxiliary
  units      3.13     0.00   8.6%         1.26; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.15     0.76   2.5%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  2.31     0.00   6.4%         0.00; model: bleeds               4.87
  0.02  13.5%         0.00; model: followers            3.51     0.00   9.7%         0.00; model:
  sinks                2.87     1.01  10.7%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.00     0.00   0.0%         0.00; model: test bus
  0.03     0.00   0.1%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.06     0.00   0.2%         0.00; model: total
  36.32; model: composite-null rule; model: rule swept codes 3, 4; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.sf_1v71_cold`` (model at sf_1v71_cold), missed: 10.3458 dBm (at least 13) at
  sf_1v71_cold. The bench printed: model: trim sweeps; model: code 4; bias curves, source nodes,
  noise, LO; model: back end at both 3.041 mA a side, +-1.076 mA, main 2.740 mA a side, +-1.319 mA,
  aux 0.531 mA a side, +-0.462 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.13     0.00   7.4%         0.00; model: termination          1.15     0.00
  7.5%         0.00; model: main pair            5.93     0.00  38.7%        35.82; model: auxiliary
  units      1.35     0.00   8.8%         1.18; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.04     0.30   2.2%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  0.86     0.00   5.6%         0.00; model: bleeds               2.56
  0.01  16.8%         0.00; model: followers            0.81     0.00   5.3%         0.00; model:
  sinks                0.70     0.47   7.6%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.00     0.00   0.0%         0.00; model: test bus
  0.01     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.01     0.00   0.1%         0.00; model: total
  15.33; model: composite-null rule; model: rule swept codes 3, 4; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.sf_1v71_hot`` (model at sf_1v71_hot), missed: 11.3848 dBm (at least 13) at
  sf_1v71_hot. The bench printed: model: trim sweeps; model: code 5; bias curves, source nodes,
  noise, LO; model: back end at both 3.352 mA a side, +-0.895 mA, main 2.944 mA a side, +-1.160 mA,
  aux 0.575 mA a side, +-0.395 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.83     0.00   5.8%         0.00; model: termination          1.79     0.00
  5.7%         0.00; model: main pair           13.31     0.00  42.1%        34.87; model: auxiliary
  units      3.55     0.00  11.2%         1.41; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.08     0.32   1.2%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  1.73     0.00   5.5%         0.00; model: bleeds               4.25
  0.02  13.5%         0.00; model: followers            2.25     0.00   7.1%         0.00; model:
  sinks                1.84     0.62   7.7%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.00     0.00   0.0%         0.00; model: test bus
  0.02     0.00   0.1%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.04     0.00   0.1%         0.00; model: total
  31.63; model: composite-null rule; model: rule swept codes 4, 5; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.sf_1v89_cold`` (model at sf_1v89_cold), missed: 12.9208 dBm (at least 13) at
  sf_1v89_cold. The bench printed: model: trim sweeps; model: code 3; bias curves, source nodes,
  noise, LO; model: back end at both 3.128 mA a side, +-1.197 mA, main 2.890 mA a side, +-1.388 mA,
  aux 0.557 mA a side, +-0.484 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.24     0.00   9.3%         0.00; model: termination          1.27     0.00
  9.5%         0.00; model: main pair            5.28     0.00  39.6%        35.12; model: auxiliary
  units      0.95     0.00   7.1%         0.80; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.03     0.22   1.8%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  0.69     0.00   5.2%         0.00; model: bleeds               2.11
  0.01  15.9%         0.00; model: followers            0.63     0.00   4.7%         0.00; model:
  sinks                0.53     0.38   6.8%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.00     0.00   0.0%         0.00; model: test bus
  0.00     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.01     0.00   0.1%         0.00; model: total
  13.33; model: composite-null rule; model: rule swept codes 3, 4; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.sf_1v89_hot`` (model at sf_1v89_hot), missed: 11.9022 dBm (at least 13) at
  sf_1v89_hot. The bench printed: model: trim sweeps; model: code 5; bias curves, source nodes,
  noise, LO; model: back end at both 3.500 mA a side, +-0.937 mA, main 3.076 mA a side, +-1.213 mA,
  aux 0.597 mA a side, +-0.410 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.88     0.00   6.3%         0.00; model: termination          1.84     0.00
  6.1%         0.00; model: main pair           12.72     0.00  42.3%        37.87; model: auxiliary
  units      3.54     0.00  11.7%         1.45; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.06     0.26   1.1%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  1.58     0.00   5.3%         0.00; model: bleeds               3.99
  0.02  13.3%         0.00; model: followers            1.99     0.00   6.6%         0.00; model:
  sinks                1.61     0.57   7.2%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.00     0.00   0.0%         0.00; model: test bus
  0.01     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.04     0.00   0.1%         0.00; model: total
  30.11; model: composite-null rule; model: rule swept codes 4, 5; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``iip3_model.fs_1v71_cold`` (model at fs_1v71_cold), failed: 1 of 1 runs gave no value: at
  fs_1v71_cold, the command of bench model exited with 1: model failed: back-end product stands 16.3
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v71_cold/command.log. The bench printed: model: trim
  sweeps; model: code 3; bias curves, source nodes, noise, LO; model: back end at both 3.006 mA a
  side, +-1.132 mA, main 2.777 mA a side, +-1.315 mA, aux 0.537 mA a side, +-0.468 mA; model failed:
  back-end product stands 16.3 dB above its one-tone floor, less than 20.0 dB
- ``model_code_gap.fs_1v71_cold`` (model at fs_1v71_cold), failed: 1 of 1 runs gave no value: at
  fs_1v71_cold, the command of bench model exited with 1: model failed: back-end product stands 16.3
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v71_cold/command.log. The bench printed: model: trim
  sweeps; model: code 3; bias curves, source nodes, noise, LO; model: back end at both 3.006 mA a
  side, +-1.132 mA, main 2.777 mA a side, +-1.315 mA, aux 0.537 mA a side, +-0.468 mA; model failed:
  back-end product stands 16.3 dB above its one-tone floor, less than 20.0 dB
- ``back_end_iip3.fs_1v71_cold`` (model at fs_1v71_cold), failed: 1 of 1 runs gave no value: at
  fs_1v71_cold, the command of bench model exited with 1: model failed: back-end product stands 16.3
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v71_cold/command.log. The bench printed: model: trim
  sweeps; model: code 3; bias curves, source nodes, noise, LO; model: back end at both 3.006 mA a
  side, +-1.132 mA, main 2.777 mA a side, +-1.315 mA, aux 0.537 mA a side, +-0.468 mA; model failed:
  back-end product stands 16.3 dB above its one-tone floor, less than 20.0 dB
- ``back_end_iip3.fs_1v71_hot`` (model at fs_1v71_hot), missed: 11.3173 dBm (at least 13) at
  fs_1v71_hot. The bench printed: model: trim sweeps; model: code 5; bias curves, source nodes,
  noise, LO; model: back end at both 3.368 mA a side, +-0.879 mA, main 2.958 mA a side, +-1.144 mA,
  aux 0.579 mA a side, +-0.396 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.86     0.00   5.6%         0.00; model: termination          1.82     0.00
  5.5%         0.00; model: main pair           13.91     0.00  42.2%        33.85; model: auxiliary
  units      3.67     0.00  11.1%         1.43; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.09     0.40   1.5%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  1.80     0.00   5.4%         0.00; model: bleeds               4.52
  0.02  13.7%         0.00; model: followers            2.32     0.00   7.0%         0.00; model:
  sinks                1.90     0.63   7.7%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.00     0.00   0.0%         0.00; model: test bus
  0.02     0.00   0.1%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.04     0.00   0.1%         0.00; model: total
  32.99; model: composite-null rule; model: rule swept codes 4, 5; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.fs_1v89_cold`` (model at fs_1v89_cold), missed: 12.7562 dBm (at least 13) at
  fs_1v89_cold. The bench printed: model: trim sweeps; model: code 3; bias curves, source nodes,
  noise, LO; model: back end at both 3.167 mA a side, +-1.192 mA, main 2.927 mA a side, +-1.385 mA,
  aux 0.563 mA a side, +-0.489 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.25     0.00   9.2%         0.00; model: termination          1.27     0.00
  9.4%         0.00; model: main pair            5.41     0.00  39.8%        33.99; model: auxiliary
  units      0.96     0.00   7.0%         0.82; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.03     0.25   2.1%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  0.70     0.00   5.2%         0.00; model: bleeds               2.18
  0.01  16.1%         0.00; model: followers            0.62     0.00   4.6%         0.00; model:
  sinks                0.53     0.38   6.7%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.00     0.00   0.0%         0.00; model: test bus
  0.00     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.01     0.00   0.1%         0.00; model: total
  13.61; model: composite-null rule; model: rule swept codes 3, 4; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.fs_1v89_hot`` (model at fs_1v89_hot), missed: 12.6908 dBm (at least 13) at
  fs_1v89_hot. The bench printed: model: trim sweeps; model: code 5; bias curves, source nodes,
  noise, LO; model: back end at both 3.519 mA a side, +-0.926 mA, main 3.093 mA a side, +-1.202 mA,
  aux 0.601 mA a side, +-0.411 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.88     0.00   6.1%         0.00; model: termination          1.84     0.00
  6.0%         0.00; model: main pair           13.07     0.00  42.3%        36.96; model: auxiliary
  units      3.61     0.00  11.7%         1.47; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.07     0.31   1.2%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  1.63     0.00   5.3%         0.00; model: bleeds               4.19
  0.02  13.6%         0.00; model: followers            2.03     0.00   6.6%         0.00; model:
  sinks                1.64     0.58   7.2%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.00     0.00   0.0%         0.00; model: test bus
  0.01     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.04     0.00   0.1%         0.00; model: total
  30.90; model: composite-null rule; model: rule swept codes 4, 5; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``lo_startup.sf_1v71_cold`` (startup at sf_1v71_cold), failed: 1 of 1 runs gave no value: at
  sf_1v71_cold, no line 'swing_ratio = number' was printed (only: t_r10, t_r90, t_f90, t_f10, t_x1,
  t_x2, v_x1, v_x2 and 18 more); see build/signoff/crossings/spec/startup/sf_1v71_cold/run.log. The
  bench printed: startup: VCM_RF lies 15.45 mV from its DC value (10 mV allowed): no swing_ratio;
  startup: LO swing over 2 vdd with the pairs unbiased, not judged: 1.13408
- ``lo_startup.sf_1v71_hot`` (startup at sf_1v71_hot), failed: 1 of 1 runs gave no value: at
  sf_1v71_hot, no line 'swing_ratio = number' was printed (only: t_r10, t_r90, t_f90, t_f10, t_x1,
  t_x2, v_x1, v_x2 and 18 more); see build/signoff/crossings/spec/startup/sf_1v71_hot/run.log. The
  bench printed: startup: VCM_RF lies 11.234 mV from its DC value (10 mV allowed): no swing_ratio;
  startup: LO swing over 2 vdd with the pairs unbiased, not judged: 1.1149
- ``lo_startup.sf_1v89_cold`` (startup at sf_1v89_cold), failed: 1 of 1 runs gave no value: at
  sf_1v89_cold, no line 'swing_ratio = number' was printed (only: t_r10, t_r90, t_f90, t_f10, t_x1,
  t_x2, v_x1, v_x2 and 18 more); see build/signoff/crossings/spec/startup/sf_1v89_cold/run.log. The
  bench printed: startup: VCM_RF lies 12.325 mV from its DC value (10 mV allowed): no swing_ratio;
  startup: LO swing over 2 vdd with the pairs unbiased, not judged: 1.11912
