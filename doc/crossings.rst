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

The run recorded below is on the design with the gain modes (the main pair in halves A and B,
run here in the nominal mode), the keepers at 14 units and VCM_RF's decoupling at 4.6 pF, with the
core simulated as Magic's extraction with its parallel fingers merged. The least gain is 5.97 dB
at ss, 1.71 V, 85 C with low passives. The trim's largest residue is 0.42 of a code step there,
against the 0.75 at which the trim refuses, and the bleeds keep 0.059 V or more of their own
margin (row ``bleed_margin``, at least 0.05 V).

The two rows that the previous run missed are met. With the auxiliary pair swept alone at ss,
1.71 V, −40 C and low passives, the load nodes stay 0.107 V below VDD (``aux_sweep_load_margin``,
at least 0.1 V; 0.0964 V with 12 keeper units). At sf the start-up bench finds VCM_RF 7.1, 5.2
and 5.6 mV from its DC value at 1.71 V −40 C, 1.71 V 85 C and 1.89 V −40 C, against 10 mV
(15.5, 11.2 and 12.3 mV with 1.8 pF of decoupling), and the swing ratio reads 1.10 to 1.13 there.

Two margins are thin, as before. The LO buffer's overlap shrinks at sf, where the phases cross at
0.53 of VDD (1.71 V, −40 C), 0.60 (1.89 V, −40 C) and 0.68 (1.71 V, 85 C), below the 0.7 of VDD
that the buffer is designed for, and X then dips to 0.40 V through the crossings. The main tail
keeps little headroom through the LO crossings in normal mode: 0.011 V at ff, 1.71 V, 85 C with
low passives, and 0.028 and 0.030 V at sf and fs at 1.71 V, 85 C. Both are listed as findings and
bound by no row.

The model bench runs at every crossing in the same run. It gives no figure at fs, 1.71 V, −40 C,
where its back-end block two-tone stands 15.3 dB above the one-tone floor, short of the 20 dB it
requires (design notes, item 42). At the other twelve crossings the model's trimmed IIP3 reads
+5.60 dBm or more against the −3 dBm row (the least at ff, 1.89 V, −40 C with high passives), the
model's optimal code lies within one step of the trim's, and its NF reads 12.19 to 18.13 dB. The
back end's own IIP3 misses +13 dBm at eleven crossings, from +9.41 dBm at ff, 1.89 V, 85 C with
high passives to +12.90 dBm at sf, 1.89 V, −40 C, as it does at ss_cold and ss_hot, and is met
only at ss, 1.71 V, −40 C with low passives (+13.44 dBm). These figures come from the model, with
the core from its extraction, and the misses are listed at the end of this page.

.. The rest of this page is generated by scripts/crossings_table.py.

These figures come from ``make crossings``, which ran ``signoff run crossings/crossings.toml --only
spec -j 2`` on 2026-12-26 02:08 UTC with signoff 1.6c, whose verdict was FAIL. They are from the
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
     - 7.624
     - 0.4749
     - 0.1069
     - 8.058
     - -0.4335
     - 4
     - 4.025
     - 0.3385
     - 0.4246
     - 0
     - -13.99
     - -89.05
     - -78.42
     - -101.2
     - 0.03169
     - 35
     - met
   * - ss_low_hot
     - ss
     - 1.71
     - 85
     - low
     - 5.972
     - 0.445
     - 0.1309
     - 6.584
     - -0.6123
     - 5
     - 5.292
     - 0.4232
     - 0.4858
     - 0
     - -14.14
     - -92.63
     - -79.84
     - -115.7
     - -0.005618
     - 33
     - met
   * - ff_high_cold
     - ff
     - 1.89
     - -40
     - high
     - 10.94
     - 0.5013
     - 0.1493
     - 11.49
     - -0.5485
     - 3
     - 3.04
     - 0.2525
     - 0.6901
     - 0
     - -13.91
     - -90.11
     - -77.16
     - -116.1
     - -0.01036
     - 71
     - met
   * - ff_high_hot
     - ff
     - 1.89
     - 85
     - high
     - 8.72
     - 0.4597
     - 0.1829
     - 9.396
     - -0.6764
     - 4
     - 3.528
     - 0.06955
     - 0.7168
     - 0
     - -13.28
     - -90.25
     - -78.43
     - -114.4
     - -0.001872
     - 37
     - met
   * - ff_low_1v71_hot
     - ff
     - 1.71
     - 85
     - low
     - 6.195
     - 0.5076
     - 0.1317
     - 6.72
     - -0.5246
     - 4
     - 3.796
     - 0.1768
     - 0.5892
     - 0
     - -14.52
     - -92.2
     - -78.99
     - -114.4
     - -0.01541
     - 33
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
     - 9.127
     - 0
     - 13.44
     - 4
     - 4.025
     - 4
     - —
     - —
     - 1
     - —
     - —
     - —
     - 7.65
     - 88
     - met
   * - ss_low_hot
     - ss
     - 1.71
     - 85
     - low
     - 8.301
     - 0
     - **12.07**
     - 5
     - 5.292
     - 5
     - —
     - —
     - 1
     - —
     - —
     - —
     - 6.021
     - 79
     - missed: back_end_iip3 12.07 dBm (≥ 13 dBm)
   * - ff_high_cold
     - ff
     - 1.89
     - -40
     - high
     - 5.596
     - 1
     - **12.17**
     - 3
     - 3.04
     - 4
     - 3
     - 3.284
     - 0
     - 5.596
     - 1.247
     - 1.247
     - 11.1
     - 216
     - missed: back_end_iip3 12.17 dBm (≥ 13 dBm)
   * - ff_high_hot
     - ff
     - 1.89
     - 85
     - high
     - 6.114
     - 1
     - **9.413**
     - 4
     - 3.528
     - 5
     - 4
     - 3.918
     - 0
     - 6.114
     - 0.8021
     - 0.8021
     - 8.895
     - 70
     - missed: back_end_iip3 9.413 dBm (≥ 13 dBm)
   * - ff_low_1v71_hot
     - ff
     - 1.71
     - 85
     - low
     - 8.54
     - 0
     - **12.14**
     - 4
     - 3.796
     - 4
     - 4
     - 3.809
     - 0
     - 8.54
     - 0
     - 0
     - 6.225
     - 75
     - missed: back_end_iip3 12.14 dBm (≥ 13 dBm)
   * - sf_1v71_cold
     - sf
     - 1.71
     - -40
     - typical
     - 10.7
     - 0
     - **10.28**
     - 4
     - 3.578
     - 4
     - 4
     - 3.513
     - 0
     - 10.7
     - 0
     - 0
     - 8.846
     - 169
     - missed: back_end_iip3 10.28 dBm (≥ 13 dBm)
   * - sf_1v71_hot
     - sf
     - 1.71
     - 85
     - typical
     - 7.493
     - 1
     - **11.3**
     - 5
     - 4.971
     - 6
     - 5
     - 4.763
     - 0
     - 7.493
     - 0.1246
     - 0.1246
     - 7.62
     - 76
     - missed: back_end_iip3 11.3 dBm (≥ 13 dBm)
   * - sf_1v89_cold
     - sf
     - 1.89
     - -40
     - typical
     - 6.193
     - 1
     - **12.9**
     - 3
     - 3.493
     - 4
     - 4
     - 3.446
     - 0
     - 8.193
     - 0
     - 2.006
     - 9.916
     - 185
     - missed: back_end_iip3 12.9 dBm (≥ 13 dBm)
   * - sf_1v89_hot
     - sf
     - 1.89
     - 85
     - typical
     - 7.707
     - 0
     - **11.82**
     - 5
     - 4.836
     - 5
     - 5
     - 4.712
     - 0
     - 7.707
     - 0
     - 0
     - 8.053
     - 63
     - missed: back_end_iip3 11.82 dBm (≥ 13 dBm)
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
     - 116
     - failed: iip3_model has no value, model_code_gap has no value, back_end_iip3 has no value (see Misses)
   * - fs_1v71_hot
     - fs
     - 1.71
     - 85
     - typical
     - 7.381
     - 0
     - **11.29**
     - 5
     - 4.827
     - 5
     - 5
     - 4.565
     - 0
     - 7.381
     - 0
     - 0
     - 7.366
     - 81
     - missed: back_end_iip3 11.29 dBm (≥ 13 dBm)
   * - fs_1v89_cold
     - fs
     - 1.89
     - -40
     - typical
     - 6.683
     - 1
     - **12.75**
     - 3
     - 3.3
     - 4
     - 3
     - 3.266
     - 0
     - 6.683
     - 0.9001
     - 0.9001
     - 9.799
     - 137
     - missed: back_end_iip3 12.75 dBm (≥ 13 dBm)
   * - fs_1v89_hot
     - fs
     - 1.89
     - 85
     - typical
     - 8.042
     - 0
     - **12.75**
     - 5
     - 4.604
     - 5
     - 5
     - 4.448
     - 0
     - 8.042
     - 0
     - 0
     - 7.846
     - 63
     - missed: back_end_iip3 12.75 dBm (≥ 13 dBm)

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
     - 3.376
     - 0.01105
     - 0.6013
     - 41.23
     - 49.71
     - 0.7947
     - 0.575
     - 0.575
     - 2.815
     - 46
     - met
   * - sf_1v71_cold
     - sf
     - 1.71
     - -40
     - typical
     - 1.134
     - 1.037
     - 7.075
     - 0.05088
     - 0.4024
     - 47.33
     - 41.01
     - 0.5271
     - 0.505
     - 0.505
     - 2.739
     - 49
     - met
   * - sf_1v71_hot
     - sf
     - 1.71
     - 85
     - typical
     - 1.115
     - 1.03
     - 5.169
     - 0.02772
     - 0.4908
     - 47.94
     - 50.82
     - 0.677
     - 0.545
     - 0.545
     - 3.092
     - 44
     - met
   * - sf_1v89_cold
     - sf
     - 1.89
     - -40
     - typical
     - 1.119
     - 1.051
     - 5.594
     - 0.06961
     - 0.601
     - 38.75
     - 37.06
     - 0.5984
     - 0.52
     - 0.52
     - 2.614
     - 53
     - met
   * - sf_1v89_hot
     - sf
     - 1.89
     - 85
     - typical
     - 1.1
     - 1.044
     - 4.332
     - 0.04261
     - 0.6557
     - 41.99
     - 45.89
     - 0.7123
     - 0.55
     - 0.55
     - 2.971
     - 49
     - met
   * - fs_1v71_cold
     - fs
     - 1.71
     - -40
     - typical
     - 1.128
     - 1.115
     - 3.222
     - 0.05864
     - 0.5046
     - 38.71
     - 42.48
     - 0.7553
     - 0.555
     - 0.555
     - 3.986
     - 49
     - met
   * - fs_1v71_hot
     - fs
     - 1.71
     - 85
     - typical
     - 1.082
     - 1.108
     - 2.995
     - 0.0304
     - 0.551
     - 42.16
     - 53.46
     - 0.8462
     - 0.595
     - 0.595
     - 4.165
     - 48
     - met
   * - fs_1v89_cold
     - fs
     - 1.89
     - -40
     - typical
     - 1.104
     - 1.129
     - 2.956
     - 0.07459
     - 0.6719
     - 32.85
     - 37.99
     - 0.7853
     - 0.55
     - 0.55
     - 3.494
     - 54
     - met
   * - fs_1v89_hot
     - fs
     - 1.89
     - 85
     - typical
     - 1.072
     - 1.121
     - 2.86
     - 0.04398
     - 0.7022
     - 37.32
     - 47.71
     - 0.8551
     - 0.59
     - 0.59
     - 3.81
     - 52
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
     - 0.3081
     - 0.05946
     - 0.4611
     - 0.2739
     - 0.4736
     - 0.1069
     - 4
     - 0
     - 11
     - met
   * - ss_low_hot
     - ss
     - 1.71
     - 85
     - low
     - 0.2438
     - 0.07306
     - 0.3565
     - 0.2063
     - 0.4432
     - 0.131
     - 5
     - 0
     - 9
     - met
   * - ff_high_cold
     - ff
     - 1.89
     - -40
     - high
     - 0.4948
     - 0.1475
     - 0.2128
     - 0.4962
     - 0.5019
     - 0.1493
     - 3
     - 0
     - 46
     - met
   * - ff_high_hot
     - ff
     - 1.89
     - 85
     - high
     - 0.4002
     - 0.2039
     - 0.1083
     - 0.3881
     - 0.4606
     - 0.1829
     - 4
     - 0
     - 9
     - met
   * - ff_low_1v71_hot
     - ff
     - 1.71
     - 85
     - low
     - 0.3509
     - 0.08783
     - 0.2978
     - 0.335
     - 0.5092
     - 0.1316
     - 4
     - 0
     - 11
     - met

Misses
------

- ``back_end_iip3.ss_low_hot`` (model at ss_low_hot), missed: 12.0666 dBm (at least 13) at
  ss_low_hot. The bench printed: model: trim sweeps; model: code 5; bias curves, source nodes,
  noise, LO; model: back end at both 3.261 mA a side, +-0.873 mA, main 2.856 mA a side, +-1.139 mA,
  aux 0.573 mA a side, +-0.389 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.85     0.00   4.4%         0.00; model: termination          2.11     0.00
  5.0%         0.00; model: main pair           17.66     0.00  41.8%        38.27; model: auxiliary
  units      4.62     0.00  10.9%         1.75; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.07     0.28   0.8%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  2.50     0.00   5.9%         0.00; model: bleeds               5.30
  0.02  12.6%         0.00; model: followers            3.71     0.00   8.8%         0.00; model:
  sinks                2.99     1.00   9.4%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.03     0.00   0.1%         0.00; model: test bus
  0.04     0.00   0.1%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.07     0.00   0.2%         0.00; model: total
  42.24; model: composite-null rule; model: rule refused (null_outside): k_DC = 4.577 lies more than
  0.25 step outside codes 5..6 (a3/b3 = 5.292); model: NF is an estimate from .noise with the LO
  frozen: the termination, pairs and tails count by their thermal noise, folded by the LO's
  switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.ff_high_cold`` (model at ff_high_cold), missed: 12.1714 dBm (at least 13) at
  ff_high_cold. The bench printed: model: trim sweeps; model: code 3; bias curves, source nodes,
  noise, LO; model: back end at both 3.187 mA a side, +-1.222 mA, main 2.948 mA a side, +-1.414 mA,
  aux 0.559 mA a side, +-0.492 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.25     0.00  12.0%         0.00; model: termination          1.13     0.00
  10.8%         0.00; model: main pair            3.79     0.00  36.4%        37.41; model:
  auxiliary units      0.71     0.00   6.9%         0.62; model: tails                0.00     0.00
  0.0%         0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.03     0.36   3.7%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  0.47     0.00   4.5%         0.00; model: bleeds               1.67
  0.01  16.1%         0.00; model: followers            0.40     0.00   3.8%         0.00; model:
  sinks                0.34     0.25   5.6%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.00     0.00   0.0%         0.00; model: test bus
  0.00     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.01     0.00   0.1%         0.00; model: total
  10.42; model: composite-null rule; model: rule swept codes 3, 4; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.ff_high_hot`` (model at ff_high_hot), missed: 9.41337 dBm (at least 13) at
  ff_high_hot. The bench printed: model: trim sweeps; model: code 4; bias curves, source nodes,
  noise, LO; model: back end at both 3.495 mA a side, +-0.918 mA, main 3.152 mA a side, +-1.134 mA,
  aux 0.604 mA a side, +-0.417 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.88     0.00   8.2%         0.00; model: termination          1.62     0.00
  7.0%         0.00; model: main pair            9.28     0.00  40.2%        34.99; model: auxiliary
  units      2.22     0.00   9.6%         0.94; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.10     0.45   2.4%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  1.15     0.00   5.0%         0.00; model: bleeds               3.40
  0.01  14.8%         0.00; model: followers            1.37     0.00   5.9%         0.00; model:
  sinks                1.12     0.40   6.6%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.01     0.00   0.0%         0.00; model: test bus
  0.01     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.02     0.00   0.1%         0.00; model: total
  23.07; model: composite-null rule; model: rule swept codes 3, 4; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.ff_low_1v71_hot`` (model at ff_low_1v71_hot), missed: 12.1435 dBm (at least 13) at
  ff_low_1v71_hot. The bench printed: model: trim sweeps; model: code 4; bias curves, source nodes,
  noise, LO; model: back end at both 3.215 mA a side, +-0.887 mA, main 2.895 mA a side, +-1.088 mA,
  aux 0.570 mA a side, +-0.394 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.87     0.00   5.2%         0.00; model: termination          2.13     0.00
  5.9%         0.00; model: main pair           13.60     0.00  37.7%        44.65; model: auxiliary
  units      3.13     0.00   8.7%         1.26; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.15     0.76   2.5%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  2.26     0.00   6.3%         0.00; model: bleeds               4.82
  0.02  13.4%         0.00; model: followers            3.44     0.00   9.5%         0.00; model:
  sinks                2.81     0.99  10.5%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.02     0.00   0.1%         0.00; model: test bus
  0.03     0.00   0.1%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.06     0.00   0.2%         0.00; model: total
  36.09; model: composite-null rule; model: rule swept codes 3, 4; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.sf_1v71_cold`` (model at sf_1v71_cold), missed: 10.2836 dBm (at least 13) at
  sf_1v71_cold. The bench printed: model: trim sweeps; model: code 4; bias curves, source nodes,
  noise, LO; model: back end at both 3.041 mA a side, +-1.076 mA, main 2.740 mA a side, +-1.318 mA,
  aux 0.529 mA a side, +-0.461 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.13     0.00   7.4%         0.00; model: termination          1.15     0.00
  7.6%         0.00; model: main pair            5.93     0.00  38.9%        35.77; model: auxiliary
  units      1.35     0.00   8.8%         1.17; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.04     0.30   2.2%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  0.84     0.00   5.5%         0.00; model: bleeds               2.53
  0.01  16.7%         0.00; model: followers            0.79     0.00   5.2%         0.00; model:
  sinks                0.68     0.46   7.5%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.01     0.00   0.1%         0.00; model: test bus
  0.01     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.01     0.00   0.1%         0.00; model: total
  15.24; model: composite-null rule; model: rule swept codes 3, 4; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.sf_1v71_hot`` (model at sf_1v71_hot), missed: 11.2966 dBm (at least 13) at
  sf_1v71_hot. The bench printed: model: trim sweeps; model: code 5; bias curves, source nodes,
  noise, LO; model: back end at both 3.351 mA a side, +-0.895 mA, main 2.944 mA a side, +-1.160 mA,
  aux 0.574 mA a side, +-0.394 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.83     0.00   5.8%         0.00; model: termination          1.79     0.00
  5.7%         0.00; model: main pair           13.31     0.00  42.3%        34.82; model: auxiliary
  units      3.54     0.00  11.3%         1.41; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.08     0.32   1.2%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  1.69     0.00   5.4%         0.00; model: bleeds               4.20
  0.02  13.4%         0.00; model: followers            2.20     0.00   7.0%         0.00; model:
  sinks                1.80     0.60   7.6%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.02     0.00   0.1%         0.00; model: test bus
  0.02     0.00   0.1%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.04     0.00   0.1%         0.00; model: total
  31.45; model: composite-null rule; model: rule swept codes 4, 5; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.sf_1v89_cold`` (model at sf_1v89_cold), missed: 12.897 dBm (at least 13) at
  sf_1v89_cold. The bench printed: model: trim sweeps; model: code 3; bias curves, source nodes,
  noise, LO; model: back end at both 3.128 mA a side, +-1.197 mA, main 2.891 mA a side, +-1.388 mA,
  aux 0.556 mA a side, +-0.483 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.24     0.00   9.3%         0.00; model: termination          1.27     0.00
  9.5%         0.00; model: main pair            5.27     0.00  39.8%        35.09; model: auxiliary
  units      0.94     0.00   7.1%         0.80; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.03     0.22   1.8%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  0.68     0.00   5.1%         0.00; model: bleeds               2.09
  0.01  15.8%         0.00; model: followers            0.61     0.00   4.6%         0.00; model:
  sinks                0.52     0.37   6.7%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.01     0.00   0.0%         0.00; model: test bus
  0.00     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.01     0.00   0.1%         0.00; model: total
  13.26; model: composite-null rule; model: rule swept codes 3, 4; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.sf_1v89_hot`` (model at sf_1v89_hot), missed: 11.8174 dBm (at least 13) at
  sf_1v89_hot. The bench printed: model: trim sweeps; model: code 5; bias curves, source nodes,
  noise, LO; model: back end at both 3.499 mA a side, +-0.937 mA, main 3.076 mA a side, +-1.212 mA,
  aux 0.596 mA a side, +-0.409 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.88     0.00   6.3%         0.00; model: termination          1.84     0.00
  6.2%         0.00; model: main pair           12.71     0.00  42.5%        37.82; model: auxiliary
  units      3.53     0.00  11.8%         1.44; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.06     0.26   1.1%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  1.55     0.00   5.2%         0.00; model: bleeds               3.94
  0.02  13.2%         0.00; model: followers            1.95     0.00   6.5%         0.00; model:
  sinks                1.58     0.56   7.1%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.01     0.00   0.0%         0.00; model: test bus
  0.01     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.04     0.00   0.1%         0.00; model: total
  29.94; model: composite-null rule; model: rule swept codes 4, 5; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``iip3_model.fs_1v71_cold`` (model at fs_1v71_cold), failed: 1 of 1 runs gave no value: at
  fs_1v71_cold, the command of bench model exited with 1: model failed: back-end product stands 15.3
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v71_cold/command.log. The bench printed: model: trim
  sweeps; model: code 3; bias curves, source nodes, noise, LO; model: back end at both 3.006 mA a
  side, +-1.131 mA, main 2.777 mA a side, +-1.315 mA, aux 0.538 mA a side, +-0.469 mA; model failed:
  back-end product stands 15.3 dB above its one-tone floor, less than 20.0 dB
- ``model_code_gap.fs_1v71_cold`` (model at fs_1v71_cold), failed: 1 of 1 runs gave no value: at
  fs_1v71_cold, the command of bench model exited with 1: model failed: back-end product stands 15.3
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v71_cold/command.log. The bench printed: model: trim
  sweeps; model: code 3; bias curves, source nodes, noise, LO; model: back end at both 3.006 mA a
  side, +-1.131 mA, main 2.777 mA a side, +-1.315 mA, aux 0.538 mA a side, +-0.469 mA; model failed:
  back-end product stands 15.3 dB above its one-tone floor, less than 20.0 dB
- ``back_end_iip3.fs_1v71_cold`` (model at fs_1v71_cold), failed: 1 of 1 runs gave no value: at
  fs_1v71_cold, the command of bench model exited with 1: model failed: back-end product stands 15.3
  dB above its one-tone floor, less than 20.0 dB; see
  build/signoff/crossings/spec/model/fs_1v71_cold/command.log. The bench printed: model: trim
  sweeps; model: code 3; bias curves, source nodes, noise, LO; model: back end at both 3.006 mA a
  side, +-1.131 mA, main 2.777 mA a side, +-1.315 mA, aux 0.538 mA a side, +-0.469 mA; model failed:
  back-end product stands 15.3 dB above its one-tone floor, less than 20.0 dB
- ``back_end_iip3.fs_1v71_hot`` (model at fs_1v71_hot), missed: 11.2889 dBm (at least 13) at
  fs_1v71_hot. The bench printed: model: trim sweeps; model: code 5; bias curves, source nodes,
  noise, LO; model: back end at both 3.369 mA a side, +-0.878 mA, main 2.958 mA a side, +-1.144 mA,
  aux 0.581 mA a side, +-0.397 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.86     0.00   5.6%         0.00; model: termination          1.82     0.00
  5.5%         0.00; model: main pair           13.93     0.00  42.4%        33.88; model: auxiliary
  units      3.69     0.00  11.2%         1.43; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.09     0.40   1.5%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  1.77     0.00   5.4%         0.00; model: bleeds               4.48
  0.02  13.7%         0.00; model: followers            2.28     0.00   6.9%         0.00; model:
  sinks                1.87     0.62   7.6%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.01     0.00   0.0%         0.00; model: test bus
  0.02     0.00   0.1%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.04     0.00   0.1%         0.00; model: total
  32.88; model: composite-null rule; model: rule swept codes 4, 5; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.fs_1v89_cold`` (model at fs_1v89_cold), missed: 12.7466 dBm (at least 13) at
  fs_1v89_cold. The bench printed: model: trim sweeps; model: code 3; bias curves, source nodes,
  noise, LO; model: back end at both 3.167 mA a side, +-1.191 mA, main 2.927 mA a side, +-1.385 mA,
  aux 0.564 mA a side, +-0.490 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.25     0.00   9.2%         0.00; model: termination          1.27     0.00
  9.4%         0.00; model: main pair            5.41     0.00  39.9%        34.01; model: auxiliary
  units      0.96     0.00   7.1%         0.82; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.03     0.25   2.1%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  0.69     0.00   5.1%         0.00; model: bleeds               2.16
  0.01  16.0%         0.00; model: followers            0.61     0.00   4.5%         0.00; model:
  sinks                0.52     0.37   6.6%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.01     0.00   0.0%         0.00; model: test bus
  0.00     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.01     0.00   0.1%         0.00; model: total
  13.57; model: composite-null rule; model: rule swept codes 3, 4; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
- ``back_end_iip3.fs_1v89_hot`` (model at fs_1v89_hot), missed: 12.7547 dBm (at least 13) at
  fs_1v89_hot. The bench printed: model: trim sweeps; model: code 5; bias curves, source nodes,
  noise, LO; model: back end at both 3.520 mA a side, +-0.925 mA, main 3.093 mA a side, +-1.201 mA,
  aux 0.602 mA a side, +-0.412 mA; model: IF noise by block, referred to the EMF (1e-18 V^2/Hz; LO
  frozen, trimmed code); model: block             thermal      1/f  share 1/f left out; model:
  source               1.88     0.00   6.1%         0.00; model: termination          1.84     0.00
  6.0%         0.00; model: main pair           13.08     0.00  42.5%        36.99; model: auxiliary
  units      3.62     0.00  11.7%         1.48; model: tails                0.00     0.00   0.0%
  0.00; model: bias lines           0.00     0.00   0.0%         0.00; model: quad
  0.07     0.31   1.2%         0.00; model: LO buffer            0.00     0.00   0.0%         0.00;
  model: R_L                  1.61     0.00   5.2%         0.00; model: bleeds               4.15
  0.02  13.5%         0.00; model: followers            2.00     0.00   6.5%         0.00; model:
  sinks                1.62     0.57   7.1%         0.00; model: keepers              0.00     0.00
  0.0%         0.00; model: load switches        0.01     0.00   0.0%         0.00; model: test bus
  0.01     0.00   0.0%         0.00; model: logic                0.00     0.00   0.0%         0.00;
  model: bench                0.04     0.00   0.1%         0.00; model: total
  30.81; model: composite-null rule; model: rule swept codes 4, 5; model: NF is an estimate from
  .noise with the LO frozen: the termination, pairs and tails count by their thermal noise, folded
  by the LO's switching function; the quad and the blocks after it count whole, flicker included
