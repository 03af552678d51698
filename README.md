# Clovane

Clovane is a 2.4 GHz downconversion mixer IP for a low-IF radio receiver on SKY130: a
double-balanced Gilbert cell linearised by derivative superposition. Beside the main
transconductor pair sits a cross-coupled auxiliary pair on its own tails, set by a 3-bit code, whose
third-order term cancels the main pair's at a small cost in gain. A test mode holds the LO static
and routes the IF outputs to a transmission-gate bus, so that a production tester finds the
cancelling code from DC sweeps alone, with no RF source (`clovane/trim.py`, the test program).

Supply 1.71–1.89 V, −40 to 85 °C; LO 2.400 GHz; IF 20–60 MHz; bias from a 100 µA reference.

```
 RFP,RFN ──┬─[gm_main: M1/M2, 4 mA tail, 2×50 Ω res_high_po to VCM_RF]──┐ XP,XN
           └─[gm_aux: 3 cross-coupled segments 1:2:4, own tails]────────┤
 LOP,LON ──[lo_buffer: AC-coupled self-biased inverters → taper]──► LP,LN ─[quad]─► OP,ON
 IREF ─────[bias: reference diode, gated mirror lines, VCM_RF replica]       │
 RSTN PD TM TSEL[1:0] CODE[2:0] ──[clovane_ctrl: SystemVerilog → kit cells]  ▼
                                      [if_load: R_L to VDD, PMOS bleeds, SF buffer] ──► IFP,IFN
                                      [test_bus: lvt TGs IFP/IFN → ATBP/ATBN]
```

| file | block |
|---|---|
| design/gm_main.spice | main pair, tail mirror with gate switch, 100 Ω termination |
| design/gm_aux.spice | cross-coupled auxiliary pair, segments of 1, 2 and 4 units on their own tails |
| design/quad.spice | switching quad |
| design/lo_buffer.spice | LO buffer: coupling, self-biased input stages, overlap, hold gating, taper |
| design/if_load.spice | res_high_po loads, PMOS bleeds, IF-pole capacitors, source followers |
| design/bias.spice | reference diode, bias lines, power-down clamps, VCM_RF replica |
| design/test_bus.spice | test-bus transmission gates |
| rtl/clovane_ctrl.sv | mode decode (synthesised by `make` to sky130_fd_sc_hd cells as SPICE) |
| design/clovane.spice | the top: instances only |
| clovane/trim.py, clovane/measure.py | the test program and the measurements it and the benches use |
| benches/ | ngspice decks and the two command benches (rf_gain, two_tone) |
| sizing/ | gm/ID tables of the kit's devices and their lookup |

## Results

All figures are from one whole `signoff run signoff/clovane.toml` (as `make test` runs it, in a
clean clone on 2026-12-24), on the **schematic**: transistors with junction areas and estimated
wire loads, the control logic as the kit's cell transistors. Nothing here is from an extracted
layout yet (the core is not drawn) or from the model (not built yet). Corners: tt (1.8 V, 27 C),
ss_cold (1.71 V, -40 C, R and C high), ss_hot (1.71 V, 85 C, R and C high), ff_hot (1.89 V, 85 C,
R and C low).

| figure | limit | tt | ss_cold | ss_hot | ff_hot | bench |
|---|---|---|---|---|---|---|
| conversion gain, 40 MHz IF, trimmed code (dB) | ≥ 3 | 8.46 | 10.69 | 8.01 | 6.50 | rf_gain |
| trimmed code (a3/b3 from the test sweeps) | 0…7 | 4 (3.87) | 3 (3.48) | 5 (4.90) | 4 (4.11) | rf_gain |
| CG less test-mode prediction G_T·2/π (dB) | spread ≤ 1 | −0.51 | −0.46 | −0.77 | −0.53 | rf_gain (spread 0.31) |
| two-tone IIP3, trimmed code (dBm) | — | +7.83 | | | | two_tone |
| two-tone IIP3, auxiliary pair off (dBm) | — | +1.70 | | | | two_tone |
| IIP3 gain of the trim (dB) | ≥ 3 | 6.13 | | | | two_tone |
| power, CODE = 7, LO running (mW) | ≤ 30 | 16.76 | | | | power |
| power-down current, LO driven (uA) | ≤ 5 | 0.004 | 0.0015 | 0.019 | 0.30 | power_down |
| IF pole (MHz) | ≥ 200 | 279 | 264 | 236 | 287 | if_band |
| LO swing ratio after start-up | ≥ 0.9 | 1.13 | 1.18 | 1.12 | 1.09 | startup |
| LO input loop phase margin (deg) | ≥ 60 | 89 | 71 | 82 | 95 | lo_loop |
| LO buffer power (mW), phases' crossing (× VDD) | — | 6.78, 0.78 | 5.71, 0.73 | 6.10, 0.83 | 8.07, 0.84 | startup |

Not yet built, and listed in signoff/pending: the model (the worst-corner IIP3 row, its mismatch
run and the model/transistor agreement), the logic's bench and flow, the drawn core, the datasheet,
three of the four planted faults. The planted fault "LO input stage's power-down gate left out"
is built (tests/faults/lo_pd_gate.patch) and fails pd_current as it should.

## Commands

Two commands, on a machine with the kit and tools under `$PDK_ROOT`:

    make tt      # the main job: the whole mixer on transistors at typical (trim, CG, IIP3 trimmed and off, power, code)
    make test    # the tests, then `signoff run` on each configuration in signoff/, then signoff/pending

`make tt` takes about 13 minutes (the two-tone bench is most of it); `make test` about 11 minutes
on 8 cores.

`make` alone builds the control logic's netlist (build/clovane_ctrl.spice); both targets do it
first, and install the Python packages the project imports (numpy) and pytest.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine, tested there; this
project neither writes nor tests what it checks). `make test` runs it whole on each configuration
in signoff/. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every
failing item stands in signoff/pending, the project's list of unmet rows and unbuilt parts, each
with its reason. The locked limits are in signoff/clovane.limits.toml; the implementation's
cells, benches and own rows in signoff/clovane.toml.

Design notes: doc/design_notes.md. Review findings and what covers them: doc/design_review.rst.
