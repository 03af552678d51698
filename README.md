# Clovane

Clovane is a 2.4 GHz downconversion mixer IP for a low-IF radio receiver on SKY130: a
double-balanced Gilbert cell linearised by derivative superposition. Beside the main
transconductor pair sits a cross-coupled auxiliary pair on its own tails, set by a 3-bit code, whose
third-order term cancels the main pair's at a small cost in gain. A test mode holds the LO static
and routes the IF outputs to a transmission-gate bus, so that a production tester finds the
cancelling code from DC sweeps alone, with no RF source (`clovane/trim.py`, the test program).
Three gain modes (nominal, low power, low gain with high linearity) switch half of the main pair,
the load and the auxiliary current, and each mode is trimmed by the same DC test.

Supply 1.71–1.89 V, −40 to 85 °C; LO 2.400 GHz; IF 20–60 MHz; bias from a 100 µA reference.

```
 RFP,RFN ─[rf_term: 2×50 Ω res_high_po to VCM_RF]
    │      ┌──────────── core (drawn: scripts/draw_core.py) ────────────┐
    └──────┤ main pair A+B   ─┐ XP,XN                                   │
           │ aux units 1:2:4 ─┴─► quad ◄── LP,LN ◄─[lo_buffer]◄─ LOP,LON ├─► OP,ON
           └──── SMA, SMB, SA0..SA2 ───────────────────────────────────────┘
                 [tails: 2 × 3.275 mA main halves, 0.175 mA aux units, gate switches]
 IREF ─[bias: reference diode, 0.4 mA bias lines, auxiliary line VBA, VCM_RF replica]
 RSTN PD TM TSEL[1:0] CODE[2:0] MODE[1:0] ─[clovane_ctrl: SystemVerilog → kit cells]─► enables
 OP,ON ─[if_load: R_A ∥ R_B, bleeds, keepers, SF buffer]─► IFP,IFN ─[test_bus]─► ATBP,ATBN
```

| file | block |
|---|---|
| design/core.spice | main pair in halves A and B, 14 auxiliary devices and the quad: the drawn core |
| design/tails.spice | main tail halves (3.275 mA each) and auxiliary tails 1:2:4, each with its gate switch; the low-gain mode's quad sinks |
| design/rf_term.spice | 100 Ω differential termination to the centre tap VCM_RF |
| design/lo_buffer.spice | LO buffer: coupling, self-biased input stages, overlap, hold gating, taper |
| design/if_load.spice | res_high_po loads R_A and R_B with R_B's switch, the low-gain mode's R_C, PMOS bleeds in halves, keepers, switched IF-pole capacitors, source followers |
| design/bias.spice | reference diode, bias lines, the auxiliary tails' line VBA, power-down clamps, VCM_RF replica |
| design/test_bus.spice | test-bus transmission gates |
| rtl/clovane_ctrl.sv | mode decode (synthesised by `make` to sky130_fd_sc_hd cells as SPICE) |
| design/clovane.spice | the top: instances only |
| scripts/draw_core.py | the core's layout (gdstk), written to build/gds/core.gds by `make` |
| clovane/trim.py, clovane/measure.py | the test program (doc/test_program.md) and the measurements |
| clovane/model.py | the model of gain, intercept and noise, fed by the model bench's block runs |
| benches/ | ngspice decks and the command benches (rf_gain, p1db, two_tone, model, mode_change, headroom, core_null, logic, flow; iip2 for its record) |
| rtl/tb/, flow/, scripts/flow.sh | the logic's reference model and testbench; its stock OpenROAD flow |
| records/, scripts/records.py, scripts/modes.py | the transistor two-tone records and the gain modes at every corner and crossing, outside CI (doc/records/) |
| doc/datasheet.md | the datasheet |
| crossings/ | the crossings' configuration, run by `make crossings` (doc/crossings.rst) |
| sizing/ | gm/ID tables of the kit's devices and their lookup |

## The core

The core holds both pairs in common centroid and the quad, drawn by one gdstk script: the main
pair as 2 × 34 fingers, split into halves A and B whose source columns alternate along both rows
about one centroid, so that either half alone keeps the matching; the auxiliary units as 14
devices of 7 fingers; and the quad as 4 × 13 fingers. It is 45.0 µm × 39.0 µm (1752 µm²) with
155 fF of wiring capacitance in all (`signoff run signoff/core.toml`, 2026-12-25), 11 fF of it
between the two halves' source nets. In its extraction the X nodes carry 33.9 and 35.3 fF, over
the 30 fF budget that the 22-finger pair kept, and the RF gate nets 39.7 and 38.3 fF. DRC
(KLayout and Magic) and LVS are clean, and the planted fault that leaves out one main-pair
finger's drain contacts is caught by LVS. The core alone, with bench tails and loads, nulls at
a3/b3 = 3.58, 3.17, 4.46 and 3.30 at tt, ss_cold, ss_hot and ff_hot (row `core_null_ratio`, 1 to
6).

![core layout](doc/plots/core_layout.png)

## Results

The figures come from the whole `signoff run signoff/clovane.toml` of the clean-clone CI run of
2026-12-26 (commit 70d18f2), in which every bench that holds the core simulates its C-only
extraction (Magic's netlist with its parallel fingers merged), and every other block is schematic
(transistors with junction areas and estimated wire loads, the control logic as the kit's cell
transistors). The model's figures follow in their own table. Corners: tt (1.8 V, 27 C), ss_cold
(1.71 V, −40 C, R and C high), ss_hot (1.71 V, 85 C, R and C high), ff_hot (1.89 V, 85 C, R and C
low).

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| conversion gain, 40 MHz IF, trimmed code (dB) | ≥ 3 | 8.50 | 9.82 | 7.93 | 6.75 | rf_gain |
| trimmed code (a3/b3) | 0…7 | 4 (4.02) | 4 (3.80) | 5 (5.32) | 4 (3.87) | rf_gain |
| CG less test-mode prediction G_T·2/π (dB) | spread ≤ 1 | −0.55 | −0.57 | −0.87 | −0.53 | rf_gain |
| S11 at 2.44 GHz, 100 Ω differential (dB) | ≤ −10 | −14.2 | −13.3 | −12.9 | −14.5 | rf_gain |
| LO leakage into the source at the RF pins, differential, no mismatch (dBm) | ≤ −60 | −96.7 | −87.1 | −91.5 | −91.4 | rf_gain |
| LO at IFP − IFN, 2.4 GHz (dBV) | — | −78.7 | −78.7 | −80.5 | −78.0 | rf_gain |
| LO at IFP − IFN, 4.8 GHz (dBV) | — | −107.6 | −98.2 | −107.9 | −114.4 | rf_gain |
| DC offset at IFP − IFN, no mismatch (mV) | — | −0.002 | −0.007 | −0.010 | −0.017 | rf_gain |
| input P1dB, available power (dBm) | ≥ −10 | −5.47 |  | −6.13 |  | p1db |
| two-tone IIP3, trimmed code (dBm) | — | +7.95 |  |  |  | two_tone |
| two-tone IIP3, auxiliary pair off (dBm) | — | +2.19 |  |  |  | two_tone |
| IIP3 gain of the trim (dB) | ≥ 3 | 5.76 |  |  |  | two_tone |
| 20 MHz product above the one-tone floor (dB) | ≥ 20 | 26.2 |  |  |  | two_tone |
| power, CODE = 7, LO running (mW) | ≤ 30 | 24.86 |  |  |  | power |
| power-down current, LO driven (µA) | ≤ 5 | 0.004 | 0.001 | 0.021 | 0.342 | power_down |
| IF pole, test mode with the tester's meter on the bus (MHz) | ≥ 200 | 282 | 262 | 240 | 296 | if_band |
| LO swing ratio after start-up | ≥ 0.9 | 1.11 | 1.15 | 1.11 | 1.08 | startup |
| VCM_RF from its DC value over the last cycles (mV) | ≤ 10 | 3.3 | 4.7 | 4.2 | 3.3 | startup |
| LO phases' crossing (× VDD) | — | 0.74 | 0.68 | 0.78 | 0.81 | startup |
| main tail, least Vds − Vdsat through the LO crossings (mV) | — | 50.7 | 75.2 | 49.8 | 25.6 | startup |
| LO input loop phase margin (deg) | ≥ 60 | 89 | 71 | 82 | 95 | lo_loop |

The spread of CG less the prediction is 0.34 dB, against 1 dB. The test sweeps' headroom comes
from the headroom bench on the schematic core at every corner: main pair at least 0.16 V, quad
0.18 V, auxiliary units 0.13 V, follower sinks 0.25 V (all at ss_hot), the bleeds' own margin
0.103 V (at ff_hot, row `bleed_margin`, at least 0.05 V), and the load nodes stay at least 0.14 V
below VDD with the auxiliary pair swept alone. The start-up bench's least main-tail margin through
the LO crossings is within 1 mV of the 22-finger design's at tt and ff_hot and 0.9 mV below it
at ss_hot. VCM_RF's decoupling grew from 1.8 to 4.6 pF, which halves its ripple at 2·f_LO. The
start-up rows hold with a floating RF source, as the start-up bench drives it: coupling capacitors
to a grounded source must be charged again after power-down, and with 20 pF a side the mixer is
not ready 60 ns after PD falls (datasheet, Power-down release).

S11, the LO leakage, the LO at IF and the IF offset are read from rf_gain's own one-tone
transient. The leakage is the differential part into 100 Ω of a part without mismatch, and its
reading holds the transient's numerical floor, so it bounds that part from above. Mismatch raises
the leakage, mostly in common mode, which a source of 50 Ω a side to ground receives, so with
mismatch the power into such a source can exceed −60 dBm. if_band runs in test mode (TSEL = 11,
CODE = 4) with the tester's meter (1 MΩ and 2 pF a side) on the bus, which joins IFP and IFN then;
in normal mode the bus is off and the IF pole lies higher. At ss_cold the offset reading still
holds the output's slow settling. P1dB comes from one-tone runs at −9, −7, −5 and −3 dBm against
the −25 dBm gain: at tt the gain falls 0.30, 0.59, 1.13 and 2.00 dB there.

Under mismatch (4 fixed-seed samples at tt, extracted core), the trim picked code 4 in every
sample, with a3/b3 of 4.02, 4.13, 3.94 and 4.04, residues of 0.08, 0.01, 0.15 and 0.05 of a code
step, and CG of 8.48, 8.36, 8.58 and 8.44 dB (row `cg_mismatch`, at least 3 dB). The IF offset of
those samples is −4.05, +3.47, +4.07 and +2.66 mV. The core's merged netlist draws one mismatch
sample for each group of parallel fingers, with the kit's sigma for that many fingers, so these
samples differ from those of the per-finger netlist.

Each block's shortest bench and the model bench were also run at the crossings of the
specification's ranges (slow transistors with low passives, fast with high, fast and hot at low
supply, sf and fs), outside CI, with `make crossings` on commit bc03e50 (before the low-gain
mode's quad sinks and R_C, which are off in the nominal mode). Every block row is met there. The
load nodes stay 0.107 V below VDD with the auxiliary pair swept alone at ss, 1.71 V, −40 C, low
passives, and VCM_RF lies 7.1, 5.2 and 5.6 mV from its DC value at the three sf crossings that
missed 10 mV before the keepers and VCM_RF's decoupling grew. The model bench gives no figure at
fs, 1.71 V, −40 C, and the back end's own row misses at eleven crossings. doc/crossings.rst has the
figures, and signoff/pending lists the misses.

### Gain modes

MODE[1:0] selects the nominal mode (00, the specification's), the low-power mode (01: half A of
the main pair, half the auxiliary current, R_A alone) or the low-gain, high-linearity mode (10:
half A on R_L ∥ R_C, bleeds off, and 0.5 mA a side more through the quad from sinks at X). Each
mode is trimmed by its own test-mode sweeps, so the tester stores a code for each. At tt, in the
same CI run (extracted core; the model's figures from the model bench):

| figure (tt) | nominal (00) | low power (01) | low gain (10) |
|---|---|---|---|
| trimmed code | 4 | 3 | 3 |
| a3/b3 | 4.02 | 2.91 | 2.72 |
| conversion gain (dB) | 8.50 | 8.62 | 1.23 |
| model IIP3, trimmed code (dBm) | +8.08 | +5.26 | +6.34 |
| model's IIP3-optimal code | 4 | 4 | 4 |
| SSB noise figure, estimate (dB) | 15.29 | 17.12 | 19.02 |
| back end alone (dBm) | +13.10 | +9.97 | +16.09 |
| IF pole, test mode with meter (MHz) | 282 | 256 | 337 |

Power at tt with CODE = 7 is 24.86 mW in the nominal mode and 18.54 mW in the low-power mode (goal
`low_power_ratio`, at most 0.8); the low-gain mode draws 20.34 mW (`make modes`). At ss_hot the
low-power mode reads 8.77 dB CG and +2.50 dBm model IIP3, and the low-gain mode 1.45 dB and
+5.95 dBm, with IF poles of 220 and 294 MHz in test mode. In the low-power mode at ss_hot, a3/b3
lies at the rounding boundary between 3 and 4 (3.44, code 3, with the composite null near 3.16, in
rf_gain at ss_hot on the extracted core, `signoff sim` on 6a1a9f5), so a part there whose a3/b3
rounds to 4 is refused (no_null). The low-gain mode's back end reads +14.19 dBm at ss_hot against
the nominal mode's +7.88 dBm, but its trimmed transconductor holds the intercept near the nominal
mode's (+5.98 dBm), so its goal of 2 dB above the nominal mode there stays open in signoff/pending
(doc/records/gain_modes.md, three attempts). A mode change with the LO and RF running (00, 01, 10,
00, MODE and CODE stepped together) leaves the IF tone within 0.004 dB at ss_cold and 0.003 dB at
ff_hot of its level a period later, 100 ns after each step (row `mode_change_settling`, at most
0.5 dB). `make modes` records every mode at every corner and crossing in doc/records/modes.md.

### The model

The model (clovane/model.py) takes its transconductors from the test-mode sweeps at each corner
and sample, with the back end's DC transfer taken out, re-weights each pair's source-node share
of its cubic at 2f from an AC run, and adds the back end's own product from a block two-tone
driven by current at X; its LO is a finite-edge square wave from an LO-buffer run. Over the codes
it carries the composite sweep's departure from plain superposition in proportion to the code.
Its noise figure is an estimate from .noise with the LO frozen (next section). Figures from the
model bench in the same CI run (every block run holds the extracted core):

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| IIP3, trimmed code (dBm) | ≥ −3 at the worst corner (stretch ≥ 0) | +8.08 | +8.10 | +5.98 | +8.83 |
| conversion gain (dB) | — | 8.61 | 9.91 | 8.20 | 6.81 |
| SSB noise figure, estimate (dB) | stretch ≤ 14 | **15.29** | 13.45 | **16.54** | **16.98** |
| back end alone, referred to the input (dBm) | ≥ 13 (project row) | +13.10 | **+10.32** | **+7.88** | +13.41 |
| model's IIP3-optimal code / trimmed code | within 1 step | 4 / 4 | 4 / 4 | 6 / 5 | 4 / 4 |
| composite-null rule's code (printed, not used) | — | 4 | 4 | 5 | 4 |
| IM3 slope over the fundamental's | 3 expected | 3.19 | 3.31 | 3.21 | 3.10 |
| LO edge, mean 0 to 100 % (ps) | — | 69 | 83 | 88 | 63 |

The model's IIP3 at tt lies 0.14 dB from the extracted two-tone (+8.08 against +7.95 dBm;
goal `model_iip3_error_db`, at most 2 dB). Under mismatch (8 samples at tt) its IIP3 is +7.78 dBm
at least and +8.05 dBm on average, and its NF 15.23 to 15.40 dB. The back end misses its
+13 dBm budget at ss_cold and ss_hot; that row stays open in signoff/pending with the attempts
recorded in doc/records/back_end_ss_hot.md.

### Noise

ngspice has no periodic noise analysis, so the noise figure is an estimate: .noise in test mode
with the LO frozen, split device by device (a summary count on the .noise line). The termination,
the pairs and the tails count by their thermal part, folded with the mean square of the LO's
switching function, since switching moves their flicker away from the IF. The quad and every
block after it count with their whole density. Before the split, the stage before the quad was
taken at its least density above 200 MHz, and on the 22-finger design the estimate read 17.85,
16.12, 19.01 and 19.41 dB at tt, ss_cold, ss_hot and ff_hot. With the split the same design read
17.18, 15.36, 18.59 and 18.77 dB (model bench, extracted core).

Three attempts on the stretch row (14 dB) are recorded in doc/records/noise.md: degenerated bleeds
(the trim refused at the slow, low-passive crossings), auxiliary units deep in weak inversion (they
lose their cubic at RF, so the model's optimal code moved to 7), and the main pair scaled in
current, which is kept. The main pair now carries 6.55 mA on 2 × 34 fingers, R_L is 213 Ω, the
bleeds (1.08 mA a side), auxiliary units (7 fingers on 0.175 mA), keepers and quad (13 fingers)
follow, the VCM_RF replica sits 12 mV higher, and the LO buffer is unchanged.

| figure (kept design, CI run) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| SSB noise figure, estimate (dB) | **15.29** | 13.45 | **16.54** | **16.98** |
| model IIP3 (dBm) | +8.08 | +8.10 | +5.98 | +8.83 |
| model CG (dB) | 8.61 | 9.91 | 8.20 | 6.81 |
| rf_gain CG (dB) | 8.50 | 9.82 | 7.93 | 6.75 |
| trimmed code (a3/b3) | 4 (4.02) | 4 (3.80) | 5 (5.32) | 4 (3.87) |
| power, CODE = 7 (mW) | 24.86 |  |  |  |

The NF falls 1.8 to 2.0 dB from the 22-finger design and meets 14 dB at ss_cold alone, so the
stretch row stays open at the other corners, with these figures, in signoff/pending. The power
costs 5.28 mW more at tt than the 22-finger design's (doc/records/noise.md).

Each block's share of the IF noise at tt as the estimate counts it, referred to the source EMF
(model bench, trimmed code 4, extracted core, same CI run):

| block | thermal (10⁻¹⁸ V²/Hz) | 1/f counted | share | 1/f left out |
|---|---|---|---|---|
| source | 1.58 |  | 7.2% |  |
| termination | 1.59 |  | 7.2% |  |
| main pair | 9.21 |  | 42.0% | 34.15 |
| auxiliary units | 2.08 |  | 9.5% | 1.10 |
| quad | 0.05 | 0.28 | 1.5% |  |
| R_L | 1.15 |  | 5.3% |  |
| bleeds | 3.13 | 0.01 | 14.3% |  |
| followers | 1.28 |  | 5.9% |  |
| sinks | 1.04 | 0.48 | 6.9% |  |
| test bus and bench load | 0.03 | | 0.1% | |
| total | | | 21.93 | |

Tails, bias lines, the LO buffer, keepers, load switches and the logic read 0.01 or less.

### Transistor records and the trim rule

Outside CI, the transistor two-tone ran at several codes and at every corner (doc/records/). All
of these figures come from the extracted core. The first two rows are of the noise work's design
at commit c233db1, before the keepers, VCM_RF's decoupling and the gain modes' split of the main
pair (CI's two-tone IIP3 at tt read +8.02 dBm in the run of d8a2343, after the keepers and the
decoupling, and +7.95 dBm in the run of 70d18f2). The
others were run on the 22-finger design before the noise work and were not repeated (doc/records
keeps them with their dates and commands).

| record | result |
|---|---|
| `make code_sweep CODES="3 4 5"`, tt | IIP3 +5.77, +8.01, +8.41 and +5.70 dBm at codes 3 to 6: the RF-optimal code 5 lies 0.40 dB above the trimmed code 4, and the RF null at 4.59 lies 0.57 step above a3/b3 = 4.02 (the aim of half a step is missed) |
| `make two_tone_corners` | transistor IIP3 at the trimmed code +8.01, +7.42 and +8.73 dBm at tt, ss_hot and ff_hot, against the model's +7.68, +5.87 and +8.48 dBm in the same record. At ss_cold the product stood 18.0 dB above the one-tone floor, short of the 20 dB the bench requires, so it gives no figure there (the model reads +7.41 dBm) |
| `make code_sweep`, tt, codes 0 to 7 (22-finger design) | RF-optimal code 4, the trimmed code; RF null at 4.46 against a3/b3 = 3.92 |
| `make code_sweep CORNER=ss_hot`, codes 0 and 4 to 7 (22-finger design) | +1.08, +5.12, +7.32, +8.39 and +5.62 dBm: code 6 beats the trimmed code 5 by 1.07 dB; null at 5.74 against a3/b3 = 4.94 |
| `make code_sweep CORNER=ff_hot`, codes 3 to 6 (22-finger design) | +6.55, +8.63, +8.72 and +6.21 dBm: the trimmed code 4 lies 0.08 dB below code 5; null at 4.52 against 3.85 |
| `make slope`, tt (22-finger design) | the product rises 3.17 dB/dB against the fundamental's 0.996 (ratio 3.18; the model reads 3.18) |
| `make iip2`, −15 dBm tones at 2.46 and 2.50 GHz (22-finger design) | IIP2 +52.5 dBm least and ≥ +60.0 dBm median over 8 fixed-seed samples at tt, +43.2 and +53.6 dBm over 4 at ss_hot |

At ss_cold the two-tone's window opens at 150 ns, since the circuit still settles after the LO
starts at −40 C; on the 22-finger design its product stood 32.7 dB above the floor there. At
ss_hot the model reads 1.55 dB below the transistors at the trimmed code, as it did on the
22-finger design, where it found the RF-optimal code 6 as the transistors did but read 1.2 to
2.3 dB low at codes 4 to 7: the source-node re-weighting leaves about 3e-4 of the fundamental in
quadrature there, and at code 0 an in-phase excess sits either in the back end's share or in the
main pair's RF cubic (design notes, items 43 and 44).

A composite-null trim rule (TSEL = 11 sweeps that bracket a3/b3, the code where the composite
cubic crosses zero, plus a fixed RF offset of 0.2 step) was tried against the best code on the
22-finger design. It is not kept: at ss_hot it picks code 5, as round(a3/b3) does, 1.07 dB below the transistors' code 6,
and in the model it loses 1.14 dB at ff, 1.89 V, −40 C and 0.95 dB at fs, 1.89 V, 85 C
(doc/records/trim_rule.md, from the model at the corners and `make crossings`). The trim stays
round(a3/b3), the model bench prints the rule beside it, and the row on the model's code gap
stays at one step.

### The control logic

The logic bench (Icarus) checks all 1024 pin combinations against a reference model with no
mismatch, and no output is unknown while reset is held from unknown inputs. The kit's stock
OpenROAD flow routes the decode with no violation; against a 10 ns virtual clock with 2 ns input
and output delays and a 5% derate the worst setup slack is 3.49 ns slow and 5.18 ns fast, the
worst hold slack 0.98 ns slow and 0.35 ns fast (same CI run).

### Planted faults

Each is a patch that signoff applies to a copy. All five are caught in CI: the LO input stage's
power-down gate left out (by `pd_current`), one main-pair finger's drain contacts left out (by
LVS), the TSEL bits swapped in the decode (by `logic_failures`: 64 mismatches), decoupling
capacitors on the auxiliary tails' source nodes, which the DC trim passes while the model's
optimal code moves away from the trim's at tt (by `model_code_gap_tt`, the code gap at tt
alone), and the IF-pole capacitors wired straight to ground instead of through their switches,
which every nominal-mode row passes (by `if_pole_low_power`).

The datasheet, doc/datasheet.md, gives the pins, modes, test program and every result with its
run.

## Commands

Two commands, on a machine with the kit and tools under `$PDK_ROOT`:

    make tt      # the main job: the whole mixer on transistors at typical (trim, CG, IIP3 trimmed and off, power, the model)
    make test    # the tests, then `signoff run` on each configuration in signoff/, then signoff/pending

`.ci/run` builds everything and runs `make test`. `make test` lets signoff run six bench commands
at once, each with one ngspice of its own, and lends two more ngspice runs through lock files in
build/slots to whichever bench has runs waiting (two_tone, p1db and the model start theirs side by
side), so that at most eight simulators share the eight cores. The benches simulate the core as
Magic's extraction with its parallel fingers merged into one instance each (scripts/merge_fingers.py;
m and mult set to the finger count, dummies dropped), which signoff/core.toml's pex check matches
against the schematic. That netlist halves every transient's time against the per-finger one,
and rf_gain's one-tone waveforms differ by at most 0.6 µV (design notes, item 61). The RF
transients take steps of at most 4 ps, which moved CG, S11, LO leakage, P1dB and the two-tone
IIP3 by at most 0.01 dB from 2 ps at tt. In a clean clone with nothing else running (commit
70d18f2, 2026-12-26, empty HOME), `.ci/run` took 740 s of wall time and 4627 s of CPU time (user
and system, with every child). The spec check took 601 s and the faults 78 s. The longest bench
commands are the model (sixteen runs of 74 to 157 s: four corners, eight mismatch samples and the
two half modes at tt and ss_hot, with borrowed runs side by side), mode_change (140 and 152 s at
ss_cold and ff_hot) and two_tone at tt (139 s, three runs side by side).

`make` alone builds the control logic's netlist (build/clovane_ctrl.spice), draws the core
(build/gds/core.gds) and writes its merged extraction (build/pex/core.spice); both targets do it first, and install the Python packages the project
imports (numpy, gdstk, matplotlib) and pytest. `make crossings` runs the crossings outside CI and
rewrites doc/crossings.rst; `make modes` runs every gain mode at every corner and crossing into
doc/records/modes.md; `make code_sweep` (CORNER and CODES narrow it), `make slope`, `make two_tone_corners` and `make iip2` write
the transistor records in doc/records, and `make trim_rule` the model's record of the
composite-null rule; `make flow` runs the logic's flow alone; `make plots` draws the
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
