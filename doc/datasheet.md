# Clovane datasheet

Clovane is a 2.4 GHz downconversion mixer for a low-IF radio receiver on SKY130. It is a
double-balanced Gilbert cell linearised by derivative superposition. Beside the main
transconductor pair sits a cross-coupled auxiliary pair on its own tails, set by a 3-bit code
(CODE2 to CODE0). The auxiliary pair's third-order term cancels the main pair's at a small cost in
gain. The cancellation drifts with process and temperature, so each part is trimmed. A test mode
holds the LO static and routes the IF outputs to a transmission-gate bus, and a tester finds the
cancelling code from DC sweeps alone, with no RF source.

The RF input is terminated in 100 Ω differential. The IF output comes from source followers and
is DC-coupled. Bias comes from a 100 µA reference current, and the mode decode is built from the
kit's standard cells.

## Block diagram

```
 RFP,RFN ─[rf_term: 2×50 Ω res_high_po to VCM_RF]
    │      ┌──────────── core (drawn: scripts/draw_core.py) ────────────┐
    └──────┤ main pair M1/M2 ─┐ XP,XN                                   │
           │ aux units 1:2:4 ─┴─► quad ◄── LP,LN ◄─[lo_buffer]◄─ LOP,LON ├─► OP,ON
           └──── S, SA0..SA2 ──────────────────────────────────────────┘
                 [tails: 6.55 mA main, 0.175 mA aux units, gate switches]
 IREF ─[bias: reference diode, 0.4 mA bias lines, VCM_RF replica]
 RSTN PD TM TSEL[1:0] CODE[2:0] ─[clovane_ctrl: SystemVerilog → kit cells]─► enables
 OP,ON ─[if_load: R_L, bleeds, keepers, SF buffer]─► IFP,IFN ─[test_bus]─► ATBP,ATBN
```

The main pair runs from a 6.55 mA tail. The auxiliary pair is split into segments of 1, 2 and 4
units of 0.175 mA each, and CODE bit k enables segment k, so the auxiliary current is
CODE × 0.175 mA.
The quad is driven by an inverter-chain LO buffer whose two phases overlap, so that the pairs
always have a path through the quad. The loads are res_high_po resistors with PMOS bleeds that
carry part of the main pair's current.

## Pins

| pin | direction | type | level or range | description |
|---|---|---|---|---|
| VDD | supply | power | 1.71 to 1.89 V | supply of every block |
| VSS | supply | ground | 0 V | ground, substrate and every NMOS body |
| RFP | input | analog RF | 2.4 GHz, about 1.0 V DC set on chip | RF input, positive side |
| RFN | input | analog RF | 2.4 GHz, about 1.0 V DC set on chip | RF input, negative side |
| LOP | input | analog LO | 2.400 GHz sine, 0.3 V peak, 0 V DC | LO input, positive phase, AC-coupled on chip |
| LON | input | analog LO | 2.400 GHz sine, 0.3 V peak, 0 V DC | LO input, negative phase, AC-coupled on chip |
| IFP | output | analog IF | 20 to 60 MHz | IF output, positive side, source follower |
| IFN | output | analog IF | 20 to 60 MHz | IF output, negative side, source follower |
| ATBP | output | analog test | 0.25 V to VDD − 0.45 V in the trim sweeps | test bus, positive side, joined to IFP in test mode |
| ATBN | output | analog test | 0.25 V to VDD − 0.45 V in the trim sweeps | test bus, negative side, joined to IFN in test mode |
| IREF | input | analog bias | 100 µA into the pin | bias reference current |
| RSTN | input | digital | 0 or VDD | reset, active low, forces power-down |
| PD | input | digital | 0 or VDD | power-down, active high |
| TM | input | digital | 0 or VDD | test mode |
| TSEL1 | input | digital | 0 or VDD | test select, auxiliary pair |
| TSEL0 | input | digital | 0 or VDD | test select, main pair |
| CODE2 | input | digital | 0 or VDD | linearisation code, auxiliary segment of 4 units |
| CODE1 | input | digital | 0 or VDD | linearisation code, auxiliary segment of 2 units |
| CODE0 | input | digital | 0 or VDD | linearisation code, auxiliary segment of 1 unit |
| MODE1 | input | digital | 0 or VDD | gain mode, high bit |
| MODE0 | input | digital | 0 or VDD | gain mode, low bit |

RFP and RFN are DC-biased on chip by the termination's centre tap (VCM_RF), so you must couple the
RF source through capacitors, or drive the pins from a floating source. A source with a DC path to
ground overrides the bias and turns the pairs off. Coupling capacitors to a grounded source
lengthen the wake-up from power-down (Power-down release). ATBP and ATBN are open outside test
mode.

## Operating conditions

The benches of the mixer on its pins use these conditions.

| condition | value |
|---|---|
| supply | 1.71 to 1.89 V, 1.8 V typical |
| temperature | −40 to 85 °C, 27 °C typical |
| RF source | 50 Ω a side, coupled through a capacitor; the start-up bench drives the RF pins from a floating source |
| LO source | 2.400 GHz sine, 0.3 V peak a side, 50 Ω a side |
| IREF | 100 µA from a current source with 1 MΩ across it, both returned to VDD |
| IF load | 10 kΩ differential and 0.5 pF a side |
| test bus load | tester's meter, 1 MΩ and 2 pF a side |
| control pins | through 1 kΩ, 100 ps edges |
| conversion gain | one tone at 2.440 GHz, −25 dBm available, 40 MHz IF, 25 ns coherent window |
| IIP3 | two tones at 2.440 and 2.460 GHz, −25 dBm available each, product at 20 MHz, 50 ns coherent window |

IIP3 refers to available source power. Conversion gain is the ratio of the differential IF voltage
at 40 MHz to the differential RF voltage at the pins.

The figures are given at four corners.

| corner | process | VDD (V) | temperature (°C) | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 | 27 | typical |
| ss_cold | slow | 1.71 | −40 | high |
| ss_hot | slow | 1.71 | 85 | high |
| ff_hot | fast | 1.89 | 85 | low |

## Modes

In normal mode (RSTN high, PD low, TM low) the LO runs, the main tail is on and the auxiliary
segments follow CODE. Set CODE to the trimmed code that the test program gives for the part.
Power-down and reset hold the LO static and turn off every current that VDD feeds, which includes
the tails, bleeds, followers, the VCM_RF replica and the LO input stage. IREF may stay driven,
since its current is the reference's. A low RSTN overrides every other pin, and the decode's
outputs are then known even when the other pins float.

| mode | pins | main tail | auxiliary segments | LO at the quad | test bus |
|---|---|---|---|---|---|
| normal | RSTN = 1, PD = 0, TM = 0 | on (MODE selects the halves) | CODE | running | off |
| power-down | RSTN = 1, PD = 1 | off | off | held, LP = LN = 0 | off |
| reset | RSTN = 0 | off | off | held, LP = LN = 0 | off |
| test | RSTN = 1, PD = 0, TM = 1 | TSEL0 | CODE if TSEL1 | held, LP = 1, LN = 0 | on |

In test mode the quad passes the pairs' currents straight to the loads, and the differential bus
voltage V(ATBP) − V(ATBN) is a DC image of the transconductors. TSEL picks the pairs that conduct.

| TSEL1 | TSEL0 | main tail | auxiliary segments | trim step |
|---|---|---|---|---|
| 0 | 0 | off | off | none |
| 0 | 1 | on | off | main pair swept alone |
| 1 | 0 | off | CODE | auxiliary pair swept alone at CODE = 7 |
| 1 | 1 | on | CODE | both pairs at the trimmed code |

The load's PMOS bleeds follow their half of the main tail, and stay off in the low-gain mode,
whose halved load drop would leave them no headroom. With the auxiliary pair swept alone they are
off, and small keepers hold current in the loads, so that the load nodes stay below VDD.

### Gain modes

MODE[1:0] selects one of three gain modes. The main pair is built as two equal halves, A and B,
each with its own tail and source node, interleaved in the core so that half A alone keeps the
matching. The load R_L is two resistors of 2·R_L in parallel a side, R_A and R_B, and R_B has a
PMOS switch at its VDD end. The IF-pole capacitors switch out with R_B, so that the IF pole holds
when R_L doubles. The bleeds are split in halves that follow the main halves, so they carry the
same share of the tail current in the nominal and low-power modes. In the low-gain mode R_L
carries half the current, so the bleeds stay off, and the load's drop is about three quarters of
the nominal mode's, which gives the quad more headroom. There the quad would carry half its
nominal current, so two sinks of 0.5 mA a side draw from X through their own switches, and a third
load resistor R_C (about 640 Ω a side) in parallel with R_L keeps the load nodes where they were.
The auxiliary tails take their gate from a bias line of their own, whose reference halves when
only half A runs.

| mode | MODE1 | MODE0 | main halves | auxiliary current | load | bleeds |
|---|---|---|---|---|---|---|
| nominal | 0 | 0 | A and B | full | R_A ∥ R_B = R_L | A and B |
| low power | 0 | 1 | A | half | R_A = 2·R_L | A |
| low gain, high linearity | 1 | 0 | A, and 0.5 mA a side more in the quad | half | R_L ∥ R_C | off |
| nominal (spare code) | 1 | 1 | A and B | full | R_L | A and B |

Test mode runs in the selected mode, so the test program trims each mode on its own sweeps. Store
one code for each mode and set MODE and CODE together.

### Power-down release

After PD falls, the bias lines and VCM_RF settle, and a switch across each LO input stage's
feedback resistor holds it at its trip point for a few ns, so that the LO drive starts at once.
The start-up bench drives the RF pins from a floating source. The supply ramps in 20 ns with PD
high and PD falls at 40 ns. By 100 ns VCM_RF lies within 10 mV of its DC value and the LO swing
ratio at the quad is above 0.9 at every corner (results below). With a floating RF source, allow
60 ns after PD falls before you rely on the mixer.

In power-down the VCM_RF replica is off, and any capacitance from the RF pins to ground
discharges, so the replica must charge it again after release. This counts a capacitor between
the RF pins' common mode and ground (a balun's, for example), and the coupling capacitors to a
grounded RF source, both sides together, since they sit in parallel in common mode. The replica
sources 0.37 mA, and VCM_RF sits near 1.0 V, so allow about 3 ns for each pF of such capacitance.
This is an estimate from the replica's current, not a bench figure. With 20 pF a side to a
grounded source, the mixer is not ready 60 ns after PD falls.

## Test program

The tester finds the cancelling code from three DC sweeps in test mode. It drives RFP/RFN from a
floating differential DC source of 50 Ω a side, sweeps ±60 mV at the pins in 41 points, reads
V(ATBP) − V(ATBN) with a meter of 1 MΩ or more, and fits each sweep to fifth order.

| step | pins | result |
|---|---|---|
| 1 | TSEL = 01 | a1 and a3 of the main pair |
| 2 | TSEL = 10, CODE = 7 | b1 and b3 of the auxiliary pair per code step (the sweep's c1 and c3 over −7) |
| 3 | none | trimmed code = round(a3/b3) |
| 4 | TSEL = 11 at the trimmed code | test-mode gain G_T and the predicted gain CG_pred = 20·log10(G_T·2/π) |

The trim refuses the part, and gives no code, when any of these holds.

| reason | rule |
|---|---|
| atb_window | a single-ended bus level leaves 0.25 V to VDD − 0.45 V |
| vcm_moved | VCM_RF moves more than 5 mV over a sweep |
| fit_disagree | fits over ±60 mV and ±42 mV disagree on c3 by more than 5% |
| aux_straight | b1 and a1 differ in sign, so the auxiliary pair adds to the main pair |
| code_range | round(a3/b3) falls outside 0 to 7 |
| no_null | the composite cubic at the code exceeds 0.75 of one code step's b3 |
| points, span, input | fewer than 21 points, a sweep short of ±60 mV by more than 10%, or a missing or garbled file |

The [test program](test_program.md) gives the full procedure and the command line of
`clovane/trim.py`, which implements it. A composite-null rule was also tried as step 3 and not
kept, since at ss_hot it picks the same code 5 as round(a3/b3), 1.07 dB below the transistors'
code 6 (doc/records/trim_rule.md). Store round(a3/b3).

## Control logic

The mode decode (rtl/clovane_ctrl.sv) is combinational, with no clock and no state, and is
synthesised to sky130_fd_sc_hd cells. Its outputs change only when you change the mode pins. It is
timed in the kit's stock OpenROAD flow against a virtual clock with this budget.

| constraint | value |
|---|---|
| virtual clock period | 10 ns |
| input delay and output delay | 2.0 ns each (0 ns for hold) |
| input transition | 0.1 ns |
| output load | 0.15 pF |
| derate | 5% (0.95 early, 1.05 late) |
| Liberty, slow corner | sky130_fd_sc_hd__ss_n40C_1v60 |
| Liberty, fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |

In the CI run of 2026-12-26 (`signoff run signoff/clovane.toml`, commit 70d18f2, flow bench) the routed design
has no violation after detailed routing and positive slack at both corners.

| figure | limit | slow | fast |
|---|---|---|---|
| worst setup slack (ns) | ≥ 0 | 3.49 (AUX_HALF) | 5.18 (EN_BLEED_B) |
| worst hold slack (ns) | ≥ 0 | 0.98 (EN_KEEP) | 0.35 (EN_KEEP) |

The logic testbench compares the decode with its reference model at all 1024 pin combinations,
and holds reset with 262144 mixes of 0, 1, X and Z on the other pins. It found no mismatch and no
unknown output, in the same CI run (logic bench) and in the project's tests.

## Results

Each figure comes from the extracted layout of the core (C-only extraction, with every other block
schematic), from the schematic core where a bench probes the core's devices, or from the model.
The control logic is simulated as its cells' transistors in every transistor run. Each table names
the run that made it.

### Extracted core

Run: the clean-clone CI run of 2026-12-26 (`signoff run signoff/clovane.toml`, commit 70d18f2),
in which every bench that holds the core simulates its C-only extraction (Magic's netlist with its
parallel fingers merged, design notes, item 61). S11, the LO leakage,
the LO at IF and the offset are read from rf_gain's own one-tone transient (−25 dBm available at
2.440 GHz, 25 ns window from 15 ns), so they cost no extra run.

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

The spread of CG less the prediction is 0.34 dB.

S11 is the reflection into the RF pins from the phasors of the pin voltage and the source current
at 2.44 GHz, with the LO running. The LO leakage is the differential 2.400 GHz power that the pins
of a part without mismatch deliver into the 100 Ω source. Its reading holds the transient's
numerical floor as well, so it bounds that differential part from above. Mismatch raises the
leakage, mostly in common mode, which a source of 50 Ω a side to ground receives, so with mismatch
the power into such a source can exceed −60 dBm. The offset is the mean of V(IFP) − V(IFN) over the
window, without mismatch, so it is the design's systematic part only. At ss_cold the window from
15 ns still holds the output's slow settling after the LO starts, so the offset and the 4.8 GHz
figure there read high.

if_band runs in test mode (TSEL = 11, CODE = 4), where the bus joins IFP and IFN to the tester's
meter (1 MΩ and 2 pF a side), so its pole is read with the meter's load. In normal mode the bus is
off and the pole lies higher.

P1dB is the available power at which the conversion gain falls 1 dB below its −25 dBm value,
interpolated between one-tone runs at −9, −7, −5 and −3 dBm. The p1db bench starts its window at
10 ns, so its gains differ from rf_gain's by up to 0.01 dB. The gain falls 0.30, 0.59, 1.13 and 2.00 dB at those
powers at tt.

Under mismatch (4 fixed-seed samples at tt, in the same run) the trim picked code 4 in every
sample, with a3/b3 of 4.02, 4.13, 3.94 and 4.04, and CG of 8.48, 8.36, 8.58 and 8.44 dB against the 3 dB limit. The DC offset at
IFP − IFN of those samples is −4.05, +3.47, +4.07 and +2.66 mV. The merged core draws one mismatch
sample for each group of parallel fingers, with the kit's sigma for that many fingers.

The test sweeps' headroom comes from the headroom bench on the schematic core, in the same run.
The table gives the least value over the four corners.

| figure | limit | least | where | bench |
|---|---|---|---|---|
| main pair, Vds − Vdsat (V) | ≥ 0 | 0.16 | ss_hot | headroom |
| quad, Vds − Vdsat (V) | — | 0.18 | ss_hot | headroom |
| auxiliary units, Vds − Vdsat (V) | — | 0.13 | ss_hot | headroom |
| follower sinks, Vds − Vdsat (V) | ≥ 0.1 | 0.25 | ss_hot | headroom |
| bleeds, Vsd − abs(Vdsat), main pair swept alone (V) | ≥ 0.05 | 0.103 | ff_hot | headroom |
| load nodes below VDD, auxiliary pair alone (V) | ≥ 0.1 | 0.138 | ff_hot | headroom |

The core is 45.0 µm × 39.0 µm (1752 µm²), with 155 fF of wiring capacitance in all, 11 fF of it between the main halves' source nets SMA and SMB. DRC (KLayout
and Magic) and LVS are clean in `signoff run signoff/core.toml` of 2026-12-25. The core alone,
with bench tails and loads, nulls at a3/b3 = 3.58, 3.17, 4.46 and 3.30 at tt, ss_cold, ss_hot and ff_hot (row
core_null_ratio, limit 1 to 6).

![core layout](plots/core_layout.png)

### Model

The model (clovane/model.py) builds the trimmed transconductor from the test-mode sweeps at each
corner and sample, to fifth order, after taking out the back end's DC transfer, which a DC sweep
of current into the core's X nodes (tails off) gives through the static quad, loads, followers,
test bus and meter. It re-weights the share of each pair's cubic that its source node carries at
2f, from an AC run into S and SA0 to SA2, and adds the back end's own intermodulation from a block
two-tone of the core (tails off), LO buffer and loads driven by current at X. Over the codes the
transconductor is the main sweep plus code/7 of the full-code auxiliary sweep, with the composite
sweep's departure from that sum at the trimmed code carried in proportion to the code. The LO is a
finite-edge square wave with the edges, levels and duty of an LO-buffer run, steered by the quad's
DC steering curve. ngspice has no periodic noise analysis, so the noise figure is an estimate: the
output density at the IF from .noise in test mode with the LO frozen, split device by device. The
termination, the pairs and the tails count by their thermal part alone, folded with the mean
square of the LO's switching function, because switching moves their flicker noise away from the
IF. The quad and every block after it count with their whole density, flicker included.

Run: the same CI run (model bench; the core is its C-only extraction in every block run).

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

Under mismatch (8 fixed-seed samples at tt, same run) the model's IIP3 is +7.78 dBm at least and
+8.05 dBm on average and its NF 15.23 to 15.40 dB, and the trim and the model pick code 4 in
every sample. The model's IIP3 at tt lies 0.14 dB from the extracted core's two-tone (+8.08
against +7.95 dBm, goal model_iip3_error_db, at most 2 dB).

The back end misses its +13 dBm budget at ss_cold and ss_hot. At ss_hot the quad has little
headroom under the loads. The trimmed mixer still holds +5.98 dBm there, and
doc/records/back_end_ss_hot.md records what was tried.

### Gain modes

Run: `make modes` of 2026-12-26 (doc/records/modes.md, commit a156484), extracted core, each mode
trimmed by its own sweeps. CG is rf_gain's, IIP3, NF and the back end are the model's, and power
is at CODE = 7.

| mode | corner | code | CG (dB) | IIP3, model (dBm) | NF, estimate (dB) | back end (dBm) | IF pole, test mode with meter (MHz) | power (mW) |
|---|---|---|---|---|---|---|---|---|
| nominal | tt | 4 | 8.50 | +8.08 | 15.29 | +13.10 | 282 | 24.86 |
| nominal | ss_cold | 4 | 9.82 | +8.10 | 13.45 | +10.32 | 262 |  |
| nominal | ss_hot | 5 | 7.93 | +5.98 | 16.54 | +7.88 | 240 |  |
| nominal | ff_hot | 4 | 6.75 | +8.83 | 16.98 | +13.41 | 296 |  |
| low power | tt | 3 | 8.62 | +5.26 | 17.12 | +9.97 | 256 | 18.54 |
| low power | ss_cold | 3 | 9.99 | +4.53 | 15.35 | +8.12 | 245 |  |
| low power | ss_hot | 3 | 8.77 | +2.50 | 17.87 | +5.14 | 220 |  |
| low power | ff_hot | 3 | 6.99 | +6.35 | 18.58 | +12.13 | 268 |  |
| low gain | tt | 3 | 1.23 | +6.34 | 19.02 | +16.09 | 337 | 20.34 |
| low gain | ss_cold | 2 | 3.16 | +3.95 | 16.21 | +14.60 | 327 |  |
| low gain | ss_hot | 3 | 1.45 | +5.95 | 19.65 | +14.19 | 294 |  |
| low gain | ff_hot | 3 | −0.31 | +6.78 | 21.05 | +16.21 | 339 |  |

The low-power mode saves a quarter of the power at the nominal mode's gain, at 1.3 to 1.9 dB more
noise and 2.5 to 3.6 dB less intercept. With R_A alone the back end's drop is the nominal mode's
while its current halves, so the back end's own intercept falls (+5.14 dBm at ss_hot), and there
the model's optimal code lies two steps above the trimmed code 3.

The low-gain mode gives 6.5 to 7.3 dB less gain than the nominal mode, with 2.8 to 4.1 dB more
noise, at 20.34 mW against the nominal mode's 24.86 mW at tt. Its quad sinks and R_C lift the back
end's intercept to +14.19 dBm or more, so that the intercept at ss_hot no longer depends on the
back end. The trimmed transconductor of half the pair with half the auxiliary current still holds
the model's IIP3 near the nominal mode's there (+5.95 against +5.98 dBm), since the auxiliary
units' source nodes put part of their cubic in quadrature at 2 f_RF (doc/records/gain_modes.md).
Across the crossings every mode trims, except the low-power mode at ss, 1.71 V, 85 C with low
passives, where the composite residue is 0.90 step. In the low-power mode at ss_hot, a3/b3 lies at
the rounding boundary between 3 and 4: rf_gain at ss_hot (extracted core, `signoff sim`, commit
6a1a9f5) reads a3/b3 = 3.44, code 3, with the composite null near 3.16. A part there whose a3/b3
rounds to 4 is refused (no_null), since its code lies more than 0.75 step from the null, and a
small change of the reference current, or ordinary mismatch, decides which way it rounds. The model
gives no figure at fs, 1.71 V, −40 C in the nominal and low-gain modes, where its back-end product
stands 15.3 and 15.4 dB above the one-tone floor.

For comparison, the discretely adjustable Gilbert cell of "Gilbert cell mixers with a discretely
and a continuously adjustable performance space" (section 2, simulated in 0.25 µm CMOS at
2.5 GHz) spans a voltage gain of −2 to 15 dB, NF 9 to 16 dB and IIP3 −8 to +11 dBm for supply
currents of 1 to 10 mA. Clovane's modes span 1.2 to 8.6 dB of CG, 15.3 to 19.0 dB NF and
+5.3 to +8.1 dBm model IIP3 at tt, each mode trimmed by the DC test.

### Noise

The estimate above splits the IF output density by block. This table gives each block's share at
tt as the estimate counts it, referred to the source EMF (model bench, trimmed code 4, same run,
LO frozen). The 1/f noise of the blocks before the quad is shown but left out, since switching
moves it away from the IF.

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

Tails, bias lines, the LO buffer, keepers, load switches and the logic read 0.01 or less. The main
pair is the largest share, and 14 dB at tt would need the whole to fall to about 0.7 of today's.
More current in the main pair cuts its share as 1/I but costs power: this design already spends
5.28 mW more than the 22-finger design for 1.8 to 2.0 dB (doc/records/noise.md).

### Transistor records

These runs are too long for CI and are kept in doc/records with their commands and dates. Each
simulates the extracted core at tt with two tones of −25 dBm unless it says otherwise. The first
two are of the noise work's design at commit c233db1, before the keepers, VCM_RF's decoupling and
the gain modes' split of the main pair (CI's two-tone IIP3 at tt read +8.02 dBm in the run of d8a2343, after the keepers and the
decoupling, and +7.95 dBm in the run of 70d18f2). The others ran on the 22-finger design before the noise work and were not
repeated.

| record | result |
|---|---|
| code sweep (`make code_sweep CODES="3 4 5"`) | IIP3 +5.77, +8.01, +8.41 and +5.70 dBm at codes 3 to 6: the RF-optimal code 5 lies 0.40 dB above the trimmed code 4, and the RF null at 4.59 lies 0.57 step above a3/b3 = 4.02 (the aim of half a step is missed) |
| two-tone at every corner (`make two_tone_corners`) | transistor IIP3 at the trimmed code +8.01, +7.42 and +8.73 dBm at tt, ss_hot and ff_hot, against the model's +7.68, +5.87 and +8.48 dBm in the same record. At ss_cold the product stood 18.0 dB above the one-tone floor, short of the 20 dB the bench requires, so it gives no figure there (the model reads +7.41 dBm) |
| code sweep, codes 0 to 7 and at ss_hot and ff_hot (22-finger design) | at tt IIP3 +1.58, +2.46, +3.60, +5.25, +7.63, +7.45, +4.56 and +2.32 dBm at codes 0 to 7, RF null at 4.46 against a3/b3 = 3.92. At ss_hot code 6 beat the trimmed code 5 by 1.07 dB. At ff_hot the trimmed code 4 lay 0.08 dB below code 5 |
| slope (`make slope`, 22-finger design) | at −30, −25 and −20 dBm the fundamental rose 0.996 dB/dB and the product 3.17 dB/dB, a ratio of 3.18 |
| back end at ss_hot (22-finger design) | the attempts on the back end at ss_hot (doc/records/back_end_ss_hot.md) |
| IIP2 over mismatch (`make iip2`, 22-finger design) | two tones of −15 dBm at 2.460 and 2.500 GHz: IIP2 +52.5 dBm least and ≥ +60.0 dBm median over 8 fixed-seed samples at tt, +43.2 and +53.6 dBm over 4 at ss_hot (doc/records/iip2.md) |

IIP2 comes from two tones of −15 dBm available at 2.460 and 2.500 GHz, as P_avail + P(60 MHz)
− P(40 MHz) at the IF output. A balanced part has no second-order product, so a sample whose
product stands less than 20 dB above the one-tone floor gives the bound that the floor proves,
IIP2 ≥ P_avail + P(60 MHz) − floor − 20 dB, marked ≥. The spread is wide because the product
comes from mismatch alone. The [IIP2 record](records/iip2.md) lists every sample.

### Control logic

Run: the same CI run of 2026-12-26 (logic and flow benches).

| figure | limit | value |
|---|---|---|
| mismatches against the reference model | 0 | 0 |
| input vectors checked | ≥ 256 | 1024 |
| unknown outputs while reset is held | 0 | 0 |
| violations after detailed routing | 0 | 0 |
| worst setup slack, slow / fast (ns) | ≥ 0 | 3.49 / 5.18 |
| worst hold slack, slow / fast (ns) | ≥ 0 | 0.98 / 0.35 |

### Plots

Each plot's title names the run and the view it shows. `make plots` draws the transistor records
of the code sweep and the slope (doc/records/code_sweep.json and slope.json) beside the model's
curves. Those two files are of the 22-finger design, so the plots here were drawn without them
(`--records` pointed at an empty folder).

![IIP3 against code](plots/iip3_code.png)

![conversion gain against code](plots/cg_code.png)

![noise figure against code, an estimate](plots/nf_code.png)

![fundamental and IM3 against input power](plots/im3_slope.png)

![IF band in test mode, with the tester's meter on the bus, at the four corners](plots/if_band.png)

![trim sweeps at tt](plots/trim_cubic.png)

![composite cubic against code](plots/trim_c3_code.png)

`make plots` draws these with scripts/plot_datasheet.py from the runs in build/signoff/clovane, and
the layout with scripts/plot_layout.py. The plots here were drawn from the CI run of 2026-12-26
(commit 70d18f2).
