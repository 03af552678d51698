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

RESULTS_TABLE

## Commands

Two commands, on a machine with the kit and tools under `$PDK_ROOT`:

    make tt      # the main job: the whole mixer on transistors at typical (trim, CG, IIP3 trimmed and off, power, code)
    make test    # the tests, then `signoff run` on each configuration in signoff/, then signoff/pending

`make` alone builds the control logic's netlist (build/clovane_ctrl.spice); both targets do it
first, and install the Python packages the project imports (numpy) and pytest.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine, tested there; this
project neither writes nor tests what it checks). `make test` runs it whole on each configuration
in signoff/. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that every
failing item stands in signoff/pending, the project's list of unmet rows and unbuilt parts, each
with its reason. The locked limits are in signoff/clovane.limits.toml; the implementation's
cells, benches and own rows in signoff/clovane.toml.

Design notes: docs/design-notes.md. Review findings and what covers them: docs/review.md.
