# Clovane

Clovane is a 2.4 GHz downconversion mixer IP for a low-IF radio receiver on SKY130: a
double-balanced Gilbert cell linearised by derivative superposition. Beside the main
transconductor pair sits a cross-coupled auxiliary pair on its own tails, set by a 3-bit code, whose
third-order term cancels the main pair's at a small cost in gain. A test mode holds the LO static
and routes the IF outputs to a transmission-gate bus, so that a production tester finds the
cancelling code from DC sweeps alone, with no RF source (`clovane/trim.py`, the test program).

Supply 1.71–1.89 V, −40 to 85 °C; LO 2.400 GHz; IF 20–60 MHz; bias from a 100 µA reference.

```
 RFP,RFN ─[rf_term: 2×50 Ω res_high_po to VCM_RF]
    │      ┌──────────── core (drawn: scripts/draw_core.py) ────────────┐
    └──────┤ main pair M1/M2 ─┐ XP,XN                                   │
           │ aux units 1:2:4 ─┴─► quad ◄── LP,LN ◄─[lo_buffer]◄─ LOP,LON ├─► OP,ON
           └──── S, SA0..SA2 ──────────────────────────────────────────┘
                 [tails: 4 mA main, 0.125 mA aux units, gate switches]
 IREF ─[bias: reference diode, 0.4 mA bias lines, VCM_RF replica]
 RSTN PD TM TSEL[1:0] CODE[2:0] ─[clovane_ctrl: SystemVerilog → kit cells]─► enables
 OP,ON ─[if_load: R_L, bleeds, keepers, SF buffer]─► IFP,IFN ─[test_bus]─► ATBP,ATBN
```

| file | block |
|---|---|
| design/core.spice | main pair, 14 auxiliary devices and the quad: the drawn core |
| design/tails.spice | main tail mirror (4 mA) and auxiliary tails 1:2:4, each with its gate switch |
| design/rf_term.spice | 100 Ω differential termination to the centre tap VCM_RF |
| design/lo_buffer.spice | LO buffer: coupling, self-biased input stages, overlap, hold gating, taper |
| design/if_load.spice | res_high_po loads, PMOS bleeds, keepers, IF-pole capacitors, source followers |
| design/bias.spice | reference diode, bias lines, power-down clamps, VCM_RF replica |
| design/test_bus.spice | test-bus transmission gates |
| rtl/clovane_ctrl.sv | mode decode (synthesised by `make` to sky130_fd_sc_hd cells as SPICE) |
| design/clovane.spice | the top: instances only |
| scripts/draw_core.py | the core's layout (gdstk), written to build/gds/core.gds by `make` |
| clovane/trim.py, clovane/measure.py | the test program (doc/test_program.md) and the measurements |
| clovane/model.py | the model of gain, intercept and noise, fed by the model bench's block runs |
| benches/ | ngspice decks and the command benches (rf_gain, two_tone, model, headroom, core_null, logic, flow) |
| rtl/tb/, flow/, scripts/flow.sh | the logic's reference model and testbench; its stock OpenROAD flow |
| records/, scripts/records.py | the transistor two-tone records outside CI (doc/records/) |
| doc/datasheet.md | the datasheet |
| crossings/ | the crossings' configuration, run by `make crossings` (doc/crossings.rst) |
| sizing/ | gm/ID tables of the kit's devices and their lookup |

## The core

The core holds both pairs in common centroid and the quad, drawn by one gdstk script. It is
34.2 µm × 39.0 µm (1331 µm²) with 106 fF of wiring capacitance in all (`signoff run
signoff/core.toml`, 2026-12-25). The extracted X nodes carry 25.5 and 26.5 fF, the RF gate nets
29.1 and 28.2 fF (`signoff extract signoff/core.toml core`). DRC (KLayout and Magic) and LVS are
clean, and the planted fault that leaves out one main-pair finger's drain contacts is caught by
LVS. The core alone, with bench tails and loads, nulls at a3/b3 = 3.46, 3.07, 4.26 and 3.20 at tt,
ss_cold, ss_hot and ff_hot (row `core_null_ratio`, 1 to 6).

![core layout](doc/plots/core_layout.png)

## Results

The extracted column comes from one whole `signoff run signoff/clovane.toml` on 2026-12-25, in
which every bench that holds the core simulates its C-only extraction, and every other block is
schematic (transistors with junction areas and estimated wire loads, the control logic as the
kit's cell transistors). The schematic column comes from `signoff sim signoff/clovane.toml
rf_gain two_tone startup power power_down if_band lo_loop --schematic --samples 0` on the same
design the same day. The model's figures follow in their own table. Corners: tt
(1.8 V, 27 C), ss_cold (1.71 V, −40 C, R and C high), ss_hot (1.71 V, 85 C, R and C high), ff_hot
(1.89 V, 85 C, R and C low). Each cell reads extracted / schematic.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| conversion gain, 40 MHz IF, trimmed code (dB) | ≥ 3 | 8.35 / 8.46 | 9.12 / 9.23 | 7.88 / 8.03 | 6.61 / 6.71 | rf_gain |
| trimmed code (a3/b3) | 0…7 | 4 (3.92) / 4 (3.92) | 4 (3.67) / 4 (3.67) | 5 (4.94) / 5 (4.94) | 4 (3.85) / 4 (3.86) | rf_gain |
| CG less test-mode prediction G_T·2/π (dB) | spread ≤ 1 | −0.59 / −0.48 | −1.17 / −1.06 | −0.88 / −0.74 | −0.59 / −0.47 | rf_gain |
| two-tone IIP3, trimmed code (dBm) | — | +7.63 / +8.07 | | | | two_tone |
| two-tone IIP3, auxiliary pair off (dBm) | — | +1.58 / +1.61 | | | | two_tone |
| IIP3 gain of the trim (dB) | ≥ 3 | 6.05 / 6.46 | | | | two_tone |
| 20 MHz product above the one-tone floor (dB) | ≥ 20 | 32.0 / 31.5 | | | | two_tone |
| power, CODE = 7, LO running (mW) | ≤ 30 | 19.23 / 19.12 | | | | power |
| power-down current, LO driven (µA) | ≤ 5 | 0.004 / 0.004 | 0.002 / 0.002 | 0.020 / 0.020 | 0.32 / 0.32 | power_down |
| IF pole (MHz) | ≥ 200 | 275 / 276 | 256 / 256 | 232 / 233 | 290 / 291 | if_band |
| LO swing ratio after start-up | ≥ 0.9 | 1.12 / 1.12 | 1.17 / 1.17 | 1.12 / 1.12 | 1.08 / 1.09 | startup |
| VCM_RF from its DC value over the last cycles (mV) | ≤ 10 | 5.1 / 4.8 | 5.3 / 5.0 | 4.8 / 4.5 | 5.2 / 4.8 | startup |
| LO phases' crossing (× VDD) | — | 0.75 / 0.75 | 0.70 / 0.70 | 0.80 / 0.80 | 0.82 / 0.82 | startup |
| LO input loop phase margin (deg) | ≥ 60 | 89 / 89 | 71 / 71 | 82 / 82 | 95 / 95 | lo_loop |

The spread of CG less the prediction is 0.58 dB extracted (0.59 schematic), against 1 dB. The
test sweeps' headroom comes from the headroom bench on the schematic core at every corner: main
pair at least 0.20 V, quad 0.17 V, auxiliary units 0.16 V, follower sinks 0.26 V (all at ss_hot),
and the load nodes stay at least 0.14 V below VDD with the auxiliary pair swept alone.

Under mismatch (4 fixed-seed samples at tt, extracted core), the trim picked code 4 in every
sample, with a3/b3 of 3.87, 3.89, 4.01 and 3.99, residues of 0.27, 0.24, 0.15 and 0.16 of a code
step, and CG of 8.40, 8.32, 8.24 and 8.26 dB (row `cg_mismatch`, at least 3 dB).

Each block's shortest bench was also run once at the crossings of the specification's ranges (slow
transistors with low passives, fast with high, fast and hot at low supply, sf and fs), outside CI.
Every row held there. doc/crossings.rst has the figures, and the two thin margins it found.

### The model

The model (clovane/model.py) takes its transconductors from the test-mode sweeps at each corner
and sample, with the back end's DC transfer taken out, re-weights each pair's source-node share
of its cubic at 2f from an AC run, and adds the back end's own product from a block two-tone
driven by current at X; its LO is a finite-edge square wave from an LO-buffer run. Its noise
figure is an estimate from .noise with the LO frozen. Figures from the model bench in the same
CI run of 2026-12-25 (every block run holds the extracted core):

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| IIP3, trimmed code (dBm) | ≥ −3 at the worst corner (stretch ≥ 0) | +7.59 | +6.72 | +5.67 | +8.47 |
| conversion gain (dB) | | 8.50 | 9.85 | 8.17 | 6.72 |
| SSB noise figure, estimate (dB) | stretch ≤ 14 | 17.8 | 16.1 | 19.0 | 19.4 |
| back end alone, referred to the input (dBm) | ≥ 13 (project row) | +13.03 | **+11.57** | **+7.99** | +14.09 |
| model's IIP3-optimal code / trimmed code | within 1 step | 4 / 4 | 4 / 4 | 6 / 5 | 4 / 4 |
| IM3 slope over the fundamental's | 3 expected | 3.18 | 3.17 | 3.19 | 3.10 |

The model's IIP3 at tt lies 0.04 dB from the extracted two-tone (+7.59 against +7.63 dBm; goal
`model_iip3_error_db`, at most 2 dB). Under mismatch (8 samples at tt) its IIP3 is +7.14 dBm at
least and +7.37 dBm on average. The back end misses its +13 dBm budget at ss_cold and ss_hot; that
row stays open in signoff/pending with the attempts recorded in doc/records/back_end_ss_hot.md.

Outside CI, `make code_sweep` and `make slope` ran the transistor two-tone at tt
(doc/records/): the RF-optimal code is 4, the trimmed code, with the RF null between codes at 4.46
against a3/b3 = 3.92 (the aim of half a step is missed by 0.04 step), and the product rises
3.17 dB/dB against the fundamental's 0.996 (ratio 3.18; the model reads 3.18). `make
two_tone_corners` put the transistor two-tone beside the model at every corner: +7.63, +7.32 and
+8.63 dBm at tt, ss_hot and ff_hot against the model's +7.59, +5.67 and +8.47 dBm; at ss_cold the
transistor product stood only 14.4 dB above its floor, so that bench gave no figure.

### The control logic

The logic bench (Icarus) checks all 256 pin combinations against a reference model with no
mismatch, and no output is unknown while reset is held from unknown inputs. The kit's stock
OpenROAD flow routes the decode with no violation; against a 10 ns virtual clock with 2 ns input
and output delays and a 5% derate the worst setup slack is 3.77 ns slow and 5.24 ns fast, the
worst hold slack 1.04 ns slow and 0.39 ns fast (same CI run).

### Planted faults

Each is a patch that signoff applies to a copy. All four are caught in CI: the LO input stage's
power-down gate left out (by `pd_current`), one main-pair finger's drain contacts left out (by
LVS), the TSEL bits swapped in the decode (by `logic_failures`: 16 mismatches), and decoupling
capacitors on the auxiliary tails' source nodes, which the DC trim passes while the model's
optimal code moves from 4 to 6 at tt (by `model_code_gap`: 2 steps at tt, ss_cold and ss_hot).

The datasheet, doc/datasheet.md, gives the pins, modes, test program and every result with its
run.

## Commands

Two commands, on a machine with the kit and tools under `$PDK_ROOT`:

    make tt      # the main job: the whole mixer on transistors at typical (trim, CG, IIP3 trimmed and off, power, the model)
    make test    # the tests, then `signoff run` on each configuration in signoff/, then signoff/pending

`.ci/run`, which runs `make test` in a clean clone, took 1324 s on 8 cores on 2026-12-25 (commit 6d11249).

`make` alone builds the control logic's netlist (build/clovane_ctrl.spice) and draws the core
(build/gds/core.gds); both targets do it first, and install the Python packages the project
imports (numpy, gdstk, matplotlib) and pytest. `make crossings` runs the crossings outside CI and
rewrites doc/crossings.rst; `make code_sweep`, `make slope` and `make two_tone_corners` write the
transistor records in doc/records; `make flow` runs the logic's flow alone; `make plots` draws the
layout picture and the datasheet's plots from the last whole run.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine, tested there; this
project neither writes nor tests what it checks). `make test` runs it whole on each configuration
in signoff/. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every
failing item stands in signoff/pending, the project's list of unmet rows and unbuilt parts, each
with its reason. The locked limits are in signoff/clovane.limits.toml and signoff/core.limits.toml; the
implementation's cells, benches and own rows in signoff/clovane.toml (the whole mixer) and
signoff/core.toml (the drawn core: DRC, LVS, extraction and its null ratio).

Design notes: doc/design_notes.md. Review findings and what covers them: doc/design_review.rst.
The tester's procedure: doc/test_program.md.
