# Clovane — review table

Each finding of the plan's design review (R1–R9, "Clovane — design review of the plan"), and of its
second review (S1–S3), with the test or run of this project that covers it, or "later" with the
part that will. Runs are `signoff sim signoff/clovane.toml BENCH --corner C` or `signoff run
signoff/clovane.toml`; figures there are schematic (transistors, estimated wire loads).

| # | finding | test or run that covers it | state |
|---|---|---|---|
| R1 | The ±150 mV test sweep clips the chain | Sweep is ±60 mV at the pins, 41 points, fifth order (`clovane/bench.py`). rf_gain prints the least Vds − Vdsat of follower sinks, quad and main pair over the sweeps at every corner (`headroom_*_v`), with rows `sweep_sink_headroom` (≥ 0.1 V) and `sweep_pair_headroom` (≥ 0). `tests/test_trim.py` has a clipped sweep the trim must refuse (fit agreement), and an ATB level out of its window | run at every corner by rf_gain |
| R2 | The DC sweep has no defined common mode | Floating sweep source with a bench capacitor as the only ground path (`clovane/bench.py`, RF_NETWORK); rf_gain prints `vcm_move_mv`; the trim refuses > 5 mV (`tests/test_trim.py`: 6 mV refused, 4 mV accepted) | run at every corner |
| R3 | The IF-pole bench references the coupling capacitor's skirt | if_band is DC-coupled through a floating source, and measures the pole only when the 1 MHz and 10 MHz gains agree within 0.1 dB (`flat_db`) | if_band, every corner |
| R4 | The DC null is not the RF null (source-node capacitance at 2f) | later: the model takes each pair's source admittance at 2f; the code-sweep make target compares the RF-optimal code with the DC trim's | later (model) |
| R5 | Back end budgeted against the untrimmed pair; terms after the quad weigh (π/2)² more at DC | two_tone at the trimmed code and at CODE = 0 at tt (`iip3_trim_dbm`, `iip3_off_dbm`, row `iip3_ds_gain`). The back end's own block two-tone and the model's handling of the follower come with the model | two_tone at tt; block bench later |
| R6 | Conversion gain fails at ff_hot | rf_gain at all four corners (row `conversion_gain`, schematic until the core is drawn) | rf_gain, every corner; the slow/low-resistance crossing later |
| R7 | A mid-rail LO crossing collapses X; LO power | power bench (row `power`); rf_gain prints `x_min_v`, the X nodes' least voltage through the LO edges; the startup bench prints the LO phases' crossing level `cross_frac` | power at tt; rf_gain and startup at every corner |
| R8 | Power-down release re-biases the LO input slowly; start-up figure blind to it | lo_buffer's switch across each feedback resistor, held by kit delay cells after release; startup bench counts a cycle with LP high time outside 40–60% as 0 (`swing_ratio`) | startup, every corner |
| R9 | The trimmed two-tone can read the simulator's floor | two_tone runs the 2.440 GHz tone alone at the trimmed code and fails unless the 20 MHz product stands ≥ 20 dB above that floor (`im3_floor_margin_db`) | two_tone at tt |
| S1 | The bleeds swamp the auxiliary pair swept alone | Logic output EN_BLEED follows the main tail (`rtl/clovane_ctrl.sv`); if_load's ENBL port. rf_gain prints `aux_load_margin_v`, VDD less the highest load node over the auxiliary sweep, with row `aux_sweep_load_margin` (≥ 0.1 V) | fixed; rf_gain, every corner |
| S2 | The trim clamps an impossible code and never checks the null | The trim refuses round(a3/b3) outside 0…7, a straight-wired auxiliary pair (b1 of the wrong sign), and a composite cubic above 0.75 of one code step's b3 (`tests/test_trim.py`: 7.4 and −0.4 accepted, 7.6 and −0.6 refused, straight aux refused, residue refused). The planted fault "aux wired straight" comes with the model | fixed; fault later |
| S3 | The model counts the followers' cubic twice | later: the model takes the follower's polynomial out of the test-bus fit, and puts back after the mixing only what the back end's block two-tone does not already hold (the followers are inside it); listed in signoff/pending under `model` | not built yet |
