Clovane design review
=====================

The plan was reviewed before any circuit was drawn, and again when the core was split out for
layout. Each finding below is a case that breaks the plan, worked through by hand, with the fix
that went into the design and the test or run of this project that shows it. R rows come from the
first review, S rows from a second reading of the plan, C rows from the review of the core
split, the crossings and mismatch, D rows from the review of the work beyond the specification
(noise, the integrator's figures, gain modes, every block drawn), T rows from the review of the
trim rule that tracks the RF optimum, and N rows from the review of the noise estimate. A row whose part is not built yet says so, and stands
in signoff/pending until it is.

Runs named here are ``signoff sim signoff/clovane.toml BENCH --corner C`` for one bench at one
corner, and ``signoff run signoff/clovane.toml`` or ``signoff run signoff/core.toml`` for the
whole configuration, which CI runs. Severity is high where a limit or the trimmed code would be
wrong without the fix, medium where a figure would be unreliable, and low where a margin was thin.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 6 22 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A ±150 mV test sweep clips the chain
     - ss_cold, main pair alone: the load nodes swing ±0.3 to 0.47 V, the follower sinks leave
       saturation, and the clipping adds a cubic as large as the pair's, so a3, G_T and the code
       are wrong with nothing to flag it
     - High
     - Sweep of ±60 mV at the pins, 41 points, fifth-order fit. Followers are lvt NMOS at 0.4 mA
       with their body on the source. The trim refuses data whose ATB level leaves its window or
       whose whole and inner fits disagree on the cubic by more than 5%
     - Rows ``sweep_sink_headroom`` and ``sweep_pair_headroom`` at every corner (headroom bench).
       ``tests/test_trim.py`` holds a clipped sweep that the trim must refuse
   * - R2
     - The DC sweep has no defined common mode
     - Ground-referenced sweep sources through 50 Ω override the replica (25 Ω against about
       1 kΩ) and shift the gate common mode. A 0.1 V drop at ss_cold puts the tail in triode
     - High
     - Floating differential sweep source with no common-mode current. The trim refuses a sweep
       over which VCM_RF moves more than 5 mV
     - rf_gain prints ``vcm_move_mv`` at every corner. ``tests/test_trim.py`` refuses 6 mV and
       accepts 4 mV
   * - R3
     - The IF-pole bench references the coupling capacitor's skirt
     - A 10 to 100 pF coupling capacitor against about 100 Ω puts a high-pass corner at 16 to
       160 MHz, so the 1 MHz reference is 24 to 44 dB low and the −3 dB point is wrong or absent
     - Medium
     - DC-coupled through a floating source. The bench prints no pole when the 1 MHz and 10 MHz
       gains differ by more than 0.1 dB
     - if_band at every corner (row ``if_pole``)
   * - R4
     - The DC null is not the RF null, because of source-node capacitance at 2f
     - tt, two tones: the source nodes shunt the 2f part of the pairs' second-order interaction
       by different amounts and phases. The null moves about 0.4 step and about 15% of a3 stays
       in quadrature, so a model without it reads 4 to 5 dB high
     - High
     - Source nodes kept small (minimum-L main pair, short S and SA routes in the core). The
       model takes each pair's source impedance at 2f from an AC run at the same corner and
       re-weights the share of each pair's cubic that its source node carries
     - Model bench at every corner: row ``model_code_gap`` (the model's IIP3-optimal code within
       one step of the trim's). ``make code_sweep`` records the transistor two-tone at all eight
       codes at tt (doc/records/code_sweep.md): the RF null lies at 4.46 against a3/b3 = 3.92,
       0.54 step apart, and the trimmed code 4 is the RF-optimal one
   * - R5
     - The back end was budgeted against the untrimmed pair, and terms after the quad weigh
       (π/2)² more at DC
     - Quad, loads and followers at about +5 dBm against a trimmed Gm stage near +8 dBm. The
       model misses by 3 to 8 dB and the model agreement fails
     - High
     - Back end at least +13 dBm input-referred at every corner. The model takes the back end's
       DC transfer out of the test-mode fit and adds its IM3 from a block two-tone
     - Row ``back_end_iip3`` at every corner (the model bench's block two-tone, current at X):
       met at tt and ff_hot, open at ss_cold and ss_hot (signoff/pending,
       doc/records/back_end_ss_hot.md). two_tone at the trimmed code and with the auxiliary pair
       off at tt (row ``iip3_ds_gain``)
   * - R6
     - Conversion gain fails at ff_hot
     - ff_hot, trimmed: R_L ×0.88, gm ×0.87 and a 3.3 to 4 dB cost of the cancellation leave
       2.4 to 2.9 dB against the 3 dB limit
     - High
     - PMOS bleeds carry 35% of the main current so that R_L reaches about 350 Ω. Main pair at
       gm/ID 9 to 10, auxiliary units at about 18
     - rf_gain at every corner on the extracted core (row ``conversion_gain``). The crossing of
       slow transistors with low passives: ``make crossings`` (doc/crossings.rst)
   * - R7
     - A mid-rail LO crossing collapses X, and the LO power was 2.5 times its budget
     - Both quad gates near 0.86 V at each edge, X dips about 0.25 V, and a 110 µm quad is needed
       to hold the pair saturated: about 15 mW of LO drive and 29.7 mW in all
     - High
     - LO phases overlap and cross at 0.7·VDD or above, so a quad of 36 µm a device serves
     - Row ``power`` at tt. rf_gain prints ``x_min_v``, startup prints ``cross_frac`` at every
       corner and at the sf and fs crossings
   * - R8
     - Power-down release re-biases the LO input slowly, and the start-up figure could not see it
     - ss_cold, res high: the AC-coupled input re-biases through R_f·C_c in about 55 ns, and
       meanwhile LP and LN pulse rail to rail at 20 to 40% duty while the swing reads about 1
     - High
     - A switch across each input stage's feedback resistor, closed in power-down and for a few
       ns after release (an RC delay squared by kit inverters). A cycle with LP high outside 40 to 60% of the period
       counts as zero swing
     - startup on the whole circuit at every corner (row ``lo_startup``)
   * - R9
     - The trimmed two-tone can read the simulator's floor
     - tt, trimmed: the 20 MHz product lies 52 to 60 dB below the tone, where step error and
       leakage leave a −60 to −80 dBc floor
     - Medium
     - The same run with the 2.440 GHz tone alone gives the floor at 20 MHz. The bench fails
       unless the product stands at least 20 dB above it
     - two_tone at tt prints ``im3_floor_margin_db``
   * - S1
     - The load's PMOS bleeds swamp the auxiliary pair swept alone
     - TSEL = 10, CODE = 7: the bleeds' 0.7 mA a side equals the auxiliary current, R_L carries
       nothing, and OP and ON sit at VDD with the bleeds in triode. The fitted cubic is the
       bleeds'
     - High
     - The bleeds have their own enables (EN_BLEED_A and EN_BLEED_B), on only with their half
       of the main tail. Keepers of 0.35 mA a side, on only with the main tail off (EN_KEEP),
       hold the loads at least 0.1 V below VDD when the auxiliary pair steers most of its
       current to one side
     - Row ``aux_sweep_load_margin`` (at least 0.1 V) at every corner
   * - S2
     - The trim clamps an impossible code and never checks the null
     - An auxiliary pair wired straight gives a3/b3 of about −4, clamped to 0, and the trim
       passes. A weak pair with a3/b3 = 14 gets code 7 with half of a3 left
     - High
     - The trim refuses a code outside 0 to 7, an auxiliary b1 of the wrong sign, and a
       composite cubic above 0.75 of one code step's b3
     - ``tests/test_trim.py`` (7.4 and −0.4 accepted, 7.6 and −0.6 refused, a straight pair and
       a residue refused)
   * - S3
     - The model counts the followers' cubic twice
     - Followers dominating a +13 dBm back end against a trimmed residue of opposite sign: the
       model reads +12.3 dBm where the truth is +9.7 dBm, beyond the 2 dB agreement
     - High
     - The back end's DC transfer leaves the test-mode fit, and its IM3 comes back once, from
       its block two-tone
     - ``tests/test_model.py`` (a known chain against its closed-form IIP3, which fails by more
       than 1 dB if the back end stays in the fit). Goal ``model_iip3_error_db`` at tt: 0.04 dB
   * - C1
     - The two-tone floor check had 0.4 dB of margin
     - tt, trimmed: product 20.4 dB above the one-tone floor against the bench's 20 dB. The floor
       moved between −58 and −83 dBc across earlier changes, and extraction changes the same
       paths
     - Low
     - The 20 dB check stays. The floor is lowered by a later window start
     - two_tone on the extracted core prints ``im3_floor_margin_db``
   * - C2
     - A whole-circuit start-up bench would run with both pairs off
     - PD released at 40 ns: the replica's 92 µA charges VCM_RF through a 100 pF bench capacitor
       by 54 mV at 100 ns against about 1.03 V needed, so the quad sees no current
     - Medium
     - RF pins fed from a floating 50 Ω source with no capacitor to ground. The bench prints
       VCM_RF and the main tail's headroom and fails unless VCM_RF is within 10 mV of its DC value
     - startup at every corner
   * - C3
     - Row-end dummies sharing an X drain fail LVS, so the layout fault catches nothing
     - Dummies at the row ends share a drain with X and are kept as extra devices by LVS, which
       compares 12 devices after merging
     - Medium
     - Dummies on their own diffusion with every terminal on VSS
     - ``signoff run signoff/core.toml``: lvs clean, and the layout fault caught by lvs
   * - C4
     - The model counts the load's cubic twice, and X has no port to drive
     - Only the followers leave the test-mode fit, so R_L, the bleeds and the static quad stay in
       it at DC weight and return in the back-end two-tone
     - High
     - The whole back end's DC transfer leaves the fit. XP and XN are ports of design/core.spice
     - ``tests/test_model.py``: a known chain (cubic transconductor, cubic back end) against its
       closed-form IIP3. Goal ``model_iip3_error_db`` on the extracted core at tt
   * - C5
     - The crossings named stresses that their benches do not print, and two labels were wrong
     - sf and fs stress the LO overlap, which lo_loop does not print. The least gain is ss, 85 C,
       low passives, since sky130's R and C corners move together
     - Medium
     - Each crossing has a bench that prints its stress (startup at sf and fs, rf_gain at ss with
       low passives)
     - ``make crossings``, recorded in doc/crossings.rst
   * - C6
     - Wires between blocks lose their capacitance once the core drops its wire loads
     - RF pins 30 fF, LP and LN 15 fF (about 12% of the last LO driver's load), S and SA routes
     - Medium
     - The estimated capacitors stay in the schematic blocks beside the core: rf_term (RF pins),
       lo_buffer (LP, LN), tails (S, SA), if_load (OP, ON)
     - startup and rf_gain at ss_cold on the extracted core
   * - C7
     - Circuit fault B cannot register as a failing row
     - A straight-wired segment is refused by the trim, and a refused trim makes the model bench
       exit, which is an error rather than a failed row
     - Medium
     - Fault B is a slip that the trim passes and that moves a model figure past a row:
       decoupling capacitors on the auxiliary tails' source nodes. A capacitor on the main pair's
       source node was tried first and moves no row (design notes, item 34)
     - Fault ``aux_source_decoupling``, caught by ``spec:model_code_gap_tt``
   * - D1
     - The low-power mode misses its power ratio of 0.75
     - tt, 1.8 V: halving the main tail and the auxiliary current saves 4.4 mW of 19.2 mW, and the
       bleeds save nothing, since their current is part of the tail's: 14.8/19.2 = 0.77
     - Medium
     - The low-power mode's power is at most 0.8 of the nominal mode's (goal
       ``low_power_ratio``). Half the main tail and half the auxiliary current save about 6.3 mW
       of 24.9 mW at tt on the scaled design, a ratio of 0.75; the bleeds' half B saves nothing
       more, since its current is part of half B's tail. The clean-clone CI run of 70d18f2 reads
       18.54 of 24.86 mW (0.746)
     - Row ``power_low_power`` (power bench, MODE = 01, tt) and goal ``low_power_ratio`` in CI
   * - D2
     - The low-power mode halves the IF pole
     - R_L doubles while OP keeps its capacitance: 275, 256, 232 and 290 MHz become about 138,
       128, 116 and 145 MHz, under the 200 MHz limit, and if_band runs in the nominal mode only
     - High
     - if_band is a row in every mode. Switching out half of each IF-pole capacitor was not
       enough (173 MHz at ss_hot in the low-power mode, since the capacitor is only about half of
       OP's), so the whole capacitor switches out with R_B (design notes, item 57), and R_C's
       switches were kept small (item 64). The CI run of 70d18f2 reads 256 and 220 MHz at tt and
       ss_hot in the low-power mode, 337 and 294 MHz in the low-gain mode
     - Rows ``if_pole_low_power`` and ``if_pole_low_gain`` (if_band at tt and ss_hot) in CI; the
       planted fault ``if_cap_switch`` (the capacitors wired straight to ground) is caught by
       ``if_pole_low_power``
   * - D3
     - The high-linearity mode's +3 dB over the nominal mode cannot be reached at tt
     - tt: the model's +7.59 dBm and the back end's +13.03 dBm leave the trimmed transconductor
       alone between +6.5 and +9.05 dBm, so a perfect back end gains at most 1.5 dB
     - Medium
     - The goal stands at ss_hot (model IIP3 at least the nominal mode's + 2 dB), the mode's back
       end at least +13 dBm at tt and ss_hot, tt a datasheet figure. Both were missed at ss_hot
       at first. Quad sinks of 0.5 mA a side and R_C in the mode (design notes, item 62) bring the
       back end to +16.09 and +14.19 dBm at tt and ss_hot (CI run of 70d18f2, with R_C's 48 µm
       switches, item 64). The goal stays in signoff/pending at −0.02 dB: the half modes' trimmed transconductor peaks near +8.0 dBm at ss_hot even with no
       back-end product, limited by the auxiliary units' source nodes at 2 f_RF
       (doc/records/gain_modes.md, three attempts)
     - Model bench in the low-gain mode at tt and ss_hot in CI (rows ``iip3_model_low_gain``,
       ``back_end_iip3_low_gain``, goal ``low_gain_iip3_gain_db``)
   * - D4
     - Degenerated bleeds were checked on the wrong quantity
     - ss_hot, main sweep at −60 mV: the high side leaves 0.27 V across the bleed, and with
       R_S ≈ 390 Ω the resistor takes it all, the bleed enters triode and adds its cubic to a3,
       while the load nodes still pass their 0.1 V margin
     - High
     - The bleed's own margin, Vsd − abs(Vdsat) read on the device over the main sweep, must be
       at least 0.05 V at every corner. Read on the device, it takes R_S·I_b out of Vsd by
       itself. ff_hot sets the limit at the locked corners (0.084 V undegenerated), which allows
       46 Ω, not the 100 Ω first estimated. At ss, 1.71 V, −40 C with low passives the
       undegenerated bleeds had only 0.042 V on the 22-finger design (0.057 V on the kept one),
       and 46 Ω made the trim refuse there, so the bleeds stay undegenerated
       (doc/records/noise.md, attempt 1)
     - Row ``bleed_margin`` (headroom bench at every corner, schematic core), with its tests in
       tests/test_bench.py; ``bleed_margin`` rows at the five headroom crossings (``make
       crossings``)
   * - D5
     - A floor rule fails the best parts of one-sided figures
     - The differential LO at the RF pins is zero in a balanced circuit, so a rule of product
       at least 20 dB over the floor fails the leakage of a perfect part. With −20 dBm tones and a
       −97 dBc floor, an IIP2 sample above +57 dBm would abort its bench
     - Medium
     - Leakage, bounded from above, is read as measured with the floor in it and no refusal. An
       IM2 product under the floor plus 20 dB gives the bound it proves, IIP2 ≥ P_avail +
       P(60 MHz) − floor − 20 dB, and the record marks it
     - ``tests/test_integrator.py``: leakage under and over the floor, IIP2 measured and bound,
       least and median of bound samples. Row ``lo_leakage`` (rf_gain) and ``make iip2``
       (doc/records/iip2.md)
   * - D6
     - Datasheet statements held under fewer conditions than stated
     - Grounded RF source through coupling capacitors; IF pole without the meter; leakage under
       mismatch; low-power trim at ss_hot
     - Medium
     - Conditions stated in datasheet and README
     - None: documents only
   * - T1
     - A large RF offset makes the residue refusal reject good parts
     - δ = 0.39 (the tt code sweep's offset): a3/b3 = 4.00 gives k_DC = 4.15 and code 5, 0.85
       step from the composite null, refused although 5 is its RF optimum
     - Medium
     - δ = 0.2 (0.13 to 0.25 allowed). The residue is judged at the swept code nearest k_DC, and
       a k_DC more than 0.25 step outside the swept codes is refused
     - ``tests/test_trim.py``: the offset's range, rounding on both sides of each boundary, the
       review's part at δ = 0.2 and 0.39, k_DC just inside and just outside the swept codes
   * - T2
     - The chosen code often has no composite sweep
     - ss_hot: sweeps at 4 and 5 put k_DC at 5.37 and pick 6, unswept. G_T from code 5 overstates
       CG_pred by 1.3 dB
     - High
     - k0 = floor(a3/b3 + d + δ), so that the pair brackets the pick, a third sweep when it
       does not, and G_T from the chosen code's own sweep. The departure d is −0.2, since the
       composite null lies below a3/b3 at every locked corner (design notes)
     - ``tests/test_trim.py``: the four corners' a3/b3 and k_DC bracketed by two sweeps, picks
       above and below the pair with a third sweep, and a copy of the trim that takes G_T from the
       neighbour must fail
   * - T3
     - The composite fit noise has no budget
     - 41 points, fifth order: 0.028 step per 10 µV rms. A 16-bit ±2 V meter (18 µV) gives
       0.05 step, and the ss_hot residue reads 0.63 ± 0.11 against 0.75
     - Medium
     - Reading budget of 10 µV rms a point, by averaging
     - ``tests/test_trim.py``: 200 seeded parts with that noise keep k_DC within 0.1 step, and
       ten times the noise breaks it
   * - T4
     - The top of the range refuses parts that trim today
     - a3/b3 = 6.8 with ss_hot's departure gives k_DC = 7.23 and code 8, refused, where
       round(6.8) = 7 passes
     - Medium
     - The shifted code is clamped to 0 to 7, and only the residue refuses
     - ``tests/test_trim.py``: a3/b3 = 6.8 trims to 7, and the bottom of the range to 0
   * - T5
     - The keep-or-reject test is fragile at tt
     - Codes 4 and 5 differ by 0.18 dB there, and with δ = 0.39 tt sits 0.04 step from the
       rounding boundary
     - Medium
     - The rule is kept only if its code's IIP3 is within 0.5 dB of the best code's at every
       corner with a transistor code sweep, and in the model at every corner and crossing. It
       is not kept: at ss_hot its code 5, the trim's too, lies 1.07 dB below code 6 on
       transistors, and in the model it loses 1.14 dB at ff, 1.89 V, −40 C and 0.95 dB at fs,
       1.89 V, 85 C. The trim stays round(a3/b3), and the model bench prints the rule beside it
     - ``make code_sweep`` at tt, ss_hot and ff_hot (doc/records/code_sweep.md) and the model at
       every corner and crossing (doc/records/trim_rule.md), whose judgement
       ``tests/test_trim.py`` checks on both sides of 0.5 dB and in both orders
   * - N1
     - The noise estimate counts the pairs' flicker noise, which switching moves out of the IF
     - Static run at tt, code 4: the main pair is about 80% of the IF density at 40 MHz, four
       fifths of it 1/f, and its 1/f is still about a fifth of its density at 640 MHz, where the
       front's thermal level was taken, so the estimate reads about half a dB high
     - Medium
     - .noise runs with a summary count, and the model takes the termination's, pairs' and
       tails' thermal parts device by device; the quad and the back end keep their whole density
       (design notes, item 46). On the 22-finger design the estimate fell from 17.85 to 17.18 dB
       at tt
     - ``tests/test_noise.py`` (raw-file reader, device split, core roles by net) and
       ``tests/test_model.py`` (a known thermal and 1/f split: the pairs' 1/f is dropped and the
       back end's kept); the NF before and after in the README
